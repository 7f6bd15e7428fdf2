import math
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ebes import spectrum
from ebes.errors import EbesError
from ebes.mixer import benches
from test_benches import differential_pins, sized_design, time_axis, write_raw

ROOT = Path(__file__).resolve().parents[1]
STRETCH = ROOT / "signoff" / "stretch" / "mixer_sg13g2_iip2.toml"
PLAN = benches.PLANS["iip2"]


def iip2_vectors(fundamentals, product, floor=1e-9, largest=None):
    """The iip2 window with its fundamentals, its IM2 product and every quiet bin at floor, one of
    them at largest where given."""
    time = time_axis(PLAN.stop_s, 200000)
    quiet = PLAN.floor_bins()
    tones = {hz: floor for hz in quiet}
    if largest is not None:
        tones[quiet[len(quiet) // 2]] = largest
    tones.update(zip([p.hz for p in PLAN.fundamentals()], fundamentals))
    tones[PLAN.products()[0].hz] = product
    ifp, ifn = differential_pins(time, tones)
    return {"time": time, "v(ifp)": ifp, "v(ifn)": ifn}


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "iip2", "--folder", str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


# the plan


def test_plan_measures_the_difference_of_the_rf_tones():
    (product,) = PLAN.products()
    assert (product.lo, product.tones, product.hz) == (0, (1, -1), 10e6)
    assert [p.hz for p in PLAN.fundamentals()] == [15e6, 25e6]
    assert PLAN.rf_hz == (2155e6, 2165e6) and PLAN.tone_dbm == -25.0
    assert (PLAN.settle_s, PLAN.window_s, PLAN.grid_hz) == (benches.IIP3_SETTLE_S, 200e-9, 5e6)
    PLAN.check()


def test_product_without_the_lo_is_the_same_term_as_its_negative():
    """Without the LO, RF2 - RF1 and RF1 - RF2 are one output frequency, so neither is refused as the other."""
    replace(PLAN, intermodulation=((-1, 1),)).check()
    first, second = spectrum.Product(0, (1, -1), 10e6), spectrum.Product(0, (-1, 1), 10e6)
    assert spectrum.same(first, second) and spectrum.same(second, first)
    assert not spectrum.same(spectrum.Product(1, (1, -1), 2130e6), spectrum.Product(1, (-1, 1), 2150e6))


def test_im2_bin_holding_a_third_order_product_is_refused():
    """RF 2160 and 2170 MHz put the IM3 product 2 RF1 - RF2 - LO at 10 MHz, on the IM2 bin."""
    plan = replace(PLAN, rf_hz=(2160e6, 2170e6))
    with pytest.raises(EbesError, match=r"intermodulation bin of \+1 RF1 -1 RF2 at 10 MHz also holds 1 LO \+2 RF1 -1 RF2"):
        plan.check()


def test_rendered_iip2_deck_runs_the_iip3_stimulus_for_its_window():
    """-25 dBm is 8.89 mV peak on each pin, and the run stops after 1 us of settling and 200 ns."""
    deck = benches.render(PLAN, sized_design())
    assert f"Vrfp_0 rfp rfp_1 dc 0 sin(0 0.00889139705 {2.155e9:.9g})" in deck
    assert f"Vrfn_1 rfn_1 0 dc 0 sin(0 -0.00889139705 {2.165e9:.9g})" in deck
    assert ".tran 2.33645e-11 1.2e-06 0 2.33645e-11" in deck
    assert "write iip2.raw v(ifp) v(ifn)" in deck


def test_write_renders_the_iip2_deck(tmp_path):
    design = sized_design()
    for figures in design["predicted"].values():
        figures["time_constants_ns"]["common_mode_slowest_ns"] = 100.0
    written = benches.write(design, tmp_path)
    assert tmp_path / "iip2.sp" in written
    assert (tmp_path / "iip2.sp").read_text() == benches.render(PLAN, design)


# the figure on waveforms of known amplitude


@pytest.mark.parametrize("fundamentals", [(0.040, 0.032), (0.032, 0.040)])
def test_intercept_takes_the_lesser_fundamental(fundamentals):
    """IIP2 = Pin + (Pfund - PIM2): -25 + 20 log10(0.032 / 1e-5) = 45.1030 dBm."""
    figures = benches.second_order_intercept(iip2_vectors(fundamentals, 1e-5, floor=1e-8))
    assert figures["iip2_dbm"] == pytest.approx(45.1030, abs=1e-3)
    assert figures["iip2_lower_bound"] == 0
    assert figures["im2_above_floor_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("above_db, bound", [(29.9, True), (30.1, False)])
def test_intercept_near_the_floor_is_a_lower_bound(above_db, bound):
    """Quiet bins at 10 nV but one at 40 nV. Under 30 dB the product is taken as its reading plus
    40 nV: at 29.9 dB it reads 312.6 nV, so IIP2 is at least -25 + 20 log10(0.032 / 352.6 nV) =
    74.157 dBm; at 30.1 dB it reads 319.9 nV, and IIP2 is 75.003 dBm. The synthetic waveform
    leaks about 0.5 nV into each bin, hence the tolerance of 0.02 dB."""
    product = 1e-8 * 10 ** (above_db / 20)
    figures = benches.second_order_intercept(iip2_vectors((0.032, 0.032), product, floor=1e-8, largest=4e-8))
    assert figures["im2_above_floor_db"] == pytest.approx(above_db, abs=0.05)
    assert figures["iip2_lower_bound"] == float(bound)
    assert figures["iip2_dbm"] == pytest.approx(74.157 if bound else 75.003, abs=0.02)


def test_lower_bound_lies_under_the_reading():
    """The same product under a floor just above and just below the margin: the bound is the lower."""
    product = 3.2e-7
    read = benches.second_order_intercept(iip2_vectors((0.032, 0.032), product, floor=1e-8, largest=4e-8))
    bound = benches.second_order_intercept(iip2_vectors((0.032, 0.032), product, floor=1.02e-8, largest=4e-8))
    assert (read["iip2_lower_bound"], bound["iip2_lower_bound"]) == (0, 1)
    assert bound["iip2_dbm"] < read["iip2_dbm"] - 1.0


def test_intercept_refuses_a_run_with_no_two_tone_response():
    time = time_axis(PLAN.stop_s, 2000)
    flat = np.full_like(time, 0.9)
    with pytest.raises(EbesError, match="no two-tone response"):
        benches.second_order_intercept({"time": time, "v(ifp)": flat, "v(ifn)": flat})


def test_post_script_prints_the_figures(tmp_path):
    write_raw(tmp_path / "iip2.raw", iip2_vectors((0.040, 0.032), 1e-5))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert sorted(printed) == ["iip2_dbm", "iip2_lower_bound", "im2_above_floor_db"]
    assert float(printed["iip2_dbm"]) == pytest.approx(45.1030, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "truncated", "short", "no_vector", "not_a_number", "garbled_header"])
def test_post_script_fails_on_a_bad_rawfile(tmp_path, damage):
    vectors = iip2_vectors((0.040, 0.032), 1e-5)
    if damage == "short":
        vectors = {name: values[: len(values) // 2] for name, values in vectors.items()}
    if damage == "no_vector":
        del vectors["v(ifp)"]
    if damage == "not_a_number":
        vectors["v(ifn)"][len(vectors["v(ifn)"]) // 2] = np.nan
    path = tmp_path / "iip2.raw"
    if damage != "missing":
        write_raw(path, vectors)
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-100])
    if damage == "garbled_header":
        path.write_bytes(path.read_bytes().replace(b"No. Points: ", b"No. Points: about ", 1))
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "post:" in done.stderr


# where the bench runs


def test_iip2_runs_from_its_own_configuration_outside_ci():
    """make signoff reads signoff/*.toml, so the CI configuration must not carry the bench."""
    ci = tomllib.loads((ROOT / "signoff" / "mixer_sg13g2.toml").read_text())
    assert "iip2" not in [bench["name"] for bench in ci["bench"]]
    assert STRETCH.parent != ROOT / "signoff"
    stretch = tomllib.loads(STRETCH.read_text())
    assert stretch["include"] == "signoff/mixer_sg13g2.toml"
    (bench,) = stretch["bench"]
    assert bench == {"name": "iip2", "deck": "build/benches/sg13g2/iip2.sp",
                     "post": ".venv/bin/python benches/post.py iip2"}
    done = subprocess.run(["signoff", "validate", str(STRETCH.relative_to(ROOT))], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr

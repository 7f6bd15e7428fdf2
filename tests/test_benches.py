import importlib.util
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ebes import spectrum
from ebes.errors import EbesError
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "sized" / "mixer_sg13g2.json"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cg_prediction = load_script("cg_prediction")


def time_axis(stop, points=20000, seed=3):
    """Uneven time points like a simulator's, from 0 to stop."""
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0, stop, points)), [stop]))


def differential_pins(time, tones, common=0.9):
    """IFP and IFN about a common level, with peak differential amplitudes by frequency."""
    signal = sum(peak * np.cos(2 * np.pi * hz * time + 0.4) for hz, peak in tones.items())
    return common + signal / 2, common - signal / 2


def write_raw(path, vectors):
    """A real binary rawfile of one plot, as ngspice writes it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def cg_vectors(first_peak, second_peak, input_peak=None):
    plan = benches.PLANS["cg"]
    time = time_axis(plan.stop_s)
    (low, high) = (abs(benches.LO_HZ - hz) for hz in plan.rf_hz)
    ifp, ifn = differential_pins(time, {low: first_peak, high: second_peak})
    return {"time": time, "v(ifp)": ifp, "v(ifn)": ifn}


# amplitudes


def test_amplitude_of_a_known_waveform():
    """The DFT bin reads each tone of an unevenly sampled waveform and ignores the DC level."""
    time = time_axis(120e-9, 6000, seed=7)
    values = 0.8 + 0.05 * np.cos(2 * np.pi * 20e6 * time + 0.3) + 1e-4 * np.sin(2 * np.pi * 30e6 * time)
    assert spectrum.amplitude(time, values, 20e6, 20e-9, 120e-9) == pytest.approx(0.05, rel=1e-4, abs=0)
    assert spectrum.amplitude(time, values, 30e6, 20e-9, 120e-9) == pytest.approx(1e-4, rel=1e-3, abs=0)
    assert spectrum.amplitude(time, values, 10e6, 20e-9, 120e-9) < 1e-7


def test_mean_of_a_known_waveform():
    time = time_axis(60e-9)
    values = -4e-3 + 1e-3 * np.sin(2 * np.pi * benches.LO_HZ * time)
    assert spectrum.mean(time, values, 10e-9, 60e-9) == pytest.approx(-4e-3, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(0.0, 130e-9), (30e-9, 20e-9), (-1e-9, 50e-9)])
def test_window_outside_the_waveform_is_refused(start, stop):
    time = time_axis(120e-9)
    with pytest.raises(EbesError):
        spectrum.amplitude(time, np.zeros_like(time), 20e6, start, stop)


def test_garbled_waveforms_are_refused():
    time = time_axis(120e-9)
    values = np.zeros_like(time)
    values[50] = np.nan
    with pytest.raises(EbesError, match="not a number"):
        spectrum.amplitude(time, values, 20e6, 20e-9, 120e-9)
    with pytest.raises(EbesError, match="rise"):
        spectrum.amplitude(time[::-1], np.zeros_like(time), 20e6, 20e-9, 120e-9)
    with pytest.raises(EbesError, match="length"):
        spectrum.amplitude(time, np.zeros(10), 20e6, 20e-9, 120e-9)


# plans


@pytest.mark.parametrize("name", sorted(benches.PLANS))
def test_every_plan_of_the_benches_is_accepted(name):
    benches.PLANS[name].check()


def test_window_off_the_grid_is_refused():
    with pytest.raises(EbesError, match="not a whole number"):
        replace(benches.PLANS["cg"], window_s=99e-9).check()


def test_image_on_a_fundamental_bin_is_refused():
    """RF 2110 and 2170 MHz both land at IF 30 MHz."""
    with pytest.raises(EbesError, match="fundamental bin"):
        replace(benches.PLANS["cg"], rf_hz=(2110e6, 2170e6)).check()


def test_second_order_product_on_a_fundamental_bin_is_refused():
    """RF 2150 and 2160 MHz put their difference, 10 MHz, on the fundamental at IF 10 MHz."""
    with pytest.raises(EbesError, match="fundamental bin"):
        replace(benches.PLANS["cg"], rf_hz=(2150e6, 2160e6)).check()


def test_colliding_intermodulation_plan_is_refused():
    """The first iip2 plan of the review, RF 2150 and 2170 MHz: the IM2 bin at 20 MHz holds the
    second harmonic of the 10 MHz tone."""
    plan = replace(benches.PLANS["iip2"], rf_hz=(2150e6, 2170e6))
    with pytest.raises(EbesError, match=r"intermodulation bin of \+1 RF1 -1 RF2 at 20 MHz also holds 2 LO \+2 RF1"):
        plan.check()


def test_product_folded_from_a_negative_frequency_is_refused():
    """IF tones at 5 and 15 MHz put 2 f1 - f2 at -5 MHz, which folds onto the 5 MHz tone."""
    plan = replace(benches.PLANS["iip3"], rf_hz=(2145e6, 2155e6))
    with pytest.raises(EbesError, match="intermodulation bin"):
        plan.check()


def test_products_are_listed_once_each():
    found = spectrum.products(2140e6, (2155e6, 2165e6))
    keys = [(p.lo, p.tones) for p in found]
    assert len(keys) == len(set(keys))
    assert spectrum.Product(1, (2, -1), 5e6) in found


# post scripts on waveforms of known amplitude


@pytest.mark.parametrize("first, second", [(0.02, 0.03), (0.03, 0.02)])
def test_conversion_gain_takes_the_lesser_tone(first, second):
    peak = spectrum.dbm_to_peak(-30.0)
    figures = benches.conversion_gain(cg_vectors(first, second))
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.02 / peak), abs=1e-3)
    assert figures["cg_if30_db"] == pytest.approx(20 * math.log10(first / peak), abs=1e-3)
    assert figures["cg_if20_db"] == pytest.approx(20 * math.log10(second / peak), abs=1e-3)


def test_conversion_gain_by_hand():
    """-30 dBm into 50 ohm is 10 mV peak, so 20 mV peak at IF is a gain of 6.02 dB."""
    assert spectrum.dbm_to_peak(-30.0) == pytest.approx(0.01, rel=1e-12)
    figures = benches.conversion_gain(cg_vectors(0.02, 0.02))
    assert figures["cg_db"] == pytest.approx(6.0206, abs=1e-3)


def iip3_vectors(fundamentals, products, floor=1e-9):
    plan = benches.PLANS["iip3"]
    time = time_axis(plan.stop_s, 200000)
    tones = dict(zip([p.hz for p in plan.fundamentals()], fundamentals))
    tones.update(zip([p.hz for p in plan.products()], products))
    tones.update({hz: floor for hz in plan.floor_bins()})
    ifp, ifn = differential_pins(time, tones)
    return {"time": time, "v(ifp)": ifp, "v(ifn)": ifn}


@pytest.mark.parametrize("fundamentals", [(0.040, 0.032), (0.032, 0.040)])
@pytest.mark.parametrize("products", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_intercept_takes_the_lesser_fundamental_and_the_larger_product(fundamentals, products):
    """IIP3 = Pin + (Pfund - PIM3) / 2: -25 + 20 log10(0.032 / 2e-5) / 2 = 7.0412 dBm."""
    figures = benches.intercept(iip3_vectors(fundamentals, products))
    assert figures["iip3_dbm"] == pytest.approx(-25 + 20 * math.log10(0.032 / 2e-5) / 2, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(7.0412, abs=1e-3)


def test_intercept_refuses_broadband_noise_at_the_products():
    """Noise at the IM3 level in half the quiet bins, as a run at reltol 1e-4 showed, moves the median floor."""
    plan = benches.PLANS["iip3"]
    vectors = iip3_vectors((0.032, 0.032), (2e-5, 2e-5))
    noisy = {hz: 1e-5 for hz in plan.floor_bins()[::2]}
    noisy.update({hz: 1e-5 for hz in plan.floor_bins()[1::4]})
    ifp, ifn = differential_pins(vectors["time"], noisy, common=0.0)
    vectors["v(ifp)"], vectors["v(ifn)"] = vectors["v(ifp)"] + ifp, vectors["v(ifn)"] + ifn
    with pytest.raises(EbesError, match="above the floor"):
        benches.intercept(vectors)


@pytest.mark.parametrize("floor, passes", [(2e-5 / 10 ** (29.9 / 20), False), (2e-5 / 10 ** (30.1 / 20), True)])
def test_intercept_near_the_floor_is_refused(floor, passes):
    vectors = iip3_vectors((0.032, 0.032), (2e-5, 2e-5), floor=floor)
    if passes:
        assert benches.intercept(vectors)["im3_above_floor_db"] == pytest.approx(30.1, abs=0.05)
    else:
        with pytest.raises(EbesError, match="above the floor"):
            benches.intercept(vectors)


def test_intercept_refuses_a_run_with_no_two_tone_response():
    plan = benches.PLANS["iip3"]
    time = time_axis(plan.stop_s, 2000)
    flat = np.full_like(time, 0.9)
    with pytest.raises(EbesError, match="no two-tone response"):
        benches.intercept({"time": time, "v(ifp)": flat, "v(ifn)": flat})


def test_supply_current_and_common_mode():
    """VDD sources 5.5 mA, which ngspice prints as a negative branch current."""
    plan = benches.PLANS["idd"]
    time = time_axis(plan.stop_s)
    ripple = np.sin(2 * np.pi * 2 * benches.LO_HZ * time)
    ifp, ifn = 0.85 + 0.01 * ripple, 0.83 - 0.01 * ripple
    figures = benches.supply({"time": time, "i(vdd)": -5.5e-3 + 1e-4 * ripple, "v(ifp)": ifp, "v(ifn)": ifn})
    assert figures["idd_ma"] == pytest.approx(5.5, rel=1e-3)
    assert figures["if_cm_v"] == pytest.approx(0.84, rel=1e-4)


def test_post_script_reads_a_rawfile(tmp_path):
    write_raw(tmp_path / "cg.raw", cg_vectors(0.02, 0.03))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "cg", "--folder", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["cg_db"]) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "truncated", "short", "no_vector"])
def test_post_script_fails_on_a_bad_rawfile(tmp_path, damage):
    vectors = cg_vectors(0.02, 0.03)
    if damage == "short":
        vectors = {name: values[: len(values) // 2] for name, values in vectors.items()}
    if damage == "no_vector":
        del vectors["v(ifn)"]
    if damage != "missing":
        write_raw(tmp_path / "cg.raw", vectors)
    if damage == "truncated":
        data = (tmp_path / "cg.raw").read_bytes()
        (tmp_path / "cg.raw").write_bytes(data[: len(data) - 100])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "cg", "--folder", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "post:" in done.stderr


def test_post_script_needs_a_folder():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "cg"], capture_output=True, text=True,
                          cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "no run folder" in done.stderr


def test_unknown_bench_is_refused(tmp_path):
    with pytest.raises(EbesError, match="unknown bench"):
        benches.post("nf", tmp_path)


# the p1db sweep


def compressing(p1db_dbm, gain_db=5.0, expansion_db=0.0):
    """A gain that falls by 1 dB at p1db_dbm, as a weakly compressive stage: loss = (P/P1)^2 in dB,
    with an optional rise of expansion_db at low power."""
    calls = []

    def gain_at(power_dbm):
        calls.append(power_dbm)
        ratio = 10 ** ((power_dbm - p1db_dbm) / 10)
        return gain_db - ratio ** 2 + expansion_db * ratio * math.exp(-ratio)

    return gain_at, calls


def p1db_command(tmp_path, environment, predictions):
    (tmp_path / "p1db.sp").write_text("* p1db step\n.end\n")
    (tmp_path / "p1db.json").write_text(json.dumps({"cell": "mixer_sg13g2", "predicted_p1db_dbm": predictions}))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "p1db.py"), "--kit", "sg13g2", "--benches",
                           str(tmp_path)], capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", **environment})


def test_p1db_command_needs_signoffs_settings(tmp_path):
    done = p1db_command(tmp_path, {}, {"tt": -1.0})
    assert done.returncode == 1 and done.stdout == ""
    assert "SIGNOFF_CORNER is not set" in done.stderr


def test_p1db_command_needs_a_prediction_at_its_corner(tmp_path):
    settings = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                "SIGNOFF_NETLIST": "cells.spice"}
    done = p1db_command(tmp_path, settings, {"tt": -1.0})
    assert done.returncode == 1 and done.stdout == ""
    assert "no prediction at ss_cold" in done.stderr


def test_sweep_opens_with_the_reference_and_interpolates():
    gain_at, calls = compressing(-2.3)
    result = benches.sweep(gain_at, predicted_dbm=-1.0)
    assert calls[0] == benches.REFERENCE_DBM
    assert calls[1] == pytest.approx(-7.0)
    assert not result.lower_bound and not result.restarted
    assert result.p1db_dbm == pytest.approx(-2.3, abs=0.15)
    assert result.steps[-1].compression_db >= benches.SWEEP_STOP_DB
    assert len(result.steps) < benches.SWEEP_STEPS


def test_sweep_never_starts_below_its_lowest_power():
    gain_at, calls = compressing(-8.0)
    result = benches.sweep(gain_at, predicted_dbm=-20.0)
    assert calls[1] == benches.SWEEP_LOWEST_DBM
    assert not result.restarted
    assert result.p1db_dbm == pytest.approx(-8.0, abs=0.15)


@pytest.mark.parametrize("first_loss, restarts", [(0.49, False), (0.51, True)])
def test_sweep_restarts_from_a_compressed_first_step(first_loss, restarts):
    """P1dB is placed so that the first step at -7 dBm is just under or just over 0.5 dB compressed."""
    p1db = -7.0 - 10 * math.log10(first_loss) / 2
    gain_at, calls = compressing(p1db)
    result = benches.sweep(gain_at, predicted_dbm=-1.0)
    assert result.restarted is restarts
    assert result.steps[0].power_dbm == pytest.approx(-13.0 if restarts else -7.0)
    assert result.p1db_dbm == pytest.approx(p1db, abs=0.15)


def test_sweep_compressed_after_its_restart_fails():
    gain_at, _ = compressing(-20.0)
    with pytest.raises(EbesError, match="after the restart"):
        benches.sweep(gain_at, predicted_dbm=0.0)


def test_sweep_that_never_compresses_prints_a_lower_bound():
    gain_at, calls = compressing(30.0)
    result = benches.sweep(gain_at, predicted_dbm=0.0)
    assert result.lower_bound
    assert len(result.steps) == benches.SWEEP_STEPS
    assert result.p1db_dbm == pytest.approx(-6.0 + benches.SWEEP_STEPS - 1)


def test_sweep_straddles_between_neighbouring_steps():
    """A gain that rises before it falls still takes the first two steps around 1 dB of loss."""
    gain_at, _ = compressing(-2.0, expansion_db=0.5)
    result = benches.sweep(gain_at, predicted_dbm=-2.0)
    losses = [step.compression_db for step in result.steps]
    crossing = next(index for index, loss in enumerate(losses) if loss >= 1.0)
    assert losses[crossing - 1] < 1.0
    assert result.steps[crossing - 1].power_dbm <= result.p1db_dbm <= result.steps[crossing].power_dbm


def test_sweep_refuses_a_prediction_that_is_not_a_number():
    gain_at, _ = compressing(0.0)
    with pytest.raises(EbesError):
        benches.sweep(gain_at, predicted_dbm=float("nan"))


# rendering


def test_p1db_step_takes_the_peak_of_its_power():
    """-30 dBm into 50 ohm is 10 mV peak and 0 dBm is 316.2 mV, split in antiphase over the pins."""
    body = "* p1db step\nVrfp_0 rfp 0 dc 0 sin(0 {rf_peak/2} 2.16e+09)\n.end\n"
    for power_dbm, peak in ((-30.0, "0.01"), (0.0, "0.316227766")):
        deck = benches.step_deck(body, "header.spice", "cells.spice", spectrum.dbm_to_peak(power_dbm))
        assert deck.splitlines()[:4] == ["* p1db step", '.include "header.spice"', '.include "cells.spice"',
                                         f".param rf_peak={peak}"]


def test_rendered_iip3_deck_puts_its_tones_on_the_pins():
    """-25 dBm is 17.78 mV peak differential, 8.89 mV on each pin."""
    deck = benches.render(benches.PLANS["iip3"], sized_design())
    assert f"Vrfp_0 rfp rfp_1 dc 0 sin(0 0.00889139705 {2.155e9:.9g})" in deck
    assert f"Vrfn_1 rfn_1 0 dc 0 sin(0 -0.00889139705 {2.165e9:.9g})" in deck
    assert "sin(0 0.281171 2.14e+09)" in deck and "sin(0 -0.281171 2.14e+09)" in deck


@pytest.mark.parametrize("mode_ns, refused", [(949.0, False), (951.0, True)])
def test_rendering_refuses_a_design_slower_than_the_settle_test(tmp_path, mode_ns, refused):
    design = sized_design()
    for figures in design["predicted"].values():
        figures["time_constants_ns"]["common_mode_slowest_ns"] = 100.0
    design["predicted"]["ff_hot"]["time_constants_ns"]["common_mode_slowest_ns"] = mode_ns
    if refused:
        with pytest.raises(EbesError, match="ff_hot"):
            benches.write(design, tmp_path)
    else:
        benches.write(design, tmp_path)


def sized_design():
    if not SIZED.is_file():
        pytest.fail(f"no sized json at {SIZED}; make sized builds it before the tests")
    return json.loads(SIZED.read_text())


def test_rendered_decks_hold_the_plan(tmp_path):
    design = sized_design()
    written = benches.write(design, tmp_path)
    assert sorted(path.name for path in written) == ["cg.sp", "idd.sp", "iip2.sp", "iip3.sp", "p1db.json", "p1db.sp"]
    deck = (tmp_path / "cg.sp").read_text()
    assert deck.startswith("* cg of mixer_sg13g2\n")
    assert "VDD vdd 0 {vdd}" in deck
    assert f"sin(0 0.005 {2.11e9:.9g})" in deck and f"sin(0 -0.005 {2.16e9:.9g})" in deck
    assert ".tran 2.33645e-11 1.2e-07 0 2.33645e-11" in deck
    assert "rf_peak" in (tmp_path / "p1db.sp").read_text()
    predicted = json.loads((tmp_path / "p1db.json").read_text())["predicted_p1db_dbm"]
    assert predicted == {corner: figures["p1db_dbm"] for corner, figures in design["predicted"].items()}


def test_rendering_refuses_a_json_without_ports(tmp_path):
    design = sized_design()
    del design["ports"]
    with pytest.raises(EbesError, match="lacks"):
        benches.write(design, tmp_path)


# the CG prediction test's comparison


@pytest.mark.parametrize("simulated, missed", [(5.0 - 1.51, True), (5.0 - 1.49, False),
                                               (5.0 + 1.49, False), (5.0 + 1.51, True)])
def test_cg_prediction_tolerance_both_ways(simulated, missed):
    rows = [("sg13g2", "tt", 5.0, simulated)]
    assert bool(cg_prediction.misses(rows)) is missed


def test_cg_prediction_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(EbesError, match="not a number"):
        cg_prediction.misses([("sg13g2", "tt", 5.0, float("nan"))])


def test_cg_prediction_listed_miss_fails_only_when_it_holds():
    listed = {("sky130", "ff_hot"): "a listed miss"}
    rows = [("sg13g2", "tt", 5.0, 4.9), ("sky130", "ff_hot", 8.5, 6.2)]
    failed, kept, mended = cg_prediction.verdict(rows, cg_prediction.misses(rows), listed)
    assert (failed, [row[:2] for row in kept], mended) == ([], [("sky130", "ff_hot")], [])

    rows = [("sg13g2", "tt", 5.0, 3.4), ("sky130", "ff_hot", 8.5, 8.0)]
    failed, kept, mended = cg_prediction.verdict(rows, cg_prediction.misses(rows), listed)
    assert ([row[:2] for row in failed], kept, mended) == ([("sg13g2", "tt")], [], [("sky130", "ff_hot")])


# the cost of each bench


def test_bench_cost_deck_measures_after_the_run():
    bench_cost = load_script("bench_cost")
    corner = bench_cost.corners("sg13g2")["tt"]
    text, stop = bench_cost.deck("sg13g2", corner, "p1db", sized_design(), ROOT / "build" / "reduced" / "x.spice")
    assert stop == pytest.approx(70e-9)
    assert text.index("\nrun\n") < text.index("echo step_cost points") < text.index("rusage all") < text.index("write ")
    assert f"sin(0 0.005 {2.16e9:.9g})" in text


def test_bench_cost_refuses_a_deck_without_a_run(monkeypatch):
    bench_cost = load_script("bench_cost")
    monkeypatch.setattr(benches, "render", lambda *args, **kwargs: "* title\n.end\n")
    with pytest.raises(EbesError, match="no run line"):
        bench_cost.deck("sg13g2", bench_cost.corners("sg13g2")["tt"], "cg", sized_design(), "x.spice")

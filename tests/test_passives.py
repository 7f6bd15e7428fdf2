import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ebes import kits, passives
from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]

# the resistor and capacitor corners of each kit, from low to high
ORDER = {"sg13g2": ("bcs", "typ", "wcs"), "sky130": ("low", "typ", "high")}


def locked_corners(kit_name):
    with open(ROOT / "signoff" / f"mixer_{kit_name}.limits.toml", "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """Every locked mixer corner of both kits, and the outer resistor corners at tt and 27 C."""
    found = {}
    for kit_name, (low, _, high) in ORDER.items():
        corners = locked_corners(kit_name)
        for name, value in (("tt_low", low), ("tt_high", high)):
            corners[name] = {"process": "tt", "temp": 27, "res": value, "cap": value}
        found[kit_name] = passives.characterise_all(kit_name, corners, len(os.sched_getaffinity(0)),
                                                    tmp_path_factory.mktemp(f"passives_{kit_name}"))
    return found


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


# hand calculations at tt and 27 C

def test_rppd_against_the_kit_symbol(characterised):
    # value of $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/sg13g2_pr/rppd.sym, with b = 0 and w, l in m
    w, l = 2e-6, 10e-6
    by_hand = 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)
    assert characterised["sg13g2"]["tt"].resistance(2.0, 10.0) == pytest.approx(by_hand, rel=0.01, abs=0)


# The symbol's value takes the width as w + 6 nm, as the rppd subcircuit does, but res_rppd
# (r3_cmc) adds its own xw of 6 nm on top, so the model's sheet term is l/(w + 12 nm).
@pytest.mark.xfail(strict=True, reason="listed miss: the rppd symbol's value is 1.1 % above the model at w = 0.5 um")
def test_rppd_symbol_at_the_least_width(characterised):
    w, l = 0.5e-6, 10e-6
    by_hand = 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)
    assert characterised["sg13g2"]["tt"].resistance(0.5, 10.0) == pytest.approx(by_hand, rel=0.005, abs=0)


def test_rppd_against_its_model(characterised):
    # rzspec/w at each end, rsh_rppd of res_typ over w + 6 nm of the subcircuit and xw of res_rppd
    w, l = 0.5, 10.0
    by_hand = 2 * 35.0 / w + 260.0 * l / (w + 0.006 + 0.006)
    assert characterised["sg13g2"]["tt"].resistance(w, l) == pytest.approx(by_hand, rel=1e-3, abs=0)


@pytest.mark.parametrize("w", (0.35, 2.85))
def test_res_high_po_against_its_model(characterised, w):
    # sky130_fd_pr__res_high_po of models_resistors.spice at nominal: one head of 345.8312 ohm
    # per square and a body of 325 ohm per square, whose temperature terms start at 30 C
    l = 10.0
    width = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    warming = 27 - 30
    body = 325.0 * (l + 0.247) / width * (1 + 0.514e-3 * warming + 0.122e-5 * warming ** 2)
    by_hand = 345.8312 / (width + 0.1558) + body
    assert characterised["sky130"]["tt"].resistance(w, l) == pytest.approx(by_hand, rel=1e-3, abs=0)


def test_cmim_against_its_model(characterised):
    # cmim_core of capacitors_mod.lib: cap_carea of cap_typ per um2 and CJSW per um of perimeter
    w, l = 10.0, 60.0
    by_hand = 1.5e-15 * w * l + 40e-18 * 2 * (w + l)
    assert characterised["sg13g2"]["tt"].capacitance(w, l) == pytest.approx(by_hand, rel=1e-3, abs=0)


def test_cap_mim_m3_1_against_its_model(characterised):
    # sky130_fd_pr__cap_mim_m3_1 at nominal: 2 fF/um2 over each side grown by 0.15 um
    w, l = 5.0, 30.0
    by_hand = 2e-15 * (w + 0.15) * (l + 0.15)
    assert characterised["sky130"]["tt"].capacitance(w, l) == pytest.approx(by_hand, rel=1e-3, abs=0)


# corners

SIZES = {
    "sg13g2": {"resistor": ((0.5, 0.5), (1.0, 20.0), (4.0, 3.0)), "mim": ((1.14, 1.2), (10.0, 60.0), (75.0, 75.0))},
    "sky130": {"resistor": ((0.35, 0.5), (1.41, 20.0), (5.73, 3.0)), "mim": ((2.0, 2.0), (5.0, 30.0), (30.0, 30.0))},
}


@pytest.mark.parametrize("kit_name", sorted(ORDER))
def test_resistance_rises_from_the_low_corner_to_the_high(characterised, kit_name):
    low, typical, high = (characterised[kit_name][name] for name in ("tt_low", "tt", "tt_high"))
    for w, l in SIZES[kit_name]["resistor"]:
        values = [corner.resistance(w, l) for corner in (low, typical, high)]
        assert values[0] < values[1] < values[2], (w, l, values)


@pytest.mark.parametrize("kit_name", sorted(ORDER))
def test_capacitance_rises_from_the_low_corner_to_the_high(characterised, kit_name):
    low, typical, high = (characterised[kit_name][name] for name in ("tt_low", "tt", "tt_high"))
    for w, l in SIZES[kit_name]["mim"]:
        values = [corner.capacitance(w, l) for corner in (low, typical, high)]
        assert values[0] < values[1] < values[2], (w, l, values)


@pytest.mark.parametrize("kit_name", sorted(ORDER))
def test_every_locked_mixer_corner_is_characterised(characterised, kit_name):
    corners = locked_corners(kit_name)
    assert list(characterised[kit_name])[:len(corners)] == list(corners)
    for name, corner in corners.items():
        found = characterised[kit_name][name]
        assert found.corner == {"process": corner["process"], "temp": corner["temp"],
                                "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
        for w, l in SIZES[kit_name]["resistor"]:
            assert math.isfinite(found.resistance(w, l)) and found.resistance(w, l) > 0
        for w, l in SIZES[kit_name]["mim"]:
            assert math.isfinite(found.capacitance(w, l)) and found.capacitance(w, l) > 0


def test_sizes_on_the_limits_are_taken(characterised):
    sg13g2 = characterised["sg13g2"]["tt"]
    sky130 = characterised["sky130"]["tt"]
    assert sg13g2.resistance(0.5, 0.5) > 0
    assert sky130.resistance(5.73, 0.5) > 0
    assert sg13g2.capacitance(1.14, 1000.0) > 0
    assert sg13g2.capacitance(75.0, 75.0) > 0
    assert sky130.capacitance(30.0, 30.0) > 0
    assert sky130.capacitance(2.0, 2.0) > 0


# the check of a fit

def test_the_fit_check_refuses_a_miss_at_either_end():
    def model(w, l):
        return w * l

    close = {(1.0, 1.0): 1.004, (2.0, 3.0): 6.0 / 1.004}
    passives.check_fit("close", model, close)
    first = {(1.0, 1.0): 1.006, (2.0, 3.0): 6.0}
    last = {(1.0, 1.0): 1.0, (2.0, 3.0): 6.0 * 1.006}
    for measured in (first, last):
        with pytest.raises(EbesError) as error:
            passives.check_fit("miss", model, measured)
        assert "0.60 %" in one_line(error)
    with pytest.raises(EbesError) as error:
        passives.check_fit("nan", model, {(1.0, 1.0): math.nan})
    one_line(error)


def test_a_fit_with_a_non_positive_term_is_refused():
    for model in (passives.WidthScaledResistor(70.0, -260.0, 0.012), passives.GrownPlate(0.0, 0.15),
                  passives.PerWidthResistor({0.35: (963.0, math.inf)})):
        with pytest.raises(EbesError) as error:
            passives.check_terms("bad", model)
        one_line(error)


@pytest.mark.parametrize("vectors, sign", [
    ({}, -1),
    ({"i(vr0)": np.array([0.0])}, -1),
    ({"i(vr0)": np.array([1e-4])}, -1),
    ({"i(vr0)": np.array([math.nan])}, -1),
    ({"i(vr0)": np.array([-1e-4, -1e-4])}, -1),
    ({"i(vr0)": np.array([-1e-13])}, 1),
])
def test_unreadable_values_are_refused(vectors, sign):
    with pytest.raises(EbesError) as error:
        passives.read_values(vectors, ["i(vr0)"], "run/resistors.raw", sign)
    one_line(error)


# bad input

def test_an_unknown_kit_is_refused(tmp_path):
    with pytest.raises(EbesError) as error:
        passives.characterise("nokit", {"process": "tt", "temp": 27}, tmp_path)
    assert "nokit" in one_line(error)
    with pytest.raises(EbesError) as error:
        passives.characterise_all("nokit", {"tt": {"process": "tt", "temp": 27}}, 1, tmp_path)
    assert "nokit" in one_line(error)


@pytest.mark.parametrize("kit_name, w, l, words", [
    ("sky130", 0.5, 10.0, "not one of the kit's widths"),
    ("sky130", 0.36, 10.0, "not one of the kit's widths"),
    ("sg13g2", 0.495, 10.0, "under the kit's least, 0.5 um"),
    ("sg13g2", 1.0, 0.495, "length 0.495 um is under the kit's least, 0.5 um"),
    ("sky130", 1.41, 0.495, "length 0.495 um is under the kit's least, 0.5 um"),
    ("sg13g2", "1", 10.0, "finite number"),
    ("sky130", 1.41, math.nan, "finite number"),
])
def test_a_resistor_outside_the_kit_is_refused(characterised, kit_name, w, l, words):
    with pytest.raises(EbesError) as error:
        characterised[kit_name]["tt"].resistance(w, l)
    assert words in one_line(error)


@pytest.mark.parametrize("kit_name, w, l, words", [
    ("sg13g2", 1000.005, 1.2, "width 1000 um is over the kit's largest side"),
    ("sg13g2", 1.2, 1000.005, "length 1000 um is over the kit's largest side"),
    ("sky130", 30.005, 10.0, "width 30.005 um is over the kit's largest side, 30 um"),
    ("sky130", 10.0, 30.005, "length 30.005 um is over the kit's largest side, 30 um"),
    ("sg13g2", 1.135, 10.0, "under the kit's least side, 1.14 um"),
    ("sky130", 10.0, 1.995, "under the kit's least side, 2 um"),
    ("sg13g2", 1.14, 1.14, "under the kit's least area, 1.3 um2"),
    ("sg13g2", 75.0, 75.005, "over the kit's largest area, 5625 um2"),
    ("sg13g2", 75.005, 75.0, "over the kit's largest area, 5625 um2"),
])
def test_a_mim_unit_outside_the_kit_is_refused(characterised, kit_name, w, l, words):
    with pytest.raises(EbesError) as error:
        characterised[kit_name]["tt"].capacitance(w, l)
    assert words in one_line(error)


@pytest.mark.parametrize("kit_name, corner", [
    ("sg13g2", {"process": "tt", "temp": 27, "res": "nom"}),
    ("sg13g2", {"process": "tt", "temp": 27, "cap": "high"}),
    ("sky130", {"process": "tt", "temp": 27, "res": "bcs", "cap": "bcs"}),
    ("sky130", {"process": "tt", "temp": 27, "res": "low"}),
    ("sky130", {"process": "tx", "temp": 27}),
    ("sg13g2", {"process": "tt"}),
    ("sg13g2", {"process": "tt", "temp": True}),
    ("sg13g2", "tt"),
])
def test_a_bad_corner_is_refused(tmp_path, kit_name, corner):
    with pytest.raises(EbesError) as error:
        passives.characterise(kit_name, corner, tmp_path)
    one_line(error)
    assert not list(tmp_path.rglob("run_*"))


@pytest.mark.parametrize("kit_name, line", [
    ("sg13g2", ".lib cornerRES.lib res_none"),
    ("sky130", '.include "/nonexistent/models.spice"'),
])
def test_a_failed_run_is_refused(tmp_path, monkeypatch, kit_name, line):
    kit = kits.load(kit_name)
    model_lines = kit.model_lines
    monkeypatch.setattr(kit, "model_lines", lambda *corner: [*model_lines(*corner), line])
    with pytest.raises(EbesError) as error:
        passives.characterise_all(kit_name, {"tt": {"process": "tt", "temp": 27}}, 1, tmp_path)
    assert "ngspice" in one_line(error)


@pytest.mark.parametrize("jobs", (0, -1, 1.5, True))
def test_a_bad_job_count_is_refused(tmp_path, jobs):
    with pytest.raises(EbesError) as error:
        passives.characterise_all("sg13g2", {"tt": {"process": "tt", "temp": 27}}, jobs, tmp_path)
    one_line(error)


# the SKY130 library lines

def section(name):
    """Lines of a section of the kit's library, comments dropped and includes made absolute."""
    folder = Path(kits.load("sky130").pdk_dir()) / "libs.tech" / "combined"
    lines = [line.strip() for line in (folder / "sky130.lib.spice").read_text().splitlines()]
    body = lines[lines.index(f".lib {name}") + 1:lines.index(f".endl {name}")]
    found = []
    for line in body:
        if not line or line.startswith("*"):
            continue
        if line.startswith(".include"):
            line = f'.include "{folder / line.split()[1]}"'
        found.append(line)
    return found


@pytest.mark.parametrize("name, res, cap", [
    ("ll", "low", "low"), ("hh", "high", "high"), ("hl", "high", "low"), ("lh", "low", "high"),
])
def test_sky130_passive_corners_match_the_kit_sections(name, res, cap):
    # the kit's own sections of typical transistors with outer resistors and capacitors
    assert kits.load("sky130").model_lines("tt", res, cap) == section(name)


def test_sky130_typical_passives_keep_the_kit_section():
    sky130 = kits.load("sky130")
    assert sky130.model_lines("ss") == sky130.mos_model_lines("ss")


@pytest.mark.parametrize("corner", [("tt", "typ", "low"), ("tt", "high", "typ"), ("tt", "nom", "nom"), ("xx",)])
def test_sky130_model_lines_refuse_unknown_corners(corner):
    with pytest.raises(ValueError):
        kits.load("sky130").model_lines(*corner)

import copy
import json
import os

import pytest

from ebes import sized
from ebes.errors import EbesError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HAND = json.load(open(os.path.join(ROOT, "tests", "cases", "mixer_sg13g2.hand.json")))


def changed(change):
    design = copy.deepcopy(HAND)
    change(design)
    return design


def test_hand_sized_design_passes():
    assert sized.check(copy.deepcopy(HAND))["sized_by"] == "hand"


@pytest.mark.parametrize("change", [
    lambda d: d.update(devices=5),
    lambda d: d.update(devices=[]),
    lambda d: d["devices"].append("M7"),
    lambda d: d["devices"][0].update(pins=["XP"]),
    lambda d: d["devices"][0]["pins"].pop("b"),
    lambda d: d["devices"][0].update(fingers=0),
    lambda d: d["devices"][0].update(fingers=2.5),
    lambda d: d["devices"][0].update(l_um="0.13"),
    lambda d: d["devices"][6].update(w_um=0.0),
    lambda d: d["devices"][1].update(name="M1"),
    lambda d: d["devices"][-1].update(dummy_of="M9"),
    lambda d: d["devices"][0].update(kind="pnp"),
    lambda d: d.pop("cell"),
    lambda d: d.update(kit="nokit"),
], ids=["devices_not_list", "no_devices", "device_not_object", "pins_not_object", "pin_missing",
        "zero_fingers", "fractional_fingers", "length_as_text", "zero_resistor_width", "name_twice",
        "dummy_of_nothing", "unknown_kind", "no_cell", "nokit"])
def test_broken_design_is_refused(change):
    with pytest.raises(EbesError):
        sized.check(changed(change))


CASES = {
    kit: json.load(open(os.path.join(ROOT, "tests", "cases", f"views_{kit}.json")))
    for kit in ("sg13g2", "sky130")
}


def changed_case(kit, name, change):
    design = copy.deepcopy(CASES[kit])
    change(next(device for device in design["devices"] if device["name"] == name))
    return design


@pytest.mark.parametrize("kit", sorted(CASES))
def test_case_of_every_kind_passes(kit):
    assert sized.check(copy.deepcopy(CASES[kit]))["kit"] == kit


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_legal_res_high_po_width_passes(width):
    sized.check(changed_case("sky130", "RL1", lambda d: d.update(w_um=width)))


@pytest.mark.parametrize("kit, name, change, words", [
    ("sky130", "RL1", lambda d: d.update(w_um=1.0), "width"),
    ("sky130", "RL1", lambda d: d.update(w_um=0.7), "width"),
    ("sky130", "RL1", lambda d: d.update(w_um=0.0), "positive"),
    ("sky130", "RL1", lambda d: d.update(segments=0), "segments"),
    ("sky130", "CL1", lambda d: d.update(units=0), "units"),
    ("sg13g2", "CL1", lambda d: d.update(units=0), "units"),
    ("sky130", "CL1", lambda d: d.update(units=1.5), "units"),
    ("sky130", "CL1", lambda d: d.update(units=True), "units"),
    ("sky130", "CL1", lambda d: d.pop("units"), "units"),
    ("sg13g2", "CL1", lambda d: d.update(w_um=-10.0), "positive"),
    ("sg13g2", "CL1", lambda d: d.update(l_um="8"), "number"),
    ("sky130", "CL1", lambda d: d.update(pins={"plus": "IFP", "bottom": "VSS"}), "pins"),
    ("sg13g2", "CL1", lambda d: d.update(pins={"top": "IFP"}), "pins"),
    ("sky130", "RS1", lambda d: d.update(kind="rppd"), "kit sg13g2"),
    ("sky130", "CL1", lambda d: d.update(kind="cap_cmim"), "kit sg13g2"),
    ("sg13g2", "RS1", lambda d: d.update(kind="res_high_po"), "kit sky130"),
    ("sg13g2", "CL1", lambda d: d.update(kind="cap_mim_m3_1"), "kit sky130"),
], ids=["illegal_width", "width_between_legal_ones", "zero_width", "zero_segments", "zero_units",
        "zero_units_sg13g2", "fractional_units", "units_as_true", "no_units", "negative_capacitor_width",
        "capacitor_length_as_text", "capacitor_pin_named_wrongly", "capacitor_pin_missing", "rppd_on_sky130",
        "cap_cmim_on_sky130", "res_high_po_on_sg13g2", "cap_mim_on_sg13g2"])
def test_bad_device_is_refused_in_one_line(kit, name, change, words):
    with pytest.raises(EbesError) as refusal:
        sized.check(changed_case(kit, name, change))
    message = str(refusal.value)
    assert "\n" not in message
    assert message.startswith(f"device {name}: ") and words in message, message

import copy
import json
import os

import pytest

from ebes import sized
from ebes.errors import EbesError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HAND = json.load(open(os.path.join(ROOT, "designs", "mixer_sg13g2.hand.json")))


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

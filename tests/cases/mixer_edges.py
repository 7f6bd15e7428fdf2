import argparse
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from ebes.kits import sg13g2 as kit  # noqa: E402

CORE = ("M1", "M2", "M3", "M4", "M5", "M6")
REPLICA = ("MR1", "MR3")

# the least capacitor side whose square meets the least area, on the drawing grid
LEAST_SIDE_UM = math.ceil(math.sqrt(kit.mim_area_min_um2) / kit.grid) * kit.grid
MOST_SIDE_UM = min(kit.mim_side_max_um, math.floor(math.sqrt(kit.mim_area_max_um2) / kit.grid) * kit.grid)


def low(device):
    """Every range at its lower edge."""
    if device["kind"] == "nmos":
        device["finger_w_um"] = kit.finger_w_min_um
        device["l_um"] = kit.l_min_um
        if device["name"] in CORE:
            device["fingers"] = 4
        elif device["name"] in REPLICA:
            device["fingers"] = 2
    elif device["kind"] == kit.resistor_kind:
        device.update(w_um=kit.resistor_w_min_um, l_um=kit.resistor_l_min_um, segments=1)
    elif device["kind"] == kit.capacitor_kind:
        device.update(w_um=LEAST_SIDE_UM, l_um=LEAST_SIDE_UM, units=1)


def high(device):
    """Every range at its upper edge somewhere in the block, where the block stays drawable.

    The widest resistor takes one segment and the most segments take the narrowest body,
    because the two together would draw a resistor 2.6 mm wide.
    """
    name = device["name"]
    if device["kind"] == "nmos":
        device["finger_w_um"] = kit.finger_w_max_um
        device["l_um"] = kit.l_max_um
        if name in CORE:
            device["fingers"] = kit.fingers_max
        elif name in REPLICA:
            device["fingers"] = 2
    elif device["kind"] == kit.resistor_kind:
        if name.startswith("RS"):
            device.update(w_um=kit.resistor_w_max_um, l_um=kit.resistor_l_max_um, segments=1)
        elif name in ("RD1", "RD2"):
            device.update(w_um=kit.resistor_w_min_um, l_um=kit.resistor_l_max_um, segments=kit.resistor_segments_max)
        else:
            device.update(w_um=kit.resistor_w_min_um, l_um=kit.resistor_l_max_um, segments=1)
    elif device["kind"] == kit.capacitor_kind:
        device.update(w_um=MOST_SIDE_UM, l_um=MOST_SIDE_UM, units=kit.mim_units_max)


EDGES = {"low": low, "high": high}


def edge(design, name):
    """The sized design redrawn at one edge of the kit module's ranges, under the block's own cell name."""
    design = json.loads(json.dumps(design))
    for device in design["devices"]:
        EDGES[name](device)

    # dummies follow the width and length of their device
    parents = {device["name"]: device for device in design["devices"]}
    for device in design["devices"]:
        if "dummy_of" in device:
            parent = parents[device["dummy_of"]]
            device["finger_w_um"] = parent["finger_w_um"]
            device["l_um"] = parent["l_um"]
    design["sized_by"] = f"tests/cases/mixer_edges.py {name}"
    for key in ("predicted", "limit_margins", "misses", "note"):
        design.pop(key, None)
    return design


def main(argv=None):
    parser = argparse.ArgumentParser(description="A sized SG13G2 mixer redrawn at the edges of the layout's ranges.")
    parser.add_argument("edge", choices=sorted(EDGES))
    parser.add_argument("sized", help="sized json of the block")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    with open(args.sized) as handle:
        design = edge(json.load(handle), args.edge)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump(design, handle, indent=1)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

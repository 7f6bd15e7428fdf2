import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(HERE)]

import klayout.db as db  # noqa: E402

from ebes import sized  # noqa: E402
from ebes.errors import EbesError  # noqa: E402
from primitives import Bar, Canvas, MosArray, Rppd, guard_ring, snap_down, via_stack  # noqa: E402
from route import Router  # noqa: E402

UNIT_GAP = 600
HALF_GAP = 1200
ROW_GAP = 600
RING_MARGIN = 1500

# the degeneration is about 10 ohm, so its wiring gets many parallel vias and a wide trunk,
# and the loads take more stubs than the default for the supply current
SOURCE_STUBS = {"M1": 10, "M2": 10}
RESISTOR_STUBS = {"RS1": 16, "RS2": 16, "RL1": 5, "RL2": 5}
TRUNK_WIDTHS = {"SP": 1600, "SN": 1600, "XP": 800, "XN": 800, "IFP": 800, "IFN": 800,
                "VDD": 800, "VSS": 800}

# the quad in common centroid, each letter one unit: ABBA over BAAB on each input drain
QUAD_ROWS = (("M3", "M4", "M6", "M5"), ("M4", "M3", "M5", "M6"))
PAIR_ROWS = (("M1", "M2"), ("M2", "M1"))


def _device(design, name):
    for device in design["devices"]:
        if device["name"] == name:
            return device
    raise EbesError(f"the sized design has no device {name}")


def _dummies(design, name):
    return [d for d in design["devices"] if d.get("dummy_of") == name]


def _unit(design, name, units=2):
    device = _device(design, name)
    if device["fingers"] % (2 * units):
        raise EbesError(f"{name}: {device['fingers']} fingers do not split into {units} even units")
    dummy_fingers = sum(d["fingers"] for d in _dummies(design, name))
    if dummy_fingers != 2 * units:
        raise EbesError(f"{name}: the layout draws {2 * units} dummy fingers, the design lists {dummy_fingers}")
    return MosArray(device["fingers"] // units, device["finger_w_um"], device["l_um"], dummies=True)


def _place_row(canvas, router, design, names, y, placements):
    """Place one row of units centred on x = 0, with a wider gap between the halves."""
    arrays = [_unit(design, name) for name in names]
    half = len(arrays) // 2
    left = sum(a.width for a in arrays[:half]) + (half - 1) * UNIT_GAP + HALF_GAP // 2
    x = -snap_down(left)
    for index, (name, array) in enumerate(zip(names, arrays)):
        bars = array.draw(canvas, x, y)
        pins = _device(design, name)["pins"]
        router.add(pins["s"], bars["s"], stubs=SOURCE_STUBS.get(name, 2))
        router.add(pins["d"], bars["d"], stubs=2)
        router.add(pins["g"], bars["g"])
        router.add(_dummies(design, name)[0]["pins"]["g"], bars["dummy"])
        placements.setdefault(name, []).append((x, y, x + array.width, y + array.w))
        x += array.width + (HALF_GAP if index == half - 1 else UNIT_GAP)


def _place_resistors(canvas, router, design, names, y, grounded):
    """Place two resistors about x = 0; a bottom head on VSS is left for the ring."""
    resistors = [_device(design, name) for name in names]
    shapes = [Rppd(r["w_um"], r["l_um"], r["segments"]) for r in resistors]
    xs = [-HALF_GAP // 2 - shapes[0].width, HALF_GAP // 2]
    for name, device, shape, x in zip(names, resistors, shapes, xs):
        x = snap_down(x)
        bottom, top = shape.draw(canvas, x, y)
        for terminal, net in ((top, device["pins"]["a"]), (bottom, device["pins"]["b"])):
            if net == "VSS" and terminal is bottom:
                grounded.append(terminal)
                continue
            via_stack(canvas, terminal.x1, terminal.y1, terminal.x2, terminal.y2, "Metal1", "Metal2")
            router.add(net, Bar("Metal2", terminal.x1, terminal.y1, terminal.x2, terminal.y2),
                       stubs=RESISTOR_STUBS.get(name, 2))
    return max(s.height for s in shapes)


def build(design):
    """Draw the core; return the layout and the diffusion box of every unit by device."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(design["cell"])
    canvas = Canvas(layout, cell)
    router = Router(canvas, -40000, 40000, -40000, 80000)
    placements = {}

    # source resistors, input pair, switch quad, loads, from the bottom up
    y = 0
    grounded = []
    height = _place_resistors(canvas, router, design, ("RS1", "RS2"), y, grounded)
    y += height + ROW_GAP
    for names in PAIR_ROWS + QUAD_ROWS:
        arrays = [_unit(design, name) for name in names]
        bottom = min(a.bottom for a in arrays)
        _place_row(canvas, router, design, names, y - bottom, placements)
        y += max(a.top for a in arrays) - bottom + ROW_GAP
    height = _place_resistors(canvas, router, design, ("RL1", "RL2"), y, grounded)
    y += height

    # everything so far, ringed on vss
    box = cell.bbox()
    ring = (snap_down(box.left - RING_MARGIN), snap_down(box.bottom - RING_MARGIN),
            snap_down(box.right + RING_MARGIN) + 5, snap_down(box.top + RING_MARGIN) + 5)
    inner = guard_ring(canvas, *ring)

    # the degeneration current returns on a wide bus below the resistors, not on the ring
    if not grounded:
        raise EbesError("no resistor head is on VSS, so the VSS bus has nothing to carry")
    for terminal in grounded:
        # a strap from a head above the bottom row would cross the devices
        if terminal.y1 - inner[1] > 2 * RING_MARGIN:
            raise EbesError("a grounded resistor head lies too far from the ring")
    bus_top = min(terminal.y1 for terminal in grounded)
    via_stack(canvas, ring[0], ring[1], ring[2], bus_top, "Metal1", "Metal2")
    for terminal in grounded:
        canvas.box("Metal1", terminal.x1, bus_top - 100, terminal.x2, terminal.y2)
    for net, width in TRUNK_WIDTHS.items():
        router.widen(net, width)
    trunks = router.run()

    # vss trunk reaches both sides of the ring through a via stack
    vss = trunks["VSS"]
    canvas.box("Metal4", ring[0], vss.y1, ring[2], vss.y2)
    for x1 in (ring[0], ring[2] - 400):
        via_stack(canvas, x1, vss.y1 - 50, x1 + 400, vss.y2 + 50, "Metal1", "Metal4")

    # a pin on every port, on its trunk, and VSS on the middle of its bus
    for port in design["ports"]:
        trunk = trunks.get(port)
        if trunk is None:
            raise EbesError(f"port {port} joins no device")
        if port == "VSS":
            canvas.pin("Metal2", port, -2000, ring[1], 2000, bus_top)
        else:
            canvas.pin("Metal4", port, trunk.x1, trunk.y1, trunk.x2, trunk.y2)
    return layout, placements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/mixer.py")
    parser.add_argument("--sized", default="build/sized/mixer_sg13g2.hand.json")
    parser.add_argument("--out", default="build/gds/mixer_sg13g2.gds")
    args = parser.parse_args(argv)
    try:
        design = sized.load(args.sized)
        if design["kit"] != "sg13g2":
            raise EbesError(f"layout/mixer.py draws on sg13g2 only, the design is for {design['kit']}")
        layout, _ = build(design)
    except (EbesError, ValueError) as error:
        print(f"layout/mixer.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    partial = args.out + ".partial.gds"
    layout.write(partial)
    os.replace(partial, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.dirname(HERE)]

import klayout.db as db  # noqa: E402

from ebes import sized  # noqa: E402
from ebes.errors import EbesError  # noqa: E402
from ebes.kits import sg13g2 as kit  # noqa: E402
from primitives import R, Bar, Canvas, Mim, MosArray, Rppd, guard_ring, snap_down, via_array, via_stack  # noqa: E402
from route import Router  # noqa: E402

UNIT_GAP = 600
HALF_GAP = 1200

# resistor strings side by side keep their implant, salicide and EXTBlock layers apart
RESISTOR_SPACE = 1000

# rows of units are 1.2 um apart, a resistor row 2 um from its neighbours, each gap with a
# substrate tap strip along its middle, because the latch-up rule wants a tap within 20 um
# of every n+ diffusion and the ring alone is farther than that from the middle of the core
ROW_GAP = 1200
RESISTOR_GAP = 2000
TAP_HEIGHT = 300
BIAS_GAP = 2000

# Every contact of the ring and the strips becomes a node of VSS in the extracted netlist,
# and VSS carries no current there, so they are spaced as far as the rules allow.
RING_PITCH = 1000
TAP_PITCH = 2000
TAP_SETBACK = 1000

# a row of units and its gap take at least this much height, which holds the trunks of its
# nets when the fingers are short
ROW_PITCH_MIN = 10000
RING_MARGIN = 1500

# the band of coupling capacitors keeps this far from the core, so that stubs and trunks
# pass between them, and the capacitor columns this far from each other
CAPACITOR_GAP = 8000
COLUMN_GAP = 3000

# Nets that carry the core's current get wide trunks, many stubs, and resistor heads whose
# metal2 grows away from the body, because a via cut is about 9 ohm in the extraction and
# a head of one row of cuts left the loads 4 ohm from VDD in an extracted probe.
CARRYING = ("SP", "SN", "XP", "XN", "IFP", "IFN", "VDD")

# The RF gates' series resistance works against their capacitance at 2.14 GHz. Routed on
# 0.3 um trunks and single cuts it reached 84 to 108 ohm and cost 2.4 dB of gain at tt.
RF_GATES = ("GP", "GN")
TRUNK_WIDTHS = {net: 1600 for net in CARRYING}
HEAD_PAD = 1000

# nets whose spine runs on the right of the rows
SPINES_RIGHT = ("XN", "IFN", "GN", "LN")

# The input pair is one row in common centroid, ABBA, each unit straight above its own
# strings of the source resistor, so that its source strap drops onto them on metal2. The
# degeneration is about 10 ohm, and a route up through the vias to metal4 and back added
# 7 ohm to it in an extracted probe.
PAIR_ROW = ("M1", "M2", "M2", "M1")
SOURCES = {"M1": "RS1", "M2": "RS2"}

# the quad in common centroid, each letter one unit: ABBA over BAAB on each input drain
QUAD_ROWS = (("M3", "M4", "M6", "M5"), ("M4", "M3", "M5", "M6"))

# the replica and the bias resistors in one row above the loads, mirrored where they come in pairs
BIAS_ROW = (("RG3", "RG1", "RD1"), ("MR3", "MR1", "RSR"), ("RD2", "RG2", "RG4"))

# the replica's arrays are a few fingers wide, so their bars are drawn at least this long
NARROW_BAR = 4000

# coupling capacitors from left to right, each a column of its units, with the input pin
# along the top edge of the bottom plate
CAPACITOR_COLUMNS = ("CC3", "CC1", "CC2", "CC4")
PIN_DEPTH = 500
TAIL = 1400


def _device(design, name):
    for device in design["devices"]:
        if device["name"] == name:
            return device
    raise EbesError(f"the sized design has no device {name}")


def _strings(design, name):
    """A resistor, or its strings in parallel when the sizer split it into NAMEA, NAMEB and so on."""
    found = [d for d in design["devices"] if d["name"] == name or
             (d["name"][:-1] == name and d["name"][-1].isupper() and d["kind"] == kit.resistor_kind)]
    return sorted(found, key=lambda d: d["name"])


def _dummies(design, name):
    return [d for d in design["devices"] if d.get("dummy_of") == name]


def _outside(name, field, value, low, high):
    if not low <= value <= high:
        raise EbesError(f"{name}: {field} {value:g} is outside the kit's range {low:g} to {high:g}")


def check_ranges(design):
    """Refuse a device that the primitives do not draw, naming the device and its field."""
    for device in design["devices"]:
        name = device["name"]
        if device["kind"] == "nmos":
            _outside(name, "finger_w_um", device["finger_w_um"], kit.finger_w_min_um, kit.finger_w_max_um)
            _outside(name, "l_um", device["l_um"], kit.l_min_um, kit.l_max_um)
            _outside(name, "fingers", device["fingers"], 2, kit.fingers_max)
        elif device["kind"] == kit.resistor_kind:
            _outside(name, "w_um", device["w_um"], kit.resistor_w_min_um, kit.resistor_w_max_um)
            _outside(name, "l_um", device["l_um"], kit.resistor_l_min_um, kit.resistor_l_max_um)
            _outside(name, "segments", device["segments"], 1, kit.resistor_segments_max)
        elif device["kind"] == kit.capacitor_kind:
            _outside(name, "w_um", device["w_um"], kit.mim_side_min_um, kit.mim_side_max_um)
            _outside(name, "l_um", device["l_um"], kit.mim_side_min_um, kit.mim_side_max_um)
            _outside(name, "area", device["w_um"] * device["l_um"], kit.mim_area_min_um2, kit.mim_area_max_um2)
            _outside(name, "units", device["units"], 1, kit.mim_units_max)
        else:
            raise EbesError(f"{name}: the layout draws no {device['kind']}")


def _array(design, name, units):
    device = _device(design, name)
    if device["fingers"] % (2 * units):
        raise EbesError(f"{name}: {device['fingers']} fingers do not split into {units} even units")
    dummy_fingers = sum(d["fingers"] for d in _dummies(design, name))
    if dummy_fingers != 2 * units:
        raise EbesError(f"{name}: the layout draws {2 * units} dummy fingers, the design lists {dummy_fingers}")
    return MosArray(device["fingers"] // units, device["finger_w_um"], device["l_um"], dummies=True)


def _stubs(net, bar):
    """Stubs over a bar: half of the tracks over it for an RF gate net, a third for a net that
    carries the core's current, because each stub's vias are some ohms, and two for any other."""
    if net in RF_GATES:
        return max(2, (bar.x2 - bar.x1) // 560 // 2)
    if net not in CARRYING:
        return 2
    return max(2, (bar.x2 - bar.x1) // 560 // 3)


def _tie_down(canvas, bar, strip):
    """Join a metal1 bar on VSS to the tap strip below it."""
    if bar.layer != "Metal1" or bar.y1 <= strip + TAP_HEIGHT:
        raise EbesError("a VSS bar to tie down lies on another layer or not above its tap strip")
    canvas.box("Metal1", bar.x1, strip, bar.x2, bar.y2)


def _add_mos(canvas, router, design, name, bars, group, strip, terminals=("s", "d", "g")):
    """Route the terminals of a unit, and tie its dummies, which are on VSS, down to the strip below."""
    pins = _device(design, name)["pins"]
    for terminal in terminals:
        router.add(pins[terminal], bars[terminal], stubs=_stubs(pins[terminal], bars[terminal]), group=group)
    if _dummies(design, name)[0]["pins"]["g"] != "VSS":
        raise EbesError(f"the dummies of {name} are not on VSS, and the layout ties every dummy to VSS")
    _tie_down(canvas, bars["dummy"], strip)


def _place_row(canvas, router, design, names, y, placements, group, strip):
    """Place one row of core units centred on x = 0, with a wider gap between the halves.

    A unit narrower than NARROW_BAR takes that width, with its bars drawn across it.
    """
    arrays = [_array(design, name, 2) for name in names]
    widths = [max(a.width, NARROW_BAR) for a in arrays]
    half = len(arrays) // 2
    left = sum(widths[:half]) + (half - 1) * UNIT_GAP + HALF_GAP // 2
    x = -snap_down(left)
    for index, (name, array, width) in enumerate(zip(names, arrays, widths)):
        offset = snap_down((width - array.width) // 2)
        bars = _widen(canvas, array.draw(canvas, x + offset, y), width)
        _add_mos(canvas, router, design, name, bars, group, strip)
        placements.setdefault(name, []).append((x + offset, y, x + offset + array.width, y + array.w))
        x += width + (HALF_GAP if index == half - 1 else UNIT_GAP)


def _place_input_pair(canvas, router, design, y, placements, grounded, taps):
    """The source strings in a row at y and the input pair's units above them; returns the top."""
    arrays = [_array(design, name, 2) for name in PAIR_ROW]
    strings = {}
    for name, resistor in SOURCES.items():
        found = _resistor_shapes(design, resistor)
        if not found or len(found) % 2:
            raise EbesError(f"{resistor} has {len(found)} strings, and each unit of {name} needs its own half of them")
        strings[name] = [found[:len(found) // 2], found[len(found) // 2:]]

    # a slot a unit, as wide as the unit or its strings
    slots = []
    for name, array in zip(PAIR_ROW, arrays):
        mine = strings[name].pop(0)
        span = sum(_footprint(shape) for _, shape in mine) + (len(mine) - 1) * RESISTOR_SPACE
        slots.append((name, array, mine, span, max(array.width, span, NARROW_BAR)))
    height = max(shape.height for slot in slots for _, shape in slot[2])
    taps.append(snap_down(y + height + (RESISTOR_GAP - TAP_HEIGHT) // 2))
    row_y = y + height + RESISTOR_GAP - min(a.bottom for a in arrays)

    half = len(slots) // 2
    x = -snap_down(sum(slot[4] for slot in slots[:half]) + (half - 1) * RESISTOR_SPACE + HALF_GAP // 2)
    for index, (name, array, mine, span, width) in enumerate(slots):
        # strings centred in the slot, their heads on SP or SN kept for the drop
        sx = snap_down(x + (width - span) // 2)
        heads = []
        for device, shape in mine:
            head = _draw_resistor(canvas, router, device, shape, sx, y, placements, 0, grounded, routed=False)["a"]
            heads.append(head)
            sx = snap_down(sx + _footprint(shape) + RESISTOR_SPACE)

        # the two units of a device join on a trunk, which carries only what they do not share
        router.add(_device(design, name)["pins"]["s"], heads[0], stubs=2, group=0)

        # the unit centred over them, its source strap dropped onto each head
        ux = snap_down(x + (width - array.width) // 2)
        bars = _widen(canvas, array.draw(canvas, ux, row_y), NARROW_BAR)
        _add_mos(canvas, router, design, name, bars, 1, taps[-1], terminals=("d", "g"))
        strap = bars["s"]
        for head in heads:
            x1, x2 = max(strap.x1, head.x1), min(strap.x2, head.x2)
            if x2 - x1 < R["M2.a"] * 4:
                raise EbesError(f"the source strap of {name} overlaps its string by too little to drop onto it")
            canvas.box("Metal2", x1, head.y1, x2, strap.y2)
        placements.setdefault(name, []).append((ux, row_y, ux + array.width, row_y + array.w))
        x += width + (HALF_GAP if index == half - 1 else RESISTOR_SPACE)
    return row_y + max(a.top for a in arrays)


def _resistor_shapes(design, name):
    return [(device, Rppd(device["w_um"], device["l_um"], device["segments"])) for device in _strings(design, name)]


def _footprint(shape):
    return max(shape.width, NARROW_BAR)


def _draw_resistor(canvas, router, device, shape, x, y, placements, group, grounded=None, strip=None, routed=True):
    """Draw one string centred in its footprint; return its terminals' metal2 bars by pin.

    A bottom head on VSS goes to the bus below when grounded is a list, or down to the tap
    strip below when one is given. A narrow head leaves no room for a stub, so each terminal's
    metal2 bar runs over the footprint, or over its half of it when both terminals lie at the
    bottom. Metal2 crosses the other heads' metal1 without a via, so it joins nothing else.
    """
    width = _footprint(shape)
    left = snap_down(x + (width - shape.width) // 2)
    first, last = shape.draw(canvas, left, y)
    placements[device["name"]] = [(left, y, left + shape.width, y + shape.height)]
    middle = snap_down(x + width // 2)
    if first.y1 == last.y1:
        spans = ((x, middle - 150), (middle + 150, x + width))
    else:
        spans = ((x, x + width), (x, x + width))
    bars = {}
    for terminal, pin, (x1, x2) in ((last, "a", spans[1]), (first, "b", spans[0])):
        net = device["pins"][pin]
        if net == "VSS" and terminal is first and grounded is not None:
            grounded.append(terminal)
            continue
        if net == "VSS" and terminal is first and strip is not None:
            _tie_down(canvas, terminal, strip)
            continue
        via_stack(canvas, terminal.x1, terminal.y1, terminal.x2, terminal.y2, "Metal1", "Metal2")
        y1, y2 = terminal.y1, terminal.y2
        if net in CARRYING and terminal.y1 > y + shape.height // 2:
            y2 += HEAD_PAD
        elif net in CARRYING:
            y1 -= HEAD_PAD
        bar = Bar("Metal2", min(x1, terminal.x1), y1, max(x2, terminal.x2), y2)
        canvas.box("Metal2", bar.x1, bar.y1, bar.x2, bar.y2)
        bars[pin] = bar
        if routed:
            router.add(net, bar, stubs=_stubs(net, bar), group=group)
    return bars


def _place_resistor_pair(canvas, router, design, names, y, placements, group):
    """Two resistors, each with its strings, mirrored about x = 0; returns the height taken."""
    left, right = (_resistor_shapes(design, name) for name in names)
    if len(left) != len(right):
        raise EbesError(f"{names[0]} and {names[1]} have different numbers of strings")
    height = 0
    x = -HALF_GAP // 2
    for (device, shape) in left:
        x -= _footprint(shape)
        _draw_resistor(canvas, router, device, shape, snap_down(x), y, placements, group)
        x -= RESISTOR_SPACE
        height = max(height, shape.height)
    x = HALF_GAP // 2
    for (device, shape) in right:
        _draw_resistor(canvas, router, device, shape, snap_down(x), y, placements, group)
        x += _footprint(shape) + RESISTOR_SPACE
        height = max(height, shape.height)
    return height


def _bias_parts(design):
    """Widths and drawing callbacks of the bias row, left to right, with the gap after each."""
    parts = []
    for group in BIAS_ROW:
        for name in group:
            device = _device(design, name) if name in ("MR1", "MR3") else None
            if device is not None:
                array = _array(design, name, 1)
                parts.append((name, max(array.width, NARROW_BAR), array))
            else:
                for string, shape in _resistor_shapes(design, name):
                    parts.append((string["name"], _footprint(shape), (string, shape)))
    return parts


def _widen(canvas, bars, width):
    """Lengthen the metal2 bars of a narrow array about its centre, so that each finds free stubs."""
    widened = {}
    for terminal, bar in bars.items():
        if bar.layer != "Metal2" or bar.x2 - bar.x1 >= width:
            widened[terminal] = bar
            continue
        centre = (bar.x1 + bar.x2) // 2
        x1 = min(bar.x1, snap_down(centre - width // 2))
        x2 = max(bar.x2, snap_down(centre + width // 2))
        canvas.box("Metal2", x1, bar.y1, x2, bar.y2)
        widened[terminal] = Bar("Metal2", x1, bar.y1, x2, bar.y2)
    return widened


def _place_bias_row(canvas, router, design, y, placements, group, strip):
    parts = _bias_parts(design)
    if not parts:
        return 0
    total = sum(width for _, width, _ in parts) + (len(parts) - 1) * BIAS_GAP
    x = -snap_down(total // 2)
    height = 0
    for name, width, drawing in parts:
        if isinstance(drawing, MosArray):
            bottom = drawing.bottom
            offset = snap_down((width - drawing.width) // 2)
            bars = _widen(canvas, drawing.draw(canvas, x + offset, y - bottom), NARROW_BAR)
            _add_mos(canvas, router, design, name, bars, group, strip)
            placements.setdefault(name, []).append((x + offset, y - bottom, x + offset + drawing.width,
                                                    y - bottom + drawing.w))
            height = max(height, drawing.top - bottom)
        else:
            device, shape = drawing
            _draw_resistor(canvas, router, device, shape, x, y, placements, group, strip=strip)
            height = max(height, shape.height)
        x = snap_down(x + width + BIAS_GAP)
    return height


def _place_capacitors(canvas, router, design, y, placements, group):
    """The coupling capacitors in a band of columns above the core."""
    present = [name for name in CAPACITOR_COLUMNS if any(d["name"] == name for d in design["devices"])]
    if not present:
        return
    if present != list(CAPACITOR_COLUMNS):
        raise EbesError(f"the layout draws all four coupling capacitors or none, the design has {', '.join(present)}")
    shapes = []
    for name in CAPACITOR_COLUMNS:
        device = _device(design, name)
        shapes.append((device, Mim(device["w_um"], device["l_um"], device["units"], column=True,
                                       mirror=len(shapes) >= len(CAPACITOR_COLUMNS) // 2)))
    drops = {}
    half = len(shapes) // 2
    left = sum(shape.width for _, shape in shapes[:half]) + (half - 1) * COLUMN_GAP + HALF_GAP // 2
    x = -snap_down(left)
    for index, (device, shape) in enumerate(shapes):
        plates = shape.draw(canvas, x, y)
        # The top plate comes down through a stack of every metal, which the router must not
        # cross, so its stubs land on a metal2 tail below the stack instead.
        stack = shape.to_metal2(canvas, "top")
        net = device["pins"]["top"]
        canvas.box("Metal2", stack.x1, stack.y1 - TAIL, stack.x2, stack.y1)
        router.add(net, Bar("Metal2", stack.x1, stack.y1 - TAIL, stack.x2, stack.y1 - TAIL // 2), stubs=2,
                   group=group)
        router.obstruct(stack.x1, stack.y1, stack.x2, stack.y2, net)
        router.obstruct(x, stack.y2, x + shape.width, y + shape.height)

        # the input pin on the bottom plate, above the top plate's reach
        bottom = plates["bottom"]
        canvas.pin("Metal5", device["pins"]["bottom"], bottom.x1, bottom.y2 - PIN_DEPTH, bottom.x2, bottom.y2)
        placements[device["name"]] = [(x, y, x + shape.width, y + shape.height)]
        drops[net] = stack
        x = snap_down(x + shape.width + (HALF_GAP if index == half - 1 else COLUMN_GAP))
    return drops


def _tap_strip(canvas, x1, x2, y):
    """A contacted p+ strip on VSS across the ring, joined to it on Metal1 only.

    Its diffusion stops short of the ring, so the ring stays one closed loop of diffusion
    around one hole, which is what the guard ring rule looks for.
    """
    canvas.box("Metal1", x1, y, x2, y + TAP_HEIGHT)
    x1, x2 = x1 + TAP_SETBACK, x2 - TAP_SETBACK
    canvas.box("Activ", x1, y, x2, y + TAP_HEIGHT)
    enclosure = R["pSD.c1"]
    canvas.box("pSD", x1 - enclosure, y - enclosure, x2 + enclosure, y + TAP_HEIGHT + enclosure)
    size = R["Cnt.a"]
    cy = y + (TAP_HEIGHT - size) // 2
    for cx in range(x1 + 300, x2 - 300 - size, TAP_PITCH):
        canvas.box("Cont", cx, cy, cx + size, cy + size)


def build(design):
    """Draw the block; return the layout and the box of every device unit by name."""
    check_ranges(design)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(design["cell"])
    canvas = Canvas(layout, cell)
    router = Router(canvas, -400000, 400000, 1000, 600000)
    placements = {}

    # source strings and input pair, switch quad, loads, from the bottom up, a trunk group a row
    grounded = []
    taps = []
    y = _place_input_pair(canvas, router, design, 0, placements, grounded, taps)
    for group, names in enumerate(QUAD_ROWS, start=2):
        taps.append(snap_down(y + (ROW_GAP - TAP_HEIGHT) // 2))
        y += ROW_GAP
        arrays = [_array(design, name, 2) for name in names]
        bottom = min(a.bottom for a in arrays)
        _place_row(canvas, router, design, names, y - bottom, placements, group, taps[-1])
        y += max(max(a.top for a in arrays) - bottom, ROW_PITCH_MIN)
    taps.append(snap_down(y + (RESISTOR_GAP - TAP_HEIGHT) // 2))
    y += RESISTOR_GAP
    y += _place_resistor_pair(canvas, router, design, ("RL1", "RL2"), y, placements, 5)

    # replica and bias resistors, then the coupling capacitors
    if any(d["name"] == "MR1" for d in design["devices"]):
        taps.append(snap_down(y + (BIAS_GAP - TAP_HEIGHT) // 2))
        y += BIAS_GAP
        y += _place_bias_row(canvas, router, design, y, placements, 6, taps[-1])
    if any(d["kind"] == kit.capacitor_kind for d in design["devices"]):
        drops = _place_capacitors(canvas, router, design, y + CAPACITOR_GAP, placements, 7)
    else:
        drops = {}
    missing = [d["name"] for d in design["devices"] if d.get("dummy_of") is None and d["name"] not in placements]
    if missing:
        raise EbesError(f"the layout has no place for {', '.join(missing)}")

    # p nets spine on the left and n nets on the right; the ring joins the vss trunks
    for net, width in TRUNK_WIDTHS.items():
        router.widen(net, width)
    for net in SPINES_RIGHT:
        router.side(net, "right")
    router.leave_unjoined("VSS")
    trunks = router.run()

    # each RF gate net drops from its capacitor's stack on metal5 straight onto its lowest trunk
    for net in RF_GATES:
        if net in drops and net in trunks:
            stack = drops[net]
            trunk = min(trunks[net], key=lambda bar: bar.y1)
            canvas.box("Metal5", stack.x1, trunk.y1, stack.x2, stack.y2)
            via_array(canvas, "Via4", max(stack.x1, trunk.x1), trunk.y1, min(stack.x2, trunk.x2), trunk.y2)

    # everything so far, ringed on vss
    box = cell.bbox()
    ring = (snap_down(box.left - RING_MARGIN), snap_down(box.bottom - RING_MARGIN),
            snap_down(box.right + RING_MARGIN) + 5, snap_down(box.top + RING_MARGIN) + 5)
    inner = guard_ring(canvas, *ring, pitch=RING_PITCH)

    # the degeneration current returns on a wide bus below the resistors, not on the ring
    if not grounded:
        raise EbesError("no resistor head is on VSS, so the VSS bus has nothing to carry")
    for terminal in grounded:
        if terminal.y1 - inner[1] > 2 * RING_MARGIN:
            raise EbesError("a grounded resistor head lies too far from the ring")
    for tap in taps:
        _tap_strip(canvas, inner[0], inner[2], tap)
    bus_top = min(terminal.y1 for terminal in grounded)
    via_stack(canvas, ring[0], ring[1], ring[2], bus_top, "Metal1", "Metal2")
    for terminal in grounded:
        canvas.box("Metal1", terminal.x1, bus_top - 100, terminal.x2, terminal.y2)

    # any vss trunk reaches both sides of the ring through a via stack
    for vss in trunks.get("VSS", []):
        canvas.box("Metal4", ring[0], vss.y1, ring[2], vss.y2)
        for x1 in (ring[0], ring[2] - 400):
            via_stack(canvas, x1, vss.y1 - 50, x1 + 400, vss.y2 + 50, "Metal1", "Metal4")

    # a pin on every port that joins devices, on its trunk, and VSS on the middle of its bus
    capacitor_pins = {d["pins"]["bottom"] for d in design["devices"] if d["kind"] == kit.capacitor_kind}
    for port in design["ports"]:
        if port in capacitor_pins:
            continue
        if port == "VSS":
            canvas.pin("Metal2", port, -2000, ring[1], 2000, bus_top)
            continue
        if port not in trunks:
            raise EbesError(f"port {port} joins no device")
        trunk = max(trunks[port], key=lambda bar: bar.x2 - bar.x1)
        canvas.pin("Metal4", port, trunk.x1, trunk.y1, trunk.x2, trunk.y2)
    return layout, placements


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/mixer.py")
    parser.add_argument("--sized", default="build/sized/mixer_sg13g2.json")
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

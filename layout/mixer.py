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

# The band either side of the axis holds the IF crossover and the nets that cross the axis.
# No stub of the half lands in it, and every unit of the half stays left of it.
AXIS_BAND = 4200
BAND_MARGIN = 600
CROSSOVER_JOG = 1200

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

# Two LO straps run over the whole cell above each row of the quad, in room kept for them
# above the gate bars, each switch's gate stubs rising past both to land on its own phase.
STRAP_WIDTH = 800
STRAP_SPACE = 500
STRAP_ROOM = 2600
GATE_STUBS = 3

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

# The left half holds one device of each mirrored pair, and its image on the right the
# other. A core device keeps its two units side by side in its own half, so that every
# net of the half maps onto one net of the other and the wiring mirrors with the devices.
MIRRORED = {"M1": "M2", "M3": "M5", "M4": "M6", "RS1": "RS2", "RL1": "RL2",
            "RG1": "RG2", "RG3": "RG4", "CC1": "CC2", "CC3": "CC4"}
SWITCHES = ("M3", "M4", "M5", "M6")

# The input pair's units sit side by side, each straight above its own strings of the
# source resistor, so that its source strap drops onto them on metal2. The degeneration is
# about 10 ohm, and a route up through the vias to metal4 and back added 7 ohm to it in an
# extracted probe.
PAIR_ROW = ("M1", "M1")
SOURCES = {"M1": "RS1"}

# the quad's left half, ABBA over BAAB once mirrored: M3, M4, M6, M5 over M4, M3, M5, M6
QUAD_ROWS = (("M3", "M4"), ("M4", "M3"))

# The bias resistors of the half sit left of the replica, which is drawn once on the axis
# because none of its devices has a partner.
BIAS_SIDE = ("RG3", "RG1")
BIAS_CENTRE = ("RD1", "MR3", "MR1", "RSR", "RD2")

# the replica's arrays are a few fingers wide, so their bars are drawn at least this long
NARROW_BAR = 4000

# coupling capacitors of the half from left to right, each a column of its units, with the
# input pin along the top edge of the bottom plate
CAPACITOR_COLUMNS = ("CC3", "CC1")
PIN_DEPTH = 500
TAIL = 1400

# trunk groups of the router that the build reads back
PAIR_GROUP = 1
LOAD_GROUP = 5
CAPACITOR_EDGE = AXIS_BAND + BAND_MARGIN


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
    """Place a row of the half's units ending at the axis band; return each switch's gate bar.

    A unit narrower than NARROW_BAR takes that width, with its bars drawn across it. The
    switches' gates are left to the LO straps, which are drawn once over the whole cell.
    """
    arrays = [_array(design, name, 2) for name in names]
    widths = [max(a.width, NARROW_BAR) for a in arrays]
    x = -AXIS_BAND - snap_down(sum(widths) + (len(widths) - 1) * UNIT_GAP)
    gates = []
    for name, array, width in zip(names, arrays, widths):
        offset = snap_down((width - array.width) // 2)
        bars = _widen(canvas, array.draw(canvas, x + offset, y), width)
        switch = name in SWITCHES
        _add_mos(canvas, router, design, name, bars, group, strip, terminals=("s", "d") if switch else ("s", "d", "g"))
        if switch:
            gates.append((name, bars["g"]))
        placements.setdefault(name, []).append((x + offset, y, x + offset + array.width, y + array.w))
        x += width + UNIT_GAP
    return gates


def _place_input_pair(canvas, router, design, y, placements, grounded, taps):
    """The source strings in a row at y and the half's input device above them; returns the top."""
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

    x = -AXIS_BAND - snap_down(sum(slot[4] for slot in slots) + (len(slots) - 1) * RESISTOR_SPACE)
    for name, array, mine, span, width in slots:
        # strings centred in the slot, their heads on SP kept for the drop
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
        _add_mos(canvas, router, design, name, bars, PAIR_GROUP, taps[-1], terminals=("d", "g"))
        strap = bars["s"]
        for head in heads:
            x1, x2 = max(strap.x1, head.x1), min(strap.x2, head.x2)
            if x2 - x1 < R["M2.a"] * 4:
                raise EbesError(f"the source strap of {name} overlaps its string by too little to drop onto it")
            canvas.box("Metal2", x1, head.y1, x2, strap.y2)
        placements.setdefault(name, []).append((ux, row_y, ux + array.width, row_y + array.w))
        x += width + RESISTOR_SPACE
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


def _place_strings(canvas, router, design, name, right, y, placements, group, strip=None):
    """The strings of one resistor side by side, ending at right; returns the height taken."""
    height = 0
    x = right
    for device, shape in reversed(_resistor_shapes(design, name)):
        x -= _footprint(shape)
        _draw_resistor(canvas, router, device, shape, snap_down(x), y, placements, group, strip=strip)
        x -= RESISTOR_SPACE
        height = max(height, shape.height)
    return height


def _bias_parts(design, names):
    """Widths and drawing callbacks of a run of bias parts, left to right."""
    parts = []
    for name in names:
        device = _device(design, name) if name in ("MR1", "MR3") else None
        if device is not None:
            array = _array(design, name, 1)
            parts.append((name, max(array.width, NARROW_BAR), array))
        else:
            for string, shape in _resistor_shapes(design, name):
                parts.append((string["name"], _footprint(shape), (string, shape)))
    return parts


def _span(parts):
    return sum(width for _, width, _ in parts) + (len(parts) - 1) * BIAS_GAP if parts else 0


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


def _place_parts(canvas, router, design, parts, x, y, placements, group, strip):
    """Draw a run of bias parts from x to the right; returns the height taken."""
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
    """The half's coupling capacitors in a band of columns above the core.

    Returns the metal2 end of each top plate's stack by capacitor, and each input plate with its net.
    """
    present = [name for name in (*CAPACITOR_COLUMNS, *(MIRRORED[n] for n in CAPACITOR_COLUMNS))
               if any(d["name"] == name for d in design["devices"])]
    if not present:
        return {}, []
    if len(present) != 2 * len(CAPACITOR_COLUMNS):
        raise EbesError(f"the layout draws all four coupling capacitors or none, the design has {', '.join(present)}")
    shapes = []
    for name in CAPACITOR_COLUMNS:
        device = _device(design, name)
        shapes.append((device, Mim(device["w_um"], device["l_um"], device["units"], column=True)))
    stacks = {}
    plates = []
    x = -snap_down(sum(shape.width for _, shape in shapes) + (len(shapes) - 1) * COLUMN_GAP + CAPACITOR_EDGE)
    for device, shape in shapes:
        drawn = shape.draw(canvas, x, y)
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
        bottom = drawn["bottom"]
        plates.append((device["pins"]["bottom"], Bar("Metal5", bottom.x1, bottom.y2 - PIN_DEPTH, bottom.x2, bottom.y2)))
        placements[device["name"]] = [(x, y, x + shape.width, y + shape.height)]
        stacks[device["name"]] = stack
        x = snap_down(x + shape.width + COLUMN_GAP)
    return stacks, plates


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


def mirror_map(design):
    """The right-hand device of each left-hand one, and the net that each net of the left half maps onto.

    The switches' gates are left out, because the LO straps are drawn once over the whole
    cell: the mirror keeps the phase of a switch but swaps the LO capacitors.
    """
    names = {d["name"]: d for d in design["devices"]}
    devices = {}
    nets = {}
    for left, right in MIRRORED.items():
        lefts = [d["name"] for d in _strings(design, left)] if left not in names else [left]
        rights = [d["name"] for d in _strings(design, right)] if right not in names else [right]
        lefts, rights = [n for n in lefts if n in names], [n for n in rights if n in names]
        if len(lefts) != len(rights):
            raise EbesError(f"{left} and {right} do not mirror: {len(lefts)} parts against {len(rights)}")
        for one, other in zip(lefts, rights):
            devices[one] = other
            for terminal, net in names[one]["pins"].items():
                if terminal in ("b", "body") or terminal == "g" and one in SWITCHES:
                    continue
                image = names[other]["pins"].get(terminal)
                if nets.setdefault(net, image) != image:
                    raise EbesError(f"the design does not mirror: {net} maps onto {nets[net]} and {image}")
    for net, image in nets.items():
        if nets.get(image, net) != net:
            raise EbesError(f"the design does not mirror: {net} maps onto {image}, which maps onto {nets[image]}")
    return devices, nets


def _mirror_into(layout, half, top):
    """Copy every shape of the half into the top cell, and its image about the axis beside it."""
    image = db.Trans(db.Trans.M90)
    for index in layout.layer_indexes():
        for shape in half.shapes(index).each():
            top.shapes(index).insert(shape)
            top.shapes(index).insert(shape, image)


def _image(box):
    return Bar(box.layer, -box.x2, box.y1, -box.x1, box.y2)


def _gate_tracks(router, bar):
    """GATE_STUBS tracks spread over a switch's gate bar."""
    half = router.stub_width // 2
    candidates = [x for x in router.tracks if bar.x1 + half + 60 <= x <= bar.x2 - half - 60]
    if len(candidates) < GATE_STUBS:
        raise EbesError(f"a switch's gate bar holds {len(candidates)} stub tracks, fewer than {GATE_STUBS}")
    return [candidates[round(i * (len(candidates) - 1) / (GATE_STUBS - 1))] for i in range(GATE_STUBS)]


def _crossover(canvas, climbing, dropping, width):
    """Join each IF trunk of a switch row to its image's partner across the axis band.

    climbing and dropping are the y of the two left trunks, each net's right trunk lying at
    the other's height. The climbing net goes up to metal5 at the band's edge, crosses
    right of the axis and comes down at the far edge. The other drops to metal3 left of the
    axis and climbs back at the far edge. The two paths are mirror images with two via arrays
    each, and the rows swap the roles, so that each IF net crosses once on each metal.
    """
    half = width // 2
    band, jog = AXIS_BAND, CROSSOVER_JOG
    low, high = min(climbing, dropping) - half, max(climbing, dropping) + half
    cuts = 0
    for level, via, y, other in (("Metal5", "Via4", climbing, dropping), ("Metal3", "Via3", dropping, climbing)):
        if level == "Metal5":
            pads = ((-band, y), (band - width, other))
            canvas.box(level, -band, y - half, jog + half, y + half)
            canvas.box(level, jog - half, low, jog + half, high)
            canvas.box(level, jog - half, other - half, band, other + half)
        else:
            pads = ((-jog - half, y), (band - width, other))
            canvas.box("Metal4", -band, y - half, -jog + half, y + half)
            canvas.box(level, -jog - half, low, -jog + half, high)
            canvas.box(level, -jog - half, other - half, band, other + half)
        for x, centre in pads:
            canvas.box("Metal4", x, centre - half, x + width, centre + half)
            cuts += via_array(canvas, via, x, centre - half, x + width, centre + half)
    return cuts


def build(design):
    """Draw the block; return the layout and the box of every device unit by name."""
    check_ranges(design)
    devices, images = mirror_map(design)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(design["cell"])
    half_cell = layout.create_cell(design["cell"] + "_half")
    canvas = Canvas(layout, cell)
    half = Canvas(layout, half_cell)
    router = Router(half, -400000, -AXIS_BAND - BAND_MARGIN, 1000, 600000)
    placements = {}

    # source strings and input device, switch pairs, load, from the bottom up, a trunk group a row
    grounded = []
    taps = []
    switch_rows = []
    y = _place_input_pair(half, router, design, 0, placements, grounded, taps)
    for group, names in enumerate(QUAD_ROWS, start=2):
        taps.append(snap_down(y + (ROW_GAP - TAP_HEIGHT) // 2))
        y += ROW_GAP
        arrays = [_array(design, name, 2) for name in names]
        bottom = min(a.bottom for a in arrays)
        gates = _place_row(half, router, design, names, y - bottom, placements, group, taps[-1])
        switch_rows.append((group, names, gates))
        y += max(max(a.top for a in arrays) - bottom, ROW_PITCH_MIN) + STRAP_ROOM
    taps.append(snap_down(y + (RESISTOR_GAP - TAP_HEIGHT) // 2))
    y += RESISTOR_GAP
    y += _place_strings(half, router, design, "RL1", -AXIS_BAND, y, placements, LOAD_GROUP)

    # bias resistors of the half left of the replica, which is drawn once on the axis
    replica = _bias_parts(design, [n for n in BIAS_CENTRE if any(d["name"] == n for d in design["devices"])])
    side = _bias_parts(design, [n for n in BIAS_SIDE if _strings(design, n)])
    bias_y = None
    if replica or side:
        taps.append(snap_down(y + (BIAS_GAP - TAP_HEIGHT) // 2))
        y += BIAS_GAP
        bias_y = y
        edge = -_span(replica) // 2 - BIAS_GAP if replica else -AXIS_BAND
        height = _place_parts(half, router, design, side, snap_down(edge - _span(side)), y, placements, 6, taps[-1])
        y += max(height, max((d.top - d.bottom if isinstance(d, MosArray) else d[1].height
                              for _, _, d in replica), default=0))
    stacks, plates = {}, []
    if any(d["kind"] == kit.capacitor_kind for d in design["devices"]):
        stacks, plates = _place_capacitors(half, router, design, y + CAPACITOR_GAP, placements, 7)
    mirrored = {*devices, *devices.values()}
    missing = [d["name"] for d in design["devices"]
               if d.get("dummy_of") is None and d["name"] not in placements and
               (d["name"] in devices or d["name"] not in mirrored and d["name"] not in [p[0] for p in replica])]
    if missing:
        raise EbesError(f"the layout has no place for {', '.join(missing)}")

    # two lo straps above each switch row, and the gate stubs that rise to them, kept from the router
    phases = {_device(design, name)["pins"]["g"] for name in SWITCHES}
    drops = {name: stack for name, stack in stacks.items() if _device(design, name)["pins"]["top"] in phases}
    straps = {}
    gate_stubs = []
    for group, names, gates in switch_rows:
        top = max(bar.y2 for _, bar in gates)
        lower = snap_down(top + STRAP_SPACE + STRAP_WIDTH // 2)
        outer, inner = (_device(design, name)["pins"]["g"] for name in names)
        if outer == inner:
            raise EbesError(f"the switches of one row, {' and '.join(names)}, share the LO phase {outer}")
        straps[group] = {outer: lower, inner: lower + STRAP_WIDTH + STRAP_SPACE}
        reach = top + 2 * STRAP_SPACE + 2 * STRAP_WIDTH + R["Vx.c1"]
        for name, bar in gates:
            for x in _gate_tracks(router, bar):
                router.reserve(x, bar.y1 - 40, reach, router.stub_width // 2)
                gate_stubs.append((name, group, bar, x, reach))
    strap_left = min([x for _, _, _, x, _ in gate_stubs] + [stack.x1 for stack in drops.values()]) - STRAP_WIDTH
    for rows in straps.values():
        router.keep_off(strap_left - STRAP_SPACE, min(rows.values()) - STRAP_WIDTH, 0,
                        max(rows.values()) + STRAP_WIDTH)

    # trunks: the IF nets out to the band, the nets that are their own image out to the axis
    crossing = sorted({_device(design, name)["pins"]["d"] for _, names, _ in switch_rows for name in names})
    for net in crossing:
        if images.get(net) not in crossing:
            raise EbesError(f"the switch drain net {net} has no partner across the axis")
        router.extend(net, -AXIS_BAND, groups=[group for group, _, _ in switch_rows])
    for net, image in images.items():
        if net == image and net != "VSS":
            router.extend(net, 0)
    for net in RF_GATES:
        stack = next((s for name, s in stacks.items() if _device(design, name)["pins"]["top"] == net), None)
        if stack is not None:
            router.extend(net, stack.x2, groups=[PAIR_GROUP])
    for net, width in TRUNK_WIDTHS.items():
        router.widen(net, width)
    router.leave_unjoined("VSS")
    trunks = router.run()

    # each RF gate net drops from its capacitor's stack on metal5 straight onto its lowest trunk
    for name, stack in stacks.items():
        net = _device(design, name)["pins"]["top"]
        if net in RF_GATES and net in trunks:
            trunk = min(trunks[net], key=lambda bar: bar.y1)
            half.box("Metal5", stack.x1, trunk.y1, stack.x2, stack.y2)
            via_array(half, "Via4", max(stack.x1, trunk.x1), trunk.y1, min(stack.x2, trunk.x2), trunk.y2)

    # the half and its image
    _mirror_into(layout, half_cell, cell)
    layout.delete_cell(half_cell.cell_index())
    for left, right in devices.items():
        if left in placements:
            placements[right] = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in placements[left]]

    # the IF crossover of each switch row, climbing on the outer unit's drain, which alternates
    for group, names, _ in switch_rows:
        climbing = _device(design, names[0])["pins"]["d"]
        dropping = images[climbing]
        if (climbing, group) not in router.drawn or (dropping, group) not in router.drawn:
            raise EbesError(f"a switch row lacks the trunks of {climbing} or {dropping} for its crossover")
        centres = [(router.drawn[key].y1 + router.drawn[key].y2) // 2 for key in ((climbing, group), (dropping, group))]
        for strap in straps[group].values():
            if min(centres) - STRAP_WIDTH < strap < max(centres) + STRAP_WIDTH:
                raise EbesError("an LO strap lies between the IF trunks of its row")
        _crossover(canvas, *centres, TRUNK_WIDTHS[climbing])

    # the four lo straps over the whole cell, each switch's stubs landing on its own phase
    for rows in straps.values():
        for centre in rows.values():
            canvas.box("Metal4", strap_left, centre - STRAP_WIDTH // 2, -strap_left, centre + STRAP_WIDTH // 2)
    half_stub = router.stub_width // 2
    for name, group, bar, x, reach in gate_stubs:
        for unit, gate, track in ((name, bar, x), (devices[name], _image(bar), -x)):
            net = _device(design, unit)["pins"]["g"]
            centre = straps[group][net]
            canvas.box("Metal3", track - half_stub, gate.y1 - 40, track + half_stub, reach)
            via_array(canvas, "Via2", track - half_stub, gate.y1, track + half_stub, gate.y2)
            via_array(canvas, "Via3", track - half_stub, centre - STRAP_WIDTH // 2, track + half_stub,
                      centre + STRAP_WIDTH // 2)

    # each lo capacitor drops on metal5 through the straps of its phase
    bottom = min((centre for rows in straps.values() for centre in rows.values()), default=0) - STRAP_WIDTH // 2
    for name, stack in drops.items():
        net = _device(design, name)["pins"]["top"]
        for drop, phase in ((stack, net), (_image(stack), images[net])):
            canvas.box("Metal5", drop.x1, bottom, drop.x2, drop.y2)
            for rows in straps.values():
                centre = rows[phase]
                via_array(canvas, "Via4", drop.x1, centre - STRAP_WIDTH // 2, drop.x2, centre + STRAP_WIDTH // 2)

    # the replica, drawn once on the axis, landing on the half's bias trunks where they cross it
    centre_trunks = {}
    if replica:
        reach = _span(replica) // 2 + BIAS_GAP
        middle = Router(canvas, -reach, reach, 1000, 600000)
        _place_parts(canvas, middle, design, replica, -snap_down(_span(replica) // 2), bias_y, placements, 6, taps[-1])
        for (net, group), bar in router.drawn.items():
            image = _image(bar)
            if images.get(net) == net and any(key[0] == net for key in middle.pins):
                middle.fix(net, 6, (bar.y1 + bar.y2) // 2, bar.x1, image.x2)
            else:
                middle.keep_off(bar.x1, bar.y1, bar.x2, bar.y2)
                middle.keep_off(image.x1, image.y1, image.x2, image.y2)
        centre_trunks = middle.run()

    # everything so far, ringed on vss
    box = cell.bbox()
    ring = (snap_down(box.left - RING_MARGIN), snap_down(box.bottom - RING_MARGIN),
            snap_down(box.right + RING_MARGIN) + 5, snap_down(box.top + RING_MARGIN) + 5)
    inner = guard_ring(canvas, *ring, pitch=RING_PITCH)

    # the degeneration current returns on a wide bus below the resistors, not on the ring
    grounded = grounded + [_image(terminal) for terminal in grounded]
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
    for vss in trunks.get("VSS", []) + centre_trunks.get("VSS", []):
        canvas.box("Metal4", ring[0], vss.y1, ring[2], vss.y2)
        for x1 in (ring[0], ring[2] - 400):
            via_stack(canvas, x1, vss.y1 - 50, x1 + 400, vss.y2 + 50, "Metal1", "Metal4")

    # a pin on every port: input plates, straps, the half's trunks or their images, VSS on its bus
    inverse = {image: net for net, image in images.items()}
    plate_pins = dict(plates)
    plate_pins.update({images[net]: _image(bar) for net, bar in plates})
    for port in design["ports"]:
        if port in plate_pins:
            bar = plate_pins[port]
            canvas.pin("Metal5", port, bar.x1, bar.y1, bar.x2, bar.y2)
            continue
        if port == "VSS":
            canvas.pin("Metal2", port, -2000, ring[1], 2000, bus_top)
            continue
        strap = next((centre for rows in straps.values() for net, centre in rows.items() if net == port), None)
        if strap is not None:
            canvas.pin("Metal4", port, strap_left, strap - STRAP_WIDTH // 2, -strap_left, strap + STRAP_WIDTH // 2)
            continue
        if port in trunks and images.get(port) == port:
            # the label sits at the middle of its pin, and a net that is its own image is fed on the axis
            trunk = max(trunks[port], key=lambda bar: bar.x2 - bar.x1)
            trunk = Bar(trunk.layer, trunk.x1, trunk.y1, -trunk.x1, trunk.y2)
        elif (port, LOAD_GROUP) in router.drawn:
            trunk = router.drawn[(port, LOAD_GROUP)]
        elif (inverse.get(port), LOAD_GROUP) in router.drawn:
            # an IF net of the half's crossing side takes its pin on the image of its partner's load trunk
            trunk = _image(router.drawn[(inverse[port], LOAD_GROUP)])
        elif port in trunks:
            trunk = max(trunks[port], key=lambda bar: bar.x2 - bar.x1)
        elif port in inverse and inverse[port] in trunks:
            trunk = _image(max(trunks[inverse[port]], key=lambda bar: bar.x2 - bar.x1))
        elif port in centre_trunks:
            trunk = max(centre_trunks[port], key=lambda bar: bar.x2 - bar.x1)
        else:
            raise EbesError(f"port {port} joins no device")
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

    # without the time of writing, the same design gives the same bytes, which the datasheet
    # names its layout by
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(partial, options)
    os.replace(partial, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

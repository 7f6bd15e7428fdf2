import klayout.db as db

from ebes.kits import sg13g2 as kit

GRID = round(kit.grid * 1000)


def nm(value_um):
    """Convert um to integer nm, refusing a value off the drawing grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


R = {name: nm(value) for name, value in kit.rules.items()}
R["Mx.area"] = round(kit.min_metal_area_um2 * 1e6)


def snap_down(value):
    return value // GRID * GRID


def snap_up(value):
    return -(-value // GRID) * GRID


class Bar:
    """A horizontal connection bar of one net, in nm."""

    def __init__(self, layer, x1, y1, x2, y2):
        self.layer = layer
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2

    @property
    def height(self):
        return self.y2 - self.y1

    def shifted(self, dx, dy):
        return Bar(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


class Canvas:
    """Drawing surface over one cell, in integer nm on the kit's grid."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = kit.layers[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def raw_layer(self, number, datatype):
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise ValueError(f"{name} box edge {value} nm is off the grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{name} box is empty")
        self.cell.shapes(self.layer(name)).insert(db.Box(x1, y1, x2, y2))

    def pin(self, metal, text, x1, y1, x2, y2):
        (pin_number, pin_type), (text_number, text_type) = kit.pins[metal]
        self.cell.shapes(self.raw_layer(pin_number, pin_type)).insert(db.Box(x1, y1, x2, y2))
        centre = db.Trans(db.Vector((x1 + x2) // 2 // GRID * GRID, (y1 + y2) // 2 // GRID * GRID))
        self.cell.shapes(self.raw_layer(text_number, text_type)).insert(db.Text(text, centre))


def _array(span, size, space, enclosure):
    """Centred offsets of as many cuts of size as fit in span."""
    room = span - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = snap_down((span - used) // 2)
    return [start + i * (size + space) for i in range(count)]


VIAS = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# cut size, space, and space in an array over 3 by 3, of each via level
VIA_RULES = {
    "Via1": ("V1.a", "V1.b", "V1.b1"),
    "Via2": ("V1.a", "V1.b", "V1.b1"),
    "Via3": ("V1.a", "V1.b", "V1.b1"),
    "Via4": ("V4.a", "V4.b", "V4.b1"),
}


def via_array(canvas, via, x1, y1, x2, y2):
    """Fill a box with cuts of one via level, spaced for a large array where needed."""
    size_rule, space_rule, array_rule = VIA_RULES[via]
    size = R[size_rule]
    enclosure = R["Vx.c1"]
    space = R[space_rule]
    xs = _array(x2 - x1, size, space, enclosure)
    ys = _array(y2 - y1, size, space, enclosure)
    if len(xs) > 3 and len(ys) > 3:
        space = R[array_rule]
        xs = _array(x2 - x1, size, space, enclosure)
        ys = _array(y2 - y1, size, space, enclosure)
    if not xs or not ys:
        # a narrow strip keeps its end caps along its length only
        xs = xs or _array(x2 - x1, size, space, R["V1.c"])
        ys = ys or _array(y2 - y1, size, space, R["V1.c"])
    return _place(canvas, via, x1, y1, x2, y2, xs, ys, size)


def via_stack(canvas, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over a box, with vias between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        canvas.box(METALS[level], x1, y1, x2, y2)
    count = 0
    for level in range(low, high):
        count += via_array(canvas, VIAS[(METALS[level], METALS[level + 1])], x1, y1, x2, y2)
    return count


class MosArray:
    """Fingers of one NMOS with shared diffusion, drawn with its lower left Activ corner at the origin."""

    def __init__(self, fingers, finger_w_um, l_um, dummies=True):
        if fingers < 1 or fingers % 2:
            raise ValueError("a mos_array needs an even number of fingers, so both ends are source")
        self.fingers = fingers
        self.w = nm(finger_w_um)
        self.l = nm(l_um)
        if self.w < R["Cnt.a"] + 2 * R["Cnt.c"] or self.l < R["Gat.a"]:
            raise ValueError("finger width or length below the kit's minimum")
        self.dummies = dummies
        self.gates = fingers + (2 if dummies else 0)
        self.column = R["Cnt.a"] + 2 * R["Cnt.f"]
        self.end = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"]
        self.pitch = self.column + self.l
        self.width = 2 * self.end + self.gates * self.l + (self.gates - 1) * self.column
        # straps keep wide-metal space to each other and to the gate and dummy bars
        self.strap_margin = 150
        # straps as tall as a wide finger allows, for more vias on the stubs that land on them
        self.strap = snap_down(min(1400, (self.w - 2 * self.strap_margin - R["M2.e"]) // 2))
        if self.strap < R["V1.a"] + 2 * R["Vx.c1"]:
            raise ValueError("finger too narrow for separate source and drain straps")
        self.metal1_column = R["V1.a"] + 2 * R["V1.c"]
        gate_bar = R["Gat.c"] + 2 * R["Cnt.d"] + R["Cnt.a"]
        self.top = self.w + gate_bar
        dummy_bar = R["M1.b"] + R["M1.c1"] + R["Cnt.a"] + R["Cnt.d"]
        self.bottom = -dummy_bar if dummies else -R["Gat.c"]

    def gate_x(self, index):
        return self.end + index * self.pitch

    def column_x(self, index):
        """Centre of diffusion column index, from 0 at the left end."""
        if index == 0:
            return R["Cnt.c"] + R["Cnt.a"] // 2
        return self.gate_x(index - 1) + self.l + R["Cnt.f"] + R["Cnt.a"] // 2

    def column_net(self, index):
        if self.dummies and index in (0, self.gates):
            return "s"
        first = 1 if self.dummies else 0
        return "s" if (index - first) % 2 == 0 else "d"

    def is_dummy(self, gate):
        return self.dummies and gate in (0, self.gates - 1)

    def draw(self, canvas, x, y):
        w, l = self.w, self.l
        canvas.box("Activ", x, y, x + self.width, y + w)

        # contacts and metal1 on every diffusion column
        contact_ys = _array(w, R["Cnt.a"], R["Cnt.b"], R["Cnt.c"])
        half = self.metal1_column // 2
        columns = {"s": [], "d": []}
        for index in range(self.gates + 1):
            cx = x + self.column_x(index)
            for dy in contact_ys:
                canvas.box("Cont", cx - R["Cnt.a"] // 2, y + dy, cx + R["Cnt.a"] // 2, y + dy + R["Cnt.a"])
            canvas.box("Metal1", cx - half, y, cx + half, y + w)
            columns[self.column_net(index)].append(cx)

        # source strap low, drain strap high, both on metal2
        straps = {"s": (y + self.strap_margin, y + self.strap_margin + self.strap),
                  "d": (y + w - self.strap_margin - self.strap, y + w - self.strap_margin)}
        bars = {}
        for net, (y1, y2) in straps.items():
            canvas.box("Metal2", x, y1, x + self.width, y2)
            for cx in columns[net]:
                via_array(canvas, "Via1", cx - half, y1, cx + half, y2)
            bars[net] = Bar("Metal2", x, y1, x + self.width, y2)

        # gates, joined by a contacted poly bar above the diffusion
        poly_bottom = y - R["Gat.c"]
        bar_y1 = y + w + R["Gat.c"]
        contact_y1 = bar_y1 + R["Cnt.d"]
        bar_y2 = contact_y1 + R["Cnt.a"] + R["Cnt.d"]
        active = [g for g in range(self.gates) if not self.is_dummy(g)]
        first, last = x + self.gate_x(active[0]), x + self.gate_x(active[-1]) + l
        for gate in active:
            gx = x + self.gate_x(gate)
            canvas.box("GatPoly", gx, poly_bottom, gx + l, bar_y1)
            cx = gx + l // 2 - R["Cnt.a"] // 2
            canvas.box("Cont", cx, contact_y1, cx + R["Cnt.a"], contact_y1 + R["Cnt.a"])
        canvas.box("GatPoly", first - R["Cnt.d"] - 20, bar_y1, last + R["Cnt.d"] + 20, bar_y2)
        metal_y1 = contact_y1 - R["M1.c1"]
        metal_y2 = contact_y1 + R["Cnt.a"] + R["M1.c1"]
        gate_left = first - R["Cnt.d"] - 20
        gate_right = last + R["Cnt.d"] + 20
        canvas.box("Metal1", gate_left, metal_y1, gate_right, metal_y2)
        canvas.box("Metal2", gate_left, metal_y1, gate_right, metal_y2)
        via_array(canvas, "Via1", gate_left, metal_y1, gate_right, metal_y2)
        bars["g"] = Bar("Metal2", gate_left, metal_y1, gate_right, metal_y2)

        # dummy gates, contacted below the diffusion and joined on metal1
        if self.dummies:
            pad = R["Cnt.a"] + 2 * R["Cnt.d"]
            # low enough that the metal1 bar clears the diffusion columns
            contact_y2 = y - R["M1.b"] - R["M1.c1"]
            pad_y1 = contact_y2 - R["Cnt.a"] - R["Cnt.d"]
            for gate in (0, self.gates - 1):
                gx = x + self.gate_x(gate)
                centre = gx + l // 2
                canvas.box("GatPoly", gx, pad_y1, gx + l, y + w + R["Gat.c"])
                canvas.box("GatPoly", centre - pad // 2, pad_y1, centre + pad // 2, contact_y2 + R["Cnt.d"])
                canvas.box("Cont", centre - R["Cnt.a"] // 2, contact_y2 - R["Cnt.a"],
                           centre + R["Cnt.a"] // 2, contact_y2)
            metal_y2 = contact_y2 + R["M1.c1"]
            metal_y1 = metal_y2 - (R["Cnt.a"] + 2 * R["M1.c1"])
            left = x + self.gate_x(0) + l // 2 - pad // 2
            right = x + self.gate_x(self.gates - 1) + l // 2 + pad // 2
            # metal1 only, so that the caller ties it down and keeps metal2 free below the array
            canvas.box("Metal1", left, metal_y1, right, metal_y2)
            bars["dummy"] = Bar("Metal1", left, metal_y1, right, metal_y2)
        self.bars = bars
        return bars


def mos_array(canvas, x, y, fingers, finger_w_um, l_um, dummies=True):
    """Draw an NMOS array with its Activ's lower left at (x, y); return it with its bars."""
    device = MosArray(fingers, finger_w_um, l_um, dummies)
    device.draw(canvas, x, y)
    return device


class Rppd:
    """Series segments of a p+ poly resistor, bodies side by side."""

    def __init__(self, w_um, l_um, segments=1):
        self.w = nm(w_um)
        self.l = nm(l_um)
        if self.w < R["Rppd.a"] or self.l < R["Rppd.e"]:
            raise ValueError("rppd body below the kit's minimum width or length")
        if segments < 1:
            raise ValueError("an rppd needs at least one segment")
        self.segments = segments
        self.head = nm(kit.rppd_head_um)
        self.space = 600
        self.width = segments * self.w + (segments - 1) * self.space
        self.height = self.l + 2 * self.head

    def draw(self, canvas, x, y):
        """Draw with the outer edge of the bottom heads at y; return the first and last terminals."""
        w, l, head = self.w, self.l, self.head
        body_y1 = y + head
        body_y2 = body_y1 + l
        inset = nm(kit.rppd_bar_from_body_um)
        for segment in range(self.segments):
            sx = x + segment * (w + self.space)
            canvas.box("GatPoly", sx, y, sx + w, body_y2 + head)
            canvas.box("PolyRes", sx, body_y1, sx + w, body_y2)
            canvas.box("Cont", sx + R["Cnt.c"], body_y1 - inset - R["Cnt.a"], sx + w - R["Cnt.c"], body_y1 - inset)
            canvas.box("Cont", sx + R["Cnt.c"], body_y2 + inset, sx + w - R["Cnt.c"], body_y2 + inset + R["Cnt.a"])

        # implant and blocks over every segment at once
        reach = head + R["pSD.n"]
        canvas.box("pSD", x - R["pSD.n"], body_y1 - reach, x + self.width + R["pSD.n"], body_y2 + reach)
        canvas.box("SalBlock", x - R["Sal.c"], body_y1, x + self.width + R["Sal.c"], body_y2)
        canvas.box("EXTBlock", x - R["Sal.c"], body_y1 - reach, x + self.width + R["Sal.c"], body_y2 + reach)

        # metal1 heads, neighbours joined at alternate ends
        edge = 20
        bottom = (y, body_y1 - head + 300)
        top = (body_y2 + head - 300, body_y2 + head)
        spans = [(x + s * (w + self.space) + edge, x + s * (w + self.space) + w - edge) for s in range(self.segments)]
        for x1, x2 in spans:
            for y1, y2 in (bottom, top):
                canvas.box("Metal1", x1, y1, x2, y2)
        for segment in range(self.segments - 1):
            y1, y2 = top if segment % 2 == 0 else bottom
            canvas.box("Metal1", spans[segment][0], y1, spans[segment + 1][1], y2)
        last = top if self.segments % 2 else bottom
        self.terminals = [Bar("Metal1", spans[0][0], bottom[0], spans[0][1], bottom[1]),
                          Bar("Metal1", spans[-1][0], last[0], spans[-1][1], last[1])]
        return self.terminals


def rppd(canvas, x, y, w_um, l_um, segments=1):
    resistor = Rppd(w_um, l_um, segments)
    resistor.draw(canvas, x, y)
    return resistor


def _cuts(canvas, layer, x1, y1, x2, y2, size, space, enclosure):
    """Fill a box with square cuts kept an enclosure from its edges; return their count."""
    xs = _array(x2 - x1, size, space, enclosure)
    ys = _array(y2 - y1, size, space, enclosure)
    return _place(canvas, layer, x1, y1, x2, y2, xs, ys, size)


def _place(canvas, layer, x1, y1, x2, y2, xs, ys, size):
    """Square cuts at the offsets given, refusing a box that holds none; return their count."""
    if not xs or not ys:
        raise ValueError(f"no {layer} fits in {x2 - x1} x {y2 - y1} nm")
    for dx in xs:
        for dy in ys:
            canvas.box(layer, x1 + dx, y1 + dy, x1 + dx + size, y1 + dy + size)
    return len(xs) * len(ys)


def _moved(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


class Mim:
    """Equal cap_cmim units in a row, or a column, over one Metal5 bottom plate and under one
    TopMetal1 top plate, with a strip below the plates where both terminals come down to Metal2.

    The origin of draw is the lower left of the outline, which width and height span, strip included.
    """

    # each terminal stack holds two TopVia1 cuts and is a metal2 bar wide enough for two stubs
    terminal_width = 2100
    terminal_height = 1260
    terminal_gap = 600

    def __init__(self, w_um, l_um, units=1, column=False, mirror=False):
        for name, side in (("width", w_um), ("length", l_um)):
            if side < kit.mim_side_min_um:
                raise ValueError(f"mim {name} {side:.10g} um is under the kit's least side, "
                                 f"{kit.mim_side_min_um:g} um")
            if side > kit.mim_side_max_um:
                raise ValueError(f"mim {name} {side:.10g} um is over the kit's largest side, "
                                 f"{kit.mim_side_max_um:g} um")
        self.w = nm(w_um)
        self.l = nm(l_um)
        if self.w * self.l < round(kit.mim_area_min_um2 * 1e6):
            raise ValueError(f"mim unit of {w_um:.10g} by {l_um:.10g} um is under the kit's least area, "
                             f"{kit.mim_area_min_um2:g} um2")
        if self.w * self.l > round(kit.mim_area_max_um2 * 1e6):
            raise ValueError(f"mim unit of {w_um:.10g} by {l_um:.10g} um is over the kit's largest area, "
                             f"{kit.mim_area_max_um2:g} um2")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise ValueError(f"a mim needs a whole number of units, got {units!r}")
        self.units = units
        self.column = column

        # units side by side, in local coordinates from the first unit's lower left
        gap = R["MIM.b"]
        across, along = (1, units) if column else (units, 1)
        span_x = across * self.w + (across - 1) * gap
        span_y = along * self.l + (along - 1) * gap
        units_local = [(0, i * (self.l + gap)) if column else (i * (self.w + gap), 0) for i in range(units)]

        # top plate: over the gaps too, enclosing the vmim cuts by TV1.d and at least TM1.a across
        grow = R["TV1.d"] - R["MIM.d"]
        over_x = max(grow, snap_up(-(-(R["TM1.a"] - span_x) // 2)))
        over_y = max(grow, snap_up(-(-(R["TM1.a"] - span_y) // 2)))
        sheet = (-over_x, -over_y, span_x + over_x, span_y + over_y)

        # The top terminal comes down under the right end of the top plate and the bottom
        # terminal at the left end of the bottom plate, which grows to the left when the two
        # stacks do not fit side by side under a narrow plate.
        enclosure = R["MIM.c"]
        top_width = min(self.terminal_width, sheet[2] - sheet[0])
        left = min(-enclosure, sheet[2] - top_width - self.terminal_gap - self.terminal_width)
        strip = self.terminal_height + R["M5.e"]
        dx, dy = -left, strip + enclosure

        self.unit_boxes = [(dx + ux, dy + uy, dx + ux + self.w, dy + uy + self.l) for ux, uy in units_local]
        self.plate = (0, strip, dx + span_x + enclosure, dy + span_y + enclosure)
        self.sheet = _moved(sheet, dx, dy)
        self.stacks = {
            "bottom": (0, 0, self.terminal_width, self.terminal_height),
            "top": (self.sheet[2] - top_width, 0, self.sheet[2], self.terminal_height),
        }
        self.width = self.plate[2]
        self.height = self.plate[3]
        if mirror:
            # the top terminal at the left end instead, for a column right of the block's axis
            def flip(box):
                return (self.width - box[2], box[1], self.width - box[0], box[3])
            self.unit_boxes = [flip(box) for box in self.unit_boxes]
            self.plate = flip(self.plate)
            self.sheet = flip(self.sheet)
            self.stacks = {name: flip(box) for name, box in self.stacks.items()}
        self.origin = None

    def draw(self, canvas, x, y):
        """Draw the plates with the outline's lower left at (x, y); return the top and bottom plate bars."""
        for box in self.unit_boxes:
            box = _moved(box, x, y)
            canvas.box("MIM", *box)
            _cuts(canvas, "Vmim", *box, R["TV1.a"], nm(kit.vmim_space_um), R["MIM.d"])
        plate = _moved(self.plate, x, y)
        sheet = _moved(self.sheet, x, y)
        canvas.box("Metal5", *plate)
        canvas.box("TopMetal1", *sheet)
        self.origin = (x, y)
        self.terminals = {"top": Bar("TopMetal1", *sheet), "bottom": Bar("Metal5", *plate)}
        return self.terminals

    def to_metal2(self, canvas, terminal):
        """Bring the top or the bottom plate down to a metal2 bar in the strip below the plates."""
        if terminal not in self.stacks:
            raise ValueError(f"a mim has a top and a bottom terminal, not {terminal!r}")
        if self.origin is None:
            raise ValueError("draw the mim before bringing its terminals down")
        x, y = self.origin
        x1, y1, x2, y2 = _moved(self.stacks[terminal], x, y)
        via_stack(canvas, x1, y1, x2, y2, "Metal2", "Metal5")
        if terminal == "bottom":
            canvas.box("Metal5", x1, y2, x2, self.terminals["bottom"].y1)
        else:
            # this metal5 stays apart from the bottom plate; topvia1 joins it to the top plate
            canvas.box("TopMetal1", x1, y1, x2, self.terminals["top"].y1)
            _cuts(canvas, "TopVia1", x1, y1, x2, y2, R["TV1.a"], R["TV1.b"], R["TV1.d"])
        return Bar("Metal2", x1, y1, x2, y2)


def _spread(start, stop, pitch):
    """Grid points from start to stop inclusive, spaced evenly and never more than pitch apart."""
    count = max(1, -(-(stop - start) // pitch))
    return [start + snap_down((stop - start) * i // count) for i in range(count)] + [stop]


def guard_ring(canvas, x1, y1, x2, y2, width=400, pitch=500):
    """A closed p+ substrate ring whose outer edge is the given box, contacted along its centre line."""
    if pitch > nm(kit.guard_ring_contact_pitch_max_um):
        raise ValueError("guard ring contact pitch beyond the kit module's limit")
    inner = (x1 + width, y1 + width, x2 - width, y2 - width)
    sides = ((x1, y1, x2, inner[1]), (x1, inner[3], x2, y2),
             (x1, inner[1], inner[0], inner[3]), (inner[2], inner[1], x2, inner[3]))
    for layer in ("Activ", "Metal1"):
        for side in sides:
            canvas.box(layer, *side)
    margin = 100
    canvas.box("pSD", x1 - margin, y1 - margin, x2 + margin, inner[1] + margin)
    canvas.box("pSD", x1 - margin, inner[3] - margin, x2 + margin, y2 + margin)
    canvas.box("pSD", x1 - margin, inner[1], inner[0] + margin, inner[3])
    canvas.box("pSD", inner[2] - margin, inner[1], x2 + margin, inner[3])

    # contacts along the centre line, corners included
    size = R["Cnt.a"]
    half = width // 2
    left, right, low, high = x1 + half, x2 - half, y1 + half, y2 - half
    centres = set()
    for cx in _spread(left, right, pitch):
        centres.update({(cx, low), (cx, high)})
    for cy in _spread(low, high, pitch):
        centres.update({(left, cy), (right, cy)})
    for cx, cy in sorted(centres):
        canvas.box("Cont", cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)
    return inner

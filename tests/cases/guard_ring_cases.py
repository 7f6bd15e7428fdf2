import random

import klayout.db as db

from ebes.kits import sg13g2 as kit

GRID = round(kit.grid * 1000)
PITCH = round(kit.guard_ring_contact_pitch_max_um * 1000)
CONTACT = round(kit.rules["Cnt.a"] * 1000)
WIDTH = 400
STEP = 500

# The pitch cases drop one contact from a row at half the limit, which
# spans the limit only while the kit keeps it at twice the row pitch.
if PITCH != 2 * STEP:
    raise ValueError(f"guard ring cases are drawn for a {2 * STEP} nm contact pitch limit, the kit has {PITCH} nm")

# the kit module has no MIM entry
MIM = (36, 0)

# ring outline, centre line 10 um by 8 um
X1, Y1, X2, Y2 = 0, 0, 10400, 8400
CENTRE = (X1 + WIDTH // 2, Y1 + WIDTH // 2, X2 - WIDTH // 2, Y2 - WIDTH // 2)
PERIMETER = 2 * (CENTRE[2] - CENTRE[0] + CENTRE[3] - CENTRE[1])


class Drawing:
    """One top cell of drawn shapes in integer nm, refusing any coordinate off the kit's grid."""

    def __init__(self, name="BLOCK"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def _layer(self, layer):
        pair = kit.layers[layer] if isinstance(layer, str) else layer
        return self.layout.layer(*pair)

    def box(self, layer, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise ValueError(f"{value} nm is off the {GRID} nm grid")
        self.cell.shapes(self._layer(layer)).insert(db.Box(x1, y1, x2, y2))

    def label(self, metal, text, x, y, kind="text"):
        if x % GRID or y % GRID:
            raise ValueError(f"label {text} at ({x}, {y}) is off the {GRID} nm grid")
        pin, label = kit.pins[metal]
        layer = label if kind == "text" else pin
        self.cell.shapes(self._layer(layer)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def clear(self, layer):
        self.cell.shapes(self._layer(layer)).clear()

    def write(self, path):
        self.layout.write(str(path))
        return path


def centre_point(position):
    """The point at a distance along the centre line, anticlockwise from its lower left corner."""
    left, low, right, high = CENTRE
    width, height = right - left, high - low
    position %= PERIMETER
    if position <= width:
        return left + position, low
    position -= width
    if position <= height:
        return right, low + position
    position -= height
    if position <= width:
        return right - position, high
    return left, high - (position - width)


def ring(drawing, positions=None, activ_gap=None, psd_gap=None, corner_gap=0, offset=(0, 0)):
    """A 0.4 um guard ring with Metal1 of the same outline and contacts at the given positions.

    A gap is the x range of a cut across the bottom side. A corner gap
    parts the Activ of the left side from the bottom side.
    """
    dx, dy = offset
    sides = ((X1, Y1, X2, Y1 + WIDTH), (X1, Y2 - WIDTH, X2, Y2),
             (X1, Y1 + WIDTH, X1 + WIDTH, Y2 - WIDTH), (X2 - WIDTH, Y1 + WIDTH, X2, Y2 - WIDTH))
    activ = sides[:2] + ((X1, Y1 + WIDTH + corner_gap, X1 + WIDTH, Y2 - WIDTH),) + sides[3:]
    margin = 100
    implant = ((X1 - margin, Y1 - margin, X2 + margin, Y1 + WIDTH + margin),
               (X1 - margin, Y2 - WIDTH - margin, X2 + margin, Y2 + margin),
               (X1 - margin, Y1 + WIDTH + margin, X1 + WIDTH + margin, Y2 - WIDTH - margin),
               (X2 - WIDTH - margin, Y1 + WIDTH + margin, X2 + margin, Y2 - WIDTH - margin))
    for layer, shapes, gap in (("Activ", activ, activ_gap), ("Metal1", sides, None), ("pSD", implant, psd_gap)):
        for index, (x1, y1, x2, y2) in enumerate(shapes):
            if gap and index == 0:
                drawing.box(layer, x1 + dx, y1 + dy, gap[0] + dx, y2 + dy)
                drawing.box(layer, gap[1] + dx, y1 + dy, x2 + dx, y2 + dy)
            else:
                drawing.box(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)

    if positions is None:
        positions = range(0, PERIMETER, STEP)
    half = CONTACT // 2
    for position in positions:
        x, y = centre_point(position)
        drawing.box("Cont", x - half + dx, y - half + dy, x + half + dx, y + half + dy)


def nmos(drawing, x, y, fingers=2):
    """An NMOS of 2 um fingers at a 0.51 um gate pitch, its lower left Activ corner at (x, y)."""
    length = 130
    pitch = 510
    activ = (x, y, x + 300 + fingers * pitch, y + 2000)
    drawing.box("Activ", *activ)
    for finger in range(fingers):
        left = x + 300 + finger * pitch
        drawing.box("GatPoly", left, y - 180, left + length, y + 2180)


def resistor(drawing, x, y):
    """An rppd body of 2 um by 4 um with its heads, implant and salicide block."""
    drawing.box("GatPoly", x, y - 430, x + 2000, y + 4430)
    drawing.box("PolyRes", x, y, x + 2000, y + 4000)
    drawing.box("SalBlock", x - 200, y, x + 2200, y + 4000)
    drawing.box("pSD", x - 180, y - 610, x + 2180, y + 4610)


def mim(drawing, x, y, size=2000):
    drawing.box(MIM, x, y, x + size, y + size)


def block(drawing, label="VSS", offset=(0, 0), **ring_options):
    """The good block: a ring around two NMOS gates and a resistor body, with a strap labelled OUT."""
    dx, dy = offset
    ring(drawing, offset=offset, **ring_options)
    nmos(drawing, 1500 + dx, 1500 + dy)
    resistor(drawing, 6000 + dx, 1800 + dy)
    drawing.box("Metal1", 1500 + dx, 4500 + dy, 3500 + dx, 4700 + dy)
    drawing.label("Metal1", "OUT", 2500 + dx, 4600 + dy)
    if label:
        drawing.label("Metal1", label, 200 + dx, 4200 + dy)


def positions_without(*removed, moved=None):
    """The regular contact positions less some, with others moved to a new position."""
    moved = moved or {}
    return sorted({moved.get(position, position)
                   for position in range(0, PERIMETER, STEP) if position not in removed})


def good(drawing):
    block(drawing)


def gap(drawing):
    block(drawing, activ_gap=(2900, 2900 + GRID))


def gap_at_corner(drawing):
    block(drawing, corner_gap=GRID)


def psd_gap(drawing):
    block(drawing, psd_gap=(2900, 2900 + GRID))


def gap_beside_closed_ring(drawing):
    block(drawing)
    block(drawing, offset=(12000, 0), activ_gap=(2900, 2900 + GRID))


# first corner of the centre line after its start, and a contact on the bottom side
CORNER = CENTRE[2] - CENTRE[0]
SIDE = 2000


def pitch_over(drawing):
    block(drawing, positions=positions_without(SIDE + STEP, moved={SIDE + PITCH: SIDE + PITCH + GRID}))


def pitch_at(drawing):
    block(drawing, positions=positions_without(SIDE + STEP, CORNER))


def corner_over(drawing):
    block(drawing, positions=positions_without(CORNER, moved={CORNER + STEP: CORNER + STEP + GRID}))


def two_stretches_over(drawing):
    block(drawing, positions=positions_without(SIDE + STEP, CORNER + 3 * STEP, moved={
        SIDE + PITCH: SIDE + PITCH + GRID, CORNER + 4 * STEP: CORNER + 4 * STEP + 2 * GRID}))


def contact_without_metal1(drawing):
    block(drawing)
    drawing.clear("Metal1")
    x, y = centre_point(3000)
    sides = ((X1, Y1, x - 200, Y1 + WIDTH), (x + 200, Y1, X2, Y1 + WIDTH), (X1, Y2 - WIDTH, X2, Y2),
             (X1, Y1 + WIDTH, X1 + WIDTH, Y2 - WIDTH), (X2 - WIDTH, Y1 + WIDTH, X2, Y2 - WIDTH))
    for side in sides:
        drawing.box("Metal1", *side)
    drawing.box("Metal1", 1500, 4500, 3500, 4700)


def contact_off_ring(drawing):
    block(drawing)
    half = CONTACT // 2
    drawing.box("Cont", 5000 - half, Y1 - half, 5000 + half, Y1 + half)


def no_contacts(drawing):
    block(drawing, positions=[])


def ring_with_two_holes(drawing):
    block(drawing)
    drawing.box("Activ", 4600, Y1 + WIDTH, 5000, Y2 - WIDTH)
    drawing.box("Metal1", 4600, Y1 + WIDTH, 5000, Y2 - WIDTH)
    drawing.box("pSD", 4500, Y1 + WIDTH, 5100, Y2 - WIDTH)


def nwell_across_ring(drawing):
    block(drawing)
    drawing.box("NWell", 5000, Y1 - 500, 6000, Y1 + 900)


def device_outside(drawing):
    block(drawing)
    nmos(drawing, X2 + 1000, 1500)


def mim_over_ring(drawing):
    block(drawing)
    mim(drawing, X2 - 1000, 5000)


def mim_inside(drawing):
    block(drawing)
    mim(drawing, 6000, 6300, size=1500)


def other_net(drawing):
    block(drawing, label="VDD")


def no_label(drawing):
    block(drawing, label=None)


def shorted(drawing):
    block(drawing)
    drawing.label("Metal1", "VDD", 5200, 200)


def shorted_other_order(drawing):
    block(drawing, label=None)
    drawing.label("Metal1", "VDD", 5200, 200)
    drawing.label("Metal1", "VSS", 200, 4200)


def vss_elsewhere(drawing):
    block(drawing, label=None)
    drawing.box("Metal2", 1500, 6000, 3500, 6400)
    drawing.label("Metal2", "VSS", 2500, 6200)


def vss_on_metal3(drawing):
    """VSS labelled on a Metal3 pin over the ring's top side, joined through Via1 and Via2."""
    block(drawing, label=None)
    drawing.box("Via1", 5105, 8105, 5295, 8295)
    drawing.box("Metal2", 4900, 8000, 5500, 8400)
    drawing.box("Via2", 5105, 8105, 5295, 8295)
    drawing.box("Metal3", 4900, 8000, 5500, 8400)
    drawing.box((30, 2), 4900, 8000, 5500, 8400)
    drawing.label("Metal3", "VSS", 5200, 8200, kind="pin")


def vss_on_metal4_cut(drawing):
    """VSS labelled on Metal4 over the same stack less Via3, so the label is not joined."""
    block(drawing, label=None)
    drawing.box("Via1", 5105, 8105, 5295, 8295)
    drawing.box("Metal2", 4900, 8000, 5500, 8400)
    drawing.box("Via2", 5105, 8105, 5295, 8295)
    drawing.box("Metal3", 4900, 8000, 5500, 8400)
    drawing.box("Metal4", 4900, 8000, 5500, 8400)
    drawing.label("Metal4", "VSS", 5200, 8200)


def two_rings(drawing):
    block(drawing)
    block(drawing, offset=(12000, 0))


def first_ring_unlabelled(drawing):
    block(drawing, label=None)
    block(drawing, offset=(12000, 0))


def second_ring_unlabelled(drawing):
    block(drawing)
    block(drawing, offset=(12000, 0), label=None)


def no_device(drawing):
    ring(drawing)
    drawing.label("Metal1", "VSS", 200, 4200)


def two_top_cells(drawing):
    block(drawing)
    drawing.layout.create_cell("SPARE")


# case name: (drawing, checks with markers)
CASES = {
    "good": (good, set()),
    "gap": (gap, {"closed", "encloses"}),
    "gap_at_corner": (gap_at_corner, {"closed", "encloses"}),
    "psd_gap": (psd_gap, {"closed", "encloses"}),
    "gap_beside_closed_ring": (gap_beside_closed_ring, {"closed", "encloses"}),
    "pitch_over": (pitch_over, {"contacted", "encloses"}),
    "pitch_at": (pitch_at, set()),
    "corner_over": (corner_over, {"contacted", "encloses"}),
    "two_stretches_over": (two_stretches_over, {"contacted", "encloses"}),
    "contact_without_metal1": (contact_without_metal1, {"contacted", "encloses"}),
    "contact_off_ring": (contact_off_ring, {"contacted", "encloses"}),
    "no_contacts": (no_contacts, {"contacted", "joined", "encloses"}),
    "ring_with_two_holes": (ring_with_two_holes, {"contacted", "encloses"}),
    "nwell_across_ring": (nwell_across_ring, {"closed", "encloses"}),
    "device_outside": (device_outside, {"encloses"}),
    "mim_over_ring": (mim_over_ring, {"encloses"}),
    "mim_inside": (mim_inside, set()),
    "other_net": (other_net, {"joined", "encloses"}),
    "no_label": (no_label, {"joined", "encloses"}),
    "shorted": (shorted, {"joined", "encloses"}),
    "shorted_other_order": (shorted_other_order, {"joined", "encloses"}),
    "vss_elsewhere": (vss_elsewhere, {"joined", "encloses"}),
    "vss_on_metal3": (vss_on_metal3, set()),
    "vss_on_metal4_cut": (vss_on_metal4_cut, {"joined", "encloses"}),
    "two_rings": (two_rings, set()),
    "first_ring_unlabelled": (first_ring_unlabelled, {"joined", "encloses"}),
    "second_ring_unlabelled": (second_ring_unlabelled, {"joined", "encloses"}),
    "no_device": (no_device, {"encloses"}),
}


def build(name, folder):
    """Write case name as folder/name.gds and return its path."""
    path = folder / f"{name}.gds"
    if name == "garbled":
        path.write_bytes(random.Random(5).randbytes(4096))
        return path
    draw = two_top_cells if name == "two_top_cells" else CASES[name][0]
    drawing = Drawing()
    draw(drawing)
    return drawing.write(path)

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.dirname(HERE)]

import klayout.db as db  # noqa: E402

from ebes.errors import EbesError  # noqa: E402
from ebes.kits import sg13g2 as kit  # noqa: E402

# routing metals of the kit's technology LEF, bottom up
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
EXTRA_LAYERS = {"TopMetal2": (134, 0)}

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def layer_number(name):
    return kit.layers.get(name) or EXTRA_LAYERS[name]


def pin_directions(netlist, cell):
    """Ports of the cell in order, with the direction that the netlist's PININFO gives each."""
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EbesError(f"cannot read the netlist {netlist}: {error.strerror}")
    ports = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif ports is not None and line.startswith("*.PININFO"):
            directions = {}
            for field in line.split()[1:]:
                match = re.fullmatch(r"([^:\s]+):([IOB])", field)
                if not match:
                    raise EbesError(f"{netlist}: cannot read the PININFO field {field!r}")
                directions[match.group(1)] = DIRECTIONS[match.group(2)]
            if sorted(directions) != sorted(ports):
                raise EbesError(f"{netlist}: PININFO names {' '.join(directions)}, "
                                f"the subcircuit {' '.join(ports)}")
            return [(port, directions[port]) for port in ports]
    if ports is None:
        raise EbesError(f"{netlist} holds no subcircuit {cell}")
    raise EbesError(f"{netlist}: the subcircuit {cell} has no PININFO line")


def read_pins(layout, top):
    """Pin boxes of the top cell by port, each labelled on its own metal's text layer."""
    found = {}
    for metal, ((pin_number, pin_type), (text_number, text_type)) in kit.pins.items():
        pin_layer = layout.find_layer(pin_number, pin_type)
        text_layer = layout.find_layer(text_number, text_type)
        if text_layer is None:
            continue
        boxes = db.Region(top.shapes(pin_layer)) if pin_layer is not None else db.Region()
        for shape in top.shapes(text_layer).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            point = shape.text_pos
            under = [polygon for polygon in boxes.each() if polygon.inside(point) or polygon.bbox().contains(point)]
            if not under:
                raise EbesError(f"the label {name} on {metal} lies on no pin shape")
            found.setdefault(name, []).extend((metal, polygon.bbox()) for polygon in under)
    return found


def metal_regions(layout, top):
    regions = {}
    for metal in METALS:
        index = layout.find_layer(*layer_number(metal))
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[metal] = region
    return regions


def rectangles(region):
    """The region as rectangles; a shape off the Manhattan grid is refused."""
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise EbesError(f"a metal shape at {polygon.bbox()} is not Manhattan, so it has no LEF rectangle")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def microns(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect(box, dbu, origin):
    return "RECT " + " ".join(microns(value, dbu) for value in (
        box.left - origin.x, box.bottom - origin.y, box.right - origin.x, box.top - origin.y)) + " ;"


def write(gds, netlist, cell):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise EbesError(f"cannot read the layout {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise EbesError(f"{gds} holds no cell {cell}")
    dbu = layout.dbu
    ports = pin_directions(netlist, cell)
    pins = read_pins(layout, top)
    regions = metal_regions(layout, top)

    # every port needs a pin, and every pin a port
    missing = [port for port, _ in ports if port not in pins]
    if missing:
        raise EbesError(f"the layout has no pin for {' '.join(missing)}")
    strangers = sorted(set(pins) - {port for port, _ in ports})
    if strangers:
        raise EbesError(f"the layout labels {' '.join(strangers)}, which the netlist does not name as ports")

    # The geometry keeps the layout's own coordinates, and ORIGIN moves the layout's lower
    # left onto the macro's, as Magic writes it.
    bounds = top.bbox()
    origin = db.Point(0, 0)
    lines = [
        "# generated by layout/lef.py from the drawn layout, refreshed by make views",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {microns(-bounds.left, dbu)} {microns(-bounds.bottom, dbu)} ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {microns(bounds.width(), dbu)} BY {microns(bounds.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]

    # pins in the netlist's order
    covered = {metal: db.Region() for metal in METALS}
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'ANALOG')} ;"]
        lines.append("    PORT")
        for metal, box in sorted(pins[port], key=lambda item: (METALS.index(item[0]), item[1].left, item[1].bottom)):
            if metal not in regions or not (regions[metal] & db.Region(box)).area() == box.area():
                raise EbesError(f"the pin of {port} on {metal} at {box} is not wholly on {metal}")
            lines += [f"      LAYER {metal} ;", f"        {rect(box, dbu, origin)}"]
            covered[metal].insert(box)
        lines += ["    END", f"  END {port}"]

    # every other metal is an obstruction
    lines.append("  OBS")
    for metal in METALS:
        if metal not in regions:
            continue
        rest = regions[metal] - covered[metal]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(box, dbu, origin)}" for box in rectangles(rest)]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/lef.py", description="Write the LEF abstract of a drawn block.")
    parser.add_argument("--gds", default="build/gds/mixer_sg13g2.gds")
    parser.add_argument("--netlist", default="build/views/mixer_sg13g2.spice")
    parser.add_argument("--cell", default="mixer_sg13g2")
    parser.add_argument("--out", default="build/lef/mixer_sg13g2.lef")
    args = parser.parse_args(argv)
    try:
        text = write(args.gds, args.netlist, args.cell)
    except EbesError as error:
        print(f"layout/lef.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

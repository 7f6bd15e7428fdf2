import os
import re
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "layout"), ROOT]

import lef  # noqa: E402
from ebes.errors import EbesError  # noqa: E402
from ebes.kits import sg13g2 as kit  # noqa: E402

CELL = "probe"
NETLIST = """.subckt probe A Y VSS
*.PININFO A:I Y:O VSS:B
R1 A Y 1k
.ends
"""


def draw(path, pins=None, extra=None):
    """A probe cell with metal on three layers and a pin on each of three nets.

    Metal2 runs from (0, 0) to (10, 2) um with pin A at its left end, Metal4 from (-4, 5) to
    (6, 6) with pin Y over part of it, and Metal1 from (0, -3) to (2, -1) with pin VSS over all of it.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def shapes(name):
        return cell.shapes(layout.layer(*kit.layers[name]))

    shapes("Metal2").insert(db.Box(0, 0, 10000, 2000))
    shapes("Metal4").insert(db.Box(-4000, 5000, 6000, 6000))
    shapes("Metal1").insert(db.Box(0, -3000, 2000, -1000))
    wanted = {"A": ("Metal2", db.Box(0, 0, 1000, 2000)), "Y": ("Metal4", db.Box(-2000, 5000, 2000, 6000)),
              "VSS": ("Metal1", db.Box(0, -3000, 2000, -1000))}
    wanted.update(pins or {})
    for name, entry in wanted.items():
        if entry is None:
            continue
        metal, box = entry
        (pin_number, pin_type), (text_number, text_type) = kit.pins[metal]
        cell.shapes(layout.layer(pin_number, pin_type)).insert(box)
        cell.shapes(layout.layer(text_number, text_type)).insert(db.Text(name, db.Trans(box.center())))
    if extra:
        extra(cell, shapes)
    layout.write(str(path))
    return path


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "probe.spice"
    path.write_text(text)
    return str(path)


def written(tmp_path, **options):
    return lef.write(str(draw(tmp_path / "probe.gds", **options)), netlist(tmp_path), CELL)


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


# a probe drawn by hand, with its abstract read off the drawing
def test_probe_abstract_matches_the_hand_reading(tmp_path):
    text = written(tmp_path)

    # the cell spans -4 to 10 um across and -3 to 6 um up
    assert "  ORIGIN 4 3 ;" in text
    assert "  SIZE 14 BY 9 ;" in text
    assert re.findall(r"  PIN (\S+)", text) == ["A", "Y", "VSS"]
    assert "DIRECTION INPUT" in section(text, "PIN A", "END A")
    assert "DIRECTION OUTPUT" in section(text, "PIN Y", "END Y")
    assert "USE GROUND" in section(text, "PIN VSS", "END VSS")
    assert "RECT 0 0 1 2 ;" in section(text, "PIN A", "END A")

    # the obstructions are the metal that no pin covers
    obstructions = section(text, "  OBS", "  END\n")
    assert obstructions.count("LAYER Metal1") == 0
    assert "RECT 1 0 10 2 ;" in obstructions
    assert "RECT -4 5 -2 6 ;" in obstructions and "RECT 2 5 6 6 ;" in obstructions


def test_a_pin_on_the_edge_of_its_metal_is_kept(tmp_path):
    text = written(tmp_path, pins={"A": ("Metal2", db.Box(9000, 0, 10000, 2000))})
    assert "RECT 9 0 10 2 ;" in section(text, "PIN A", "END A")


def test_a_pin_five_nanometres_past_its_metal_is_refused(tmp_path):
    with pytest.raises(EbesError, match="pin of A on Metal2 .* is not wholly on Metal2"):
        written(tmp_path, pins={"A": ("Metal2", db.Box(9005, 0, 10005, 2000))})


def test_a_port_with_no_pin_is_refused(tmp_path):
    with pytest.raises(EbesError, match="no pin for Y"):
        written(tmp_path, pins={"Y": None})


def test_a_label_that_names_no_port_is_refused(tmp_path):
    with pytest.raises(EbesError, match="labels B"):
        written(tmp_path, pins={"B": ("Metal2", db.Box(4000, 0, 5000, 2000))})


def test_a_label_on_no_pin_shape_is_refused(tmp_path):
    def stray_label(cell, shapes):
        (_, _), (text_number, text_type) = kit.pins["Metal3"]
        cell.shapes(cell.layout().layer(text_number, text_type)).insert(db.Text("A", db.Trans(db.Vector(50000, 0))))

    with pytest.raises(EbesError, match="label A on Metal3 lies on no pin shape"):
        written(tmp_path, extra=stray_label)


def test_metal_off_the_manhattan_grid_is_refused(tmp_path):
    def slanted(cell, shapes):
        shapes("Metal3").insert(db.Polygon([db.Point(0, 10000), db.Point(2000, 10000), db.Point(0, 12000)]))

    with pytest.raises(EbesError, match="not Manhattan"):
        written(tmp_path, extra=slanted)


def test_a_missing_layout_is_refused(tmp_path):
    with pytest.raises(EbesError, match="cannot read the layout"):
        lef.write(str(tmp_path / "none.gds"), netlist(tmp_path), CELL)


def test_a_garbled_layout_is_refused(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(EbesError, match="cannot read the layout"):
        lef.write(str(garbled), netlist(tmp_path), CELL)


def test_a_layout_without_the_cell_is_refused(tmp_path):
    with pytest.raises(EbesError, match="holds no cell other"):
        lef.write(str(draw(tmp_path / "probe.gds")), netlist(tmp_path), "other")


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(EbesError, match="cannot read the netlist"):
        lef.write(str(draw(tmp_path / "probe.gds")), str(tmp_path / "none.spice"), CELL)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("*.PININFO A:I Y:O VSS:B\n", ""), "has no PININFO line"),
    (NETLIST.replace("Y:O", "Y:Q"), "cannot read the PININFO field 'Y:Q'"),
    (NETLIST.replace(" VSS:B", ""), "PININFO names A Y, the subcircuit A Y VSS"),
    (NETLIST.replace(".subckt probe", ".subckt other"), "holds no subcircuit probe"),
], ids=["no-pininfo", "garbled-field", "short-pininfo", "no-subcircuit"])
def test_a_garbled_netlist_is_refused(tmp_path, text, message):
    with pytest.raises(EbesError, match=re.escape(message)):
        lef.write(str(draw(tmp_path / "probe.gds")), netlist(tmp_path, text), CELL)


def test_the_command_reports_a_refusal(tmp_path, capsys):
    status = lef.main(["--gds", str(tmp_path / "none.gds"), "--netlist", netlist(tmp_path), "--cell", CELL,
                       "--out", str(tmp_path / "out.lef")])
    assert status == 1
    assert "cannot read the layout" in capsys.readouterr().err
    assert not (tmp_path / "out.lef").exists()

import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "layout"), os.path.join(ROOT, "tests", "cases"), ROOT]

import mixer  # noqa: E402
import mixer_edges as edges  # noqa: E402
import primitives  # noqa: E402
from ebes import ngspice, sized  # noqa: E402
from ebes.errors import EbesError  # noqa: E402
from ebes.kits import sg13g2 as kit  # noqa: E402

HAND = os.path.join(ROOT, "tests", "cases", "mixer_sg13g2.hand.json")
SIZED = os.path.join(ROOT, "build", "sized", "mixer_sg13g2.json")


def sized_block():
    if not os.path.isfile(SIZED):
        pytest.fail(f"no sized design at {SIZED}; make check sizes it before the tests")
    return sized.load(SIZED)


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return primitives.Canvas(layout, layout.create_cell("probe"))


def region(drawing, name):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layer(name))).merged()


def gates(drawing):
    return (region(drawing, "GatPoly") & region(drawing, "Activ")).each()


def test_mos_array_reads_back_fingers_width_and_length():
    drawing = canvas()
    device = primitives.mos_array(drawing, 0, 0, 6, 2.0, 0.13)
    boxes = sorted((polygon.bbox() for polygon in gates(drawing)), key=lambda box: box.left)
    assert len(boxes) == 6 + 2
    assert all(box.width() == 130 and box.height() == 2000 for box in boxes)
    active = boxes[1:-1]
    assert sum(box.height() for box in active) == 6 * 2000
    assert device.fingers == 6


def test_mos_array_longer_channel_reads_back():
    drawing = canvas()
    primitives.mos_array(drawing, 0, 0, 4, 1.5, 0.5, dummies=False)
    boxes = [polygon.bbox() for polygon in gates(drawing)]
    assert len(boxes) == 4
    assert {(box.width(), box.height()) for box in boxes} == {(500, 1500)}


def test_mos_array_refuses_a_finger_too_narrow_for_two_straps():
    with pytest.raises(ValueError):
        primitives.MosArray(4, 1.0, 0.13)


def test_mos_array_refuses_an_odd_finger_count():
    with pytest.raises(ValueError):
        primitives.MosArray(5, 2.0, 0.13)


def test_mos_array_refuses_a_width_off_the_grid():
    with pytest.raises(ValueError):
        primitives.MosArray(4, 2.0021, 0.13)


def test_rppd_reads_back_body_and_segments():
    drawing = canvas()
    resistor = primitives.rppd(drawing, 0, 0, 1.0, 2.5, segments=3)
    bodies = sorted((p.bbox() for p in region(drawing, "PolyRes").each()), key=lambda b: b.left)
    assert [(b.width(), b.height()) for b in bodies] == [(1000, 2500)] * 3
    first, last = resistor.terminals
    assert first.y1 < bodies[0].bottom and last.y2 > bodies[-1].top


def test_guard_ring_is_closed_and_contacted_within_the_pitch():
    drawing = canvas()
    primitives.guard_ring(drawing, 0, 0, 10000, 7000)
    ring = region(drawing, "Activ")
    assert ring.holes().count() == 1
    contacts = sorted((p.bbox().center().x, p.bbox().center().y) for p in region(drawing, "Cont").each())
    bottom = sorted(x for x, y in contacts if y == 200)
    assert max(b - a for a, b in zip(bottom, bottom[1:])) <= round(kit.guard_ring_contact_pitch_max_um * 1000)


def test_guard_ring_refuses_a_pitch_past_the_rule():
    drawing = canvas()
    with pytest.raises(ValueError):
        primitives.guard_ring(drawing, 0, 0, 10000, 7000, pitch=1005)


@pytest.mark.parametrize("column", (False, True), ids=["row", "column"])
def test_mim_reads_back_plate_size_and_unit_count(column):
    drawing = canvas()
    mim = primitives.Mim(10.0, 7.5, units=3, column=column)
    mim.draw(drawing, 0, 0)
    plates = [polygon.bbox() for polygon in region(drawing, "MIM").each()]
    assert len(plates) == 3
    assert {(box.width(), box.height()) for box in plates} == {(10000, 7500)}
    outline = db.Box(0, 0, mim.width, mim.height)
    assert all(outline.contains(box.p1) and outline.contains(box.p2) for box in plates)


@pytest.mark.parametrize("w, l, words", [
    (1.135, 10.0, "width 1.135 um is under the kit's least side, 1.14 um"),
    (1.2, 1000.005, "length 1000.005 um is over the kit's largest side, 1000 um"),
    (1.14, 1.14, "1.14 by 1.14 um is under the kit's least area, 1.3 um2"),
    (75.0, 75.005, "75 by 75.005 um is over the kit's largest area, 5625 um2"),
], ids=["narrow", "long", "small_area", "large_area"])
def test_mim_refuses_a_unit_outside_the_kit(w, l, words):
    with pytest.raises(ValueError) as error:
        primitives.Mim(w, l)
    assert words in str(error.value)


def test_mim_takes_the_least_side_at_the_least_area():
    drawing = canvas()
    primitives.Mim(1.14, 1.15).draw(drawing, 0, 0)
    assert region(drawing, "Vmim").count() == 1


def drawn_mim(w_um, l_um, units):
    drawing = canvas()
    mim = primitives.Mim(w_um, l_um, units)
    plates = mim.draw(drawing, 0, 0)
    bars = {terminal: mim.to_metal2(drawing, terminal) for terminal in ("top", "bottom")}
    return drawing, plates, bars


def net_of(drawing, layer, bar):
    """Net of the centre of a bar, with every layer from metal2 to topmetal1 joined."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing.layout, drawing.cell, []))
    names = ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
    layers = {name: extractor.make_layer(drawing.layer(name), name) for name in names + ("MIM", "Vmim")}
    for name in layers:
        extractor.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        extractor.connect(layers[lower], layers[upper])

    # the mim layer stands for the top plate, which meets topmetal1 through vmim only
    extractor.connect(layers["MIM"], layers["Vmim"])
    extractor.connect(layers["Vmim"], layers["TopMetal1"])
    extractor.extract_netlist()
    net = extractor.probe_net(layers[layer], db.Point((bar.x1 + bar.x2) // 2, (bar.y1 + bar.y2) // 2))
    return net.cluster_id


@pytest.mark.parametrize("w, l, units", [(10.0, 10.0, 2), (1.14, 1.15, 1)], ids=["two_units", "least"])
def test_mim_plates_come_down_to_two_nets(w, l, units):
    drawing, plates, bars = drawn_mim(w, l, units)
    top = net_of(drawing, "Metal2", bars["top"])
    bottom = net_of(drawing, "Metal2", bars["bottom"])
    assert top != bottom
    assert net_of(drawing, "TopMetal1", plates["top"]) == top
    assert net_of(drawing, "Metal5", plates["bottom"]) == bottom


def test_mim_terminals_leave_nothing_under_the_plates():
    drawing, plates, bars = drawn_mim(10.0, 10.0, 2)
    bottom = plates["bottom"]
    under = db.Region(db.Box(bottom.x1, bottom.y1, bottom.x2, bottom.y2))
    for name in ("Metal2", "Metal3", "Metal4"):
        assert (region(drawing, name) & under).is_empty(), name
    assert all(bar.y2 <= bottom.y1 for bar in bars.values())


def test_mim_unit_capacitance_by_hand_against_the_kit_model(tmp_path):
    # cmim_core: cap_carea of cap_typ per um2 of plate and CJSW per um of its perimeter
    w, l = 10.0, 10.0
    by_hand = kit.mim_area_f_um2 * w * l + kit.mim_edge_f_um * 2 * (w + l)
    deck = "\n".join([
        "* one cap_cmim unit at tt",
        *kit.model_lines("tt"),
        ".option num_threads=1",
        "VC top 0 0 ac 1",
        kit.capacitor_instance("C1", "top", "0", w, l),
        ".control",
        "ac lin 1 1e6 1e6",
        "let unit_cap = -imag(i(vc)) / (2 * pi * real(frequency))",
        "print unit_cap",
        ".endc",
        ".end",
        "",
    ])
    log = ngspice.run(deck, tmp_path, kit, 120)
    found = re.search(r"^unit_cap\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, log
    assert float(found.group(1)) == pytest.approx(by_hand, rel=0.02, abs=0)


@pytest.fixture(scope="module")
def block():
    return mixer.build(sized.load(HAND))


def test_every_shape_is_on_the_grid(block):
    layout, _ = block
    grid = primitives.GRID
    off = []
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            off += [p for p in points if p.x % grid or p.y % grid]
    assert not off


def centroid(boxes):
    xs = [(b[0] + b[2]) / 2 for b in boxes]
    ys = [(b[1] + b[3]) / 2 for b in boxes]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def test_quad_centroid_of_each_phase_is_shared(block):
    _, placements = block
    phase_a = placements["M3"] + placements["M5"]
    phase_b = placements["M4"] + placements["M6"]
    assert centroid(phase_a) == pytest.approx(centroid(phase_b), abs=1)
    assert centroid(placements["M3"]) == pytest.approx(centroid(placements["M4"]), abs=1)
    assert centroid(placements["M5"]) == pytest.approx(centroid(placements["M6"]), abs=1)


def test_block_draws_each_device_finger_count(block):
    layout, placements = block
    cell = layout.top_cell()
    channels = (db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
                & db.Region(cell.begin_shapes_rec(layout.layer(1, 0))))
    for device in sized.devices(sized.load(HAND), "nmos"):
        if "dummy_of" in device:
            continue
        drawn = 0
        for x1, y1, x2, y2 in placements[device["name"]]:
            drawn += (channels & db.Region(db.Box(x1, y1, x2, y2))).count() - 2
        assert drawn == device["fingers"], device["name"]


def run_layout(tmp_path, design_text):
    source = tmp_path / "sized.json"
    if design_text is not None:
        source.write_text(design_text)
    out = tmp_path / "out" / "mixer.gds"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "mixer.py"),
                             "--sized", str(source), "--out", str(out)],
                            capture_output=True, text=True, timeout=120)
    return result, out


def hand_with(change):
    design = json.load(open(HAND))
    change(design)
    return json.dumps(design)


@pytest.mark.parametrize("text", [
    None,
    "{ not json",
    hand_with(lambda d: d.update(kit="nokit")),
    hand_with(lambda d: d["devices"][0].update(finger_w_um=-2.0)),
], ids=["missing", "garbled", "nokit", "negative_width"])
def test_layout_refuses_bad_input_in_one_line_and_writes_nothing(tmp_path, text):
    result, out = run_layout(tmp_path, text)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("layout/mixer.py: ")
    assert not out.parent.exists()


def test_layout_writes_the_block(tmp_path):
    result, out = run_layout(tmp_path, open(HAND).read())
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "mixer_sg13g2"


def test_layout_refuses_a_block_without_a_grounded_source_resistor(tmp_path):
    def lift_the_sources(design):
        for device in design["devices"]:
            if device["name"].startswith(("RS1", "RS2")):
                device["pins"]["b"] = "SX"
    result, out = run_layout(tmp_path, hand_with(lift_the_sources))
    assert result.returncode != 0
    assert "nothing to carry" in result.stderr
    assert not out.parent.exists()


def test_layout_refuses_a_device_it_has_no_place_for():
    design = json.load(open(HAND))
    extra = dict(next(d for d in design["devices"] if d["name"] == "RL1"), name="RX1")
    design["devices"].append(extra)
    with pytest.raises(EbesError, match="no place for RX1"):
        mixer.build(sized.check(design))


# the ranges of the kit module, each just past its edge

def core(design):
    return [d for d in design["devices"] if d["name"] == "M1"]


def resistors(design):
    return [d for d in design["devices"] if d["name"] == "RL1"]


PAST = [
    (core, "finger_w_um", kit.finger_w_max_um + kit.grid),
    (core, "finger_w_um", kit.finger_w_min_um - kit.grid),
    (core, "l_um", kit.l_max_um + kit.grid),
    (core, "l_um", kit.l_min_um - kit.grid),
    (core, "fingers", kit.fingers_max + 4),
    (core, "fingers", 1),
    (resistors, "w_um", kit.resistor_w_max_um + kit.grid),
    (resistors, "w_um", kit.resistor_w_min_um - kit.grid),
    (resistors, "l_um", kit.resistor_l_max_um + kit.grid),
    (resistors, "l_um", kit.resistor_l_min_um - kit.grid),
    (resistors, "segments", kit.resistor_segments_max + 1),
]


@pytest.mark.parametrize("devices, field, value", PAST, ids=[
    f"{field}_{'over' if index % 2 == 0 else 'under'}" for index, (_, field, _) in enumerate(PAST)])
def test_layout_refuses_a_device_just_past_a_range(devices, field, value):
    design = json.load(open(HAND))
    for device in devices(design):
        device[field] = value
    with pytest.raises(EbesError, match=rf"{devices(design)[0]['name']}: {field} .* outside the kit's range"):
        mixer.check_ranges(sized.check(design))


def coupled(design, w_um, l_um, units):
    """The hand core with a coupling capacitor on each input, for the capacitor ranges."""
    for index, (top, bottom) in enumerate((("RFP", "CP1"), ("RFN", "CP2"), ("LOP", "CP3"), ("LON", "CP4")), start=1):
        design["devices"].append({"name": f"CC{index}", "kind": kit.capacitor_kind, "w_um": w_um, "l_um": l_um,
                                  "units": units, "pins": {"top": top, "bottom": bottom}})
    return design


@pytest.mark.parametrize("w_um, l_um, units, field", [
    (kit.mim_side_max_um + kit.grid, 10.0, 1, "w_um"),
    (kit.mim_side_min_um - kit.grid, 10.0, 1, "w_um"),
    (10.0, kit.mim_side_max_um + kit.grid, 1, "l_um"),
    (kit.mim_side_min_um, kit.mim_side_min_um, 1, "area"),
    (75.0, 75.0 + kit.grid, 1, "area"),
    (10.0, 10.0, kit.mim_units_max + 1, "units"),
])
def test_layout_refuses_a_capacitor_just_past_a_range(w_um, l_um, units, field):
    design = coupled(json.load(open(HAND)), w_um, l_um, units)
    with pytest.raises(EbesError, match=rf"CC1: {field} .* outside the kit's range"):
        mixer.check_ranges(sized.check(design))


def test_four_capacitors_at_the_most_units_stay_under_the_chip_mim_limit():
    assert 4 * kit.mim_units_max * kit.mim_area_max_um2 <= kit.mim_total_area_max_um2
    assert 4 * (kit.mim_units_max + 1) * kit.mim_area_max_um2 > kit.mim_total_area_max_um2


@pytest.mark.parametrize("edge", sorted(edges.EDGES))
def test_layout_draws_the_block_at_each_edge_of_the_ranges(edge):
    design = edges.edge(sized_block(), edge)
    mixer.check_ranges(sized.check(design))
    layout, placements = mixer.build(design)
    assert layout.top_cell().name == "mixer_sg13g2"
    assert {"MR1", "MR3", "CC1", "CC4", "RD1", "RG4"} <= set(placements)


def test_the_sized_block_labels_every_port_once():
    layout, _ = mixer.build(sized_block())
    texts = []
    for (_, _), (number, datatype) in kit.pins.values():
        texts += [shape.text.string for shape in layout.top_cell().shapes(layout.layer(number, datatype)).each()
                  if shape.is_text()]
    assert sorted(texts) == sorted(sized_block()["ports"])

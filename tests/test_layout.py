import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "layout"), ROOT]

import mixer  # noqa: E402
import primitives  # noqa: E402
from ebes import sized  # noqa: E402
from ebes.kits import sg13g2 as kit  # noqa: E402

HAND = os.path.join(ROOT, "designs", "mixer_sg13g2.hand.json")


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


def test_layout_refuses_a_grounded_head_away_from_the_bottom_row(tmp_path):
    def ground_a_load(design):
        for device in design["devices"]:
            if device["name"] == "RL1":
                device["pins"]["b"] = "VSS"
    result, out = run_layout(tmp_path, hand_with(ground_a_load))
    assert result.returncode != 0
    assert "too far from the ring" in result.stderr
    assert not out.parent.exists()

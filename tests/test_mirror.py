import importlib.util
import os
import shutil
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

SIZED = os.path.join(ROOT, "build", "sized", "mixer_sg13g2.json")
PATCH = os.path.join(ROOT, "tests", "faults", "swap_lo_on_one_pair.patch")
R = primitives.R

# the layers of the devices and their local straps, which the mirror copies
DEVICE_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2")

# metals and vias that join a switch gate to its LO capacitor's drop, and the IF nets across the axis
JOINED = ("Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def sized_block():
    if not os.path.isfile(SIZED):
        pytest.fail(f"no sized design at {SIZED}; make check sizes it before the tests")
    return sized.load(SIZED)


@pytest.fixture(scope="module")
def block():
    return mixer.build(sized_block())


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layers[name]))).merged()


def replica_box(placements):
    """The replica's row, drawn once on the axis, with room for its widened bars and tie-downs."""
    boxes = [box for name in mixer.BIAS_CENTRE for box in placements.get(name, [])]
    x1 = min(b[0] for b in boxes) - mixer.NARROW_BAR
    x2 = max(b[2] for b in boxes) + mixer.NARROW_BAR
    y1 = min(b[1] for b in boxes) - mixer.BIAS_GAP
    y2 = max(b[3] for b in boxes) + mixer.BIAS_GAP
    return db.Region(db.Box(x1, y1, x2, y2))


def test_devices_and_local_straps_are_mirrored_about_the_axis(block):
    layout, placements = block
    image = db.Trans(db.Trans.M90)
    for name in DEVICE_LAYERS:
        drawn = region(layout, name)
        # the ring is 10 nm wider on the right, where it snaps up to the grid
        unequal = ((drawn ^ drawn.transformed(image)) - replica_box(placements)).sized(-10)
        assert unequal.is_empty(), f"{name} differs from its image over {unequal.area() / 1e6:.3f} um2"


def test_mirror_test_sees_a_unit_moved_off_its_image(block):
    layout, placements = block
    drawn = region(layout, "Activ")
    x1, y1, x2, y2 = placements["M3"][0]
    moved = drawn + db.Region(db.Box(x1 - 1000, y1, x1 - 500, y2))
    assert not ((moved ^ moved.transformed(db.Trans(db.Trans.M90))) - replica_box(placements)).sized(-10).is_empty()


def connectivity(layout):
    """Nets over the joined layers, named by the pin labels on metal4 and metal5."""
    cell = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*kit.layers[name]), name) for name in JOINED}
    for name in JOINED:
        l2n.connect(layers[name])
    for lower, upper in zip(JOINED, JOINED[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in ("Metal4", "Metal5"):
        texts = l2n.make_text_layer(layout.layer(*kit.pins[metal][1]), f"{metal}_text")
        l2n.connect(layers[metal], texts)
    l2n.extract_netlist()
    return l2n, layers


def net_at(l2n, layer, x, y):
    net = l2n.probe_net(layer, db.DPoint(x / 1000, y / 1000))
    if net is None:
        pytest.fail(f"nothing joined at ({x}, {y}) nm")
    return net


def band_cuts(layout, l2n, layers, via, rows):
    """Cuts of a via level inside the axis band over the switch rows, counted by the net of their metal."""
    counts = {}
    band = db.Region(db.Box(-mixer.AXIS_BAND, rows[0], mixer.AXIS_BAND, rows[1]))
    cuts = region(layout, via) & band
    metal = {"Via3": "Metal4", "Via4": "Metal4"}[via]
    for polygon in cuts.each():
        centre = polygon.bbox().center()
        name = net_at(l2n, layers[metal], centre.x, centre.y).name
        counts[name] = counts.get(name, 0) + 1
    return counts


def switch_rows(placements):
    boxes = [box for name in mixer.SWITCHES for box in placements[name]]
    return min(b[1] for b in boxes), max(b[3] for b in boxes) + mixer.STRAP_ROOM


def test_if_crossover_gives_each_net_the_same_cuts_and_both_metals(block):
    layout, placements = block
    l2n, layers = connectivity(layout)
    rows = switch_rows(placements)
    for via in ("Via3", "Via4"):
        counts = band_cuts(layout, l2n, layers, via, rows)
        assert set(counts) == {"IFP", "IFN"}, (via, counts)
        assert counts["IFP"] == counts["IFN"], (via, counts)


def gate_bar_centre(box):
    """The middle of a unit's gate bar, which lies above its diffusion."""
    x1, _, x2, y2 = box
    return (x1 + x2) // 2, y2 + R["Gat.c"] + R["Cnt.d"] + R["Cnt.a"] // 2


def lo_drops(layout, placements):
    """The left and right LO drops: the tall metal5 bars that end at the switch rows, not the pair row."""
    bottom = min(b[1] for name in mixer.SWITCHES for b in placements[name])
    bars = [p.bbox() for p in region(layout, "Metal5").each()
            if p.bbox().height() > 20000 and p.bbox().width() < 3000 and p.bbox().bottom > bottom]
    if len(bars) != 2:
        pytest.fail(f"found {len(bars)} LO drops on metal5, not two")
    return sorted(bars, key=lambda box: box.left)


def phases(layout, placements):
    """Each switch unit's LO phase, as the side of the drop that its gate joins."""
    l2n, layers = connectivity(layout)
    drops = lo_drops(layout, placements)
    sides = [net_at(l2n, layers["Metal5"], box.center().x, box.center().y).cluster_id for box in drops]
    found = {}
    for name in mixer.SWITCHES:
        for index, box in enumerate(placements[name]):
            cluster = net_at(l2n, layers["Metal2"], *gate_bar_centre(box)).cluster_id
            if cluster not in sides:
                pytest.fail(f"a unit of {name} joins neither LO drop")
            found[(name, index)] = ("left", "right")[sides.index(cluster)]
    return found


def patched_mixer(tmp_path):
    """The layout script with the planted LO swap applied to a copy."""
    copy = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "layout"), copy / "layout")
    done = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("patched_mixer", copy / "layout" / "mixer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lo_swap_patch_turns_exactly_one_switch_pair(block, tmp_path):
    layout, placements = block
    before = phases(layout, placements)
    assert {side for key, side in before.items() if key[0] in ("M3", "M5")} == {"left"}
    assert {side for key, side in before.items() if key[0] in ("M4", "M6")} == {"right"}

    patched, patched_placements = patched_mixer(tmp_path).build(sized_block())
    after = phases(patched, patched_placements)
    changed = {name for (name, _), side in after.items() if before[(name, _)] != side}
    assert changed == {"M3", "M4"}
    assert all(before[key] != after[key] for key in after if key[0] in ("M3", "M4"))

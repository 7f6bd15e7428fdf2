import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ebes import kits, mos, ngspice, tables
from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
FREQUENCY = 1e6

# a point on the table grid and one between grid steps, in the device's own polarity:
# (L um, VGS, VDS, VSB), with the bulk reverse-biased so that its sign is tested too
POINTS = {
    "sg13g2": {"on_grid": (0.18, 0.7, 0.6, 0.2), "between": (0.18, 0.7125, 0.6125, 0.3),
               "triode": (0.13, 1.2, 0.05, 0.0), "between_lengths": (0.15, 0.7, 0.6, 0.0)},
    "sky130": {"on_grid": (0.18, 1.0, 0.9, 0.2), "between": (0.18, 1.0125, 0.9125, 0.3),
               "triode": (0.15, 1.8, 0.1, 0.0), "between_lengths": (0.3, 1.0, 0.6, 0.0)},
}

# the reference names its devices and writes its sizes without the kit module
REFERENCE_DEVICES = {
    "sg13g2": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
    "sky130": {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"},
}

# relative limits of table against reference; Cgg, Cgd and Cdd come from sums of model
# outputs and are held to the AC currents, which also see the series resistances
# kits whose replica fingers have tables of their own
REPLICA_KITS = [kit_name for kit_name in kits.KITS if tables.separate_replica(kit_name)]

LIMITS = {
    "on_grid": {"id": 0.01, "gm": 0.01, "gds": 0.01, "cgg": 0.03, "cgd": 0.03, "cdd": 0.03},
    "between": {"id": 0.01, "gm": 0.01, "cgg": 0.03},
    "triode": {"id": 0.01, "gm": 0.01, "gds": 0.01, "cgg": 0.03, "cgd": 0.03},
}


def table(kit_name, corner="tt", device="nmos", replica=False):
    path = mos.table_path(kit_name, corner, TABLES, replica)
    if not path.is_file():
        pytest.fail(f"no table at {path}; make tables builds it before the tests")
    return mos.Lookup.open(kit_name, corner, device, TABLES, replica)


def reference_deck(kit_name, device, l_um, vgs, vds, vsb, replica=False):
    """A plain operating point and two AC runs of one finger at one bias."""
    kit = kits.load(kit_name)
    width = kit.replica_finger_w_um if replica else kit.finger_w_um
    model = REFERENCE_DEVICES[kit_name][device]
    if kit_name == "sg13g2":
        size = f"w={width}u l={l_um}u ng=1"
        library = [".lib cornerMOSlv.lib mos_tt"]
    else:
        # one finger's diffusion from the expressions of the kit's xschem symbol
        size = (f"w={width} l={l_um} nf=1 ad='{width}*0.29' as='{width}*0.29' pd='2*({width}+0.29)' "
                f"ps='2*({width}+0.29)' nrd='0.29/{width}' nrs='0.29/{width}'")
        library = kit.mos_model_lines("tt")

    # the pmos sits below a 1.5 V source, unlike the table's deck
    if device == "nmos":
        source, gate, drain, bulk = 0.0, vgs, vds, -vsb
    else:
        top = 1.5
        source, gate, drain, bulk = top, top - vgs, top - vds, top + vsb
    omega = 2 * math.pi * FREQUENCY
    return "\n".join([
        f"* reference point of {model}",
        *library,
        ".temp 27",
        f"VS s 0 {source} ac 0",
        f"VG g 0 {gate} ac 0",
        f"VD d 0 {drain} ac 0",
        f"VB b 0 {bulk}",
        f"XM d g s b {model} {size}",
        ".control",
        "op",
        "let id = abs(i(vd))",
        "echo reference id = $&id",
        "alter vg ac = 1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let gm = -real(i(vd))",
        f"let cgg = -imag(i(vg)) / {omega}",
        "echo reference gm = $&gm",
        "echo reference cgg = $&cgg",
        "alter vg ac = 0",
        "alter vd ac = 1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let gds = -real(i(vd))",
        f"let cdd = -imag(i(vd)) / {omega}",
        f"let cgd = imag(i(vg)) / {omega}",
        "echo reference gds = $&gds",
        "echo reference cdd = $&cdd",
        "echo reference cgd = $&cgd",
        ".endc",
        ".end",
        "",
    ])


def reference(kit_name, device, name, folder, replica=False):
    deck = reference_deck(kit_name, device, *POINTS[kit_name][name], replica)
    log = ngspice.run(deck, folder, kits.load(kit_name), 600)
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^reference (\w+) = (\S+)\s*$", log, re.MULTILINE)}
    assert sorted(values) == sorted(["id", "gm", "cgg", "gds", "cdd", "cgd"]), log
    return values


@pytest.fixture(scope="module")
def references(tmp_path_factory):
    cases = [(kit_name, device, name) for kit_name, points in POINTS.items()
             for device in tables.DEVICES for name in points]

    # one single-threaded ngspice a core; a replica table is held at the point on the grid
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        runs = {case: pool.submit(reference, *case, tmp_path_factory.mktemp("_".join(case))) for case in cases}
        for kit_name in REPLICA_KITS:
            folder = tmp_path_factory.mktemp(f"{kit_name}_replica")
            runs[kit_name, "nmos", "replica"] = pool.submit(reference, kit_name, "nmos", "on_grid", folder, True)
        return {case: run.result() for case, run in runs.items()}


# second simulation

@pytest.mark.parametrize("kit_name", sorted(POINTS))
@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("point", sorted(LIMITS))
def test_table_matches_a_plain_operating_point(references, kit_name, device, point):
    lookup = table(kit_name, device=device)
    reference = references[kit_name, device, point]
    for quantity, limit in LIMITS[point].items():
        value = lookup.value(quantity, *POINTS[kit_name][point])
        assert value == pytest.approx(reference[quantity], rel=limit, abs=0), quantity


@pytest.mark.parametrize("kit_name", REPLICA_KITS)
def test_replica_table_matches_a_plain_operating_point_of_its_finger(references, kit_name):
    lookup = table(kit_name, replica=True)
    reference = references[kit_name, "nmos", "replica"]
    for quantity, limit in LIMITS["on_grid"].items():
        value = lookup.value(quantity, *POINTS[kit_name]["on_grid"])
        assert value == pytest.approx(reference[quantity], rel=limit, abs=0), quantity

    # the core's finger carries another current per um, which the test must be able to see
    core = table(kit_name)
    density = {name: each.value("id", *POINTS[kit_name]["on_grid"]) / each.finger_w_um
               for name, each in (("core", core), ("replica", lookup))}
    assert abs(density["core"] / density["replica"] - 1) > 0.05


# The table's Cdd is the charge of the drain node against its voltage, with the internal nodes
# where the DC currents put them. An AC run also sees the capacitive currents that cross the
# series resistances and shift the internal bias, which on SKY130 in deep triode adds about 10 %.
@pytest.mark.xfail(strict=True, reason="listed miss: Cdd leaves out the series-resistance terms of an AC run")
@pytest.mark.parametrize("device", tables.DEVICES)
def test_cdd_in_deep_triode_matches_an_ac_run(references, device):
    lookup = table("sky130", device=device)
    reference = references["sky130", device, "triode"]
    assert lookup.value("cdd", *POINTS["sky130"]["triode"]) == pytest.approx(reference["cdd"], rel=0.03, abs=0)


# Between two table lengths the current follows a power law of L, which misses the bend of
# the threshold with L in short channels. These points are 2.0 to 2.7 % off, other biases more.
@pytest.mark.xfail(strict=True, reason="listed miss: the current between table lengths is off by over 2 %")
@pytest.mark.parametrize("kit_name", sorted(POINTS))
def test_current_between_table_lengths_matches_a_plain_run(references, kit_name):
    lookup = table(kit_name)
    reference = references[kit_name, "nmos", "between_lengths"]
    assert lookup.value("id", *POINTS[kit_name]["between_lengths"]) == pytest.approx(reference["id"], rel=0.02, abs=0)


@pytest.mark.parametrize("kit_name", sorted(POINTS))
@pytest.mark.parametrize("device", tables.DEVICES)
def test_ft_against_a_hand_calculation(references, kit_name, device):
    reference = references[kit_name, device, "on_grid"]
    by_hand = reference["gm"] / (2 * math.pi * reference["cgg"])
    lookup = table(kit_name, device=device)
    assert lookup.ft(*POINTS[kit_name]["on_grid"]) == pytest.approx(by_hand, rel=0.03, abs=0)


def test_the_reference_tells_nmos_from_pmos(references):
    # the same bias gives clearly different currents, so a swapped table would fail
    for kit_name in POINTS:
        nmos = references[kit_name, "nmos", "on_grid"]["id"]
        pmos = references[kit_name, "pmos", "on_grid"]["id"]
        assert max(nmos, pmos) / min(nmos, pmos) > 1.3


# the shape of the tables

@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("device", tables.DEVICES)
def test_gm_id_falls_in_strong_inversion(kit_name, device):
    lookup = table(kit_name, device=device)
    vds = kits.load(kit_name).vdd_nominal / 2
    gates = lookup.axes["vgs"]
    for length in lookup.axes["l_um"]:
        threshold = lookup.value("vth", length, gates, vds)
        strong = gates >= threshold + 0.1
        assert strong.sum() >= 5
        curve = lookup.gm_id(length, gates[strong], vds)
        assert np.all(np.diff(curve) < 0), length


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("device", tables.DEVICES)
def test_grid_covers_the_highest_supply(kit_name, device):
    lookup = table(kit_name, device=device)
    _, highest = tables.corners(kit_name, ROOT / "signoff")
    for axis in ("vgs", "vds"):
        steps = np.diff(lookup.axes[axis])
        assert lookup.axes[axis][0] == 0
        assert lookup.axes[axis][-1] >= highest
        assert lookup.axes[axis][-1] - tables.VOLTAGE_STEP < highest
        assert np.allclose(steps, tables.VOLTAGE_STEP)
    assert list(lookup.axes["l_um"]) == list(kits.load(kit_name).table_l_um)
    assert list(lookup.axes["vsb"]) == [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    assert lookup.finger_w_um == kits.load(kit_name).finger_w_um


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_replica_tables_are_built_at_the_replica_finger_width(kit_name):
    kit = kits.load(kit_name)
    known, _ = tables.corners(kit_name, ROOT / "signoff")
    for name, corner in known.items():
        core = table(kit_name, name)
        replica = table(kit_name, name, replica=True)
        assert replica.finger_w_um == kit.replica_finger_w_um
        assert replica.meta["temp"] == corner["temp"] and replica.meta["process"] == corner["process"]
        for axis in mos.AXES:
            assert np.array_equal(replica.axes[axis], core.axes[axis]), axis
        if tables.separate_replica(kit_name):
            assert replica.path == TABLES / kit_name / "replica" / f"{name}.npz"
        else:
            assert replica.path == core.path


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_every_corner_is_built_with_its_temperature(kit_name):
    known, _ = tables.corners(kit_name, ROOT / "signoff")
    assert sorted(known) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]
    for name, corner in known.items():
        lookup = table(kit_name, name)
        assert lookup.meta["temp"] == corner["temp"]
        assert lookup.meta["process"] == corner["process"]
        assert lookup.meta["ngspice"]


def test_the_series_correction_acts_only_on_the_kit_with_series_resistance():
    sg13g2 = table("sg13g2").meta["series_ohm"]
    sky130 = table("sky130").meta["series_ohm"]
    assert all(abs(r) < 1e-3 for pair in sg13g2.values() for r in pair)
    assert all(10 < r < 1000 for pair in sky130.values() for r in pair)


# corner helpers

@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("slow, fast", [("ss_cold", "ff_cold"), ("ss_hot", "ff_hot")])
def test_slow_corner_gives_less_current_than_fast(kit_name, slow, fast):
    point = {"l_um": kits.load(kit_name).l_min_um, "vgs": 0.8, "vds": 0.6, "vsb": 0.0}
    lookups = {name: table(kit_name, name) for name in (slow, fast)}
    assert lookups[slow].value("id", **point) < lookups[fast].value("id", **point)
    for order in ((slow, fast), (fast, slow)):
        ordered = {name: lookups[name] for name in order}
        assert mos.least(ordered, "id", **point)[0] == slow
        assert mos.greatest(ordered, "id", **point)[0] == fast


# the command

def run_ebes(arguments, cwd):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "ebes", *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("arguments, words", [
    (["tables", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["tables", "--kit", "sg13g2", "--corner", "nocorner"], "no corner nocorner"),
    (["tables", "--kit", "sg13g2", "--jobs", "0"], "--jobs"),
    (["tables", "--kit", "sg13g2", "--limits", "nowhere"], "no limits file in nowhere"),
    (["charts", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["charts", "--kit", "sg13g2", "--tables", "nowhere"], "no table at"),
])
def test_command_refuses_bad_input_in_one_line(tmp_path, arguments, words):
    done = run_ebes([*arguments, "--out", str(tmp_path / "out")], ROOT)
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("ebes: ") and words in lines[0]
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").rglob("*.npz"))


@pytest.mark.parametrize("kit_name", REPLICA_KITS)
def test_command_builds_the_core_and_replica_tables_of_a_corner_with_a_progress_line_each(tmp_path, kit_name):
    done = run_ebes(["tables", "--kit", kit_name, "--corner", "tt", "--jobs", "1", "--out", str(tmp_path)], ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 2, done.stdout
    for pattern in (rf"tables {kit_name} tt: \S+/{kit_name}/tt\.npz in [0-9.]+ s",
                    rf"tables {kit_name} tt replica: \S+/{kit_name}/replica/tt\.npz in [0-9.]+ s"):
        assert sum(bool(re.fullmatch(pattern, line)) for line in lines) == 1, done.stdout
    for replica in (False, True):
        built = mos.Lookup.open(kit_name, "tt", "nmos", tmp_path, replica)
        kept = table(kit_name, replica=replica)
        assert built.finger_w_um == kept.finger_w_um
        assert np.array_equal(built.data["gm"], kept.data["gm"])

    # the run folders go once their tables are written
    assert sorted(p.name for p in (tmp_path / kit_name).iterdir()) == ["replica", "tt.npz"]
    assert sorted(p.name for p in (tmp_path / kit_name / "replica").iterdir()) == ["tt.npz"]


# each case: the replica's finger width beside 10 um core fingers, the tables built as (finger
# width, replica), and the table that the replica reads
SECOND_TABLE = [
    (10.0, [(10.0, False)], "tt.npz"),
    (2.0, [(2.0, True), (10.0, False)], "replica/tt.npz"),
]


@pytest.mark.parametrize("replica_w_um, widths, read", SECOND_TABLE)
def test_a_second_table_is_built_only_for_replica_fingers_of_another_width(monkeypatch, tmp_path, replica_w_um,
                                                                           widths, read):
    kit = kits.load("sg13g2")
    monkeypatch.setattr(kit, "finger_w_um", 10.0)
    monkeypatch.setattr(kit, "replica_finger_w_um", replica_w_um)
    monkeypatch.setattr(tables.ngspice, "version", lambda: "45")
    asked = []

    def build(kit_name, corner_name, corner, axes, out_folder, version, replica=False):
        asked.append((axes["finger_w_um"], replica))
        return tables.table_file(out_folder, kit_name, corner_name, replica), 0.0

    monkeypatch.setattr(tables, "build", build)
    tables.build_all(["sg13g2"], ["tt"], tmp_path, ROOT / "signoff", jobs=1, report=lambda line: None)
    assert sorted(asked) == widths
    assert mos.table_path("sg13g2", "tt", tmp_path, replica=True) == tmp_path / "sg13g2" / read


# limits files

def write_limits(folder, name, kit, corners):
    lines = [f'kind = "analog"', f'kit = "{kit}"']
    for corner in corners:
        lines += ["[[corner]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_corners_are_the_union_of_the_kit_files(tmp_path):
    write_limits(tmp_path, "a.limits.toml", "ihp-sg13g2",
                 [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
                  {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 125}])
    write_limits(tmp_path, "b.limits.toml", "ihp-sg13g2",
                 [{"name": "ff_cold", "process": "ff", "vdd": 1.32, "temp": -40}])
    write_limits(tmp_path, "c.limits.toml", "sky130",
                 [{"name": "hot", "process": "ss", "vdd": 2.5, "temp": 150}])
    found, highest = tables.corners("sg13g2", tmp_path)
    assert sorted(found) == ["ff_cold", "ss_hot", "tt"]
    assert found["ss_hot"] == {"process": "ss", "temp": 125}
    assert highest == 1.32


def test_grid_reaches_past_a_supply_off_the_step():
    axes = tables.grid("sky130", 1.98)
    assert axes["vgs"][-1] == pytest.approx(2.0)
    assert len(axes["vgs"]) == 81
    axes = tables.grid("sg13g2", 1.2)
    assert axes["vgs"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("case, words", [
    ("same name, two temperatures", "in another limits file"),
    ("unknown process", "has process"),
    ("no supply", "no numeric vdd"),
    ("garbled", "is not valid toml"),
    ("no file for the kit", "no limits file"),
])
def test_bad_limits_are_refused(tmp_path, case, words):
    tt = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    if case == "same name, two temperatures":
        write_limits(tmp_path, "a.limits.toml", "ihp-sg13g2", [tt])
        write_limits(tmp_path, "b.limits.toml", "ihp-sg13g2", [dict(tt, temp=125)])
    elif case == "unknown process":
        write_limits(tmp_path, "a.limits.toml", "ihp-sg13g2", [dict(tt, process="nokit")])
    elif case == "no supply":
        write_limits(tmp_path, "a.limits.toml", "ihp-sg13g2", [{k: v for k, v in tt.items() if k != "vdd"}])
    elif case == "garbled":
        (tmp_path / "a.limits.toml").write_text('kit = "ihp-sg13g2"\n[[corner]\n')
    else:
        write_limits(tmp_path, "a.limits.toml", "sky130", [tt])
    with pytest.raises(EbesError, match=words):
        tables.corners("sg13g2", tmp_path)


# series resistance

def test_series_resistance_of_a_fixed_drop():
    current = np.linspace(0, 1e-4, 50)
    assert tables._series_resistance(75.0 * current, current, "case") == pytest.approx(75.0)
    assert tables._series_resistance(np.zeros(50), current, "case") == 0


def test_series_resistance_refuses_a_drop_that_no_resistor_gives():
    current = np.linspace(0, 1e-4, 50)
    drop = 75.0 * current

    # the spread allowed is 1 % of the drop and a microvolt
    drop[-1] *= 1.005
    assert tables._series_resistance(drop, current, "case") == pytest.approx(75.0)
    drop[-1] *= 1.015 / 1.005
    with pytest.raises(EbesError, match="departs from a fixed series resistance"):
        tables._series_resistance(drop, current, "case")
    with pytest.raises(EbesError, match="carries no current"):
        tables._series_resistance(np.zeros(50), np.zeros(50), "case")


# rawfiles

def raw_bytes(names, rows, flags="real"):
    header = ["Title: case", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_rawfile_is_read_by_name(tmp_path):
    path = tmp_path / "case"
    path.write_bytes(raw_bytes(["v(v-sweep)", "i(@m.x1.m1[id])", "v(g)"], [[0, 1e-6, 0], [0.5, 2e-6, 0.5]]))
    vectors = ngspice.read_raw(path)
    assert sorted(vectors) == ["@m.x1.m1[id]", "v(g)", "v(v-sweep)"]
    assert list(vectors["@m.x1.m1[id]"]) == [1e-6, 2e-6]


@pytest.mark.parametrize("case", ["truncated", "no binary marker", "count mismatch", "complex", "missing",
                                  "unknown output"])
def test_bad_rawfile_is_refused(tmp_path, case):
    path = tmp_path / "case"
    good = raw_bytes(["v(v-sweep)", "v(g)"], [[0, 0], [0.5, 0.5]])
    if case == "truncated":
        path.write_bytes(good[:-5])
    elif case == "no binary marker":
        path.write_bytes(good.replace(b"Binary:", b"Values:"))
    elif case == "count mismatch":
        path.write_bytes(good.replace(b"No. Variables: 2", b"No. Variables: 3"))
    elif case == "unknown output":
        path.write_bytes(good.replace(b"v(g)\tvoltage", b"v(@n.x1.n1[nosuchoutput])\tvoltage dims=0"))
    elif case == "complex":
        path.write_bytes(raw_bytes(["v(v-sweep)", "v(g)"], [[0, 0], [0.5, 0.5]], flags="complex"))
    with pytest.raises(EbesError):
        ngspice.read_raw(path)


def test_a_failed_ngspice_run_is_refused(tmp_path):
    deck = "* no such device\nX1 a 0 nosuchsubckt\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(EbesError, match="ngspice"):
        ngspice.run(deck, tmp_path, kits.load("sg13g2"), 120)


def test_a_table_is_not_written_when_its_sweep_cannot_be_read(tmp_path, monkeypatch):
    kit = kits.load("sg13g2")
    outputs = dict(kit.mos_outputs, gm=((1, "nosuchoutput"),))
    monkeypatch.setattr(kit, "mos_outputs", outputs)
    known, highest = tables.corners("sg13g2", ROOT / "signoff")
    axes = tables.grid("sg13g2", highest)
    with pytest.raises(EbesError, match="no values for"):
        tables.build("sg13g2", "tt", known["tt"], axes, tmp_path, "45")
    assert not list(tmp_path.rglob("*.npz"))
    assert not list(tmp_path.rglob("*.partial"))

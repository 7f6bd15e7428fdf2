import copy
import importlib.util
import itertools
import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ebes import kits, mos, sized
from ebes.errors import EbesError
from ebes.mixer import size, specification, views
from ebes.mixer.specification import Row, Specification
from ebes.tables import separate_replica

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "mixer.toml"
SIGNOFF = ROOT / "signoff"
TABLES = ROOT / "build" / "tables"
SIZED = {kit: ROOT / "build" / "sized" / f"mixer_{kit}.json" for kit in ("sg13g2", "sky130")}
SENTINEL = b"sized json of an earlier run\n"


def run(arguments, cwd):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "ebes", *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


def require_tables(kit_name, replica=False):
    corners, _ = specification.read_limits(SIGNOFF / f"mixer_{kit_name}.limits.toml", kit_name)
    if replica and not separate_replica(kit_name):
        pytest.fail(f"{kit_name} draws its replica at the core's finger width and has no replica tables")
    for corner in corners:
        for path in {mos.table_path(kit_name, corner, TABLES), mos.table_path(kit_name, corner, TABLES, True)}:
            if not path.is_file():
                pytest.fail(f"no table at {path}; make tables builds it before the tests")


def built(path):
    if not path.is_file():
        pytest.fail(f"no file at {path}; make check builds it before the tests")
    return path


def committed():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def toml_text(tables):
    """The kit tables of designs/mixer.toml written back as toml."""
    lines = []
    for kit_name, table in tables.items():
        lines.append(f"[{kit_name}]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in table.items() if key != "targets"]
        if "targets" in table:
            lines.append(f"[{kit_name}.targets]")
            lines += [f"{key} = {json.dumps(value)}" for key, value in table["targets"].items()]
        lines.append("")
    return "\n".join(lines)


def design_file(change):
    def write(path):
        tables = committed()
        change(tables)
        path.write_text(toml_text(tables))
    return write


def sized_design(kit_name):
    return json.loads(built(ROOT / "build" / "sized" / f"mixer_{kit_name}.json").read_text())


# bad input on the command line

# each case: how the design file is written (None leaves it missing), arguments after the
# defaults, and a piece of the message that names the fault
CASES = {
    "nokit": (design_file(lambda t: None), ["--kit", "nokit"], "unknown kit 'nokit'"),
    "missing_design": (None, [], "no specification at"),
    "garbled_design": (lambda path: path.write_text("[sg13g2\nsupply_v = 1.2\n"), [], "is not valid toml"),
    "no_table_of_the_kit": (design_file(lambda t: t.pop("sg13g2")), [], "has no table [sg13g2]"),
    "missing_field": (design_file(lambda t: t["sg13g2"].pop("if_load_pf")), [], "has no if_load_pf"),
    "unknown_key": (design_file(lambda t: t["sg13g2"].update(lo_frequency_ghz=2.14)), [],
                    "unknown key lo_frequency_ghz"),
    "text_for_a_number": (design_file(lambda t: t["sg13g2"].update(ibias_ua="50")), [],
                          "ibias_ua is not a number"),
    "target_looser_than_the_limit": (design_file(lambda t: t["sg13g2"]["targets"].update(cg_db=1)), [],
                                     "looser than the limit 2 of row cg"),
    "no_current_for_the_core": (design_file(lambda t: t["sg13g2"]["targets"].update(idd_ma=0.1)), [],
                                "leaves no current for the core"),
    "empty_table_folder": (design_file(lambda t: None), ["--tables", "empty"], "no table at empty/sg13g2/"),
    "no_jobs": (design_file(lambda t: None), ["--jobs", "0"], "--jobs must be at least 1"),
}

# the refusal of choose_ratio comes after the tables are opened
NEEDS_TABLES = {"no_current_for_the_core"}


@pytest.mark.parametrize("name", sorted(CASES))
def test_bad_input_fails_in_one_line_and_keeps_the_earlier_json(name, tmp_path):
    write, extra, message = CASES[name]
    if name in NEEDS_TABLES:
        require_tables("sg13g2")
    work = tmp_path / "work"
    (work / "empty").mkdir(parents=True)
    design = tmp_path / "mixer.toml"
    if write is not None:
        write(design)
    out = tmp_path / "sized" / "mixer_sg13g2.json"
    out.parent.mkdir()
    out.write_bytes(SENTINEL)

    done = run(["size", "mixer", "--kit", "sg13g2", "--design", str(design), "--limits", str(SIGNOFF),
                "--tables", str(TABLES), "--out", str(out), *extra], work)

    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("ebes: ")
    assert message in lines[0]
    assert os.listdir(out.parent) == [out.name]
    assert out.read_bytes() == SENTINEL


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_committed_design_written_back_loads(kit_name, tmp_path):
    # the bad files above differ from this one in their one fault only
    design = tmp_path / "mixer.toml"
    design_file(lambda t: None)(design)
    assert specification.load(kit_name, design, SIGNOFF).design == specification.load(kit_name, DESIGN, SIGNOFF).design


def test_target_looser_than_the_limit_is_refused_by_load(tmp_path):
    design = tmp_path / "mixer.toml"
    design_file(lambda t: t["sg13g2"]["targets"].update(cg_db=1))(design)
    with pytest.raises(EbesError, match="target cg_db = 1 is looser than the limit 2 of row cg"):
        specification.load("sg13g2", design, SIGNOFF)


# R8: the loads are sized at ss_hot, where the gain is least

GAINS = {"tt": 5.0, "ss_hot": 4.0, "ff_cold": 6.0}


@pytest.mark.parametrize("order", list(itertools.permutations(GAINS)))
def test_worst_corner_takes_the_least_and_the_greatest_in_any_order(order):
    predicted = {name: {"cg_db": GAINS[name]} for name in order}
    assert size.worst_corner(predicted, "cg_db") == ("ss_hot", 4.0)
    assert size.worst_corner(predicted, "cg_db", lowest=False) == ("ff_cold", 6.0)


def test_worst_corner_of_no_corners_is_refused():
    with pytest.raises(EbesError):
        size.worst_corner({}, "cg_db")


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_least_predicted_gain_is_at_ss_hot(kit_name):
    corner, _ = size.worst_corner(sized_design(kit_name)["predicted"], "cg_db")
    assert corner == "ss_hot"


# misses and margins on a small specification

TARGETS = {"cg_db": 6.0, "iip3_dbm": 5.0, "p1db_dbm": -3.0, "idd_ma": 6.0,
           "saturation_margin_mv": 50.0, "ibias_compliance_mv": 200.0}
ROWS = (
    Row("cg", "cg.cg_db", 2.0, None, False),
    Row("iip3", "iip3.iip3_dbm", 0.0, None, False),
    Row("p1db", "p1db.p1db_dbm", -5.0, None, False),
    Row("current", "idd.idd_ma", None, 10.0, False),
    Row("nf_dsb", "nf.nf_dsb_db", None, 15.0, True),
    Row("iip2", "iip2.iip2_dbm", 40.0, None, True),
)


def small_spec():
    return Specification("sg13g2", {}, dict(TARGETS), {}, ROWS, "mixer_sg13g2.limits.toml")


def comfortable():
    """Figures of one corner well inside every target and limit above."""
    return {"cg_db": 8.0, "iip3_dbm": 8.0, "p1db_dbm": 0.0, "idd_ma": 5.0, "nf_dsb_db": 5.0,
            "margins_mv": {"M1": 100.0, "M3": 300.0}, "operating_point": {"ibias_compliance_v": 0.3}}


def predicted_with(path, value):
    """tt comfortable, and ss_hot with the one figure at path set to value."""
    edited = comfortable()
    *keys, last = path
    holder = edited
    for key in keys:
        holder = holder[key]
    holder[last] = value
    return {"tt": comfortable(), "ss_hot": edited}


# each case: the figure, a value just past, one just inside, and the (kind, row, binding)
# reported for each; a limit lies beyond its target, so a value past a limit misses both
TARGET_MISS = {
    "cg_target": (("cg_db",), 5.99, 6.01, {("target", "cg_db", False)}, set()),
    "iip3_target": (("iip3_dbm",), 4.99, 5.01, {("target", "iip3_dbm", False)}, set()),
    "p1db_target": (("p1db_dbm",), -3.01, -2.99, {("target", "p1db_dbm", False)}, set()),
    "idd_target": (("idd_ma",), 6.01, 5.99, {("target", "idd_ma", False)}, set()),
    "input_margin": (("margins_mv", "M1"), 49.9, 50.1, {("target", "saturation_margin_mv M1", False)}, set()),
    "switch_margin": (("margins_mv", "M3"), 49.9, 50.1, {("target", "saturation_margin_mv M3", False)}, set()),
    "compliance": (("operating_point", "ibias_compliance_v"), 0.1999, 0.2001,
                   {("target", "ibias_compliance_mv", False)}, set()),
    "cg_limit": (("cg_db",), 1.99, 2.01, {("target", "cg_db", False), ("limit", "cg", True)},
                 {("target", "cg_db", False)}),
    "iip3_limit": (("iip3_dbm",), -0.01, 0.01, {("target", "iip3_dbm", False), ("limit", "iip3", True)},
                   {("target", "iip3_dbm", False)}),
    "p1db_limit": (("p1db_dbm",), -5.01, -4.99, {("target", "p1db_dbm", False), ("limit", "p1db", True)},
                   {("target", "p1db_dbm", False)}),
    "current_limit": (("idd_ma",), 10.01, 9.99, {("target", "idd_ma", False), ("limit", "current", True)},
                      {("target", "idd_ma", False)}),
    "stretch_limit": (("nf_dsb_db",), 15.01, 14.99, {("limit", "nf_dsb", False)}, set()),
}


def reported(found):
    assert all(miss["corner"] == "ss_hot" for miss in found), found
    return {(miss["kind"], miss["row"], miss["binding"]) for miss in found}


def test_comfortable_figures_miss_nothing():
    assert size.misses(small_spec(), {"tt": comfortable(), "ss_hot": comfortable()}) == []


@pytest.mark.parametrize("name", sorted(TARGET_MISS))
def test_value_just_past_is_reported_and_just_inside_is_not(name):
    path, past, inside, past_found, inside_found = TARGET_MISS[name]
    assert reported(size.misses(small_spec(), predicted_with(path, past))) == past_found
    assert reported(size.misses(small_spec(), predicted_with(path, inside))) == inside_found


def test_reported_miss_names_corner_value_and_limit():
    found = size.misses(small_spec(), predicted_with(("cg_db",), 1.99))
    assert {"kind": "limit", "row": "cg", "corner": "ss_hot", "value": 1.99, "limit": 2.0, "binding": True} in found

    # the compliance is predicted in V and judged in mV
    found = size.misses(small_spec(), predicted_with(("operating_point", "ibias_compliance_v"), 0.1999))
    assert found == [{"kind": "target", "row": "ibias_compliance_mv", "corner": "ss_hot", "value": 199.9,
                      "limit": 200.0, "binding": False}]


# each corner is worst in some row, and two rows miss their limit
MARGIN_FIGURES = {
    "tt": {"cg_db": 8.0, "iip3_dbm": 8.0, "p1db_dbm": -5.5, "idd_ma": 5.0, "nf_dsb_db": 5.0},
    "ss_hot": {"cg_db": 2.5, "iip3_dbm": 7.0, "p1db_dbm": -1.0, "idd_ma": 4.8, "nf_dsb_db": 16.0},
    "ff_cold": {"cg_db": 7.0, "iip3_dbm": 1.5, "p1db_dbm": 0.0, "idd_ma": 9.0, "nf_dsb_db": 4.0},
}
WORST_MARGINS = {
    "cg": {"figure": "cg_db", "corner": "ss_hot", "value": 2.5, "limit": 2.0, "margin": 0.5, "stretch": False},
    "iip3": {"figure": "iip3_dbm", "corner": "ff_cold", "value": 1.5, "limit": 0.0, "margin": 1.5,
             "stretch": False},
    "p1db": {"figure": "p1db_dbm", "corner": "tt", "value": -5.5, "limit": -5.0, "margin": -0.5,
             "stretch": False},
    "current": {"figure": "idd_ma", "corner": "ff_cold", "value": 9.0, "limit": 10.0, "margin": 1.0,
                "stretch": False},
    "nf_dsb": {"figure": "nf_dsb_db", "corner": "ss_hot", "value": 16.0, "limit": 15.0, "margin": -1.0,
               "stretch": True},
}


@pytest.mark.parametrize("order", list(itertools.permutations(MARGIN_FIGURES)))
def test_limit_margins_take_the_worst_corner_in_any_order(order):
    predicted = {name: dict(MARGIN_FIGURES[name]) for name in order}
    assert size.limit_margins(small_spec(), predicted) == WORST_MARGINS


# the sized json files

PORTS = ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "VDD", "VSS"]
FIGURES = ("cg_db", "iip3_dbm", "p1db_dbm", "idd_ma", "if_cm_v", "nf_dsb_db")
# the common mode of each gate node alone, and the slowest mode of the joined bias network
TIME_CONSTANTS = ("rf_differential", "lo_differential", "rf_common_mode_node", "lo_common_mode_node",
                  "common_mode_slowest_ns")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sized_json_is_complete(kit_name):
    design = sized_design(kit_name)
    sized.check(copy.deepcopy(design))
    assert design["kit"] == kit_name
    assert design["sized_by"] == "ebes size mixer"
    assert design["ports"] == PORTS

    corners, _ = specification.read_limits(SIGNOFF / f"mixer_{kit_name}.limits.toml", kit_name)
    assert sorted(design["predicted"]) == sorted(corners)
    for corner in corners:
        figures = design["predicted"][corner]
        for key in FIGURES:
            assert number(figures.get(key)), (corner, key)
        for device in ("M1", "M3"):
            assert number(figures["margins_mv"].get(device)), (corner, device)
        for key in TIME_CONSTANTS:
            assert number(figures["time_constants_ns"].get(key)), (corner, key)
            assert figures["time_constants_ns"][key] > 0, (corner, key)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_differential_time_constant_is_under_the_limit(kit_name):
    limit = tomllib.loads(DESIGN.read_text())[kit_name]["differential_time_constant_ns"]
    for corner, figures in sized_design(kit_name)["predicted"].items():
        for key in ("rf_differential", "lo_differential"):
            assert figures["time_constants_ns"][key] < limit, (corner, key)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sized_json_keeps_the_ratio_of_the_committed_design(kit_name):
    spec = specification.load(kit_name, DESIGN, SIGNOFF)
    assert sized_design(kit_name)["bias"]["replica_ratio"] == size.choose_ratio(spec)


# core devices and their replicas

CORE = ("M1", "M2", "M3", "M4", "M5", "M6")


def device_of(design, name):
    return next(device for device in design["devices"] if device["name"] == name)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_core_fingers_are_multiples_of_four_and_replica_fingers_even(kit_name):
    kit = kits.load(kit_name)
    design = sized_design(kit_name)
    for name in CORE:
        device = device_of(design, name)
        assert device["fingers"] % 4 == 0, name
        assert device["finger_w_um"] == kit.finger_w_um, name
    for replica, dummy in (("MR1", "MDR1"), ("MR3", "MDR3")):
        device = device_of(design, replica)
        assert device["fingers"] % 2 == 0 and device["fingers"] >= 2, replica
        assert device["finger_w_um"] == kit.replica_finger_w_um, replica
        assert device_of(design, dummy)["finger_w_um"] == kit.replica_finger_w_um, dummy
        assert device_of(design, dummy)["fingers"] == 2, dummy
    for core, replica in size.replica_options(kit, 26):
        assert core % 4 == 0 and core >= 4
        assert replica % 2 == 0 and replica >= 2
    assert all(replica % 2 == 0 and replica >= 2 for replica in size.input_replica_options(kit))


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_replica_fingers_are_drawable(kit_name):
    kit = kits.load(kit_name)
    assert kit.finger_w_min_um <= kit.replica_finger_w_um <= kit.finger_w_max_um
    steps = kit.replica_finger_w_um / kit.grid
    assert steps == pytest.approx(round(steps), rel=0, abs=1e-6)


def test_ten_micron_switches_take_few_fingers_over_two_micron_replicas(monkeypatch):
    kit = kits.load("sg13g2")
    monkeypatch.setattr(kit, "finger_w_um", 10.0)
    monkeypatch.setattr(kit, "replica_finger_w_um", 2.0)

    # the grid of 2 um replica widths sets the densities: a switch takes half the ratio times
    # each width in 10 um fingers, and MR3 the width itself in an even count of 2 um fingers
    assert size.replica_options(kit, 26) == [(4, 2), (12, 2), (16, 4), (20, 4), (28, 6)]
    assert size.input_replica_options(kit) == [2, 4, 6]


def test_one_micron_switches_and_replicas_of_sky130():
    # the switches take the fingers of the grid as they did when MR3 was drawn to its width
    kit = kits.load("sky130")
    assert size.replica_options(kit, 26) == [(28, 2), (52, 2), (80, 4), (104, 4), (132, 6)]
    assert size.input_replica_options(kit) == [2, 4, 6]


# each case: kit, replica width in um, and its fingers of replica_finger_w_um
REPLICA_FINGERS = [
    ("sg13g2", 1.0, 2),
    ("sg13g2", 4.0, 2),
    ("sg13g2", 6.0, 4),
    ("sg13g2", 6.15, 4),
    ("sg13g2", 10.0, 6),
    ("sky130", 2.9, 2),
    ("sky130", 3.0, 4),
    ("sky130", 5.2, 6),
]


@pytest.mark.parametrize("kit_name, width_um, fingers", REPLICA_FINGERS)
def test_replica_takes_the_nearest_even_count_halfway_up(monkeypatch, kit_name, width_um, fingers):
    kit = kits.load(kit_name)
    monkeypatch.setattr(kit, "replica_finger_w_um", {"sg13g2": 2.0, "sky130": 1.0}[kit_name])
    assert size.replica_fingers(kit, width_um) == fingers


# the tables that the sizer opens

def linked_tables(tmp_path, kit_name, replica):
    """A table folder holding links to the core tables of the kit, and to its replica tables if asked."""
    source = TABLES / kit_name
    target = tmp_path / kit_name
    target.mkdir(parents=True)
    for table in source.glob("*.npz"):
        (target / table.name).symlink_to(table)
    if replica:
        (target / "replica").symlink_to(source / "replica")
    return tmp_path


def test_core_table_of_another_finger_width_is_refused(monkeypatch):
    require_tables("sg13g2")
    monkeypatch.setattr(kits.load("sg13g2"), "finger_w_um", 3.0)
    spec = specification.load("sg13g2", DESIGN, SIGNOFF)
    with pytest.raises(EbesError, match=r"holds fingers \S+ um wide and the kit's fingers are 3 um; make tables"):
        size.open_corners(spec, TABLES)


def test_replica_table_of_another_finger_width_is_refused(monkeypatch):
    require_tables("sg13g2", replica=True)
    monkeypatch.setattr(kits.load("sg13g2"), "replica_finger_w_um", 1.5)
    spec = specification.load("sg13g2", DESIGN, SIGNOFF)
    with pytest.raises(EbesError, match=r"replica/\w+\.npz holds fingers 2 um wide and the kit's replica fingers "
                                        r"are 1.5 um; make tables"):
        size.open_corners(spec, TABLES)


def test_missing_replica_table_is_refused_in_one_line(monkeypatch, tmp_path):
    require_tables("sg13g2")
    monkeypatch.setattr(kits.load("sg13g2"), "replica_finger_w_um", 1.5)
    spec = specification.load("sg13g2", DESIGN, SIGNOFF)
    with pytest.raises(EbesError, match=r"no table at \S+/sg13g2/replica/\w+\.npz; make tables") as error:
        size.open_corners(spec, linked_tables(tmp_path, "sg13g2", replica=False))
    assert "\n" not in str(error.value)


def test_equal_finger_widths_open_one_table_for_core_and_replica(monkeypatch):
    require_tables("sky130")
    monkeypatch.setattr(size.passives, "characterise_all", lambda kit_name, corners, jobs=None: dict.fromkeys(corners))
    spec = specification.load("sky130", DESIGN, SIGNOFF)
    for corner in size.open_corners(spec, TABLES).values():
        assert corner.replica_nmos is corner.nmos


# M1's fingers and current at the replica's nodes

RATIO = 52

# resistance of each corner against tt
SPREAD = {"tt": 1.0, "ss_hot": 1.08, "ff_cold": 0.93, "ss_cold": 1.1, "ff_hot": 0.95}


def sweep_candidates(kit_name):
    """Candidates of the screen's shape at every corner's table, with the replica's nodes solved."""
    from ebes.mixer import solve

    spec = specification.load(kit_name, DESIGN, SIGNOFF)
    corners = {name: solve.Corner(name, c["process"], c["temp"], c["vdd"],
                                  mos.Lookup.open(kit_name, name, "nmos", TABLES),
                                  mos.Lookup.open(kit_name, name, "nmos", TABLES, replica=True), None)
               for name, c in spec.corners.items()}
    kit = kits.load(kit_name)
    ibias = spec.design["ibias_ua"] * 1e-6
    candidates = []
    for replica in size.input_replica_options(kit):
        candidate = {"input_l_um": kit.l_min_um, "input_replica_fingers": replica, "drop_v": 0.1, "nodes": {}}
        for name, corner in corners.items():
            drop = 0.1 * SPREAD[name]
            vx = drop + 0.25
            vgs = solve.gate_voltage(corner.replica_nmos, kit.l_min_um, ibias / replica, 0.25, drop)
            candidate["nodes"][name] = {"vx": vx, "bias_rf": float(vgs + drop)}
        candidates.append(candidate)
    size.match_input_fingers(corners["tt"], candidates, RATIO)
    return corners, candidates, ibias


def test_equal_finger_widths_give_the_current_of_the_width_ratio():
    require_tables("sky130")
    corners, candidates, ibias = sweep_candidates("sky130")
    size.core_currents(corners, candidates, ibias, SPREAD)
    for candidate in candidates:
        assert candidate["input_fingers"] == RATIO * candidate["input_replica_fingers"]
        assert candidate["current"] == pytest.approx(RATIO * ibias, rel=1e-12, abs=0)
        for name, nodes in candidate["nodes"].items():
            assert nodes["current"] == pytest.approx(RATIO * ibias, rel=1e-6, abs=0), name
            assert nodes["source"] == pytest.approx(0.1 * SPREAD[name], rel=1e-6, abs=0), name


def test_matched_input_fingers_carry_the_nominal_ratio_at_tt_within_their_rounding():
    require_tables("sg13g2", replica=True)
    corners, candidates, ibias = sweep_candidates("sg13g2")
    size.core_currents(corners, candidates, ibias, SPREAD)
    kit = kits.load("sg13g2")
    for candidate in candidates:
        fingers = candidate["input_fingers"]
        assert fingers % 4 == 0
        realised = candidate["current"] / ibias

        # the tables differ, so the widths alone would miss the ratio by far more than the rounding
        assert abs(realised / RATIO - 1) <= 2 / (fingers - 2)
        widths = fingers * kit.finger_w_um / (candidate["input_replica_fingers"] * kit.replica_finger_w_um)
        assert abs(widths / RATIO - 1) > 0.1


def test_core_current_is_solved_with_its_own_degeneration():
    require_tables("sg13g2", replica=True)
    corners, candidates, ibias = sweep_candidates("sg13g2")
    size.core_currents(corners, candidates, ibias, SPREAD)
    for candidate in candidates:
        rs_tt = candidate["drop_v"] / candidate["current"]
        for name, corner in corners.items():
            nodes = candidate["nodes"][name]
            source = nodes["current"] * rs_tt * SPREAD[name]
            assert nodes["source"] == pytest.approx(source, rel=1e-9, abs=0), name
            carried = candidate["input_fingers"] * corner.nmos.value(
                "id", candidate["input_l_um"], nodes["bias_rf"] - source, nodes["vx"] - source, source)
            assert carried == pytest.approx(nodes["current"], rel=1e-6, abs=0), name


# the divider share at which MR1's margin is reached

def test_margin_share_interpolates_between_solved_points():
    row = np.array([0.02, 0.04, 0.10])
    shares = np.array([0.6, 0.5, 0.3])
    assert size._margin_share(row, shares, 0.065) == pytest.approx(0.5 - 0.025 / 0.06 * 0.2)


def test_margin_share_takes_the_solved_point_when_the_one_below_has_no_solution():
    # the stack below point 1 has no solution: its margin is -inf and its share NaN
    row = np.array([-np.inf, 0.08, 0.12])
    shares = np.array([np.nan, 0.45, 0.35])
    with np.errstate(all="raise"):
        assert size._margin_share(row, shares, 0.065) == 0.45

    # nor is a share beside a margin of -inf interpolated
    assert size._margin_share(row, np.array([0.9, 0.45, 0.35]), 0.065) == 0.45


def test_margin_share_refuses_a_sweep_that_never_keeps_the_margin():
    assert size._margin_share(np.array([-np.inf, 0.01, 0.03]), np.array([np.nan, 0.5, 0.4]), 0.065) == -np.inf


# signoff on SG13G2 judges the sized block

def test_signoff_netlist_is_the_sized_block():
    text = built(ROOT / "build" / "views" / "mixer_sg13g2.spice").read_text()
    _, ports, _ = views.parse_netlist(text)
    assert "IBIAS" in ports
    views.compare(text, json.loads(built(SIZED["sg13g2"]).read_text()), kits.load("sg13g2"))


def test_layout_draws_the_sized_block_by_default(monkeypatch):
    loader = importlib.util.spec_from_file_location("layout_mixer", ROOT / "layout" / "mixer.py")
    layout = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(layout)
    asked = []

    def refuse(path):
        asked.append(path)
        raise EbesError("not drawn in a test")

    monkeypatch.setattr(layout.sized, "load", refuse)
    assert layout.main([]) == 1
    assert asked == ["build/sized/mixer_sg13g2.json"]


# the replica ratio against the current budget

def budget_spec(idd_ma):
    return Specification("sg13g2", {"ibias_ua": 50.0}, {"idd_ma": idd_ma}, {}, (), "mixer_sg13g2.limits.toml")


# a ratio r plans IBIAS (1 + 2 r) against 0.9 of the target: at 50 uA, ratio 2 needs
# 0.2778 mA and ratio 4 needs 0.5 mA
@pytest.mark.parametrize("idd_ma, ratio", [(0.2780, 2), (0.4999, 2), (0.5001, 4), (6.0, 52)])
def test_choose_ratio_takes_the_largest_even_ratio_inside_the_budget(idd_ma, ratio):
    assert size.choose_ratio(budget_spec(idd_ma)) == ratio


def test_choose_ratio_refuses_a_budget_just_short_of_ratio_two():
    with pytest.raises(EbesError, match="leaves no current for the core"):
        size.choose_ratio(budget_spec(0.2775))


# a predicted miss of a binding limit fails the command after the json is written

def predicted_figures(cg_db):
    figures = {"cg_db": cg_db, "iip3_dbm": 8.0, "p1db_dbm": -1.0, "idd_ma": 5.5, "if_cm_v": 0.7, "nf_dsb_db": 4.0,
               "margins_mv": {"M1": 80.0, "M3": 200.0, "MR1": 90.0, "MR3": 300.0},
               "operating_point": {"ibias_compliance_v": 0.3}}
    return figures


def hand_sizes():
    from ebes.mixer import solve

    return solve.Sizes(ratio=52, input_l_um=0.13, input_fingers=104, input_replica_fingers=2, switch_l_um=0.13,
                       switch_fingers=80, switch_replica_fingers=4, source=solve.Resistor(40.0, 0.92),
                       replica_source=solve.Resistor(0.5, 0.52), divider_unit=solve.Resistor(0.5, 5.17),
                       divider_upper=23, divider_lower=17, load=solve.Resistor(4.0, 1.83),
                       rf_gate=solve.Resistor(2.0, 1.23), lo_gate=solve.Resistor(2.0, 0.74),
                       rf_coupling=solve.Capacitor(61.39, 61.39, 3), lo_coupling=solve.Capacitor(74.64, 74.64, 3))


@pytest.mark.parametrize("cg_db, fails", [(1.99, True), (2.01, False)])
def test_binding_miss_fails_after_the_json_is_written(monkeypatch, tmp_path, capsys, cg_db, fails):
    from ebes import cli

    corners, _ = specification.read_limits(SIGNOFF / "mixer_sg13g2.limits.toml", "sg13g2")
    predicted = {name: predicted_figures(cg_db if name == "ss_hot" else 6.0) for name in corners}
    monkeypatch.setattr(size, "open_corners", lambda spec, tables, jobs=None: {})
    monkeypatch.setattr(size, "search", lambda spec, corners, gamma, jobs=None: (hand_sizes(), predicted))
    out = tmp_path / "mixer_sg13g2.json"
    monkeypatch.chdir(ROOT)
    status = cli.main(["size", "mixer", "--kit", "sg13g2", "--out", str(out)])
    error = capsys.readouterr().err
    assert out.is_file()
    written = json.loads(out.read_text())
    assert written["predicted"]["ss_hot"]["cg_db"] == pytest.approx(cg_db, rel=1e-6, abs=0)
    if fails:
        assert status == 1
        assert error.count("\n") == 1 and "binding limits: cg at ss_hot" in error
    else:
        assert status == 0 and error == ""


# the switches' conductance at IF in the screen and in the sized json

class FlatLookup:
    """A finger whose small-signal values are the same at every bias, and whose current is square law."""

    axes = {"vgs": np.array([0.0, 1.5]), "vsb": np.array([0.0, 1.5])}

    def __init__(self, **values):
        self.values = values

    def value(self, quantity, l_um, vgs, vds, vsb=0.0):
        if quantity == "id":
            return 1e-3 * np.clip(np.asarray(vgs, dtype=float) - 0.3, 0, None) ** 2
        shape = np.broadcast(np.asarray(vgs), np.asarray(vds), np.asarray(vsb), np.asarray(l_um)).shape
        return np.full(shape, self.values[quantity]) if shape else self.values[quantity]


def flat_corners(vdd):
    from ebes.mixer import solve

    lookup = FlatLookup(gm=1e-3, gmb=0.2e-3, gds=0.05e-3, vdsat=0.1)
    return {name: solve.Corner(name, "tt", 27.0, vdd, lookup, lookup, None) for name in ("tt", "ss_hot")}


def flat_candidate():
    # 10 fingers of gm 1 mS and gmb 0.2 mS at 1 mA over Rs = 0.1 V / 1 mA = 100 ohm
    nodes = {"current": 1e-3, "source": 0.1, "bias_rf": 0.6, "vx": 0.3, "bias_lo": 0.9}
    return {"input_l_um": 0.13, "input_fingers": 10, "switch_fingers": 8, "drop_v": 0.1, "current": 1e-3,
            "nodes": {"tt": dict(nodes), "ss_hot": dict(nodes)}}


def flat_spec():
    design = {"coupling_loss_db": 0.0, "lo_power_dbm": 5.0}
    targets = {"cg_db": 6.0, "saturation_margin_mv": 50.0}
    return Specification("sg13g2", design, targets, {}, (), "mixer_sg13g2.limits.toml")


# Gm,eff = 10 mS / (1 + 12 mS * 100) = 4.5455 mS, and 6 dB = 1.99526 asks for
# 1.99526 / (2/pi * 4.5455 mS) = 689.51 ohm at the pin. The switches keep 50 mV above their
# VDSAT of 0.1 V over XR at 0.3 V, so at 1.8 V the load may drop 1.35 V at 1 mA, 1350 ohm.
PIN_OHM = 689.51
ALLOWED_OHM = 1350.0


@pytest.mark.parametrize("conductance, load", [
    (0.0, PIN_OHM),
    # 0.5 mS beside the load: 689.51 / (1 - 0.34476) = 1052.3 ohm
    (0.5e-3, 1052.3),
])
def test_quick_sizes_the_load_that_gives_the_target_beside_the_switches(conductance, load):
    found, gain_db = size._quick(flat_spec(), flat_corners(1.8), flat_candidate(), {"tt": 1.0, "ss_hot": 1.0}, 1.0,
                                 conductance)
    assert found == pytest.approx(load, rel=1e-4, abs=0)
    assert gain_db == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("factor", [1 + 1e-6, 1.5])
def test_quick_falls_back_to_the_headroom_where_the_switches_alone_load_the_pin_too_far(factor):
    # past 1 / 689.51 ohm no load reaches the target, and the headroom's 1350 ohm sets the
    # gain: 2/pi * 4.5455 mS * (1350 || the switches)
    conductance = factor / PIN_OHM
    found, gain_db = size._quick(flat_spec(), flat_corners(1.8), flat_candidate(), {"tt": 1.0, "ss_hot": 1.0}, 1.0,
                                 conductance)
    assert found == pytest.approx(ALLOWED_OHM, rel=1e-4, abs=0)
    pin = ALLOWED_OHM / (1 + conductance * ALLOWED_OHM)
    assert gain_db == pytest.approx(20 * math.log10(2 / math.pi * 4.5455e-3 * pin), abs=1e-3)
    assert gain_db < 6.0


def test_quick_just_inside_the_headroom_reaches_the_target():
    # the load that the target asks for just under the 1350 ohm that the headroom allows
    conductance = (1 - PIN_OHM / (ALLOWED_OHM * (1 - 1e-4))) / PIN_OHM
    found, gain_db = size._quick(flat_spec(), flat_corners(1.8), flat_candidate(), {"tt": 1.0, "ss_hot": 1.0}, 1.0,
                                 conductance)
    assert found == pytest.approx(ALLOWED_OHM * (1 - 1e-4), rel=1e-4, abs=0)
    assert gain_db == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("conductance", [-1e-12, math.nan, None])
def test_quick_refuses_a_garbled_conductance(conductance):
    with pytest.raises(EbesError):
        size._quick(flat_spec(), flat_corners(1.8), flat_candidate(), {"tt": 1.0, "ss_hot": 1.0}, 1.0, conductance)


def test_switch_screen_gives_twice_the_gds_of_a_switch_where_both_conduct_alike():
    # flat switches are alike at every phase, so the steering is nil and the pin sees
    # 2 * 8 fingers * 0.05 mS = 0.8 mS whatever M1 shows below them
    candidate = flat_candidate()
    (efficiency, conductance), = size._switch_screen(flat_spec(), flat_corners(1.8), [candidate])
    assert efficiency == pytest.approx(0.0, abs=1e-12)
    assert conductance == pytest.approx(0.8e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_predicted_gain_takes_the_load_beside_the_switches(kit_name):
    # CG = 2/pi Gm,eff RL' efficiency times the RF coupling, RL' = RL / (1 + g RL)
    for corner, figures in sized_design(kit_name)["predicted"].items():
        point = figures["operating_point"]
        conductance = point["if_conductance_ms"] * 1e-3
        assert conductance > 0, corner
        pin = point["rl_ohm"] / (1 + conductance * point["rl_ohm"])
        assert point["loaded_rl_ohm"] == pytest.approx(pin, rel=1e-4, abs=0), corner
        gain = 2 / math.pi * point["gm_eff_ms"] * 1e-3 * pin * point["switching_efficiency"] * \
            point["rf_coupling_ratio"]
        assert figures["cg_db"] == pytest.approx(20 * math.log10(gain), abs=0.005), corner


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_predicted_gate_resistance_follows_the_kit_sheet_and_the_fingers(kit_name):
    kit = kits.load(kit_name)
    m1 = device_of(sized_design(kit_name), "M1")
    expected = kit.gate_poly_sheet_ohm * m1["finger_w_um"] / m1["l_um"] / 3 / m1["fingers"]
    for corner, figures in sized_design(kit_name)["predicted"].items():
        assert figures["operating_point"]["input_gate_ohm"] == pytest.approx(expected, rel=1e-4, abs=0), corner


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_predicted_noise_figure_follows_its_operating_point(kit_name):
    # every part written out again from the json against the source's fundamental, at one
    # temperature, which drops out of the ratio
    design = sized_design(kit_name)
    gamma = kits.load(kit_name).noise_gamma
    source = tomllib.loads(DESIGN.read_text())[kit_name]["source_ohm"]
    fold = 2 * (math.pi ** 2 / 8 - 1 / 4000)
    for corner, figures in design["predicted"].items():
        point = figures["operating_point"]
        gm, rs, rl = point["gm_ms"] * 1e-3, point["rs_ohm"], point["rl_ohm"]
        pin = rl / (1 + point["if_conductance_ms"] * 1e-3 * rl)
        gain = 2 / math.pi * point["gm_eff_ms"] * 1e-3 * pin * point["switching_efficiency"]
        bias = point["rf_gate_ohm"]
        share = bias / (bias + source / 2)
        at_gates = (source * share ** 2 + 2 * (source / 2) ** 2 / bias * share ** 2 + 2 * point["input_gate_ohm"]
                    + 2 * gamma / gm + 2 * rs)
        total = at_gates * gain ** 2 * fold + 2 * pin ** 2 / rl
        reference = source * share ** 2 * gain ** 2 * 2
        assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(total / reference), abs=0.01), corner


def test_gate_resistance_of_a_kit_without_a_gate_sheet_is_refused(monkeypatch):
    from ebes.mixer import solve

    monkeypatch.delattr(kits.load("sg13g2"), "gate_poly_sheet_ohm")
    with pytest.raises(EbesError, match="kit module sg13g2 has no gate_poly_sheet_ohm"):
        solve.input_gate_resistance("sg13g2", hand_sizes())


def test_loads_balance_against_the_limits_raised_by_what_extraction_costs():
    spec = specification.load("sg13g2", DESIGN, SIGNOFF)
    limits = size.binding_limits(spec)
    raised = size.balance_limits(spec)
    # CG at least 2 dB and P1dB at least -5 dBm, raised by 1.0 and 2.0 dB; IIP3 keeps its 0 dBm
    assert limits == {"cg_db": 2.0, "iip3_dbm": 0.0, "p1db_dbm": -5.0}
    assert raised == {"cg_db": pytest.approx(3.0), "iip3_dbm": 0.0, "p1db_dbm": pytest.approx(-3.0)}


def test_sized_block_keeps_a_margin_over_the_raised_limits():
    spec = specification.load("sg13g2", DESIGN, SIGNOFF)
    if not SIZED["sg13g2"].is_file():
        pytest.fail(f"no sized json at {SIZED['sg13g2']}; make sized builds it before the tests")
    predicted = json.loads(SIZED["sg13g2"].read_text())["predicted"]
    for key, limit in size.balance_limits(spec).items():
        least = min(figures[key] for figures in predicted.values())
        assert least > limit, f"{key}: {least:.3f} against the raised limit {limit:.3f}"

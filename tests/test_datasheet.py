import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from ebes import datasheet, sized
from ebes.errors import EbesError
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_mixer_sg13g2"
LIMITS = ROOT / "signoff" / "mixer_sg13g2.limits.toml"
CONFIG = ROOT / "signoff" / "mixer_sg13g2.toml"
CHART = ROOT / "doc" / "images" / "mixer_sg13g2_gain.csv"
NETLIST = "build/reduced/mixer_sg13g2.spice"
GDS = "build/gds/mixer_sg13g2.gds"

# registered by name, so that the sweep's worker processes can find its functions
spec = importlib.util.spec_from_file_location("gain_sweep", ROOT / "benches" / "gain_sweep.py")
gain_sweep = sys.modules.setdefault("gain_sweep", importlib.util.module_from_spec(spec))
spec.loader.exec_module(gain_sweep)


def limits():
    return datasheet.read_limits(LIMITS, "sg13g2")


def row(name):
    return next(r for r in limits()[1] if r.name == name)


def copied_run(tmp_path, report=None, values=None):
    """The fixture's run folder copied, with its report edited by report(dict) or its values replaced."""
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    if report is not None:
        path = folder / "report.json"
        data = json.loads(path.read_text())
        report(data)
        path.write_text(json.dumps(data))
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return folder


def fixture_values():
    return (FIXTURE / "spec" / "values.csv").read_text()


def corner_values(name, unit, numbers):
    corners, _ = limits()
    return tuple(datasheet.Value(name, corner, number, unit, "layout") for corner, number in zip(corners, numbers))


# the run folder

def test_the_fixture_run_reads_whole():
    run = datasheet.read_run(FIXTURE)
    assert run.report["verdict"] == "OPEN"
    assert len(run.values) == 20
    assert {v.row for v in run.values} == {"cg", "iip3", "p1db", "current"}


def test_a_missing_report_fails(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(EbesError, match="no report.json"):
        datasheet.read_run(folder)


def test_a_report_that_is_not_json_fails(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "report.json").write_text('{"verdict": "OPEN",')
    with pytest.raises(EbesError, match="not json"):
        datasheet.read_run(folder)


def test_missing_values_fail(tmp_path):
    folder = copied_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(EbesError, match="no values"):
        datasheet.read_run(folder)


def test_a_report_with_no_spec_check_fails(tmp_path):
    folder = copied_run(tmp_path, report=lambda data: data["checks"].pop("spec"))
    with pytest.raises(EbesError, match="no spec check"):
        datasheet.read_run(folder)


@pytest.mark.parametrize("section", datasheet.REPORT_SECTIONS)
def test_a_report_without_a_section_fails(tmp_path, section):
    folder = copied_run(tmp_path, report=lambda data: data.pop(section))
    with pytest.raises(EbesError, match=f"has no {section}"):
        datasheet.read_run(folder)


@pytest.mark.parametrize("verdict", ["MAYBE", "pass", ""])
def test_a_verdict_that_signoff_does_not_print_fails(tmp_path, verdict):
    folder = copied_run(tmp_path, report=lambda data: data.update(verdict=verdict))
    with pytest.raises(EbesError, match="does not print"):
        datasheet.read_run(folder)


@pytest.mark.parametrize("verdict", datasheet.VERDICTS)
def test_every_verdict_that_signoff_prints_is_read(tmp_path, verdict):
    folder = copied_run(tmp_path, report=lambda data: data.update(verdict=verdict))
    assert datasheet.read_run(folder).report["verdict"] == verdict


@pytest.mark.parametrize("line", [
    "cg,tt,4.77,dB",
    "cg,tt,4.77,dB,layout,extra",
    "cg,tt,four,dB,layout",
    "cg,tt,nan,dB,layout",
    "cg,,4.77,dB,layout",
    "cg,tt,4.77,dB,",
])
def test_a_garbled_values_line_fails(tmp_path, line):
    lines = fixture_values().splitlines()
    lines[3] = line
    folder = copied_run(tmp_path, values="\n".join(lines) + "\n")
    with pytest.raises(EbesError, match="line 4: unparsed"):
        datasheet.read_run(folder)


def test_values_with_other_columns_fail(tmp_path):
    folder = copied_run(tmp_path, values=fixture_values().replace("row,where,value", "row,corner,value", 1))
    with pytest.raises(EbesError, match="columns"):
        datasheet.read_run(folder)


def test_a_value_given_twice_fails(tmp_path):
    lines = fixture_values().splitlines()
    folder = copied_run(tmp_path, values="\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(EbesError, match="twice"):
        datasheet.read_run(folder)


# margins and the worst corner

@pytest.mark.parametrize("offset, status", [(-0.01, "missed"), (0.01, "met")])
def test_a_min_row_just_past_its_limit(offset, status):
    cg = row("cg")
    corners, _ = limits()
    numbers = [cg.limit.low + 3] * len(corners)
    numbers[2] = cg.limit.low + offset
    result = datasheet.judge(cg, corners, corner_values("cg", "dB", numbers))
    assert result.status == status
    assert result.margin == pytest.approx(offset)
    assert result.worst == list(corners)[2]


@pytest.mark.parametrize("offset, status", [(0.01, "missed"), (-0.01, "met")])
def test_a_max_row_just_past_its_limit(offset, status):
    current = row("current")
    corners, _ = limits()
    numbers = [current.limit.high - 3] * len(corners)
    numbers[3] = current.limit.high + offset
    result = datasheet.judge(current, corners, corner_values("current", "mA", numbers))
    assert result.status == status
    assert result.margin == pytest.approx(-offset)
    assert result.worst == list(corners)[3]


def test_a_value_on_its_limit_is_met():
    cg = row("cg")
    corners, _ = limits()
    result = datasheet.judge(cg, corners, corner_values("cg", "dB", [cg.limit.low] * len(corners)))
    assert (result.status, result.margin) == ("met", 0)


@pytest.mark.parametrize("low, high", [(1, 3), (3, 1)])
def test_the_least_value_of_a_min_row_is_its_worst_in_either_order(low, high):
    cg = row("cg")
    corners, _ = limits()
    numbers = [6.0] * len(corners)
    numbers[1], numbers[4] = 2 + low, 2 + high
    result = datasheet.judge(cg, corners, corner_values("cg", "dB", numbers))
    assert result.worst == list(corners)[1 if low < high else 4]
    assert result.margin == pytest.approx(min(low, high))


@pytest.mark.parametrize("first, second", [(7.0, 8.0), (8.0, 7.0)])
def test_the_greatest_value_of_a_max_row_is_its_worst_in_either_order(first, second):
    current = row("current")
    corners, _ = limits()
    numbers = [5.0] * len(corners)
    numbers[0], numbers[2] = first, second
    result = datasheet.judge(current, corners, corner_values("current", "mA", numbers))
    assert result.worst == list(corners)[0 if first > second else 2]
    assert result.margin == pytest.approx(current.limit.high - max(first, second))


def test_the_fixture_rows_are_the_reports():
    corners, rows = limits()
    found = {r.row.name: r for r in datasheet.results(datasheet.read_run(FIXTURE), corners, rows)}
    assert (found["cg"].worst, found["cg"].margin) == ("ss_hot", pytest.approx(1.01319))
    assert (found["p1db"].worst, found["p1db"].margin) == ("ss_cold", pytest.approx(0.37208))
    assert (found["current"].worst, found["current"].margin) == ("ss_cold", pytest.approx(4.46905))
    assert found["nf_dsb"].status == "not measured"
    assert found["nf_dsb"].reason == "there is no [[bench]] named nf yet"


def test_a_binding_row_with_no_values_fails(tmp_path):
    kept = [line for line in fixture_values().splitlines() if not line.startswith("iip3,")]
    run = datasheet.read_run(copied_run(tmp_path, values="\n".join(kept) + "\n"))
    with pytest.raises(EbesError, match="row iip3 of the limits file has no values"):
        datasheet.results(run, *limits())


def test_a_binding_row_short_of_a_corner_fails(tmp_path):
    kept = [line for line in fixture_values().splitlines() if line != "p1db,ff_hot,-1.18313,dBm,layout"]
    run = datasheet.read_run(copied_run(tmp_path, values="\n".join(kept) + "\n"))
    with pytest.raises(EbesError, match="no value at ff_hot"):
        datasheet.results(run, *limits())


@pytest.mark.parametrize("old, new, message", [
    ("cg,tt,4.7722,dB,layout", "cg,tt,4.7722,dB,schematic", "on the schematic"),
    ("cg,tt,4.7722,dB,layout", "cg,tt,4.7722,mV,layout", "the limits file says"),
    ("cg,tt,4.7722,dB,layout", "cg,nocorner,4.7722,dB,layout", "no corner of the limits file"),
])
def test_a_value_out_of_place_fails(tmp_path, old, new, message):
    run = datasheet.read_run(copied_run(tmp_path, values=fixture_values().replace(old, new)))
    with pytest.raises(EbesError, match=message):
        datasheet.results(run, *limits())


def test_a_report_whose_item_disagrees_with_its_values_fails(tmp_path):
    def flip(data):
        next(item for item in data["checks"]["spec"]["items"] if item["name"] == "cg")["status"] = "fail"

    run = datasheet.read_run(copied_run(tmp_path, report=flip))
    with pytest.raises(EbesError, match="spec:cg is 'fail'"):
        datasheet.results(run, *limits())


def test_a_report_whose_worst_figure_disagrees_fails(tmp_path):
    run = datasheet.read_run(copied_run(tmp_path, report=lambda data: data["figures"].update({"spec.iip3": 5.3})))
    with pytest.raises(EbesError, match="worst iip3"):
        datasheet.results(run, *limits())


def test_a_report_with_no_item_for_a_binding_row_fails(tmp_path):
    def drop(data):
        data["checks"]["spec"]["items"] = [i for i in data["checks"]["spec"]["items"] if i["name"] != "current"]

    run = datasheet.read_run(copied_run(tmp_path, report=drop))
    with pytest.raises(EbesError, match="no item for row current"):
        datasheet.results(run, *limits())


def test_mismatch_samples_are_refused_until_the_datasheet_reads_them(tmp_path):
    run = datasheet.read_run(copied_run(tmp_path, values=fixture_values() + "iip2,tt,45.1,dBm,layout\n"))
    with pytest.raises(EbesError, match="mismatch samples"):
        datasheet.results(run, *limits())


# area against the layout's bounding box

WIDTH_UM, HEIGHT_UM = 285.065, 334.145


@pytest.mark.parametrize("share", [-1.5e-6, 1.5e-6])
def test_an_area_just_past_the_tolerance_fails(share):
    with pytest.raises(EbesError, match="bounding box"):
        datasheet.check_area(WIDTH_UM * HEIGHT_UM * (1 + share), WIDTH_UM, HEIGHT_UM)


@pytest.mark.parametrize("share", [-0.5e-6, 0.5e-6])
def test_an_area_within_the_tolerance_holds(share):
    assert datasheet.check_area(WIDTH_UM * HEIGHT_UM * (1 + share), WIDTH_UM, HEIGHT_UM) == \
        pytest.approx(WIDTH_UM * HEIGHT_UM)


@pytest.mark.parametrize("area", [WIDTH_UM * WIDTH_UM, HEIGHT_UM * HEIGHT_UM, 2 * WIDTH_UM * HEIGHT_UM])
def test_a_swapped_edge_or_a_doubled_area_fails(area):
    with pytest.raises(EbesError, match="bounding box"):
        datasheet.check_area(area, WIDTH_UM, HEIGHT_UM)


def test_the_fixture_area_is_its_blocks_bounding_box():
    # the block's edges in um, read by KLayout from a rebuild of the fixture run's layout whose
    # shapes equal the run's: x from -142.53 to 142.535, y from -1.78 to 332.365
    area = datasheet.report_figure(json.loads((FIXTURE / "report.json").read_text()), "mixer_sg13g2.area_um2")
    assert datasheet.check_area(area, 142.535 + 142.53, 332.365 + 1.78) == pytest.approx(95253.044425)


def draw_box(path, cell, box, label=None, place=(1.0, 0.5)):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = layout.layer(8, 0)
    top.shapes(index).insert(db.DBox(*box))
    if label:
        top.shapes(index).insert(db.DText(label, *place))
    layout.write(str(path))
    return path


def test_the_bounding_box_of_a_drawn_cell(tmp_path):
    path = draw_box(tmp_path / "box.gds", "mixer_sg13g2", (-1.5, -0.25, 3.0, 2.0))
    width, height = datasheet.layout_box(path, "mixer_sg13g2")
    assert (width, height) == pytest.approx((4.5, 2.25))


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(EbesError, match="no layout"):
        datasheet.layout_box(tmp_path / "absent.gds", "mixer_sg13g2")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(EbesError, match="not a layout"):
        datasheet.layout_box(garbled, "mixer_sg13g2")


def test_a_layout_without_the_cell_fails(tmp_path):
    path = draw_box(tmp_path / "box.gds", "nocell", (0, 0, 1, 1))
    with pytest.raises(EbesError, match="no cell mixer_sg13g2"):
        datasheet.layout_box(path, "mixer_sg13g2")


# the layout that the plot is drawn from

def layout_run(tmp_path, drawn, copy=None):
    """A run whose report names the digest of drawn, with copy as signoff's flattened layout."""
    folder = tmp_path / "run"
    (folder / "cells" / "mixer_sg13g2").mkdir(parents=True)
    if copy is not None:
        shutil.copyfile(copy, folder / "cells" / "mixer_sg13g2" / "flat.gds")
    report = {"inputs": {"block.gds": hashlib.sha256(Path(drawn).read_bytes()).hexdigest()}}
    return datasheet.Run(folder, report, (), "")


def test_the_runs_own_layout_is_named_as_such(tmp_path):
    gds = draw_box(tmp_path / "block.gds", "mixer_sg13g2", (0, 0, 4, 2))
    found, words = datasheet.layout_source(layout_run(tmp_path, gds), "block.gds", "mixer_sg13g2", tmp_path)
    assert words.startswith("the layout that the run read")


def test_a_rebuild_of_the_same_layout_is_held_to_the_runs_flat_copy(tmp_path):
    run_gds = draw_box(tmp_path / "run.gds", "flat", (0, 0, 4, 2), label="label0x")
    rebuilt = draw_box(tmp_path / "block.gds", "mixer_sg13g2", (0, 0, 4, 2), label="RFP")
    run = layout_run(tmp_path, run_gds, copy=run_gds)
    found, words = datasheet.layout_source(run, "block.gds", "mixer_sg13g2", tmp_path)
    assert found == hashlib.sha256(rebuilt.read_bytes()).hexdigest()
    assert "a rebuild" in words


@pytest.mark.parametrize("box, place, message", [
    ((0, 0, 4, 2.01), (1.0, 0.5), "on layer 8/0"),
    ((0, 0, 4, 2), (1.01, 0.5), "places of its labels"),
    ((0, 0, 4, 2), (0.5, 1.0), "places of its labels"),
])
def test_a_rebuild_that_differs_from_the_runs_layout_fails(tmp_path, box, place, message):
    run_gds = draw_box(tmp_path / "run.gds", "flat", (0, 0, 4, 2), label="label0x")
    draw_box(tmp_path / "block.gds", "mixer_sg13g2", box, label="RFP", place=place)
    run = layout_run(tmp_path, run_gds, copy=run_gds)
    with pytest.raises(EbesError, match=message):
        datasheet.layout_source(run, "block.gds", "mixer_sg13g2", tmp_path)


@pytest.mark.parametrize("layer, holds", [((8, 2), True), ((19, 0), False)])
def test_a_rebuild_may_add_pins_and_nothing_else(tmp_path, layer, holds):
    import klayout.db as db

    run_gds = draw_box(tmp_path / "run.gds", "flat", (0, 0, 4, 2))
    rebuilt = draw_box(tmp_path / "block.gds", "mixer_sg13g2", (0, 0, 4, 2))
    layout = db.Layout()
    layout.read(str(rebuilt))
    layout.top_cell().shapes(layout.layer(*layer)).insert(db.DBox(0.5, 0.5, 1, 1))
    layout.write(str(rebuilt))
    run = layout_run(tmp_path, run_gds, copy=run_gds)
    if holds:
        assert "a rebuild" in datasheet.layout_source(run, "block.gds", "mixer_sg13g2", tmp_path)[1]
    else:
        with pytest.raises(EbesError, match="draws on layer 19/0"):
            datasheet.layout_source(run, "block.gds", "mixer_sg13g2", tmp_path)


def test_a_rebuild_with_no_flat_copy_to_hold_it_to_fails(tmp_path):
    run_gds = draw_box(tmp_path / "run.gds", "flat", (0, 0, 4, 2))
    draw_box(tmp_path / "block.gds", "mixer_sg13g2", (0, 0, 4, 2))
    with pytest.raises(EbesError, match="no flattened copy"):
        datasheet.layout_source(layout_run(tmp_path, run_gds), "block.gds", "mixer_sg13g2", tmp_path)


def test_a_run_that_names_no_layout_fails(tmp_path):
    gds = draw_box(tmp_path / "block.gds", "mixer_sg13g2", (0, 0, 4, 2))
    with pytest.raises(EbesError, match="names no input other.gds"):
        datasheet.layout_source(layout_run(tmp_path, gds), "other.gds", "mixer_sg13g2", tmp_path)


# the gain sweep

def sweep_header(netlist_sha256):
    header = {key: "x" for key in datasheet.SWEEP_KEYS}
    header.update(netlist=NETLIST, netlist_sha256=netlist_sha256)
    return header


def fixture_report():
    return json.loads((FIXTURE / "report.json").read_text())


def sweep(gain_2110, gain_2160, netlist_sha256=None):
    points = (datasheet.SweepPoint(2110, gain_2110, 20.0), datasheet.SweepPoint(2160, gain_2160, 20.0),
              datasheet.SweepPoint(3140, 2.8, 20.0))
    return datasheet.Sweep(sweep_header(netlist_sha256 or fixture_report()["inputs"][NETLIST]), points)


@pytest.mark.parametrize("offset", [-0.06, 0.06])
def test_a_sweep_just_past_the_second_simulation_tolerance_fails(offset):
    with pytest.raises(EbesError, match="apart"):
        datasheet.check_sweep(sweep(5.0, 4.0 + offset), fixture_report(), 4.0)


@pytest.mark.parametrize("offset", [-0.04, 0.04])
def test_a_sweep_within_the_tolerance_holds(offset):
    assert datasheet.check_sweep(sweep(5.0, 4.0 + offset), fixture_report(), 4.0) == pytest.approx(offset)


@pytest.mark.parametrize("gain_2110, gain_2160", [(4.0, 4.5), (4.5, 4.0)])
def test_the_lesser_tone_is_held_in_either_order(gain_2110, gain_2160):
    assert datasheet.check_sweep(sweep(gain_2110, gain_2160), fixture_report(), 4.0) == pytest.approx(0)
    with pytest.raises(EbesError, match="apart"):
        datasheet.check_sweep(sweep(gain_2110, gain_2160), fixture_report(), 4.5)


def test_a_doubled_gain_fails():
    with pytest.raises(EbesError, match="apart"):
        datasheet.check_sweep(sweep(4.0 + 6.02, 4.0 + 6.02), fixture_report(), 4.0)


def test_a_sweep_on_another_netlist_fails():
    with pytest.raises(EbesError, match="run the sweep again"):
        datasheet.check_sweep(sweep(4.0, 4.0, netlist_sha256="0" * 64), fixture_report(), 4.0)


def test_a_sweep_without_a_cg_tone_fails():
    short = replace(sweep(4.0, 4.0), points=(datasheet.SweepPoint(2160, 4.0, 1.0),))
    with pytest.raises(EbesError, match="no point at RF 2110"):
        datasheet.check_sweep(short, fixture_report(), 4.0)


def test_the_committed_chart_agrees_with_the_committed_run():
    """The second simulation: the chart's sweep at the cg bench's tones against signoff's cg at tt."""
    run = datasheet.read_run(FIXTURE)
    cg_tt = next(v.value for v in run.values if (v.row, v.where) == ("cg", "tt"))
    difference = datasheet.check_sweep(datasheet.read_sweep(CHART), run.report, cg_tt)
    assert abs(difference) <= datasheet.SECOND_SIMULATION_DB


def test_a_sweep_round_trips(tmp_path):
    path = tmp_path / "gain.csv"
    points = [datasheet.SweepPoint(3140, 2.82, 25.6), datasheet.SweepPoint(1140, 3.35, 29.2)]
    datasheet.write_sweep(path, sweep_header("a" * 64), points)
    found = datasheet.read_sweep(path)
    assert [(p.rf_mhz, p.if_mhz, p.sideband) for p in found.points] == [(1140, 1000, "lower"), (3140, 1000, "upper")]
    assert found.header["netlist_sha256"] == "a" * 64


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(EbesError, match="no gain sweep"):
        datasheet.read_sweep(tmp_path / "absent.csv")


@pytest.mark.parametrize("old, new, message", [
    ("2160,20,upper,4.0000,1.0", "2160,20,upper,4.0000", "unparsed point"),
    ("2160,20,upper,4.0000,1.0", "2160,30,upper,4.0000,1.0", "unparsed point"),
    ("2160,20,upper,4.0000,1.0", "2160,20,lower,4.0000,1.0", "unparsed point"),
    ("2160,20,upper,4.0000,1.0", "2160,20,upper,inf,1.0", "unparsed point"),
    ("# date: x", "# dated: x", "unparsed header"),
    ("# date: x\n", "", "names no date"),
    ("rf_mhz,if_mhz", "rf,if_mhz", "columns"),
    ("# generated by", "# written by", "mark"),
])
def test_a_garbled_sweep_fails(tmp_path, old, new, message):
    path = tmp_path / "gain.csv"
    datasheet.write_sweep(path, sweep_header("a" * 64), [datasheet.SweepPoint(2160, 4.0, 1.0)])
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(EbesError, match=message):
        datasheet.read_sweep(path)


def test_a_sweep_holding_a_frequency_twice_fails(tmp_path):
    path = tmp_path / "gain.csv"
    datasheet.write_sweep(path, sweep_header("a" * 64), [datasheet.SweepPoint(2160, 4.0, 1.0)])
    path.write_text(path.read_text() + "2160,20,upper,4.1000,1.0\n")
    with pytest.raises(EbesError, match="twice"):
        datasheet.read_sweep(path)


def test_the_sweeps_points_lie_on_the_cg_plans_grid():
    for hz in benches.PLANS["cg"].rf_hz:
        assert round(hz / 1e6) in gain_sweep.RF_MHZ
    for rf_mhz in gain_sweep.RF_MHZ:
        gain_sweep.plan_at(rf_mhz * 1e6, benches.MAX_STEP_S)
    with pytest.raises(EbesError):
        gain_sweep.plan_at(2145e6, benches.MAX_STEP_S)


# the decks and the ports

def test_decks_that_this_tree_renders_name_the_conditions():
    design = sized.load(ROOT / "build" / "sized" / "mixer_sg13g2.json")
    config = datasheet.read_config(CONFIG)
    report = {"inputs": {}}
    for entry in config["bench"]:
        if entry.get("deck"):
            text = benches.render(benches.PLANS[entry["name"]], design)
            report["inputs"][entry["deck"]] = hashlib.sha256(text.encode()).hexdigest()
    decks = datasheet.check_decks(report, config, design)
    assert "cg" in decks
    assert decks == sorted(entry["name"] for entry in config["bench"] if entry.get("deck"))

    report["inputs"]["build/benches/sg13g2/idd.sp"] = "0" * 64
    with pytest.raises(EbesError, match="another idd deck"):
        datasheet.check_decks(report, config, design)
    del report["inputs"]["build/benches/sg13g2/idd.sp"]
    with pytest.raises(EbesError, match="names no input build/benches/sg13g2/idd.sp"):
        datasheet.check_decks(report, config, design)


def test_the_ports_follow_the_configuration():
    found = datasheet.ports(datasheet.read_config(CONFIG), "mixer_sg13g2")
    assert [name for name, _, _ in found] == "RFP RFN LOP LON IFP IFN IBIAS VDD VSS".split()


@pytest.mark.parametrize("ports", ["RFP RFN LOP LON IFP IFN IBIAS VDD", "RFP RFN LOP LON IFP IFN IBIAS VDD VSS VBG"])
def test_ports_other_than_the_mixers_fail(ports):
    config = {"cell": [{"name": "mixer_sg13g2", "ports": ports}]}
    with pytest.raises(EbesError, match="not the mixer's"):
        datasheet.ports(config, "mixer_sg13g2")


# the page

def fixture_page(tmp_path, run_folder=FIXTURE):
    run = datasheet.read_run(run_folder)
    corners, rows = limits()
    found = datasheet.results(run, corners, rows)
    chart = sweep(4.78, 4.7722)
    return datasheet.page("mixer_sg13g2", "ebes datasheet mixer --kit sg13g2 --run FIXTURE", run,
                          datasheet.read_config(CONFIG), corners, found, {"vdd_v": 1.2, "bias": {"ibias_ua": 50.0}},
                          {"rf_band_mhz": (2110.0, 2170.0)}, ["cg", "idd", "iip3"], (WIDTH_UM, HEIGHT_UM, 95253.04),
                          ("images/layout.png", "the layout that the run read"), ("images/gain.png", chart), 0.0,
                          "f00d123", GDS, tmp_path)


def table_rows(text, caption):
    """Cells of each body row of the list-table with the given caption."""
    block = text.split(f".. list-table:: {caption}\n", 1)[1].split("\n\n", 2)[1]
    rows = []
    for line in block.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows[1:]


def test_the_page_carries_every_corner_of_every_binding_row(tmp_path):
    text = fixture_page(tmp_path)
    corners, rows = limits()
    run = datasheet.read_run(FIXTURE)
    found = {cells[0].split(",")[0]: cells for cells in table_rows(text, "Binding rows after extraction")}
    binding = [r.name for r in rows if not r.limit.stretch]
    assert sorted(found) == sorted(binding)
    for name in binding:
        for column, corner in enumerate(corners, 2):
            value = next(v.value for v in run.values if (v.row, v.where) == (name, corner))
            assert found[name][column] == f"{value:.2f}", (name, corner)
    assert found["p1db"][-2:] == ["0.37 at ss_cold", "met"]


def test_the_page_names_its_run(tmp_path):
    text = fixture_page(tmp_path)
    report = fixture_report()
    assert report["version"] in text
    assert f"SIGNOFF {report['verdict']}" in text
    assert report["inputs"][GDS][:12] in text
    assert "commit f00d123" in text
    assert "not measured, because there is no [[bench]] named iip2 yet" in text
    assert "faults:swap_lo_cg (fail)" in text


def test_a_missed_row_is_named_on_the_page(tmp_path):
    values = fixture_values().replace("cg,ss_hot,3.01319", "cg,ss_hot,1.99")

    def fail(data):
        next(i for i in data["checks"]["spec"]["items"] if i["name"] == "cg")["status"] = "fail"
        data["figures"]["spec.cg"] = 1.99

    text = fixture_page(tmp_path, copied_run(tmp_path, report=fail, values=values))
    assert "The run misses cg." in text
    assert "meets every binding row" not in text


def test_the_command_fails_plainly_without_a_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ebes", "datasheet", "mixer", "--kit", "sg13g2", "--run",
                           str(tmp_path / "absent"), "--out", str(tmp_path / "page.rst"), "--images",
                           str(tmp_path / "images")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("ebes: no report.json in")
    assert not (tmp_path / "page.rst").exists()


# the sweep's own failures

def test_the_sweep_fails_plainly_without_its_netlist(tmp_path, capsys):
    out = tmp_path / "gain.csv"
    assert gain_sweep.main(["--netlist", str(tmp_path / "absent.spice"), "--work", str(tmp_path / "runs"),
                            "--out", str(out)]) == 1
    assert "no netlist at" in capsys.readouterr().err
    assert not out.exists()


def test_the_sweep_fails_when_a_point_fails(tmp_path, capsys):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* no subcircuit here\n")
    out = tmp_path / "gain.csv"
    assert gain_sweep.main(["--netlist", str(netlist), "--rf-mhz", "2160", "--jobs", "1",
                            "--work", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert "RF 2160 MHz: EbesError: ngspice" in capsys.readouterr().err
    assert not out.exists()


def test_the_command_refuses_a_kit_that_is_not_on_this_machine(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ebes", "datasheet", "mixer", "--kit", "nokit", "--run", str(FIXTURE),
                           "--out", str(tmp_path / "page.rst"), "--images", str(tmp_path / "images")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "nokit" in done.stderr
    assert not (tmp_path / "page.rst").exists()

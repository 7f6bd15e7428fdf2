import importlib.util
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from ebes import kits, sized
from ebes.errors import EbesError
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LIMITS = {kit: ROOT / "signoff" / f"mixer_{kit}.limits.toml" for kit in crossings.KITS}

# ss and ff on both kits, sf and fs on SKY130, each against every passive pair, two
# temperatures and two supplies; SG13G2 pairs bcs and wcs freely, and so does SKY130's module
COUNTS = {"sg13g2": 2 * 4 * 2 * 2, "sky130": 4 * 4 * 2 * 2}

# the cheap run: one SKY130 crossing on the schematic, against the short cg bench
RUN_KIT = "sky130"
RUN_CORNER = "ss_hot"
LONG_TO_SHORT_DB = 0.1


def table(kit_name):
    return crossings.read_limits(LIMITS[kit_name])


def limits(kit_name="sg13g2"):
    return crossings.rows(table(kit_name))


def row(kit_name, bench):
    return next(r for r in limits(kit_name) if r.bench == bench)


def good_result(kit_name="sg13g2"):
    """Figures half-way between every limit and a comfortable value."""
    cg, current = row(kit_name, "cg"), row(kit_name, "idd")
    return {"cg_db": cg.minimum + 3.0, "cg_if1_db": cg.minimum + 3.1, "cg_if20_db": cg.minimum + 3.0,
            "cg_if30_db": cg.minimum + 3.2, "idd_ma": current.maximum / 2, "if_cm_v": 0.8}


FLOOR_V = 0.4


# the enumeration

@pytest.mark.parametrize("kit_name", crossings.KITS)
def test_every_crossing_is_listed_once(kit_name):
    found = crossings.crossings(kit_name, table(kit_name))
    assert len(found) == COUNTS[kit_name]
    assert len({c.name for c in found}) == len(found)
    assert len({tuple(c.corner.items()) for c in found}) == len(found)


@pytest.mark.parametrize("kit_name", crossings.KITS)
def test_crossings_sit_at_the_ends_of_the_range(kit_name):
    kit = kits.load(kit_name)
    found = crossings.crossings(kit_name, table(kit_name))
    assert {c.temp for c in found} == {-40, 125}
    assert sorted({c.vdd for c in found}) == pytest.approx([kit.vdd_nominal * 0.9, kit.vdd_nominal * 1.1])
    assert "tt" not in {c.process for c in found}
    assert "typ" not in {c.res for c in found} | {c.cap for c in found}


@pytest.mark.parametrize("kit_name", crossings.KITS)
def test_signoff_corners_are_found_among_the_crossings(kit_name):
    with open(LIMITS[kit_name], "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    found = crossings.crossings(kit_name, table(kit_name))
    marked = [c.signoff for c in found if c.signoff]
    expected = [corner["name"] for corner in corners if corner["process"] != "tt"]
    assert sorted(marked) == sorted(expected)
    for corner in corners:
        if corner["name"] in marked:
            match = next(c for c in found if c.signoff == corner["name"])
            assert (match.process, match.res, match.cap, match.temp, match.vdd) == \
                (corner["process"], corner["res"], corner["cap"], corner["temp"], corner["vdd"])


@pytest.mark.parametrize("kit_name", crossings.KITS)
def test_the_ends_do_not_hang_on_the_order_of_the_corners(kit_name):
    forward = table(kit_name)
    backward = {**forward, "corner": list(reversed(forward["corner"]))}
    assert set(crossings.crossings(kit_name, forward)) == set(crossings.crossings(kit_name, backward))


def test_sky130_crosses_its_skewed_processes_and_sg13g2_does_not():
    assert {c.process for c in crossings.crossings("sky130", table("sky130"))} == {"ss", "ff", "sf", "fs"}
    assert {c.process for c in crossings.crossings("sg13g2", table("sg13g2"))} == {"ss", "ff"}


def test_a_supply_short_of_the_range_is_refused():
    narrowed = table("sg13g2")
    narrowed["corner"] = [c for c in narrowed["corner"] if c["vdd"] < max(x["vdd"] for x in narrowed["corner"])]
    with pytest.raises(EbesError, match="operating range"):
        crossings.crossings("sg13g2", narrowed)


def test_a_single_temperature_is_refused():
    flattened = table("sg13g2")
    flattened["corner"] = [{**c, "temp": 27} for c in flattened["corner"]]
    with pytest.raises(EbesError, match="one temperature"):
        crossings.crossings("sg13g2", flattened)


def test_an_unknown_kit_is_refused():
    with pytest.raises(EbesError, match="nokit"):
        crossings.crossings("nokit", table("sg13g2"))


def test_a_corner_without_a_supply_is_refused():
    broken = table("sg13g2")
    del broken["corner"][1]["vdd"]
    with pytest.raises(EbesError, match="vdd"):
        crossings.crossings("sg13g2", broken)


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(EbesError, match="cannot read"):
        crossings.read_limits(tmp_path / "absent.limits.toml")


def test_a_garbled_limits_file_is_refused(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text(LIMITS["sg13g2"].read_text().replace("[[spec]]", "[[spec]", 1))
    with pytest.raises(EbesError, match="not TOML"):
        crossings.read_limits(path)


def test_limits_without_corners_are_refused(tmp_path):
    path = tmp_path / "nocorner.limits.toml"
    path.write_text(LIMITS["sg13g2"].read_text().replace("[[corner]]", "[[place]]"))
    with pytest.raises(EbesError, match=r"\[\[corner\]\]"):
        crossings.read_limits(path)


# the rows

def test_rows_are_read_from_the_limits_file():
    found = {r.name: r for r in limits()}
    assert set(found) == {"cg", "current"}
    assert found["cg"].minimum is not None and found["cg"].maximum is None
    assert found["current"].maximum is not None and found["current"].minimum is None


def test_limits_without_an_idd_row_are_refused():
    pruned = table("sg13g2")
    pruned["spec"] = [entry for entry in pruned["spec"] if not entry["figure"].startswith("idd.")]
    with pytest.raises(EbesError, match="no row for both"):
        crossings.rows(pruned)


def test_a_garbled_limit_is_refused():
    garbled = table("sg13g2")
    next(entry for entry in garbled["spec"] if entry["figure"] == "cg.cg_db")["min"] = "two"
    with pytest.raises(EbesError, match="not a number"):
        crossings.rows(garbled)


# the judging

def test_a_crossing_inside_every_row_passes():
    assert crossings.judge(good_result(), limits(), FLOOR_V).status == "pass"


def test_cg_just_under_the_row_misses():
    minimum = row("sg13g2", "cg").minimum
    assert crossings.judge({**good_result(), "cg_db": minimum}, limits(), FLOOR_V).status == "pass"
    verdict = crossings.judge({**good_result(), "cg_db": minimum - 1e-3}, limits(), FLOOR_V)
    assert verdict.status == "miss"
    assert "cg" in verdict.reasons[0]


def test_current_just_over_the_row_misses():
    maximum = row("sg13g2", "idd").maximum
    assert crossings.judge({**good_result(), "idd_ma": maximum}, limits(), FLOOR_V).status == "pass"
    verdict = crossings.judge({**good_result(), "idd_ma": maximum + 1e-3}, limits(), FLOOR_V)
    assert verdict.status == "miss"
    assert "current" in verdict.reasons[0]


def test_stretch_rows_of_sky130_are_judged_too():
    minimum = row("sky130", "cg").minimum
    verdict = crossings.judge({**good_result("sky130"), "cg_db": minimum - 1e-3}, limits("sky130"), FLOOR_V)
    assert verdict.status == "miss"


def test_cg_far_under_the_row_is_a_collapse():
    edge = row("sg13g2", "cg").minimum - crossings.COLLAPSE_BELOW_ROW_DB
    assert crossings.judge({**good_result(), "cg_db": edge + 1e-3}, limits(), FLOOR_V).status == "miss"
    assert crossings.judge({**good_result(), "cg_db": edge - 1e-3}, limits(), FLOOR_V).status == "collapsed"


def test_an_if_common_mode_down_at_the_switch_sources_is_a_collapse():
    assert crossings.judge({**good_result(), "if_cm_v": FLOOR_V + 1e-3}, limits(), FLOOR_V).status == "pass"
    verdict = crossings.judge({**good_result(), "if_cm_v": FLOOR_V - 1e-3}, limits(), FLOOR_V)
    assert verdict.status == "collapsed"
    assert "if_cm_v" in verdict.reasons[0]


def test_a_collapse_also_lists_its_misses():
    current = row("sg13g2", "idd").maximum
    verdict = crossings.judge({**good_result(), "if_cm_v": FLOOR_V / 2, "idd_ma": current + 1}, limits(), FLOOR_V)
    assert verdict.status == "collapsed"
    assert any("current" in reason for reason in verdict.reasons)


def test_a_run_that_failed_fails():
    verdict = crossings.judge({"error": "EbesError: ngspice exited with 1"}, limits(), FLOOR_V)
    assert verdict.status == "error"


@pytest.mark.parametrize("figure", ["cg_db", "idd_ma", "if_cm_v"])
def test_a_missing_figure_fails(figure):
    result = good_result()
    del result[figure]
    assert crossings.judge(result, limits(), FLOOR_V).status == "error"


@pytest.mark.parametrize("value", [math.nan, math.inf, "4.1", None, True])
def test_a_garbled_figure_fails(value):
    assert crossings.judge({**good_result(), "cg_db": value}, limits(), FLOOR_V).status == "error"


def test_a_garbled_figure_beats_a_miss():
    current = row("sg13g2", "idd").maximum
    verdict = crossings.judge({**good_result(), "idd_ma": current + 1, "if_cm_v": math.nan}, limits(), FLOOR_V)
    assert verdict.status == "error"


# the worst crossing

@pytest.mark.parametrize("values", [(3.1, 2.4), (2.4, 3.1)])
def test_the_least_value_is_picked_in_either_order(values):
    found = {"first": {"cg_db": values[0]}, "second": {"cg_db": values[1]}}
    assert crossings.worst(found, "cg_db") == (min(found, key=lambda n: found[n]["cg_db"]), 2.4)


@pytest.mark.parametrize("values", [(6.2, 7.5), (7.5, 6.2)])
def test_the_greatest_value_is_picked_in_either_order(values):
    found = {"first": {"idd_ma": values[0]}, "second": {"idd_ma": values[1]}}
    assert crossings.worst(found, "idd_ma", greatest=True) == (max(found, key=lambda n: found[n]["idd_ma"]), 7.5)


def test_the_worst_skips_a_crossing_that_did_not_run():
    found = {"ran": {"cg_db": 3.0}, "failed": {"error": "crash"}, "garbled": {"cg_db": math.nan}}
    assert crossings.worst(found, "cg_db") == ("ran", 3.0)
    assert crossings.worst({"failed": {"error": "crash"}}, "cg_db") is None


def test_the_summary_counts_a_crossing_that_did_not_run():
    found = {"good": {**good_result(), "signoff": "ss_hot"}, "failed": {"error": "crash", "signoff": ""}}
    verdicts = {name: crossings.judge(result, limits(), FLOOR_V) for name, result in found.items()}
    text = "\n".join(crossings.summary("sg13g2", "schematic", limits(), FLOOR_V, found, verdicts, [], 1, 0.0))
    assert "1 pass" in text and "1 did not run" in text
    assert "error: failed: did not run: crash" in text


# the collapse floor

@pytest.mark.parametrize("drains", [(0.35, 0.39), (0.39, 0.35)])
def test_the_floor_is_the_highest_switch_source(drains):
    design = {"predicted": {f"corner{i}": {"operating_point": {"input_drain_v": v}} for i, v in enumerate(drains)}}
    assert crossings.collapse_floor(design) == max(drains)


@pytest.mark.parametrize("design", [{}, {"predicted": {}}, {"predicted": {"tt": {}}},
                                    {"predicted": {"tt": {"operating_point": {"input_drain_v": "low"}}}}])
def test_a_design_without_switch_sources_is_refused(design):
    with pytest.raises(EbesError):
        crossings.collapse_floor(design)


# the long cg plan

def test_the_long_plan_adds_if_1_mhz_over_1_us():
    plan = crossings.LONG_CG
    plan.check()
    assert plan.window_s == pytest.approx(1e-6)
    assert sorted(round(p.hz / 1e6) for p in plan.fundamentals()) == [1, 20, 30]


def test_a_long_plan_off_the_window_grid_is_refused():
    plan = replace(crossings.LONG_CG, rf_hz=(2110e6, 2139.5e6, 2160e6))
    with pytest.raises(EbesError, match="whole number"):
        plan.check()


# cheap runs

def test_a_crossing_with_a_missing_netlist_fails(tmp_path):
    kit_name = RUN_KIT
    crossing = next(c for c in crossings.crossings(kit_name, table(kit_name)) if c.signoff == RUN_CORNER)
    design = sized.load(ROOT / "build" / "sized" / f"mixer_{kit_name}.json")
    result = crossings.run_crossing(kit_name, crossing, design, tmp_path / "absent.spice", tmp_path / "run")
    assert "error" in result
    assert crossings.judge(result, limits(kit_name), FLOOR_V).status == "error"


def test_the_long_cg_holds_the_short_one_at_a_crossing(tmp_path):
    """One SKY130 crossing on the schematic: the long form's gains at IF 20 and 30 MHz hold the
    short cg bench's within 0.1 dB, and the run gives every figure."""
    kit_name = RUN_KIT
    crossing = next(c for c in crossings.crossings(kit_name, table(kit_name)) if c.signoff == RUN_CORNER)
    design = sized.load(ROOT / "build" / "sized" / f"mixer_{kit_name}.json")
    netlist = crossings.NETLISTS[kit_name][1]
    if not netlist.is_file():
        pytest.fail(f"no netlist at {netlist}; make check builds it before the tests")
    result = crossings.run_crossing(kit_name, crossing, design, netlist, tmp_path / "long")
    assert "error" not in result, result.get("error")
    verdict = crossings.judge(result, limits(kit_name), crossings.collapse_floor(design))
    assert verdict.status != "error", verdict.reasons

    body = benches.render(benches.PLANS["cg"], design)
    short = benches.run_own("cg", body, kit_name, crossing.corner, netlist, tmp_path / "short", crossings.TIMEOUT_S)
    for key in ("cg_if20_db", "cg_if30_db"):
        assert result[key] == pytest.approx(short[key], abs=LONG_TO_SHORT_DB), \
            f"{key}: long {result[key]:.3f} dB, short {short[key]:.3f} dB"


# The study of doc/crossings.rst found the least gain of the SG13G2 block at a crossing that no
# signoff corner holds, fast transistors at 125 C and 1.08 V with low-resistance passives. CI
# holds the short cg bench there on the reduced block, so that the row keeps that crossing too.
LEAST_GAIN = crossings.Crossing("ff", "bcs", "bcs", 125, 1.08)


def test_least_gain_crossing_holds_the_cg_row(tmp_path):
    kit_name = "sg13g2"
    assert LEAST_GAIN in crossings.crossings(kit_name, table(kit_name))
    assert LEAST_GAIN.name == "ff_res_bcs_cap_bcs_125C_1.08V"
    design = sized.load(ROOT / "build" / "sized" / f"mixer_{kit_name}.json")
    netlist = crossings.NETLISTS[kit_name][1]
    if not netlist.is_file():
        pytest.fail(f"no netlist at {netlist}; make check builds it before the tests")
    body = benches.render(benches.PLANS["cg"], design)
    found = benches.run_own("cg", body, kit_name, LEAST_GAIN.corner, netlist, tmp_path, crossings.TIMEOUT_S)
    minimum = row(kit_name, "cg").minimum
    assert found["cg_db"] >= minimum, f"cg {found['cg_db']:.3f} dB under the row's {minimum:g} dB"

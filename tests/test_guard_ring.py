import os
import re
import stat
import subprocess
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from cases import guard_ring_cases as cases
from ebes import guard_ring
from ebes.errors import EbesError
from ebes.kits import sg13g2 as kit

REAL_RUNS = [(name, None) for name in cases.CASES] + [
    ("garbled", None), ("missing", None), ("two_top_cells", None), ("two_top_cells", "BLOCK"), ("good", "NOCELL"),
]


def _run(folder, name, cell):
    path = folder / f"{name}.gds"
    report = folder / f"{name}.{cell or 'top'}.lyrdb"
    try:
        return guard_ring.run(path, cell=cell, report=report)
    except EbesError as error:
        return error


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Run the rule on every case at once, since each klayout start takes seconds."""
    folder = tmp_path_factory.mktemp("guard_ring")
    for name in set(cases.CASES) | {"garbled", "two_top_cells"}:
        cases.build(name, folder)
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 2)) as pool:
        results = pool.map(lambda run: _run(folder, *run), REAL_RUNS)
        return dict(zip(REAL_RUNS, results))


# cases drawn at test time

@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_case_marks_exactly_its_checks(outcomes, name):
    counts = outcomes[(name, None)]
    assert not isinstance(counts, Exception), counts
    _, expected = cases.CASES[name]
    assert {check for check, count in counts.items() if count} == expected


def test_good_block_has_no_marker(outcomes):
    assert outcomes[("good", None)] == dict.fromkeys(guard_ring.CHECKS, 0)


def test_every_stretch_past_the_pitch_is_marked(outcomes):
    assert outcomes[("two_stretches_over", None)]["contacted"] == 2
    assert outcomes[("pitch_over", None)]["contacted"] == 1
    assert outcomes[("corner_over", None)]["contacted"] == 1


def test_only_the_open_ring_gap_is_marked(outcomes):
    assert outcomes[("gap_beside_closed_ring", None)]["closed"] == 1


@pytest.mark.parametrize("name", ["first_ring_unlabelled", "second_ring_unlabelled"])
def test_only_the_failing_ring_loses_its_devices(outcomes, name):
    counts = outcomes[(name, None)]
    assert counts["joined"] == 1
    assert counts["encloses"] == 3


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_unreadable_gds_is_an_error(outcomes, name):
    assert isinstance(outcomes[(name, None)], EbesError)


def test_two_top_cells_need_a_cell(outcomes):
    assert isinstance(outcomes[("two_top_cells", None)], EbesError)
    assert outcomes[("two_top_cells", "BLOCK")] == dict.fromkeys(guard_ring.CHECKS, 0)


def test_unknown_cell_is_an_error(outcomes):
    assert isinstance(outcomes[("good", "NOCELL")], EbesError)


def test_cases_lie_on_the_grid(tmp_path):
    step = cases.GRID
    for name in cases.CASES:
        layout = db.Layout()
        layout.read(str(cases.build(name, tmp_path)))
        for layer in layout.layer_indexes():
            for shape in layout.top_cell().shapes(layer).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    points = list(shape.polygon.each_point_hull())
                assert all(point.x % step == 0 and point.y % step == 0 for point in points), (name, shape)


def test_off_grid_shape_is_refused():
    with pytest.raises(ValueError):
        cases.Drawing().box("Activ", 0, 0, 402, 400)


def test_rule_layers_match_the_kit():
    text = guard_ring.RULE.read_text()
    drawn_part, label_part = text.split("LABELS = {")
    pair = r"\[(\d+), (\d+)\]"
    drawn = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(rf'"(\w+)" => {pair}', drawn_part)}
    assert drawn.pop("MIM") == cases.MIM
    assert drawn == {name: kit.layers[name] for name in drawn}
    labels = {name: tuple((int(layer), int(datatype)) for layer, datatype in re.findall(pair, pairs))
              for name, pairs in re.findall(r'"(\w+)" => (\[\[.*\]\])', label_part.split("}")[0])}
    assert labels == kit.pins


# the command line

def test_main_prints_each_check_and_passes(tmp_path, capsys):
    gds = cases.build("good", tmp_path)
    assert guard_ring.main([str(gds), "--report", str(tmp_path / "good.lyrdb")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == [f"{check}: 0 markers" for check in guard_ring.CHECKS]


def test_main_exits_non_zero_on_markers(tmp_path, capsys):
    gds = cases.build("pitch_over", tmp_path)
    assert guard_ring.main([str(gds), "--cell", "BLOCK", "--report", str(tmp_path / "r.lyrdb")]) == 1
    assert "contacted: 1 markers" in capsys.readouterr().out.splitlines()


def test_main_exits_non_zero_on_missing_gds(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "none.gds"), "--report", str(tmp_path / "r.lyrdb")]) == 2
    assert "does not exist" in capsys.readouterr().err


# klayout stand-ins for the ways a run can break

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
{categories} </categories>
 <items>
{items} </items>
</report-database>
"""


def _report(checks=guard_ring.CHECKS, markers=()):
    categories = "".join(f"  <category><name>{check}</name></category>\n" for check in checks)
    items = "".join(f"  <item><category>{check}</category><cell>BLOCK</cell></item>\n" for check in markers)
    return REPORT.format(categories=categories, items=items)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a klayout on PATH that runs the given shell body, with REPORT set to the report argument."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", os.pathsep.join([str(folder), os.environ.get("PATH", "")]))
    gds = cases.build("good", tmp_path)

    def make(body):
        script = folder / "klayout"
        script.write_text("#!/bin/sh\n"
                          "for argument in \"$@\"; do case $argument in report=*) REPORT=${argument#report=};; esac; done\n"
                          + body + "\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return gds, tmp_path / "out" / "guard_ring.lyrdb"
    return make


def test_no_klayout_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EbesError, match="not on PATH"):
        guard_ring.run(cases.build("good", tmp_path), report=tmp_path / "r.lyrdb")


def test_stand_in_report_is_read(stand_in):
    gds, report = stand_in(f"cat > \"$REPORT\" <<'END'\n{_report(markers=['joined', 'joined'])}END")
    assert guard_ring.run(gds, report=report) == {"closed": 0, "contacted": 0, "joined": 2, "encloses": 0}


def test_pitch_comes_from_the_kit(stand_in, tmp_path):
    arguments = tmp_path / "arguments"
    gds, report = stand_in(f"echo \"$@\" > {arguments}\ncat > \"$REPORT\" <<'END'\n{_report()}END")
    guard_ring.run(gds, report=report)
    assert f"pitch={kit.guard_ring_contact_pitch_max_um!r}" in arguments.read_text().split()


def test_crash_is_an_error(stand_in):
    gds, report = stand_in(f"cat > \"$REPORT\" <<'END'\n{_report()}END\nkill -SEGV $$")
    with pytest.raises(EbesError, match="failed"):
        guard_ring.run(gds, report=report)


def test_error_line_with_exit_zero_is_an_error(stand_in):
    gds, report = stand_in(f"cat > \"$REPORT\" <<'END'\n{_report()}END\necho 'ERROR: in script'")
    with pytest.raises(EbesError, match="ERROR: in script"):
        guard_ring.run(gds, report=report)


def test_time_out_is_an_error(stand_in):
    gds, report = stand_in("exec sleep 30")
    with pytest.raises(EbesError, match="within 1 s"):
        guard_ring.run(gds, report=report, timeout=1)


def test_missing_report_is_an_error(stand_in):
    gds, report = stand_in("exit 0")
    with pytest.raises(EbesError, match="not written"):
        guard_ring.run(gds, report=report)


def test_stale_report_is_not_read(stand_in):
    gds, report = stand_in("exit 0")
    report.parent.mkdir(parents=True)
    report.write_text(_report())
    with pytest.raises(EbesError, match="not written"):
        guard_ring.run(gds, report=report)


def test_garbled_report_is_an_error(stand_in):
    gds, report = stand_in("printf '<report-database><categories>' > \"$REPORT\"")
    with pytest.raises(EbesError, match="unreadable"):
        guard_ring.run(gds, report=report)


@pytest.mark.parametrize("missing", guard_ring.CHECKS)
def test_report_without_a_check_is_an_error(stand_in, missing):
    checks = [check for check in guard_ring.CHECKS if check != missing]
    gds, report = stand_in(f"cat > \"$REPORT\" <<'END'\n{_report(checks)}END")
    with pytest.raises(EbesError, match=f"lacks the check {missing}"):
        guard_ring.run(gds, report=report)


def test_marker_of_unknown_check_is_an_error(stand_in):
    gds, report = stand_in(f"cat > \"$REPORT\" <<'END'\n{_report(markers=['width'])}END")
    with pytest.raises(EbesError, match="unknown check"):
        guard_ring.run(gds, report=report)


BAD_PITCHES = (None, "", "abc", "0", "-1.0")


@pytest.fixture(scope="module")
def pitch_runs(tmp_path_factory):
    """Run the rule itself with each bad pitch, at once."""
    folder = tmp_path_factory.mktemp("pitch")
    gds = cases.build("good", folder)

    def one(index):
        pitch = BAD_PITCHES[index]
        report = folder / f"{index}.lyrdb"
        command = ["klayout", "-b", "-r", str(guard_ring.RULE), "-rd", f"input={gds}", "-rd", f"report={report}"]
        if pitch is not None:
            command += ["-rd", f"pitch={pitch}"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=guard_ring.TIMEOUT_S)
        return result.returncode, report.exists()
    with ThreadPoolExecutor(max_workers=len(BAD_PITCHES)) as pool:
        return list(pool.map(one, range(len(BAD_PITCHES))))


@pytest.mark.parametrize("index", range(len(BAD_PITCHES)), ids=[repr(pitch) for pitch in BAD_PITCHES])
def test_rule_refuses_a_bad_pitch(pitch_runs, index):
    returncode, written = pitch_runs[index]
    assert returncode != 0
    assert not written

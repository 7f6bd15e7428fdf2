import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "mixer_sg13g2.hand.json"


def hand_design():
    return json.loads(HAND.read_text())


def edited(change):
    def write(path):
        design = hand_design()
        change(design)
        path.write_text(json.dumps(design))
    return write


def device(design, name):
    return next(d for d in design["devices"] if d["name"] == name)


def run(arguments, cwd, path=None):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "ebes", *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


def assert_refused(done, work, inputs):
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("ebes: ")
    assert "Traceback" not in done.stderr
    assert sorted(os.listdir(work)) == sorted(inputs)


CASES = {
    "missing_json": (None, "mixer", "sg13g2"),
    "garbled_json": (lambda path: path.write_text('{"block": "mixer", "kit": '), "mixer", "sg13g2"),
    "nokit_on_command_line": (edited(lambda d: None), "mixer", "nokit"),
    "nokit_in_json": (edited(lambda d: d.update(kit="nokit")), "mixer", "sg13g2"),
    "negative_width": (edited(lambda d: device(d, "M1").update(finger_w_um=-2.0)), "mixer", "sg13g2"),
    "zero_width": (edited(lambda d: device(d, "RS1A").update(w_um=0.0)), "mixer", "sg13g2"),
    "unknown_block": (edited(lambda d: None), "nosuchblock", "sg13g2"),
    "json_of_another_kit": (edited(lambda d: d.update(kit="sky130")), "mixer", "sg13g2"),
    "port_of_unknown_direction": (edited(lambda d: d["ports"].append("TEST")), "mixer", "sg13g2"),
    "port_reaching_no_device": (edited(lambda d: d["ports"].append("IBIAS")), "mixer", "sg13g2"),
    "net_clashing_with_a_segment": (
        edited(lambda d: (device(d, "RL1").update(segments=2), device(d, "M1")["pins"].update(s="RL1_N1"))),
        "mixer", "sg13g2"),
    "open_net": (edited(lambda d: device(d, "RS1A")["pins"].update(a="SPX")), "mixer", "sg13g2"),
}


def refused_with_json(command, case, tmp_path):
    write, block, kit = case
    sized = tmp_path / "sized.json"
    inputs = []
    if write is not None:
        write(sized)
        inputs.append(sized.name)
    done = run([command, block, "--kit", kit, "--sized", str(sized), "--out", str(tmp_path / command)], tmp_path)
    assert_refused(done, tmp_path, inputs)


@pytest.mark.parametrize("name", sorted(CASES))
def test_bad_input_fails_in_one_line_and_writes_nothing(name, tmp_path):
    refused_with_json("views", CASES[name], tmp_path)


def test_missing_xschem_fails_in_one_line_and_writes_nothing(tmp_path):
    shutil.copyfile(HAND, tmp_path / "sized.json")
    empty = tmp_path / "bin"
    empty.mkdir()
    done = run(["views", "mixer", "--kit", "sg13g2", "--sized", str(tmp_path / "sized.json"),
                "--out", str(tmp_path / "views")], tmp_path, path=str(empty))
    assert_refused(done, tmp_path, ["sized.json", "bin"])
    assert os.listdir(empty) == []


def test_unset_kit_root_fails_in_one_line_and_writes_nothing(tmp_path):
    shutil.copyfile(HAND, tmp_path / "sized.json")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    env["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "ebes", "views", "mixer", "--kit", "sg13g2",
                           "--sized", str(tmp_path / "sized.json"), "--out", str(tmp_path / "views")],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
    assert_refused(done, tmp_path, ["sized.json"])
    assert "PDK_ROOT" in done.stderr


def test_default_sized_path_is_missing_in_an_empty_folder(tmp_path):
    done = run(["views", "mixer", "--kit", "sg13g2"], tmp_path)
    assert_refused(done, tmp_path, [])
    assert "build/sized/mixer_sg13g2.json" in done.stderr


def test_usage_error_is_one_line(tmp_path):
    done = run(["views", "mixer"], tmp_path)
    assert_refused(done, tmp_path, [])


def test_good_input_passes_the_same_checks(tmp_path):
    shutil.copyfile(HAND, tmp_path / "sized.json")
    done = run(["views", "mixer", "--kit", "sg13g2", "--sized", str(tmp_path / "sized.json"),
                "--out", str(tmp_path / "views")], tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert sorted(os.listdir(tmp_path / "views")) == ["mixer_sg13g2.sch", "mixer_sg13g2.spice", "mixer_sg13g2.sym"]


BENCH_CASES = {
    "missing_json": (None, "mixer", "sg13g2"),
    "garbled_json": (lambda path: path.write_text('{"block": "mixer", "kit": '), "mixer", "sg13g2"),
    "nokit_on_command_line": (edited(lambda d: None), "mixer", "nokit"),
    "unknown_block": (edited(lambda d: None), "nosuchblock", "sg13g2"),
}


@pytest.mark.parametrize("name", sorted(BENCH_CASES))
def test_bad_input_to_benches_fails_in_one_line_and_writes_nothing(name, tmp_path):
    refused_with_json("benches", BENCH_CASES[name], tmp_path)


REDUCE_CASES = {
    "missing_netlist": (None, "sg13g2"),
    "garbled_netlist": (".subckt mixer_sg13g2 A VSS\nX1 A VSS\n.ends mixer_sg13g2\n", "sg13g2"),
    "nokit": (".subckt mixer_sg13g2 A VSS\nR1 A A__1 1\n.ends mixer_sg13g2\n", "nokit"),
}


@pytest.mark.parametrize("name", sorted(REDUCE_CASES))
def test_bad_input_to_reduce_fails_in_one_line_and_writes_nothing(name, tmp_path):
    text, kit = REDUCE_CASES[name]
    netlist = tmp_path / "magic.spice"
    inputs = []
    if text is not None:
        netlist.write_text(text)
        inputs.append(netlist.name)
    done = run(["reduce", str(netlist), "--kit", kit, "--cell", "mixer_sg13g2", "--out",
                str(tmp_path / "reduced" / "mixer_sg13g2.spice")], tmp_path)
    assert_refused(done, tmp_path, inputs)

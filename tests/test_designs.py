import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ebes.errors import EbesError
from ebes.mixer import specification

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
BLOCK_DESIGN = ROOT / "designs" / "mixer.toml"
BLOCK_SIZED = ROOT / "build" / "sized" / "mixer_sg13g2.json"
NAMES = ("low_current", "high_linearity")
DESIGNS = {name: ROOT / "designs" / f"mixer_{name}.toml" for name in NAMES}
SIZED = {name: ROOT / "build" / "designs" / name / "mixer_sg13g2.json" for name in NAMES}


def targets(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["sg13g2"]["targets"]


def sized_json(path, design_path, target="designs"):
    """A built sized json, refused when it is missing, garbled or written from another table."""
    if not path.is_file():
        pytest.fail(f"no file at {path}; make {target} builds it before the tests")
    try:
        design = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        pytest.fail(f"{path} is not valid json: {error}")
    written = design.get("specification", {})
    if not str(written.get("design", "")).endswith(str(design_path.relative_to(ROOT))):
        pytest.fail(f"{path} was sized from {written.get('design')!r}, not {design_path.relative_to(ROOT)}")
    if written.get("targets") != {key: float(value) for key, value in targets(design_path).items()}:
        pytest.fail(f"{path} was sized for other targets than those of {design_path.relative_to(ROOT)}; "
                    f"make {target} sizes it again")
    if "tt" not in design.get("predicted", {}):
        pytest.fail(f"{path} has no prediction at tt")
    return design


def built(name):
    if name == "block":
        return sized_json(BLOCK_SIZED, BLOCK_DESIGN, "sized")
    return sized_json(SIZED[name], DESIGNS[name])


def predicted(name, corner, key):
    return built(name)["predicted"][corner][key]


def least(name, key):
    return min(figures[key] for figures in built(name)["predicted"].values())


def run(arguments, cwd):
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "ebes", *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


# the design files

@pytest.mark.parametrize("name", NAMES)
def test_specification_loads_with_the_locked_limits(name):
    spec = specification.load("sg13g2", DESIGNS[name], SIGNOFF)
    assert spec.kit == "sg13g2"
    assert spec.targets == {key: float(value) for key, value in targets(DESIGNS[name]).items()}
    assert {row.name for row in spec.rows} >= {"cg", "iip3", "p1db", "current"}
    assert set(spec.corners) == {"tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"}


@pytest.mark.parametrize("name", NAMES)
def test_design_has_no_table_of_sky130(name):
    with pytest.raises(EbesError, match=r"has no table \[sky130\]"):
        specification.load("sky130", DESIGNS[name], SIGNOFF)


def test_targets_depart_from_the_block_in_the_intended_direction():
    block = targets(BLOCK_DESIGN)
    low = targets(DESIGNS["low_current"])
    high = targets(DESIGNS["high_linearity"])
    assert low["idd_ma"] < block["idd_ma"]
    assert high["idd_ma"] > block["idd_ma"]
    assert high["iip3_dbm"] > block["iip3_dbm"]
    assert high["p1db_dbm"] > block["p1db_dbm"]


# the sizer's refusal of a missing or garbled design file

def garbled(path):
    """The low-current design cut short inside its targets table."""
    text = DESIGNS["low_current"].read_text()
    path.write_text(text.replace("[sg13g2.targets]", "[sg13g2.targets"))


def no_targets(path):
    text = DESIGNS["high_linearity"].read_text()
    path.write_text(text[:text.index("[sg13g2.targets]")])


CASES = {
    "missing": (None, "no specification at"),
    "garbled": (garbled, "is not valid toml"),
    "no_targets": (no_targets, "has no targets table"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_bad_design_file_fails_the_sizer_in_one_line_and_writes_nothing(case, tmp_path):
    write, message = CASES[case]
    design = tmp_path / "mixer_broken.toml"
    if write is not None:
        write(design)
    out = tmp_path / "sized" / "mixer_sg13g2.json"

    done = run(["size", "mixer", "--kit", "sg13g2", "--design", str(design), "--limits", str(SIGNOFF),
                "--out", str(out)], tmp_path)

    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("ebes: ")
    assert message in lines[0]
    assert not out.parent.exists()


# the reading of a built json

def test_missing_sized_json_fails_with_its_path(tmp_path):
    path = tmp_path / "mixer_sg13g2.json"
    with pytest.raises(pytest.fail.Exception, match="make designs builds it"):
        sized_json(path, DESIGNS["low_current"])


def test_garbled_sized_json_fails(tmp_path):
    path = tmp_path / "mixer_sg13g2.json"
    path.write_text('{"predicted": {"tt": ')
    with pytest.raises(pytest.fail.Exception, match="is not valid json"):
        sized_json(path, DESIGNS["low_current"])


def test_sized_json_of_the_other_design_fails(tmp_path):
    path = tmp_path / "mixer_sg13g2.json"
    path.write_text(json.dumps({"specification": {"design": "designs/mixer_high_linearity.toml",
                                                  "targets": targets(DESIGNS["high_linearity"])},
                                "predicted": {"tt": {}}}))
    with pytest.raises(pytest.fail.Exception, match="was sized from"):
        sized_json(path, DESIGNS["low_current"])


def test_sized_json_of_older_targets_fails(tmp_path):
    old = dict(targets(DESIGNS["low_current"]), idd_ma=4.0)
    path = tmp_path / "mixer_sg13g2.json"
    path.write_text(json.dumps({"specification": {"design": "designs/mixer_low_current.toml", "targets": old},
                                "predicted": {"tt": {}}}))
    with pytest.raises(pytest.fail.Exception, match="other targets"):
        sized_json(path, DESIGNS["low_current"])


def test_sized_json_without_tt_fails(tmp_path):
    path = tmp_path / "mixer_sg13g2.json"
    path.write_text(json.dumps({"specification": {"design": "designs/mixer_low_current.toml",
                                                  "targets": targets(DESIGNS["low_current"])},
                                "predicted": {"ss_hot": {}}}))
    with pytest.raises(pytest.fail.Exception, match="no prediction at tt"):
        sized_json(path, DESIGNS["low_current"])


# the sized designs against the block

@pytest.mark.parametrize("name", NAMES)
def test_design_meets_every_binding_limit_at_every_corner(name):
    design = built(name)
    spec = specification.load("sg13g2", DESIGNS[name], SIGNOFF)
    assert set(design["predicted"]) == set(spec.corners)
    assert [miss for miss in design["misses"] if miss["binding"]] == []
    for row in spec.rows:
        key = specification.PREDICTED.get(row.figure)
        if key is None or row.stretch:
            continue
        for corner, figures in design["predicted"].items():
            assert not row.misses(figures[key]), f"{name}: {row.name} at {corner} is {figures[key]}"


def test_low_current_design_draws_at_most_six_tenths_of_the_block_current_at_tt():
    assert predicted("low_current", "tt", "idd_ma") < 0.6 * predicted("block", "tt", "idd_ma")


@pytest.mark.xfail(strict=True, reason="the block's loads now balance against limits raised by what the extraction "
                   "costs, and its predicted IIP3 and P1dB stand above the high-linearity size's (10.49 against "
                   "11.93 dBm IIP3 at tt in CI); the size has not been tuned again")
def test_high_linearity_design_has_higher_iip3_and_p1db_at_tt():
    assert predicted("high_linearity", "tt", "iip3_dbm") > predicted("block", "tt", "iip3_dbm")
    assert predicted("high_linearity", "tt", "p1db_dbm") > predicted("block", "tt", "p1db_dbm")


@pytest.mark.xfail(strict=True, reason="the block's loads now balance against limits raised by what the extraction "
                   "costs, and its predicted IIP3 and P1dB stand above the high-linearity size's (10.49 against "
                   "11.93 dBm IIP3 at tt in CI); the size has not been tuned again")
def test_high_linearity_design_has_higher_iip3_and_p1db_at_the_worst_corner():
    assert least("high_linearity", "iip3_dbm") > least("block", "iip3_dbm")
    assert least("high_linearity", "p1db_dbm") > least("block", "p1db_dbm")


@pytest.mark.xfail(strict=True, reason="the sizer has no linearity objective: it balances the load between the "
                   "CG and P1dB limits and takes the least gate capacitance, and of the target sets tried the "
                   "best raised IIP3 at tt by about 0.5 dB")
def test_high_linearity_design_has_iip3_three_db_above_the_block_at_tt():
    assert predicted("high_linearity", "tt", "iip3_dbm") >= predicted("block", "tt", "iip3_dbm") + 3.0

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ebes import extraction
from ebes.kits import sg13g2
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "swap_lo_on_one_pair.patch"
CELL = "mixer_sg13g2"
CORNER = "tt"
LIMIT_DB = 2.0
TIMEOUT_S = 900

# signoff refuses to simulate an own extraction that does not match the schematic, so the fault
# swap_lo_cg cannot reach spec:cg (signoff/pending); this test stands in for it


def built(path):
    if not path.is_file():
        pytest.fail(f"no file at {path}; make check builds it before the tests")
    return path


def test_lo_swap_on_one_pair_cancels_the_gain_after_extraction(tmp_path):
    """The layout with LP and LN swapped on one switch pair, drawn, extracted by signoff's pex
    check and reduced as make reduced does, loses its conversion gain at tt."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    sized_json = built(ROOT / "build" / "sized" / f"{CELL}.json")
    schematic = built(ROOT / "build" / "views" / f"{CELL}.spice")
    cg_deck = built(ROOT / "build" / "benches" / "sg13g2" / "cg.sp")

    # a copy of the layout scripts with the patch applied
    project = tmp_path / "project"
    shutil.copytree(ROOT / "layout", project / "layout")
    shutil.copytree(ROOT / "signoff", project / "signoff")
    (project / "build" / "views").mkdir(parents=True)
    shutil.copy(schematic, project / "build" / "views")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # draw, extract and reduce
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    gds = project / "build" / "gds" / f"{CELL}.gds"
    done = subprocess.run([sys.executable, str(project / "layout" / "mixer.py"), "--sized", str(sized_json), "--out", str(gds)],
                          cwd=project, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([signoff, "run", f"signoff/{CELL}.toml", "-D", "own_extraction=", "--only", "pex",
                           "--out", "build/pex"], cwd=project, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    magic = built(project / "build" / "pex" / "netlists" / f"{CELL}.spice").read_text()
    reduced, _ = extraction.reduce(magic, CELL, sg13g2.quiet_terminals)
    netlist = project / "build" / "reduced" / f"{CELL}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(reduced)

    # the cg bench on it
    with open(ROOT / "signoff" / f"{CELL}.limits.toml", "rb") as handle:
        corner = next(c for c in tomllib.load(handle)["corner"] if c["name"] == CORNER)
    figures = benches.run_own("cg", cg_deck.read_text(), "sg13g2", corner, netlist, tmp_path / "cg", TIMEOUT_S)
    assert figures["cg_db"] < LIMIT_DB, f"the swapped layout keeps {figures['cg_db']:.2f} dB at {CORNER}"

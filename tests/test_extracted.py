import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import operating_point  # noqa: E402

from ebes import sized  # noqa: E402
from ebes.errors import EbesError  # noqa: E402

CONFIG = ROOT / "signoff" / "mixer_sg13g2.toml"
SCHEMATIC = ROOT / "build" / "views" / "mixer_sg13g2.spice"
EXTRACTED = ROOT / "build" / "extracted" / "mixer_sg13g2.spice"
REDUCED = ROOT / "build" / "reduced" / "mixer_sg13g2.spice"
DESIGN = ROOT / "build" / "sized" / "mixer_sg13g2.json"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")

# the reduced block against Magic's: supply current and IF pins
REDUCED_CURRENT_TOLERANCE = 0.001
REDUCED_IF_TOLERANCE_V = 0.5e-3

# the goal of the mirrored half for the DC difference of the IF pins at tt (design review B1)
IF_OFFSET_V = 0.1e-3


def figures(ifp=0.8, ifn=0.8, idd=5.6):
    return {"ifp_v": ifp, "ifn_v": ifn, "idd_ma": idd}


def log(*lines):
    return "\n".join(["Circuit: operating point", *lines, ""])


# the comparison, just inside and just past the tolerance, each way

@pytest.mark.parametrize("scale, missed", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_compare_holds_each_figure_to_five_percent(scale, missed):
    misses = operating_point.compare(figures(), figures(idd=5.6 * scale))
    assert bool(misses) == missed
    if missed:
        assert misses[0][0] == "idd_ma"


def test_compare_reports_every_figure_that_moved():
    misses = operating_point.compare(figures(), figures(ifp=0.7, ifn=0.9))
    assert [miss[0] for miss in misses] == ["ifp_v", "ifn_v"]


def if_pins_together(point, limit=IF_OFFSET_V):
    return abs(point["ifp_v"] - point["ifn_v"]) < limit


@pytest.mark.parametrize("ifn, held", [(0.8 - 0.099e-3, True), (0.8 - 0.101e-3, False), (0.8 + 0.101e-3, False)])
def test_if_offset_limit_in_both_senses(ifn, held):
    assert if_pins_together(figures(ifp=0.8, ifn=ifn)) is held


def test_compare_refuses_a_zero_reference():
    with pytest.raises(EbesError):
        operating_point.compare(figures(idd=0.0), figures())


# the log of the deck

def test_parse_reads_the_three_figures():
    text = log("op ifp_v = 7.6e-01", "op ifn_v = 7.7e-01", "op idd_ma = 5.68")
    assert operating_point.parse(text) == {"ifp_v": 0.76, "ifn_v": 0.77, "idd_ma": 5.68}


@pytest.mark.parametrize("text", [
    log("op ifp_v = 7.6e-01", "op ifn_v = 7.7e-01"),
    log("op ifp_v = 7.6e-01", "op ifn_v = 7.7e-01", "op idd_ma = nan"),
    log("op ifp_v = 7.6e-01", "op ifn_v = seven", "op idd_ma = 5.68"),
    log("op ifp_v = 7.6e-01", "op ifp_v = 7.6e-01", "op ifn_v = 7.7e-01", "op idd_ma = 5.68"),
    log("Error: no convergence in the operating point", "op ifp_v = 7.6e-01", "op ifn_v = 7.7e-01",
        "op idd_ma = 5.68"),
    "",
], ids=["missing", "not_finite", "garbled", "twice", "failure", "empty"])
def test_parse_refuses_a_log_it_cannot_trust(text):
    with pytest.raises(EbesError):
        operating_point.parse(text)


def test_render_refuses_an_ibias_pin_without_a_current(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS\n.ends\n")
    design = {"cell": "mixer_sg13g2", "bias": {"rf_cm_v": 0.6, "lo_cm_v": 0.9}}
    with pytest.raises(EbesError):
        operating_point.render(netlist, operating_point.corner("tt"), design)


# the extracted block against its schematic at tt

def built(path):
    if not path.is_file():
        pytest.fail(f"no file at {path}; make check builds it before the tests")
    return path


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    built(ROOT / "build" / "gds" / "mixer_sg13g2.gds")
    built(SCHEMATIC)
    # the configuration names the reduced block as its own extraction, which is set aside here
    result = subprocess.run(["signoff", "extract", "-D", "own_extraction=", str(CONFIG.relative_to(ROOT)),
                             "mixer_sg13g2"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return built(EXTRACTED)


@pytest.fixture(scope="module")
def schematic_point(tmp_path_factory):
    return operating_point.run(SCHEMATIC, sized.load(built(DESIGN)), work=tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def magic_point(extracted, tmp_path_factory):
    """Magic's netlist at tt, whose operating point takes about 50 s and serves three tests."""
    return operating_point.run(extracted, sized.load(DESIGN), work=tmp_path_factory.mktemp("magic"))


def test_extracted_block_keeps_the_schematic_operating_point(magic_point, schematic_point):
    assert operating_point.compare(schematic_point, magic_point) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_reduced_block_keeps_magics_operating_point(extracted, magic_point, corner, tmp_path):
    """The reduced block holds the supply current of Magic's netlist within 0.1 % and each IF pin within 0.5 mV."""
    design = sized.load(DESIGN)
    magic = magic_point if corner == "tt" else operating_point.run(extracted, design, corner, work=tmp_path / "magic")
    reduced = operating_point.run(built(REDUCED), design, corner, work=tmp_path / "reduced")
    assert reduced["idd_ma"] == pytest.approx(magic["idd_ma"], rel=REDUCED_CURRENT_TOLERANCE)
    for pin in ("ifp_v", "ifn_v"):
        assert reduced[pin] == pytest.approx(magic[pin], abs=REDUCED_IF_TOLERANCE_V), pin


@pytest.mark.parametrize("netlist", ["magic", "reduced"])
def test_extracted_block_holds_its_if_pins_together_at_tt(magic_point, netlist, tmp_path):
    """IFP and IFN sit within 0.1 mV of each other at DC on both extracted netlists of the mirrored layout."""
    if netlist == "magic":
        point = magic_point
    else:
        point = operating_point.run(built(REDUCED), sized.load(DESIGN), work=tmp_path)
    assert if_pins_together(point), f"IFP less IFN is {1e3 * (point['ifp_v'] - point['ifn_v']):+.4f} mV"


def segments(text):
    """Every rppd segment of an extracted netlist: its line and the base names of its two ends."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if words and words[0].upper().startswith("X") and "rppd" in words:
            found.append((index, words[1].split("__")[0].lower(), words[2].split("__")[0].lower()))
    return found


def without(text, index):
    return "\n".join(line for i, line in enumerate(text.splitlines()) if i != index) + "\n"


def gate_resistor_cut(text):
    """The extracted netlist without the gate resistor from RFBIAS to GP, which leaves M1's gate open."""
    found = [index for index, a, b in segments(text) if {a, b} == {"rfbias", "gp"}]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} segments join RFBIAS to GP in the extracted netlist, expected one")
    return without(text, found[0])


def divider_cut(text):
    """The extracted netlist with the divider's segment at RFBIAS removed, found by following
    each chain of rppd segments from RFBIAS to the named net where it ends."""
    chain = segments(text)
    named = {"ibias", "rfbias", "xr", "gp", "gn", "lp", "ln", "sr", "vdd", "vss"}

    def end_of(start_index, node):
        seen = {start_index}
        while node not in named:
            following = [(i, a, b) for i, a, b in chain if i not in seen and node in (a, b)]
            if len(following) != 1:
                return None
            i, a, b = following[0]
            seen.add(i)
            node = b if a == node else a
        return node

    for index, a, b in chain:
        if "rfbias" in (a, b):
            other = b if a == "rfbias" else a
            if other not in named and end_of(index, other) == "xr":
                return without(text, index)
    raise AssertionError("no divider segment from RFBIAS towards XR in the extracted netlist")


def caught(point_of, schematic_point):
    """Whether the comparison refuses a broken netlist, by a figure past the tolerance or by a run that fails."""
    try:
        point = point_of()
    except EbesError:
        return True
    return bool(operating_point.compare(schematic_point, point))


def test_an_open_gate_resistor_moves_the_operating_point_past_the_tolerance(extracted, schematic_point, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(gate_resistor_cut(extracted.read_text()))
    assert caught(lambda: operating_point.run(broken, sized.load(DESIGN), work=tmp_path), schematic_point)


def test_an_open_divider_moves_the_operating_point_past_the_tolerance(extracted, schematic_point, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(divider_cut(extracted.read_text()))
    assert caught(lambda: operating_point.run(broken, sized.load(DESIGN), work=tmp_path), schematic_point)

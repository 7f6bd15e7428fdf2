import importlib.util
from pathlib import Path

import pytest

from ebes import ngspice
from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("step_cost", ROOT / "benches" / "step_cost.py")
step_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_cost)

# lines from an ngspice 45 log of the deck on the schematic at tt, 1.2 us
NORMAL = """\
Circuit: * step cost of mixer_sg13g2 at tt

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
ifp                                   0.737196
vdd#branch                         -0.00411595

 Reference value :  3.43785e-09 Reference value :  1.70827e-08 Reference value :  1.18887e-06
No. of Data Rows : 102728
step_cost points 102728 reached 1.2E-06
Total elapsed time (seconds) = 15.609 

Total DRAM available = 24103.812 MB.
Number of lines in the deck = 1103
Netlist loading time = 0.156689
Nominal temperature = 27
Operating temperature = 27
Total iterations = 328737
Transient iterations = 328723
Circuit Equations = 55
Transient timepoints = 102728
Accepted timepoints = 102728
Rejected timepoints = 0
Total analysis time (seconds) = 15.4296
Matrix load time = 13.8773
Transient analysis time = 15.4282
Transient load time = 13.8764
Transient iterations for the last time point = 0
AC analysis time = 0
Note: Simulation executed from .control section 
"""

STAND_IN = """\
.subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN VDD VSS
R1 VDD IFP 200
R2 VDD IFN 200
R3 RFP LOP 1k
R4 RFN LON 1k
R5 IFP VSS 1k
R6 IFN VSS 1k
.ends
"""


def swap(text, old, new):
    assert old in text
    return text.replace(old, new)


# parser

def test_normal_log_gives_its_figures():
    figures = step_cost.parse(NORMAL)
    assert figures["steps"] == 102728
    assert figures["rejected"] == 0
    assert figures["transient_s"] == 15.4282
    # 15.4282 s over 102728 steps is 150.19 us
    assert figures["us_per_step"] == pytest.approx(150.19, abs=0.01)


@pytest.mark.parametrize("line", [
    "step_cost points 102728 reached 1.2E-06",
    "Accepted timepoints = 102728",
    "Rejected timepoints = 0",
    "Transient analysis time = 15.4282",
])
def test_log_without_a_figure_fails(line):
    with pytest.raises(EbesError):
        step_cost.parse(swap(NORMAL, line + "\n", ""))


def test_empty_log_fails():
    with pytest.raises(EbesError):
        step_cost.parse("")


@pytest.mark.parametrize("old, new", [
    ("Accepted timepoints = 102728", "Accepted timepoints = 1O2728"),
    ("Accepted timepoints = 102728", "Accepted timepoints = 102728.5"),
    ("Transient analysis time = 15.4282", "Transient analysis time = nan"),
    ("Transient analysis time = 15.4282", "Transient analysis time = 15.42.82"),
    ("reached 1.2E-06", "reached 1.2E-0"),
    ("Rejected timepoints = 0", "Rejected timepoints = -1"),
])
def test_garbled_figure_fails(old, new):
    with pytest.raises(EbesError):
        step_cost.parse(swap(NORMAL, old, new))


def test_log_cut_off_before_the_usage_fails():
    with pytest.raises(EbesError):
        step_cost.parse(NORMAL[:NORMAL.index("Total elapsed")])


def test_figure_printed_twice_fails():
    with pytest.raises(EbesError):
        step_cost.parse(NORMAL + "Accepted timepoints = 102728\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 rfp rfn lop lon ifp ifn vdd 0 mixer_sg13g2",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node \"ifp\"",
    "run simulation(s) aborted",
])
def test_reported_failure_fails(line):
    with pytest.raises(EbesError):
        step_cost.parse(swap(NORMAL, "No. of Data Rows", line + "\nNo. of Data Rows"))


def test_stop_time_within_tolerance_passes():
    step_cost.parse(swap(NORMAL, "reached 1.2E-06", "reached 1.1999995E-06"))


@pytest.mark.parametrize("reached", ["1.1999985E-06", "1.2000015E-06"])
def test_stop_time_just_past_tolerance_fails(reached):
    with pytest.raises(EbesError):
        step_cost.parse(swap(NORMAL, "reached 1.2E-06", f"reached {reached}"))


@pytest.mark.parametrize("points", ["102727", "102729"])
def test_saved_points_unlike_accepted_fail(points):
    with pytest.raises(EbesError):
        step_cost.parse(swap(NORMAL, "step_cost points 102728", f"step_cost points {points}"))


def test_zero_transient_time_fails():
    with pytest.raises(EbesError):
        step_cost.parse(swap(NORMAL, "Transient analysis time = 15.4282", "Transient analysis time = 0"))


def test_short_transient_time_passes():
    figures = step_cost.parse(swap(NORMAL, "Transient analysis time = 15.4282", "Transient analysis time = 1e-06"))
    assert figures["us_per_step"] == pytest.approx(1e-6 / 102728 * 1e6)


# ports and corners

def test_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".SUBCKT Mixer_SG13G2 ifn ifp\n+ rfp rfn lop lon vss vdd ibias w=1u\nR1 ifp ifn 1k\n.ends\n")
    ports = step_cost.subckt_ports(netlist, "mixer_sg13g2")
    assert ports == ["IFN", "IFP", "RFP", "RFN", "LOP", "LON", "VSS", "VDD", "IBIAS"]


@pytest.mark.parametrize("text", [
    ".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN VDD\n.ends\n",
    ".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN VDD VSS SUB\n.ends\n",
    ".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFP VDD VSS\n.ends\n",
    ".subckt other RFP RFN LOP LON IFP IFN VDD VSS\n.ends\n",
    STAND_IN + STAND_IN,
])
def test_wrong_ports_fail(tmp_path, text):
    netlist = tmp_path / "block.spice"
    netlist.write_text(text)
    with pytest.raises(EbesError):
        step_cost.subckt_ports(netlist, "mixer_sg13g2")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EbesError):
        step_cost.subckt_ports(tmp_path / "none.spice", "mixer_sg13g2")


def test_render_wires_ports_by_name_and_feeds_ibias(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt mixer_sg13g2 VSS VDD IBIAS IFN IFP LON LOP RFN RFP\n.ends\n")
    design = {"cell": "mixer_sg13g2", "bias": {"rf_cm_v": 0.61, "lo_cm_v": 0.88}}
    deck = step_cost.render(netlist, step_cost.corner("tt"), design)
    assert "X1 0 vdd ibias ifn ifp lon lop rfn rfp mixer_sg13g2" in deck
    assert "IBIAS vdd ibias 5e-05" in deck


def test_render_without_ibias_port_has_no_source(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(STAND_IN)
    design = {"cell": "mixer_sg13g2", "bias": {"rf_cm_v": 0.61, "lo_cm_v": 0.88}}
    deck = step_cost.render(netlist, step_cost.corner("tt"), design)
    assert "X1 rfp rfn lop lon ifp ifn vdd 0 mixer_sg13g2" in deck
    assert "IBIAS" not in deck


def test_render_without_bias_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(STAND_IN)
    with pytest.raises(EbesError):
        step_cost.render(netlist, step_cost.corner("tt"), {"cell": "mixer_sg13g2"})


def test_corner_model_lines():
    assert step_cost.corner("tt")["model_lines"] == [
        ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
    ss_hot = step_cost.corner("ss_hot")
    assert ss_hot["model_lines"] == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_wcs"]
    assert (ss_hot["temp"], ss_hot["vdd"]) == (125, 1.08)


def test_unknown_corner_fails():
    with pytest.raises(EbesError):
        step_cost.corner("nocorner")


def test_limits_of_another_kit_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(EbesError):
        step_cost.corner("tt", limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n[[corner]\n')
    with pytest.raises(EbesError):
        step_cost.corner("tt", limits)


# runs of ngspice

def test_short_run_matches_a_hand_count(tmp_path, capsys):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    # a resistive block leaves ngspice's step control alone: t = 0, twelve doubling steps
    # from 10 fs to 20.48 ps, six steps of the 11.68 ps maximum, and the last step to 0.1 ns
    code = step_cost.main([str(netlist), "--work", str(tmp_path / "work"), "--stop", "1e-10"])
    out = capsys.readouterr().out
    assert code == 0
    assert "steps        20\n" in out


def test_ngspice_failure_exits_non_zero(tmp_path, capsys):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(swap(STAND_IN, "R6 IFN VSS 1k", "XR6 IFN VSS VSS nomodel w=1u l=1u"))
    code = step_cost.main([str(netlist), "--work", str(tmp_path / "work"), "--stop", "1e-10"])
    assert code != 0
    assert "step_cost:" in capsys.readouterr().err


def test_missing_netlist_exits_non_zero(tmp_path):
    assert step_cost.main([str(tmp_path / "none.spice"), "--work", str(tmp_path / "work")]) != 0


def test_missing_ngspice_exits_non_zero(tmp_path, monkeypatch):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert step_cost.main([str(netlist), "--work", str(tmp_path / "work"), "--stop", "1e-10"]) != 0


def test_missing_kit_exits_non_zero(tmp_path, monkeypatch):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert step_cost.main([str(netlist), "--work", str(tmp_path / "work"), "--stop", "1e-10"]) != 0


def test_time_out_exits_non_zero(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    assert step_cost.main([str(netlist), "--work", str(tmp_path / "work"), "--timeout", "0.05"]) != 0


def test_design_of_another_kit_fails(tmp_path):
    design = tmp_path / "design.json"
    design.write_text(swap((ROOT / "tests" / "cases" / "mixer_sg13g2.hand.json").read_text(), '"kit": "sg13g2"', '"kit": "sky130"'))
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    with pytest.raises(EbesError):
        step_cost.run(netlist, design_path=design, work=tmp_path / "work", stop=1e-10)


def test_each_run_gets_a_fresh_folder(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    first = step_cost.run(netlist, work=tmp_path / "work", stop=1e-10)
    second = step_cost.run(netlist, work=tmp_path / "work", stop=1e-10)
    assert first["folder"] != second["folder"]
    assert first["steps"] == second["steps"]


def coupled_design(inputs=("RFP", "RFN", "LOP", "LON")):
    devices = [{"name": f"CC{index}", "kind": "cap_cmim", "pins": {"top": f"G{index}", "bottom": pin}}
               for index, pin in enumerate(inputs, start=1)]
    return {"cell": "mixer_sg13g2", "bias": {"ibias_ua": 50.0}, "devices": devices}


def test_render_drives_coupled_inputs_about_ground(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS\n.ends\n")
    deck = step_cost.render(netlist, step_cost.corner("tt"), coupled_design())
    assert "VRFP rfp 0 SIN(0.0 " in deck
    assert "VLON lon 0 SIN(0.0 -" in deck


def test_render_refuses_an_input_that_no_capacitor_couples(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS\n.ends\n")
    with pytest.raises(EbesError):
        step_cost.render(netlist, step_cost.corner("tt"), coupled_design(("RFP", "RFN", "LOP")))


def test_continuation_lines_join_with_their_line_numbers():
    text = "* title\n.subckt cell a\n+ b c\nR1 a b 1k\n"
    assert list(ngspice.logical_lines(text)) == [(1, "* title"), (2, ".subckt cell a  b c"), (4, "R1 a b 1k")]


def test_a_netlist_that_opens_with_a_continuation_line_is_refused(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("+ rfp rfn\n.subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN VDD VSS\n.ends\n")
    with pytest.raises(EbesError):
        step_cost.subckt_ports(netlist, "mixer_sg13g2")

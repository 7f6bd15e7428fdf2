import importlib.util
from pathlib import Path

import pytest

from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pex_compare"

spec = importlib.util.spec_from_file_location("pex_compare", ROOT / "benches" / "pex_compare.py")
pex_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex_compare)

MAGIC_FORM = CASES / "magic_form.spice"
KPEX_FORM = CASES / "kpex_form.spice"

# kpex 0.6.12 on the block of commit f30d235, --mode CC --blackbox true (doc/mixer_layout.rst)
KPEX_RUN = ROOT / "tests" / "fixtures" / "kpex_cc_mixer_sg13g2.spice"

# counted by hand from the case files
COUNTS = {"devices": 7, "resistors": 5, "capacitors": 9, "ties": 1, "nodes": 17}
MODELS = {"sg13_lv_nmos": 3, "rppd": 3, "cap_cmim": 1}
PORT_FF = {"RFP": 1.25, "RFN": 4.0, "LOP": 0.75, "LON": 0.75, "IFP": 5.0, "IFN": 2.0, "IBIAS": 1.0, "VDD": 1.5,
           "VSS": 9.0}


def written(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path, old, new, source=MAGIC_FORM):
    text = source.read_text()
    assert old in text
    return written(tmp_path, text.replace(old, new, 1))


def femtofarads(netlist):
    return {port: farads * 1e15 for port, farads in pex_compare.port_capacitance(netlist).items()}


# counts and capacitance

@pytest.mark.parametrize("path", [MAGIC_FORM, KPEX_FORM], ids=["magic_form", "kpex_form"])
def test_counts_are_those_counted_by_hand(path):
    found = pex_compare.counts(pex_compare.read(path))
    assert {name: found[name] for name in COUNTS} == COUNTS
    assert dict(found["by_model"]) == MODELS


@pytest.mark.parametrize("path", [MAGIC_FORM, KPEX_FORM], ids=["magic_form", "kpex_form"])
def test_port_capacitance_is_that_summed_by_hand(path):
    found = femtofarads(pex_compare.read(path))
    assert found == pytest.approx(PORT_FF, abs=1e-9)


def test_netlist_that_kpex_wrote_is_read_whole():
    netlist = pex_compare.read(KPEX_RUN)
    found = pex_compare.counts(netlist)
    assert (found["devices"], found["resistors"], found["capacitors"], found["nodes"]) == (217, 0, 399, 58)
    assert dict(found["by_model"]) == {"sg13_lv_nmos": 148, "rppd": 55, "cap_cmim": 14}
    assert netlist.ports == ["IFN", "IFP", "VDD", "IBIAS", "LOP", "RFP", "RFN", "LON", "VSS"]
    assert femtofarads(netlist)["IFP"] == pytest.approx(57.8, abs=0.05)


def test_ports_are_matched_by_name_in_any_case_and_order():
    netlist = pex_compare.read(KPEX_FORM)
    assert netlist.ports[0] == "vss"
    assert pex_compare.port_node(netlist, "IFP") == "ifp"


def test_capacitor_with_both_ends_on_a_net_counts_for_none(tmp_path):
    path = edited(tmp_path, "C2 IFP IFP__a 1e-15", "C2 IFP IFP__a 1e-12")
    assert femtofarads(pex_compare.read(path)) == pytest.approx(PORT_FF, abs=1e-9)


def test_tie_to_ground_joins_no_net(tmp_path):
    # a resistor from IBIAS to the global ground is a tie, and C5 stays off IBIAS's net
    path = edited(tmp_path, "Rfloat0 GN 0 1e15", "Rfloat0 GN 0 1e15\nRfloat1 IBIAS 0 1e15")
    netlist = pex_compare.read(path)
    assert len(netlist.ties) == 2
    assert femtofarads(netlist)["IBIAS"] == pytest.approx(1.0)


def test_wiring_resistor_carries_capacitance_onto_the_port_net(tmp_path):
    # GN joined to IBIAS by wiring brings C5 onto IBIAS
    path = edited(tmp_path, "R5 VSS__a VSS__b 0.5", "R5 VSS__a VSS__b 0.5\nR6 GN IBIAS 3")
    assert femtofarads(pex_compare.read(path))["IBIAS"] == pytest.approx(1.0 + 1.25)


@pytest.mark.parametrize("first, second", [("2e-15", "3e-15"), ("3e-15", "2e-15")])
def test_unequal_capacitors_on_two_nets_go_each_to_its_own(tmp_path, first, second):
    path = edited(tmp_path, "C7 LOP LON 7.5e-16", f"C7 LOP 0 {first}\nC10 LON 0 {second}")
    found = femtofarads(pex_compare.read(path))
    assert (found["LOP"], found["LON"]) == pytest.approx((float(first) * 1e15, float(second) * 1e15))


def test_wiring_that_joins_two_ports_fails(tmp_path):
    path = edited(tmp_path, "R3 VDD VDD__a 1.5", "R3 VDD VDD__a 1.5\nR6 VDD__a IFP__a 200")
    with pytest.raises(EbesError, match="joins port"):
        pex_compare.port_capacitance(pex_compare.read(path))


def test_devices_in_the_form_of_a_cdl_netlist_are_counted(tmp_path):
    path = written(tmp_path, "\n".join([
        ".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS",
        "M1 XP GP SP VSS sg13_lv_nmos w=240u l=0.13u ng=24 m=1",
        "RRS1A SP VSS VSS rppd w=10u l=0.99u m=1 b=0",
        "CCC1_1 GP RFP cap_cmim w=65.34u l=65.34u m=1",
        "R1 IFP XP 3",
        "C1 IFP IFN 2f",
        "C2 LOP LON 1f",
        "C3 VDD VSS 1f",
        "C4 IBIAS VSS 1f",
        "C5 RFN VSS 1f",
        ".ends", ""]))
    netlist = pex_compare.read(path)
    assert [(name, terminals, model) for name, terminals, model in netlist.devices] == [
        ("M1", ["XP", "GP", "SP", "VSS"], "sg13_lv_nmos"), ("RRS1A", ["SP", "VSS", "VSS"], "rppd"),
        ("CCC1_1", ["GP", "RFP"], "cap_cmim")]
    assert (len(netlist.resistors), len(netlist.capacitors)) == (1, 5)
    assert femtofarads(netlist)["IFP"] == pytest.approx(2.0)


@pytest.mark.parametrize("line", ["M1 XP GP SP sg13_lv_nmos w=240u l=0.13u", "M1 XP GP SP VSS nmos w=240u",
                                  "RRS1A SP VSS VSS rppdx w=10u"])
def test_cdl_device_of_no_kit_form_fails(tmp_path, line):
    path = written(tmp_path, f".subckt mixer_sg13g2 RFP VSS\n{line}\n.ends\n")
    with pytest.raises(EbesError):
        pex_compare.read(path)


# values at their limits

@pytest.mark.parametrize("word, value", [("2.5", 2.5), ("1e15", 1e15), ("4.7k", 4.7e3), ("1meg", 1e6),
                                         ("1m", 1e-3), ("1.5f", 1.5e-15), ("3P", 3e-12), (".5", 0.5)])
def test_spice_values_are_read(word, value):
    assert pex_compare.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["1O0", "1.2.3", "2x", "1fF", "nan", "inf", "1e999", "", "k"])
def test_garbled_values_are_refused(word):
    assert pex_compare.number(word) is None


def test_capacitor_of_zero_passes(tmp_path):
    path = edited(tmp_path, "C7 LOP LON 7.5e-16", "C7 LOP LON 0")
    assert femtofarads(pex_compare.read(path))["LOP"] == 0


@pytest.mark.parametrize("old, new", [
    ("R1 IFP IFP__a 2.5", "R1 IFP IFP__a 0"),
    ("R1 IFP IFP__a 2.5", "R1 IFP IFP__a -1e-3"),
    ("C7 LOP LON 7.5e-16", "C7 LOP LON -1e-21"),
])
def test_value_just_past_its_limit_fails(tmp_path, old, new):
    with pytest.raises(EbesError):
        pex_compare.read(edited(tmp_path, old, new))


# garbled, missing and absent

@pytest.mark.parametrize("old, new", [
    ("R1 IFP IFP__a 2.5", "R1 IFP IFP__a 2O5"),
    ("R1 IFP IFP__a 2.5", "R1 IFP IFP__a 2.5 tc1=0"),
    ("R1 IFP IFP__a 2.5", "R1 IFP 2.5"),
    ("C3 IFP VSS__b 3e-15", "C3 IFP VSS__b"),
    ("X1 IFP__a LOP SP VSS__a sg13_lv_nmos", "X1 IFP__a LOP SP VSS__a sg13_lv_nmoss"),
    ("X6 GN RFN cap_cmim w=10u l=10u", "X6 cap_cmim w=10u l=10u"),
    ("X7 IBIAS GN VSS rppd w=2u l=1u", "V7 IBIAS GN 1.2"),
    ("C9 SP VSS__a 2e-15", "C9 SP VSS__a 2e-15\n.param extra=1"),
    ("C9 SP VSS__a 2e-15", "C9 SP VSS__a 2e-15\nC9 SP VSS 1e-15"),
    ("C9 SP VSS__a 2e-15", "C9 SP VSS__a 2e-15\n.subckt inner a b\n.ends"),
    (".ends", ""),
    ("* the block", "+ the block"),
    ("* the block", "X0 a b sg13_lv_nmos\n* the block"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(EbesError):
        pex_compare.read(edited(tmp_path, old, new))


def test_other_cell_fails():
    with pytest.raises(EbesError, match="besides mixer_other"):
        pex_compare.read(MAGIC_FORM, cell="mixer_other")


def test_block_without_devices_fails(tmp_path):
    path = written(tmp_path, ".subckt mixer_sg13g2 RFP VSS\nC1 RFP VSS 1e-15\n.ends\n")
    with pytest.raises(EbesError, match="no device"):
        pex_compare.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EbesError, match="no netlist"):
        pex_compare.read(tmp_path / "absent.spice")


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(EbesError):
        pex_compare.read(path)


def test_port_absent_from_the_subcircuit_fails(tmp_path):
    path = edited(tmp_path, "IFN IBIAS VDD VSS", "IFN VDD VSS")
    with pytest.raises(EbesError, match="0 ports named IBIAS"):
        pex_compare.port_capacitance(pex_compare.read(path))


def test_port_on_no_element_fails_rather_than_reading_zero(tmp_path):
    path = edited(tmp_path, "C8 IBIAS VDD 1e-15", "C8 VDD__a VDD 1e-15")
    path = edited(tmp_path, "X7 IBIAS GN VSS", "X7 VDD GN VSS", source=path)
    with pytest.raises(EbesError, match="IBIAS touches no element"):
        pex_compare.port_capacitance(pex_compare.read(path))


# the cg deck and the command

def test_cg_deck_takes_the_netlists_port_order(tmp_path, monkeypatch):
    decks = []

    def stand_in(deck, folder, kit, timeout_s):
        decks.append(deck)
        raise EbesError("stopped before ngspice")

    monkeypatch.setattr(pex_compare.ngspice, "run", stand_in)
    netlist = pex_compare.read(KPEX_FORM)
    design = {"cell": "mixer_sg13g2", "ports": list(pex_compare.PORTS), "bias": {"ibias_ua": 50.0}}
    corner = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2}
    with pytest.raises(EbesError, match="stopped before ngspice"):
        pex_compare.conversion_gain(netlist, KPEX_FORM, "tt", corner, design, tmp_path)
    instance = next(line for line in decks[0].splitlines() if line.startswith("XDUT"))
    assert instance.split()[1:-1] == [pex_compare.benches.PORT_NODES[port.upper()] for port in netlist.ports]


def test_cg_run_gives_its_gain_steps_and_cost(tmp_path, monkeypatch):
    stop = pex_compare.benches.PLANS["cg"].stop_s
    log = "\n".join([f"step_cost points 5144 reached {stop:g}", "Accepted timepoints = 5144",
                     "Rejected timepoints = 0", "Transient analysis time = 25.72", ""])
    monkeypatch.setattr(pex_compare.ngspice, "run", lambda deck, folder, kit, timeout_s: log)
    monkeypatch.setattr(pex_compare.benches, "post", lambda name, folder: {"cg_db": 4.77})
    design = {"cell": "mixer_sg13g2", "ports": list(pex_compare.PORTS), "bias": {"ibias_ua": 50.0}}
    corner = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2}
    figures = pex_compare.conversion_gain(pex_compare.read(MAGIC_FORM), MAGIC_FORM, "tt", corner, design, tmp_path)
    assert figures["cg_db"] == 4.77
    assert figures["steps"] == 5144
    # 25.72 s over 5144 steps is 5.0 ms
    assert figures["us_per_step"] == pytest.approx(5000.0)


def test_cg_run_cut_short_fails(tmp_path, monkeypatch):
    log = "\n".join(["step_cost points 2000 reached 6e-08", "Accepted timepoints = 2000",
                     "Rejected timepoints = 0", "Transient analysis time = 10.0", ""])
    monkeypatch.setattr(pex_compare.ngspice, "run", lambda deck, folder, kit, timeout_s: log)
    design = {"cell": "mixer_sg13g2", "ports": list(pex_compare.PORTS), "bias": {"ibias_ua": 50.0}}
    corner = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2}
    with pytest.raises(EbesError, match="not at the stop time"):
        pex_compare.conversion_gain(pex_compare.read(MAGIC_FORM), MAGIC_FORM, "tt", corner, design, tmp_path)


def test_cg_deck_refuses_other_ports(tmp_path):
    netlist = pex_compare.read(MAGIC_FORM)
    netlist.ports = [port for port in netlist.ports if port != "IBIAS"] + ["SUB"]
    design = {"cell": "mixer_sg13g2", "ports": list(pex_compare.PORTS), "bias": {"ibias_ua": 50.0}}
    with pytest.raises(EbesError, match="not the design's"):
        pex_compare.conversion_gain(netlist, MAGIC_FORM, "tt", {}, design, tmp_path)


def test_corners_read_from_the_limits_file():
    found = pex_compare.corners()
    assert sorted(found) == ["ss_hot", "tt"]
    assert found["ss_hot"]["process"] == "ss"


def test_corner_absent_from_the_limits_file_fails():
    with pytest.raises(EbesError, match="0 corners named 'tt_nokit'"):
        pex_compare.corners(names=("tt_nokit",))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(EbesError, match="no limits file"):
        pex_compare.corners(tmp_path / "absent.toml")


def test_command_prints_both_netlists(capsys):
    assert pex_compare.main([f"magic={MAGIC_FORM}", f"kpex={KPEX_FORM}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["magic", "kpex"]
    assert lines[1].split() == ["devices", "7", "7"]
    assert next(line for line in lines if line.startswith("C IFP fF")).split()[-2:] == ["5.0", "5.0"]


def test_command_fails_when_a_cg_run_fails(tmp_path, monkeypatch, capsys):
    def timed_out(netlist, *args):
        if netlist.label == "kpex":
            raise EbesError("ngspice ran past 1200 s")
        return {"cg_db": 4.77, "steps": 5144, "transient_s": 25.72, "us_per_step": 5000.0}

    design = {"cell": "mixer_sg13g2", "ports": list(pex_compare.PORTS), "bias": {"ibias_ua": 50.0}}
    monkeypatch.setattr(pex_compare, "conversion_gain", timed_out)
    monkeypatch.setattr(pex_compare.sized, "load", lambda path: design)
    assert pex_compare.main([f"magic={MAGIC_FORM}", f"kpex={KPEX_FORM}", "--cg", "--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "kpex at tt: ngspice ran past 1200 s" in captured.err
    rows = [line.split() for line in captured.out.splitlines() if line.startswith("magic ")]
    assert rows == [["magic", corner, "4.770", "5144", "25.72", "5.000"] for corner in ("tt", "ss_hot")]


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    assert pex_compare.main([str(MAGIC_FORM), str(tmp_path / "absent.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_command_with_one_netlist_fails():
    with pytest.raises(SystemExit):
        pex_compare.main([str(MAGIC_FORM)])

import importlib.util
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from ebes import cli, kits, ngspice, sized, spectrum
from ebes.errors import EbesError
from ebes.mixer import benches, model

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "sized" / "mixer_sg13g2.json"
LIMITS = ROOT / "signoff"
CORNER = "tt"
TIMEOUT_S = 300

# signoff's spec/values.csv of mixer_sg13g2, taken unchanged from its run on the reduced
# extraction whose sha256 begins 87f4e4038cb9
VALUES = ROOT / "tests" / "fixtures" / "signoff_values_mixer_sg13g2" / "values.csv"

# the model's own numerical error at its step bound, against the figure it was written for
MODEL_TOLERANCE_DB = 0.05

spec = importlib.util.spec_from_file_location("model_check", ROOT / "benches" / "model_check.py")
model_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_check)


def design():
    return sized.load(SIZED)


def signed_off():
    vdd = model.corner_entry(LIMITS, "mixer_sg13g2", CORNER)["vdd"]
    return model.figures(design(), CORNER, vdd, *model.read_values(VALUES, CORNER))


def corner():
    return model.corner_entry(LIMITS, "mixer_sg13g2", CORNER)


def run(name, wrapper, folder):
    """One bench of the project on a model's wrapper at tt; the rawfile's vectors."""
    plan = benches.PLANS[name]
    deck = benches.own_deck(benches.render(plan, design()), "sg13g2", corner(), wrapper)
    ngspice.run(deck, folder, kits.load("sg13g2"), TIMEOUT_S)
    return ngspice.read_raw(Path(folder) / plan.raw)


def swapped_outputs(wrapper, out):
    """A copy of a wrapper whose instance has IFP and IFN exchanged."""
    text = Path(wrapper).read_text()
    instance = "N1 RFP RFN LOP LON IFP IFN IBIAS VDD VSS"
    assert text.count(instance) == 1
    out.write_text(text.replace(instance, "N1 RFP RFN LOP LON IFN IFP IBIAS VDD VSS"))
    return out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The model of the fixture's figures, one with twice the gain and one with its IF pins swapped, and their runs."""
    folder = tmp_path_factory.mktemp("model")
    found = signed_off()
    parameters = model.parameters(found)
    source, wrapper = model.write(found, folder / "plain" / "mixer_sg13g2.va", parameters)
    model.compile_model(source, source.with_suffix(".osdi"))

    doubled = replace(found, cg_db=found.cg_db + 20 * math.log10(2))
    doubled_source, doubled_wrapper = model.write(doubled, folder / "doubled" / "mixer_sg13g2.va")
    model.compile_model(doubled_source, doubled_source.with_suffix(".osdi"))
    swapped = swapped_outputs(wrapper, folder / "plain" / "swapped.spice")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {
            "cg": pool.submit(run, "cg", wrapper, folder / "cg"),
            "iip3": pool.submit(run, "iip3", wrapper, folder / "iip3"),
            "doubled": pool.submit(run, "cg", doubled_wrapper, folder / "doubled_cg"),
            "swapped": pool.submit(run, "cg", swapped, folder / "swapped_cg"),
        }
        runs = {name: future.result() for name, future in runs.items()}
    return {"found": found, "parameters": parameters, "wrapper": wrapper, "runs": runs, "folder": folder}


# the spectrum's phase

def test_phase_of_a_known_waveform():
    """A cosine at 40 degrees reads 40, a sine -90, each at its own bin."""
    time = np.linspace(0, 200e-9, 20001)
    values = 0.3 * np.cos(2 * np.pi * 20e6 * time + math.radians(40)) + 0.1 * np.sin(2 * np.pi * 30e6 * time)
    assert spectrum.phase(time, values, 20e6, 20e-9, 120e-9) == pytest.approx(40.0, abs=1e-3)
    assert spectrum.phase(time, values, 30e6, 20e-9, 120e-9) == pytest.approx(-90.0, abs=1e-3)
    assert spectrum.amplitude(time, values, 20e6, 20e-9, 120e-9) == pytest.approx(0.3, rel=1e-4)


def test_phase_of_an_empty_bin_is_refused():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(EbesError, match="no phase"):
        spectrum.phase(time, np.zeros_like(time), 20e6, 20e-9, 120e-9)
    with pytest.raises(EbesError, match="not a number"):
        spectrum.phase(time, np.full_like(time, np.nan), 20e6, 20e-9, 120e-9)


# the renderer's refusals

def write_design(path, change):
    data = json.loads(SIZED.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def remove(dotted):
    def change(data):
        *parents, last = dotted.split(".")
        for key in parents:
            data = data[key]
        del data[last]
    return change


def assign(dotted, value):
    def change(data):
        *parents, last = dotted.split(".")
        for key in parents:
            data = data[key]
        data[last] = value
    return change


def refused(capsys, arguments, out, words):
    """The command exits with one line that names words, and writes no model."""
    assert cli.main(["model", "mixer", *arguments, "--limits", str(LIMITS), "--out", str(out)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ebes: "), lines
    assert words in lines[0], lines[0]
    assert not out.exists() and not out.with_suffix(".osdi").exists()


NEEDED = ["predicted.tt.cg_db", "predicted.tt.iip3_dbm", "predicted.tt.p1db_dbm", "predicted.tt.idd_ma",
          "predicted.tt.if_cm_v", "predicted.tt.operating_point.rl_ohm",
          "predicted.tt.operating_point.switching_efficiency", "predicted.tt.operating_point.bias_lo_v",
          "predicted.tt.operating_point.rf_coupling_ratio", "predicted.tt.operating_point.lo_coupling_ratio",
          "predicted.tt.gate_capacitance_ff.input", "predicted.tt.gate_capacitance_ff.lo_port",
          "predicted.tt.time_constants_ns.rf_differential", "predicted.tt.time_constants_ns.lo_differential",
          "bias.ibias_ua"]


def test_missing_sized_json_is_refused(tmp_path, capsys):
    refused(capsys, ["--kit", "sg13g2", "--sized", str(tmp_path / "none.json")], tmp_path / "out" / "m.va",
            "no sized design")


def test_garbled_sized_json_is_refused(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text(SIZED.read_text()[:500])
    refused(capsys, ["--kit", "sg13g2", "--sized", str(path)], tmp_path / "out" / "m.va", "not valid json")


@pytest.mark.parametrize("dotted", NEEDED)
def test_sized_json_missing_a_field_is_refused(tmp_path, capsys, dotted):
    path = write_design(tmp_path / "sized.json", remove(dotted))
    refused(capsys, ["--kit", "sg13g2", "--sized", str(path)], tmp_path / "out" / "m.va", dotted.split(".")[-1])


@pytest.mark.parametrize("dotted, value, words", [
    ("predicted.tt.iip3_dbm", "high", "iip3_dbm is not a number"),
    ("predicted.tt.cg_db", None, "cg_db is not a number"),
    ("predicted.tt.operating_point.rl_ohm", 0.0, "rl_ohm must be positive"),
    ("predicted.tt.operating_point.switching_efficiency", 1.0, "outside 0 to 1"),
    ("predicted.tt.operating_point.switching_efficiency", 0.0, "outside 0 to 1"),
    ("predicted.tt.if_cm_v", 1.2, "IF common mode"),
    ("predicted.tt", [], "no cg_db"),
    ("predicted", {}, "no corner 'tt'"),
])
def test_sized_json_with_a_garbled_field_is_refused(tmp_path, capsys, dotted, value, words):
    path = write_design(tmp_path / "sized.json", assign(dotted, value))
    refused(capsys, ["--kit", "sg13g2", "--sized", str(path)], tmp_path / "out" / "m.va", words)


def test_made_up_kit_is_refused(tmp_path, capsys):
    refused(capsys, ["--kit", "nokit", "--sized", str(SIZED)], tmp_path / "out" / "m.va", "unknown kit 'nokit'")


def test_sized_json_of_a_made_up_kit_is_refused(tmp_path, capsys):
    path = write_design(tmp_path / "sized.json", assign("kit", "nokit"))
    refused(capsys, ["--kit", "sg13g2", "--sized", str(path)], tmp_path / "out" / "m.va", "nokit")


def test_unknown_corner_is_refused(tmp_path, capsys):
    refused(capsys, ["--kit", "sg13g2", "--sized", str(SIZED), "--corner", "nocorner"], tmp_path / "out" / "m.va",
            "nocorner")


def garbled_values(text):
    lines = text.splitlines()
    return {
        "empty": "",
        "other_columns": text.replace("row,where,value,unit,netlist", "row,corner,value,unit,netlist"),
        "value_not_a_number": text.replace("cg,tt,4.59991,dB", "cg,tt,4.59.991,dB"),
        "value_not_finite": text.replace("cg,tt,4.59991,dB", "cg,tt,nan,dB"),
        "row_missing": "\n".join(line for line in lines if not line.startswith("iip3,tt,")) + "\n",
        "row_twice": text + "cg,tt,4.59991,dB,layout\n",
        "wrong_unit": text.replace("current,tt,5.68301,mA", "current,tt,5.68301,A"),
        "short_line": text.replace("p1db,tt,-0.465689,dBm,layout", "p1db,tt,-0.465689,dBm"),
        "two_netlists": text.replace("iip3,tt,9.17363,dBm,layout", "iip3,tt,9.17363,dBm,schematic"),
    }


@pytest.mark.parametrize("case", list(garbled_values(VALUES.read_text())))
def test_garbled_values_are_refused(tmp_path, capsys, case):
    text = VALUES.read_text()
    garbled = garbled_values(text)[case]
    assert garbled != text
    path = tmp_path / "values.csv"
    path.write_text(garbled)
    refused(capsys, ["--kit", "sg13g2", "--sized", str(SIZED), "--figures", str(path)], tmp_path / "out" / "m.va",
            str(path))


def test_missing_values_are_refused(tmp_path, capsys):
    refused(capsys, ["--kit", "sg13g2", "--sized", str(SIZED), "--figures", str(tmp_path / "values.csv")],
            tmp_path / "out" / "m.va", "no signoff values")


def test_supply_remainder_just_past_its_floor_is_refused():
    """The loads' current may exceed the supply current less IBIAS by 2 % of it and no more."""
    found = signed_off()
    loads_ma = 2 * (found.vdd_v - found.if_cm_v) / found.rl_ohm * 1e3 + found.ibias_a * 1e3
    floor = model.REMAINDER_FLOOR
    model.parameters(replace(found, idd_ma=loads_ma / (1 - floor * 0.999)))
    with pytest.raises(EbesError, match="more than the supply current"):
        model.parameters(replace(found, idd_ma=loads_ma / (1 - floor * 1.001)))


def test_command_writes_the_model_and_its_wrapper(tmp_path, capsys):
    out = tmp_path / "model" / "mixer_sg13g2.va"
    assert cli.main(["model", "mixer", "--kit", "sg13g2", "--sized", str(SIZED), "--figures", str(VALUES),
                     "--limits", str(LIMITS), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:3] == [str(out), str(out.with_suffix(".spice")), str(out.with_suffix(".osdi"))]
    assert "module mixer_sg13g2(RFP, RFN, LOP, LON, IFP, IFN, IBIAS, VDD, VSS);" in out.read_text()
    assert ".subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS" in out.with_suffix(".spice").read_text()


@pytest.mark.parametrize("early, said", [(model.P1DB_NOTE_DB * 0.99, False), (model.P1DB_NOTE_DB * 1.01, True)])
def test_early_compression_is_said_past_its_margin(early, said):
    found = signed_off()
    parameters = replace(model.parameters(found), model_p1db_dbm=found.p1db_dbm - early)
    assert (model.early_compression(found, parameters) is not None) == said


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    found = signed_off()
    source, _ = model.write(found, tmp_path / "mixer_sg13g2.va")
    osdi = source.with_suffix(".osdi")
    osdi.write_text("an older library")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(EbesError, match="openvaf is not on PATH"):
        model.compile_model(source, osdi)
    assert not osdi.exists()


def test_garbled_verilog_a_fails_to_compile(tmp_path):
    source = tmp_path / "garbled.va"
    source.write_text('`include "disciplines.vams"\nmodule garbled(a, b);\n    electrical a\nendmodule\n')
    with pytest.raises(EbesError, match="openvaf failed"):
        model.compile_model(source, tmp_path / "garbled.osdi")


def test_missing_library_fails_the_run(built, tmp_path):
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(Path(built["wrapper"]).read_text().replace("mixer_sg13g2.osdi", "missing.osdi"))
    with pytest.raises(EbesError, match="ngspice (exited|reported a failure)"):
        run("idd", wrapper, tmp_path / "run")


def test_wrapper_refuses_a_path_with_a_space(tmp_path):
    with pytest.raises(EbesError, match="spaces"):
        model.wrapper(signed_off(), tmp_path / "with space" / "mixer_sg13g2.osdi")


# the check's comparison

TOLERANCES = {
    "cg_db": model_check.FIGURE_TOLERANCE_DB,
    "iip3_dbm": model_check.FIGURE_TOLERANCE_DB,
    "reduced cg_db": model_check.SAME_RUN_TOLERANCE_DB,
    "idd_ma": model_check.CURRENT_TOLERANCE_MA,
    "if_cm_v": model_check.COMMON_MODE_TOLERANCE_V,
    "p1db_dbm": model_check.P1DB_TOLERANCE_DB,
    "phase_if20_deg": model_check.PHASE_TOLERANCE_DEG,
}


@pytest.mark.parametrize("figure", list(TOLERANCES))
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_comparison_holds_to_each_tolerance(figure, side):
    """A figure just inside its tolerance holds and one just past it misses, on either side."""
    tolerance = TOLERANCES[figure]
    reference = 4.0
    circular = figure.startswith("phase")
    inside = model_check.Row(figure, reference + side * tolerance * 0.999, reference, tolerance, "", "", circular)
    past = model_check.Row(figure, reference + side * tolerance * 1.001, reference, tolerance, "", "", circular)
    assert model_check.misses([inside]) == []
    assert model_check.misses([inside, past]) == [past]


def test_phase_difference_wraps():
    assert model_check.misses([model_check.Row("phase", 179.0, -179.0, 60.0, "deg", "", circular=True)]) == []
    assert model_check.misses([model_check.Row("phase", -170.0, 10.0, 60.0, "deg", "", circular=True)]) != []


@pytest.mark.parametrize("found, reference, tolerance", [
    (float("nan"), 1.0, 0.5), (1.0, float("inf"), 0.5), (1.0, 1.0, 0.0), (None, 1.0, 0.5), (True, 1.0, 0.5)])
def test_comparison_refuses_what_is_not_a_number(found, reference, tolerance):
    with pytest.raises(EbesError):
        model_check.misses([model_check.Row("cg_db", found, reference, tolerance, "dB", "")])


def test_check_refuses_values_of_the_schematic(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace(",layout", ",schematic"))
    assert model_check.main(["--figures", str(path), "--out", str(tmp_path / "m.va"),
                             "--work", str(tmp_path / "work")]) == 1
    assert "schematic" in capsys.readouterr().err
    assert not (tmp_path / "m.va").exists()


def test_check_refuses_missing_values(tmp_path, capsys):
    assert model_check.main(["--figures", str(tmp_path / "values.csv"), "--out", str(tmp_path / "m.va"),
                             "--work", str(tmp_path / "work")]) == 1
    assert "no signoff values" in capsys.readouterr().err


def test_check_refuses_a_missing_reduced_netlist(tmp_path, capsys):
    assert model_check.main(["--figures", str(VALUES), "--reduced", str(tmp_path / "reduced.spice"),
                             "--out", str(tmp_path / "m.va"), "--work", str(tmp_path / "work")]) == 1
    assert "no reduced netlist" in capsys.readouterr().err
    assert not (tmp_path / "m.va").exists()


# runs of the model

def test_model_reads_the_figures_it_was_written_for(built):
    """The cg and iip3 benches read the model's CG and IIP3 within 0.05 dB of signoff's figures."""
    found = built["found"]
    cg = benches.conversion_gain(built["runs"]["cg"])["cg_db"]
    iip3 = benches.intercept(built["runs"]["iip3"])["iip3_dbm"]
    assert cg == pytest.approx(found.cg_db, abs=MODEL_TOLERANCE_DB)
    assert iip3 == pytest.approx(found.iip3_dbm, abs=MODEL_TOLERANCE_DB)


def test_if_amplitude_against_a_hand_calculation(built):
    """The IF tone at 20 MHz of a -30 dBm tone, against gm RL (b1 / 2) A with b1 integrated afresh."""
    parameters = built["parameters"]

    # each input reaches the model's gates through a first-order high pass
    def passed(hz, tau):
        return 2 * math.pi * hz * tau / math.hypot(1, 2 * math.pi * hz * tau)

    peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10)) * passed(2160e6, parameters.rf_coupling)
    lo_peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (5 / 10)) * passed(2140e6, parameters.lo_coupling)
    drive = lo_peak / parameters.switch_width
    b1 = integrate.quad(lambda theta: math.tanh(drive * math.cos(theta)) * math.cos(theta), 0, 2 * math.pi,
                        limit=200)[0] / math.pi

    # the other tone compresses this one too, 3/4 c3 A^2 on its own and 3/2 c3 A^2 from the other
    compression = 1 - 9 / 4 * parameters.third_order * peak ** 2
    expected = parameters.transconductance * parameters.load_resistance * b1 / 2 * peak * compression
    vectors = built["runs"]["cg"]
    plan = benches.PLANS["cg"]
    found = spectrum.amplitude(vectors["time"], benches.differential(vectors), 20e6, plan.settle_s, plan.stop_s)
    assert 20 * math.log10(found / expected) == pytest.approx(0, abs=MODEL_TOLERANCE_DB)
    assert 20 * math.log10(expected / spectrum.dbm_to_peak(-30)) == pytest.approx(built["found"].cg_db, abs=0.01)


def test_twice_the_gain_fails_the_gain_check(built, capsys):
    found = built["found"]
    doubled = benches.conversion_gain(built["runs"]["doubled"])["cg_db"]
    row = model_check.Row("cg_db", doubled, found.cg_db, model_check.FIGURE_TOLERANCE_DB, "dB", "signoff at tt")
    assert model_check.misses([row]) == [row]
    assert doubled - found.cg_db == pytest.approx(6.02, abs=0.1)
    model_check.report([row], [row])
    assert "model check: the model's cg_db is" in capsys.readouterr().out


def check_rows(built, reduced):
    """The check's rows with the plain model's runs, and reduced standing in for the transistor level's cg run."""
    found, runs = built["found"], built["runs"]
    values = {"cg": found.cg_db, "iip3": found.iip3_dbm}
    model_runs = {
        "cg": (benches.conversion_gain(runs["cg"]), runs["cg"]),
        "iip3": (benches.intercept(runs["iip3"]), runs["iip3"]),
        "idd": ({"idd_ma": found.idd_ma, "if_cm_v": found.if_cm_v}, None),
        "p1db": built["parameters"].model_p1db_dbm,
    }
    reduced_runs = (benches.conversion_gain(runs[reduced]), runs[reduced])
    return model_check.rows_of(found, built["parameters"].model_p1db_dbm, model_runs, reduced_runs, values)


def test_model_against_itself_holds_every_row(built):
    rows = check_rows(built, "cg")
    assert [row.figure for row in rows] == ["cg_db", "iip3_dbm", "phase_if30_deg", "phase_if20_deg", "idd_ma",
                                            "if_cm_v", "p1db_dbm", "reduced cg_db"]
    assert model_check.misses(rows) == []


def test_check_names_the_figure_that_misses(built, capsys):
    """With the doubled model standing in for the transistor level, the reduced CG and both phases hold, and the
    message names the CG of the reduced run."""
    rows = check_rows(built, "doubled")
    missed = model_check.misses(rows)
    assert [row.figure for row in missed] == ["reduced cg_db"]
    model_check.report(rows, missed)
    assert "model check: the reduced netlist's CG is" in capsys.readouterr().out


def test_swapped_outputs_fail_the_sign_check(built):
    """The swapped model keeps its |CG|, and its IF tones turn by 180 degrees against the model as written."""
    plain, swapped = built["runs"]["cg"], built["runs"]["swapped"]
    assert benches.conversion_gain(swapped)["cg_db"] == pytest.approx(benches.conversion_gain(plain)["cg_db"], abs=0.01)
    reference = model_check.tone_phases(plain)
    rows = [model_check.Row(f"phase_if{hz / 1e6:.0f}_deg", phase, reference[hz], model_check.PHASE_TOLERANCE_DEG,
                            "deg", "", circular=True) for hz, phase in model_check.tone_phases(swapped).items()]
    assert model_check.misses(rows) == rows
    for row in rows:
        assert abs(row.difference()) == pytest.approx(180, abs=1)


def test_ibias_pin_sits_at_the_predicted_bias(built, tmp_path):
    """IBIAS sinks 50 uA at the predicted voltage of the replica's gate, and more at a higher voltage."""
    found = built["found"]
    deck = "\n".join([
        "* ibias pin of the model",
        f'.include "{built["wrapper"]}"',
        "VDD vdd 0 1.2",
        f"IBIAS vdd ibias {found.ibias_a:g}",
        "VHIGH high 0 1.0",
        "XDUT 0 0 0 0 ifp ifn ibias vdd 0 mixer_sg13g2",
        "XHIGH 0 0 0 0 ifp2 ifn2 high vdd 0 mixer_sg13g2",
        ".control", "op", "print v(ibias) i(vhigh)", ".endc", ".end", ""])
    log = ngspice.run(deck, tmp_path, kits.load("sg13g2"), TIMEOUT_S)
    printed = dict(line.replace(" ", "").split("=") for line in log.splitlines()
                   if line.replace(" ", "").startswith(("v(ibias)=", "i(vhigh)=")))
    assert float(printed["v(ibias)"]) == pytest.approx(found.ibias_v, abs=1e-3)
    assert -float(printed["i(vhigh)"]) > 2 * found.ibias_a

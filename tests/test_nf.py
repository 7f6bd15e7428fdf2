import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ebes import kits, ngspice
from ebes.errors import EbesError
from ebes.mixer import benches, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nf"
FAULTS = ROOT / "tests" / "faults"
TIMEOUT_S = 1800

# Listed misses: planted faults that the static case does not catch, with the reason. Each is
# run, and fails the test only if it is caught.
LISTED_MISSES = {
    "double_input_pair_noise": "the input pair carries about a fifth of the static case's output noise, "
                               "so twice its density moves the total by about 0.9 dB, inside the 1 dB",
}
FAULT_PATCHES = ("double_resistor_noise", "double_input_pair_noise")


# noise samples

def test_white_samples_give_the_density_they_are_sized_for():
    # S = 2 sigma^2 T: 4e-22 A^2/Hz at 1 ns is 4.472e-7 A rms by hand
    assert noise.white_amplitude(4e-22, 1e-9) == pytest.approx(4.47214e-7, rel=1e-5)


@pytest.mark.parametrize("density, step", [(-1e-22, 1e-9), (1e-22, 0.0), (float("nan"), 1e-9)])
def test_white_amplitude_refuses_a_garbled_density_or_step(density, step):
    with pytest.raises(EbesError):
        noise.white_amplitude(density, step)


def test_unit_noise_is_white_of_unit_rms_and_flicker_of_density_one_over_f():
    step, count = 1e-9, 2 ** 18
    white, flicker = noise.unit_noise(count, step, np.random.default_rng(3))
    assert np.std(white) == pytest.approx(1.0, rel=0.02)
    frequency = np.fft.rfftfreq(count, step)
    density = 2 * np.abs(np.fft.rfft(flicker)) ** 2 * step / count
    for centre in (1e6, 5e6, 20e6):
        band = (frequency > centre * 0.7) & (frequency < centre * 1.4)
        assert np.mean(density[band] * frequency[band]) == pytest.approx(1.0, rel=0.1)
    assert abs(np.corrcoef(white, flicker)[0, 1]) < 0.02


def test_each_call_draws_new_samples_so_that_elements_stay_independent():
    generator = np.random.default_rng(5)
    first, _ = noise.unit_noise(4096, 1e-9, generator)
    second, _ = noise.unit_noise(4096, 1e-9, generator)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.06


# the white and flicker fit

def frequencies():
    return np.linspace(1e6, 26e6, noise.ELEMENT_POINTS)


def test_fit_recovers_white_and_flicker_parts():
    f = frequencies()
    white, flicker = noise.fit(f, 3e-22 + 2e-15 / f, 1e-21)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-15, rel=1e-6)


def test_fit_of_white_noise_alone_keeps_no_flicker():
    f = frequencies()
    density = 3e-22 * (1 + 0.01 * np.sin(np.arange(len(f))))
    white, flicker = noise.fit(f, density, density.max())
    assert white == pytest.approx(3e-22, rel=0.01)
    assert flicker >= 0


def test_fit_refuses_a_density_that_is_neither_white_nor_flicker():
    f = frequencies()
    bump = 3e-22 * (1 + 2 * np.exp(-((f - 13e6) / 2e6) ** 2))
    with pytest.raises(EbesError, match="miss the .noise density"):
        noise.fit(f, bump, bump.max())


def test_fit_refuses_too_few_points():
    with pytest.raises(EbesError):
        noise.fit([1e6, 2e6], [1e-22, 1e-22], 1e-22)


def test_pwl_table_runs_flat_beyond_both_ends():
    text = noise.table([0.0, 0.5], [1.0, 3.0])
    values = [float(v) for v in text.split(",")]
    assert values[:2] == [-10.0, 1.0] and values[-2:] == [10.5, 3.0]


# the estimator

def test_bins_of_each_record():
    assert noise.bins(1e-6)[0] == pytest.approx(1e6) and len(noise.bins(1e-6)) == 25
    assert len(noise.bins(3e-6)) == 75
    assert len(noise.bins(20e-6)) == 500
    assert max(noise.bins(1e-6)) < noise.BAND_HIGH_HZ


def record(amplitudes, tone=0.0, record_s=1e-6, step=1e-10):
    time = np.arange(0, benches.SETTLE_S + record_s + 5 * step, step)
    output = np.zeros_like(time)
    for hz, amplitude in amplitudes.items():
        output += amplitude * np.cos(2 * np.pi * hz * time + 0.3)
    output += tone * np.cos(2 * np.pi * noise.TONE_IF_HZ * time)
    return {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2}


def test_output_density_of_sines_on_the_bins_by_hand():
    # two bins of 1 uV and 2 uV peak over 25 bins of 1 us: (1 + 4) 1e-12 x 1e-6 / 2 / 25 = 1e-19 V^2/Hz
    vectors = record({3e6: 1e-6, 17e6: 2e-6})
    density, count, _ = noise.output_density(vectors["time"], benches.differential(vectors), 1e-6)
    assert count == 25
    assert density == pytest.approx(1e-19, rel=1e-4)


def test_output_density_refuses_a_short_record():
    vectors = record({3e6: 1e-6}, record_s=0.5e-6)
    with pytest.raises(EbesError, match="short of"):
        noise.output_density(vectors["time"], benches.differential(vectors), 1e-6)


def test_white_noise_reads_its_density_within_the_spread_of_500_bins():
    step, record_s = 1e-9, 20e-6
    time = np.arange(0, benches.SETTLE_S + record_s + 4 * step, step)
    sigma = noise.white_amplitude(1e-16, step)
    output = sigma * np.random.default_rng(9).standard_normal(len(time))
    density, count, _ = noise.output_density(time, output, record_s)
    assert count == 500
    assert 10 * math.log10(density / 1e-16) == pytest.approx(0.0, abs=0.4)


def test_noise_figure_by_hand():
    # a tone gain of 2 puts the source's density at the output at 2 x 4kT0 x 100 ohm x 4,
    # 1.2809e-17 V^2/Hz, and bins of 5, 10 and 15 nV hold their own density by a^2 T / 2
    gain = 2.0
    tone = gain * 2 * noise.spectrum.dbm_to_peak(noise.TONE_DBM) / 2
    bins = {hz: 5e-9 * (1 + (k % 3)) for k, hz in enumerate(noise.bins(1e-6))}
    vectors = record(bins, tone=tone)
    figures = noise.figure(vectors, 1e-6)
    total = sum(a ** 2 for a in bins.values()) * 1e-6 / 2 / 25
    source = 2 * 4 * noise.BOLTZMANN * 290 * 100 * gain ** 2
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(total / source), abs=1e-3)
    assert figures["nf_tone_gain_db"] == pytest.approx(20 * math.log10(gain), abs=2e-3)


def test_noise_figure_refuses_a_record_without_its_tone():
    vectors = record({3e6: 1e-6})
    with pytest.raises(EbesError, match="gain tone stands"):
        noise.figure(vectors, 1e-6)


def test_noise_figure_refuses_a_rawfile_without_the_if_pins():
    vectors = record({3e6: 1e-6})
    del vectors["v(ifn)"]
    with pytest.raises(EbesError, match="v\\(ifn\\)"):
        noise.figure(vectors, 1e-6)


# the static comparison

@pytest.mark.parametrize("ratio_db, passes", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_static_comparison_holds_1_db_either_way(ratio_db, passes):
    reference = 2e-17
    estimate = reference * 10 ** (ratio_db / 10)
    if passes:
        assert noise.compare(estimate, reference) == pytest.approx(ratio_db)
    else:
        with pytest.raises(EbesError, match="beyond 1 dB"):
            noise.compare(estimate, reference)


@pytest.mark.parametrize("estimate, reference", [(0.0, 1e-17), (1e-17, float("nan")), (None, 1e-17)])
def test_static_comparison_refuses_a_density_that_is_not_a_positive_number(estimate, reference):
    with pytest.raises(EbesError):
        noise.compare(estimate, reference)


def test_static_noise_file_with_the_wrong_rows_is_refused(tmp_path):
    path = tmp_path / "static_noise.txt"
    path.write_text("1e6 1e-9\n2e6 1e-9\n")
    with pytest.raises(EbesError, match="not 500 rows"):
        noise.read_static_noise(path)
    with pytest.raises(EbesError, match="cannot read"):
        noise.read_static_noise(tmp_path / "missing.txt")


def test_element_spectrum_file_garbled_or_negative_is_refused(tmp_path):
    path = tmp_path / "M1_00.txt"
    path.write_text("1e6 nan\n" * noise.ELEMENT_POINTS)
    with pytest.raises(EbesError, match="not a number"):
        noise.read_spectrum(path)
    path.write_text("1e6 oops\n")
    with pytest.raises(EbesError, match="cannot read"):
        noise.read_spectrum(path)


# the elements and their devices

def design():
    return json.loads((CASES / "sized.json").read_text())


def test_elements_take_their_lines_from_the_schematic():
    found = noise.elements(design(), (CASES / "schematic.spice").read_text())
    names = [element.name for element in found]
    assert names == ["M1", "M2", "M3", "M4", "M5", "M6", "RS1A", "RS2A", "RL1", "RL2", "RG1", "RG2"]
    assert found[0].tail.startswith("sg13_lv_nmos w=20u")
    assert found[0].terminals == ("XP", "SP")
    assert found[6].terminals == ("SP", "VSS")


def test_an_element_missing_from_the_schematic_is_refused():
    text = (CASES / "schematic.spice").read_text().replace("XRL2 VDD IFN", "* XRL2 VDD IFN")
    with pytest.raises(EbesError, match="no line for RL2"):
        noise.elements(design(), text)


def test_an_element_on_other_nets_than_the_sized_json_is_refused():
    text = (CASES / "schematic.spice").read_text().replace("XM3 IFN LP XP", "XM3 IFP LP XP")
    with pytest.raises(EbesError, match="joins"):
        noise.elements(design(), text)


def test_a_garbled_sized_json_is_refused():
    with pytest.raises(EbesError, match="garbled"):
        noise.elements({"devices": [{"pins": {}}]}, "")


def test_units_of_an_extraction_split_each_element_and_turn_reversed_fingers():
    found = noise.elements(design(), (CASES / "schematic.spice").read_text())
    units = noise.units(found, (CASES / "extracted.spice").read_text(), "mixer_sg13g2")
    m1 = units["M1"]
    assert len(m1) == 2 and sum(u.share for u in m1) == pytest.approx(1.0)
    # the second finger is drawn source first; its pieces come back drain, gate, source
    assert m1[1].pieces == ["xp__a_2", "gp", "sp__a_2"]
    assert [u.share for u in units["RS1A"]] == pytest.approx([0.5, 0.5])
    assert noise.piece_node("IFP") == "ifp" and noise.piece_node("IFP__label4") == "xdut.ifp__label4"
    assert noise.piece_node("VSS") == "0"


def test_an_element_with_no_device_in_the_simulated_netlist_is_refused():
    found = noise.elements(design(), (CASES / "schematic.spice").read_text())
    text = (CASES / "extracted.spice").read_text().replace(" lp xp__a_1 ", " lx xp__a_1 ")
    with pytest.raises(EbesError, match="no device of M3"):
        noise.units(found, text, "mixer_sg13g2")


def test_wiring_of_the_gate_and_bias_nets_carries_noise_and_no_other():
    found = noise.wiring((CASES / "extracted.spice").read_text(), "mixer_sg13g2")
    assert found == [(("gp", "gp__a_3"), 12.5), (("rfbias__a_1", "rfbias"), 4.2)]


def test_wiring_resistor_without_a_value_is_refused():
    text = (CASES / "extracted.spice").read_text().replace("Rw2 gp gp__a_3 12.5", "Rw2 gp gp__a_3 twelve")
    with pytest.raises(EbesError, match="Rw2"):
        noise.wiring(text, "mixer_sg13g2")


def test_samples_go_into_files_of_at_most_sixteen_nodes(tmp_path):
    found = noise.Sources()
    for index in range(noise.SAMPLE_COLUMNS + 3):
        found.add(f"n{index}", np.full(5, float(index)))
    files = noise.write_samples(tmp_path, found, 1e-9)
    assert [len(f["nodes"]) for f in files] == [noise.SAMPLE_COLUMNS, 3]
    rows = np.loadtxt(tmp_path / files[1]["file"])
    assert rows.shape == (5, 4) and rows[2, 0] == pytest.approx(2e-9) and rows[0, 3] == noise.SAMPLE_COLUMNS + 2


def test_a_filesource_that_cannot_read_its_lines_fails_the_run(tmp_path):
    # lines of 48 nodes, which ngspice's filesource could not read and played as zeros
    nodes = 48
    rows = np.column_stack([np.arange(20) * 1e-9, np.ones((20, nodes))])
    np.savetxt(tmp_path / "samples.txt", rows, fmt="%.6e")
    ports = " ".join(f"n{k} 0" for k in range(nodes))
    deck = "\n".join(["filesource that cannot read its lines", f"ANOISE %vd([{ports}]) samples",
                      f'.model samples filesource (file="samples.txt" amploffset=[{" ".join(["0"] * nodes)}] '
                      f'amplscale=[{" ".join(["1"] * nodes)}])',
                      *(f"R{k} n{k} 0 1k" for k in range(nodes)),
                      ".control", "tran 1n 10n", ".endc", ".end"])
    with pytest.raises(EbesError, match="error occured"):
        ngspice.run(deck, tmp_path, kits.load("sg13g2"), 60)


def test_held_gates_put_m3_and_m5_on():
    found = noise.elements(design(), (CASES / "schematic.spice").read_text())
    hold = noise.held_gates(found, {"LP": 0.87, "LN": 0.87})
    half = noise.spectrum.dbm_to_peak(benches.LO_DBM) / 2
    assert hold == {"LP": pytest.approx(0.87 + half), "LN": pytest.approx(0.87 - half)}


def test_operating_point_missing_a_net_is_refused():
    found = noise.elements(design(), (CASES / "schematic.spice").read_text())
    with pytest.raises(EbesError, match="no voltage for"):
        noise.read_op("v(xdut.xp) = 3.5e-01\n", found)


# the static case in ngspice: the transient against .noise, and the planted faults

def built(path):
    if not path.is_file():
        pytest.fail(f"no file at {path}; make check builds it before the tests")
    return path


def static_run(root, netlist, work):
    command = [sys.executable, str(Path(root) / "benches" / "nf_static.py"), "--kit", "sg13g2",
               "--sized", str(built(ROOT / "build" / "sized" / "mixer_sg13g2.json")),
               "--schematic", str(built(ROOT / "build" / "views" / "mixer_sg13g2.spice")),
               "--netlist", str(built(netlist)), "--work", str(work), "--root", str(ROOT)]
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)


def patched_copy(name, folder):
    for part in ("ebes", "benches"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{name}.patch")], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def static_runs(tmp_path_factory):
    work = tmp_path_factory.mktemp("nf_static")
    schematic = ROOT / "build" / "views" / "mixer_sg13g2.spice"
    reduced = ROOT / "build" / "reduced" / "mixer_sg13g2.spice"
    copies = {name: patched_copy(name, work / name) for name in FAULT_PATCHES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        started = {"schematic": pool.submit(static_run, ROOT, schematic, work / "schematic"),
                   "reduced": pool.submit(static_run, ROOT, reduced, work / "reduced")}
        for name, copy in copies.items():
            started[name] = pool.submit(static_run, copy, schematic, work / f"{name}_run")
        return {name: future.result() for name, future in started.items()}


@pytest.mark.parametrize("netlist", ["schematic", "reduced"])
def test_static_case_transient_meets_noise_within_1_db(static_runs, netlist):
    done = static_runs[netlist]
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "within 1 dB" in done.stdout


def fault_case(name):
    if name in LISTED_MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(reason=LISTED_MISSES[name], strict=True))
    return name


@pytest.mark.parametrize("name", [fault_case(name) for name in FAULT_PATCHES])
def test_a_source_at_twice_its_density_fails_the_static_case(static_runs, name):
    done = static_runs[name]
    print(done.stdout, done.stderr)
    assert done.returncode != 0 and "beyond 1 dB" in done.stderr, done.stdout + done.stderr

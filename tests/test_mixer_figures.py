import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from ebes import kits, ngspice
from ebes.errors import EbesError
from test_mixer_bias import (CORNERS, IF_LOAD_F, KITS, LO_HZ, LO_PEAK_DIFFERENTIAL_V, MAX_STEP_S, NETLISTS,
                             SETTLE_S, TIMEOUT_S, ibias_a, sized, subcircuit, top_net, vector)

RAW = "figures.raw"
REFERENCE_OHM = 50.0

# cg: two tones at -30 dBm each, IF 30 and 20 MHz, whole periods of both in 100 ns
CG_CORNER = "tt"
CG_RF_HZ = (2110e6, 2160e6)
CG_TONE_DBM = -30.0
CG_WINDOW_S = 100e-9
CG_TOLERANCE_DB = 1.5

# p1db: a reference step, then 1 dB steps from 6 dB below the prediction to 4 dB above it
COMPRESSION_RF_HZ = 2160e6
COMPRESSION_WINDOW_S = 50e-9
REFERENCE_DBM = -30.0
SWEEP_STEPS_DB = range(-6, 5)
P1DB_TOLERANCE_DB = 1.5

# iip3: two tones at -25 dBm each, IF 15 and 25 MHz, IM3 at 5 and 35 MHz
IIP3_RF_HZ = (2155e6, 2165e6)
IIP3_TONE_DBM = -25.0
IIP3_WINDOW_S = 200e-9
IIP3_TOLERANCE_DB = 2.0

# gate bias: a common-mode step on both RF pins with the LO held
BIAS_CORNER = "tt"
BIAS_STEP_V = 0.020
BIAS_STOP_S = 3e-6
FIT_START_S = 20e-9
FIT_POINTS = 600
FIT_MISFIT = 0.01
MODE_TOLERANCE = 0.30
COMPLIANCE_TOLERANCE_V = 0.010

# With the LO held nothing moves at the LO rate, and the slowest mode rings over about a
# microsecond, so this run takes a 1 ns step and not the LO-resolved one.
BIAS_MAX_STEP_S = 1e-9

# Listed misses, held as strict xfails, by (check, kit) or (check, kit, corner). None at present.
MISSES = {}


def case(check, kit_name, corner=None):
    key = (check, kit_name) if corner is None else (check, kit_name, corner)
    marks = ()
    if key in MISSES:
        # a run that fails raises EbesError, which must not count as the listed miss
        marks = pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[key])
    return pytest.param(kit_name, marks=marks, id=kit_name)


def peak_volts(power_dbm):
    """Peak differential voltage of a sine of power_dbm into 50 ohm, P = Vpk^2 / (2 R)."""
    return math.sqrt(2 * REFERENCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def intermediate_hz(rf_hz):
    return abs(rf_hz - LO_HZ)


def amplitude(time, values, hz, start, stop):
    """Peak amplitude at hz of values over [start, stop], by one DFT bin.

    The waveform is taken as linear between the simulator's time points, and the bin is
    integrated exactly over each segment, so the uneven steps need no resampling.
    """
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    omega = 2 * np.pi * hz
    turn = np.exp(-1j * omega * points)
    slope = np.diff(samples) / np.diff(points)

    # by parts on each segment; the end terms of neighbouring segments cancel
    ends = (samples[0] * turn[0] - samples[-1] * turn[-1]) / (1j * omega)
    ramps = np.sum(slope * np.diff(turn)) / omega ** 2
    return float(abs(ends + ramps) * 2 / (stop - start))


def lo_sources(running):
    if not running:
        return ["VLOP lop 0 0", "VLON lon 0 0"]
    half = LO_PEAK_DIFFERENTIAL_V / 2
    return [f"VLOP lop 0 dc 0 sin(0 {half:g} {LO_HZ:g})", f"VLON lon 0 dc 0 sin(0 {-half:g} {LO_HZ:g})"]


def tone_sources(tones):
    """RF tones as (frequency, peak differential volts), half of each peak on RFP and RFN in antiphase."""
    lines = []
    for pin, sign in (("rfp", 1), ("rfn", -1)):
        nodes = [pin, *(f"{pin}_{index}" for index in range(1, len(tones))), "0"]
        for index, (hz, peak) in enumerate(tones):
            lines.append(f"V{pin}_{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {sign * peak / 2:.9g} {hz:.9g})")
    return lines


def deck(kit_name, corner_name, sources, analysis, saves):
    kit = kits.load(kit_name)
    corner = CORNERS[kit_name][corner_name]
    ports, _ = subcircuit(kit_name)
    models = kit.model_lines(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
    return "\n".join([
        f"* figures of mixer_{kit_name} at {corner_name}",
        *models,
        f".temp {corner['temp']}",
        ".option num_threads=1",
        f'.include "{NETLISTS[kit_name]}"',
        "",
        f"VDD vdd 0 {corner['vdd']:g}",
        f"IBIAS vdd ibias {ibias_a(kit_name):g}",
        f"CIFP ifp 0 {IF_LOAD_F:g}",
        f"CIFN ifn 0 {IF_LOAD_F:g}",
        *sources,
        f"XDUT {' '.join(top_net(port) for port in ports)} mixer_{kit_name}",
        "",
        *[f".save {name}" for name in saves],
        "",
        ".control",
        "set filetype=binary",
        analysis,
        f"write {RAW}",
        ".endc",
        ".end",
        "",
    ])


def transient(kit_name, corner_name, sources, stop, max_step, saves, folder):
    analysis = f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}"
    ngspice.run(deck(kit_name, corner_name, sources, analysis, saves), folder, kits.load(kit_name), TIMEOUT_S)
    vectors = ngspice.read_raw(Path(folder) / RAW)
    time = vector(vectors, "time")
    if time[-1] < stop * (1 - 1e-9):
        raise EbesError(f"the transient stops at {time[-1]:.4g} s, before {stop:.4g} s")
    return vectors


def if_amplitudes(kit_name, corner_name, tones, window, if_hz, folder):
    """Amplitudes of V(IFP) - V(IFN) at each of if_hz over the window after the settling time."""
    stop = SETTLE_S + window
    sources = lo_sources(True) + tone_sources(tones)
    vectors = transient(kit_name, corner_name, sources, stop, MAX_STEP_S, ["v(ifp)", "v(ifn)"], folder)
    time = vector(vectors, "time")
    differential = vector(vectors, "v(ifp)") - vector(vectors, "v(ifn)")
    return {hz: amplitude(time, differential, hz, SETTLE_S, stop) for hz in if_hz}


def conversion_gains(kit_name, corner_name, folder):
    """Gain in dB of each cg tone from its peak at the RF pins to its peak at IF."""
    peak = peak_volts(CG_TONE_DBM)
    if_hz = [intermediate_hz(hz) for hz in CG_RF_HZ]
    found = if_amplitudes(kit_name, corner_name, [(hz, peak) for hz in CG_RF_HZ], CG_WINDOW_S, if_hz, folder)
    return {hz: 20 * math.log10(found[hz] / peak) for hz in if_hz}


def compression_gain(kit_name, corner_name, power_dbm, folder):
    peak = peak_volts(power_dbm)
    if_hz = intermediate_hz(COMPRESSION_RF_HZ)
    found = if_amplitudes(kit_name, corner_name, [(COMPRESSION_RF_HZ, peak)], COMPRESSION_WINDOW_S, [if_hz], folder)
    return 20 * math.log10(found[if_hz] / peak)


def two_tone(kit_name, corner_name, folder):
    """Amplitudes of the two fundamentals and of the two IM3 products at IF."""
    low, high = (intermediate_hz(hz) for hz in IIP3_RF_HZ)
    peak = peak_volts(IIP3_TONE_DBM)
    products = (2 * low - high, 2 * high - low)
    found = if_amplitudes(kit_name, corner_name, [(hz, peak) for hz in IIP3_RF_HZ], IIP3_WINDOW_S,
                          (low, high, *products), folder)
    return {"fundamentals": (found[low], found[high]), "products": tuple(found[hz] for hz in products)}


def slowest_mode(time, values, start, stop):
    """Time constant and Q of a damped sine on a constant, fitted to values between start and stop."""
    fit_time = np.linspace(start, stop, FIT_POINTS)
    samples = np.interp(fit_time, time, values)
    fit_time = fit_time - start

    def residual(logs):
        rate, omega = np.exp(logs)
        envelope = np.exp(-rate * fit_time)
        basis = np.column_stack([np.ones_like(fit_time), envelope * np.cos(omega * fit_time),
                                 envelope * np.sin(omega * fit_time)])
        weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return basis @ weights - samples

    # a coarse grid of decay times and periods picks the start, so the fit owes nothing to the prediction
    grid = [np.log([1 / decay, 2 * np.pi / period])
            for decay in np.geomspace(20e-9, 10e-6, 30) for period in np.geomspace(100e-9, 30e-6, 30)]
    start_logs = min(grid, key=lambda logs: float(np.sum(residual(logs) ** 2)))
    done = least_squares(residual, start_logs, xtol=1e-12, ftol=1e-14)

    rate, omega = np.exp(done.x)
    return {
        "time_constant_ns": 1e9 / rate,
        "q": math.hypot(rate, omega) / (2 * rate),
        "misfit": float(np.sqrt(np.mean(done.fun ** 2)) / np.ptp(samples)),
    }


def bias_step(kit_name, folder):
    """The gate bias after a common-mode step on the RF pins, and IBIAS's compliance at the .op point."""
    step = f"pwl(0 0 10p {BIAS_STEP_V:g})"
    sources = lo_sources(False) + [f"VRFP rfp 0 {step}", f"VRFN rfn 0 {step}"]
    saves = ["v(ibias)", "v(xdut.rfbias)"]
    vectors = transient(kit_name, BIAS_CORNER, sources, BIAS_STOP_S, BIAS_MAX_STEP_S, saves, folder)

    # the transient starts from the .op point, where the step has not yet begun
    vdd = CORNERS[kit_name][BIAS_CORNER]["vdd"]
    mode = slowest_mode(vector(vectors, "time"), vector(vectors, "v(xdut.rfbias)"), FIT_START_S, BIAS_STOP_S)
    return {**mode, "compliance_v": vdd - float(vector(vectors, "v(ibias)")[0])}


def least_compression():
    """The kit and corner whose predicted P1dB is least."""
    _, kit_name, corner = min((sized(kit_name)["predicted"][corner]["p1db_dbm"], kit_name, corner)
                              for kit_name in KITS for corner in CORNERS[kit_name])
    return kit_name, corner


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kit_name, corner = least_compression()
    predicted = sized(kit_name)["predicted"][corner]["p1db_dbm"]
    levels = [REFERENCE_DBM] + [predicted + step for step in SWEEP_STEPS_DB]

    # the longest runs start first; one single-threaded ngspice a core, each in its own folder
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        started = {"p1db_corner": (kit_name, corner)}
        started["iip3"] = pool.submit(two_tone, kit_name, corner, tmp_path_factory.mktemp("iip3"))
        for name in KITS:
            started["cg", name] = pool.submit(conversion_gains, name, CG_CORNER, tmp_path_factory.mktemp(f"cg_{name}"))
        for name in KITS:
            started["bias", name] = pool.submit(bias_step, name, tmp_path_factory.mktemp(f"bias_{name}"))
        started["p1db"] = [(level, pool.submit(compression_gain, kit_name, corner, level,
                                               tmp_path_factory.mktemp(f"p1db_{index}")))
                           for index, level in enumerate(levels)]
        yield started


def test_amplitude_of_a_known_waveform():
    """The DFT bin reads each tone of an unevenly sampled waveform and ignores the DC level."""
    rng = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.sort(rng.uniform(0, 120e-9, 6000)), [120e-9]))
    values = 0.8 + 0.05 * np.cos(2 * np.pi * 20e6 * time + 0.3) + 1e-4 * np.sin(2 * np.pi * 30e6 * time)
    assert amplitude(time, values, 20e6, 20e-9, 120e-9) == pytest.approx(0.05, rel=1e-4, abs=0)
    assert amplitude(time, values, 30e6, 20e-9, 120e-9) == pytest.approx(1e-4, rel=1e-3, abs=0)
    assert amplitude(time, values, 10e6, 20e-9, 120e-9) < 1e-7


@pytest.mark.parametrize("kit_name", [case("cg", name, CG_CORNER) for name in KITS])
def test_conversion_gain_matches_the_sizer(runs, kit_name):
    """The lesser gain of the two cg tones at tt holds the json's cg_db within 1.5 dB."""
    gains = runs["cg", kit_name].result()
    measured = min(gains.values())
    wanted = sized(kit_name)["predicted"][CG_CORNER]["cg_db"]
    assert measured == pytest.approx(wanted, rel=0, abs=CG_TOLERANCE_DB), \
        f"measured {measured:.2f} dB, predicted {wanted:.2f} dB"


def test_compression_point_matches_the_sizer(runs):
    """P1dB at the corner of least predicted P1dB holds the json within 1.5 dB.

    The steps are interpolated in dBm against their compression relative to the -30 dBm reference.
    """
    kit_name, corner = runs["p1db_corner"]
    wanted = sized(kit_name)["predicted"][corner]["p1db_dbm"]
    (_, reference), *sweep = [(level, future.result()) for level, future in runs["p1db"]]
    lost = [(level, reference - gain) for level, gain in sweep]
    place = f"{kit_name} at {corner}, predicted {wanted:.2f} dBm"

    if lost[0][1] >= 1.0:
        pytest.fail(f"{place}: the first step at {lost[0][0]:.2f} dBm is already {lost[0][1]:.2f} dB compressed")
    crossing = next((index for index, (_, loss) in enumerate(lost) if loss >= 1.0), None)
    if crossing is None:
        pytest.fail(f"{place}: the top step at {lost[-1][0]:.2f} dBm is only {lost[-1][1]:.2f} dB compressed")
    (below, below_loss), (above, above_loss) = lost[crossing - 1], lost[crossing]
    measured = below + (1.0 - below_loss) / (above_loss - below_loss) * (above - below)
    assert measured == pytest.approx(wanted, rel=0, abs=P1DB_TOLERANCE_DB), f"{place}, measured {measured:.2f} dBm"


def test_intercept_matches_the_sizer(runs):
    """IIP3 at the corner of least predicted P1dB holds the json within 2 dB.

    IIP3 = Pin + (Pfund - PIM3) / 2 with the lesser fundamental and the larger IM3 product,
    as the sizer reads its own two-tone.
    """
    kit_name, corner = runs["p1db_corner"]
    wanted = sized(kit_name)["predicted"][corner]["iip3_dbm"]
    found = runs["iip3"].result()
    measured = IIP3_TONE_DBM + 10 * math.log10(min(found["fundamentals"]) / max(found["products"]))
    assert measured == pytest.approx(wanted, rel=0, abs=IIP3_TOLERANCE_DB), \
        f"{kit_name} at {corner}: measured {measured:.2f} dBm, predicted {wanted:.2f} dBm"


@pytest.mark.parametrize("kit_name", [case("mode_time_constant", name, BIAS_CORNER) for name in KITS])
def test_slowest_bias_mode_time_constant_matches_the_sizer(runs, kit_name):
    """The envelope of the gate bias after a 20 mV common-mode step decays with the json's slowest mode, within 30 %."""
    mode = runs["bias", kit_name].result()
    wanted = sized(kit_name)["predicted"][BIAS_CORNER]["time_constants_ns"]["common_mode_slowest_ns"]
    assert mode["misfit"] < FIT_MISFIT, f"one damped sine leaves {mode['misfit']:.1%} of the swing unexplained"
    assert mode["time_constant_ns"] == pytest.approx(wanted, rel=MODE_TOLERANCE, abs=0), \
        f"measured {mode['time_constant_ns']:.1f} ns, predicted {wanted:.1f} ns"


@pytest.mark.parametrize("kit_name", [case("mode_q", name, BIAS_CORNER) for name in KITS])
def test_slowest_bias_mode_q_matches_the_sizer(runs, kit_name):
    """The Q of the same fit holds the json's within 30 %."""
    mode = runs["bias", kit_name].result()
    wanted = sized(kit_name)["predicted"][BIAS_CORNER]["time_constants_ns"]["common_mode_slowest_q"]
    assert mode["misfit"] < FIT_MISFIT, f"one damped sine leaves {mode['misfit']:.1%} of the swing unexplained"
    assert mode["q"] == pytest.approx(wanted, rel=MODE_TOLERANCE, abs=0), \
        f"measured Q {mode['q']:.3f}, predicted {wanted:.3f}"


@pytest.mark.parametrize("kit_name", [case("compliance", name, BIAS_CORNER) for name in KITS])
def test_ibias_compliance_matches_the_sizer(runs, kit_name):
    """VDD - V(IBIAS) at the .op point with the LO held holds the json within 10 mV."""
    measured = runs["bias", kit_name].result()["compliance_v"]
    wanted = sized(kit_name)["predicted"][BIAS_CORNER]["operating_point"]["ibias_compliance_v"]
    assert measured == pytest.approx(wanted, rel=0, abs=COMPLIANCE_TOLERANCE_V), \
        f"measured {measured * 1e3:.1f} mV, predicted {wanted * 1e3:.1f} mV"

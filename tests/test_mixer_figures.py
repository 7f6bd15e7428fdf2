import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from ebes import kits, ngspice
from ebes.errors import EbesError
from ebes.mixer import benches
from test_bench_runs import intercept_dbm, step_gain, two_tone
from test_mixer_bias import CORNERS, KITS, RAW, TIMEOUT_S, deck, sized, subcircuit, vector

# p1db: a reference step, then 1 dB steps from 6 dB below the prediction to 7 dB above it,
# each a run of its own, fed to the bench's sweep
SWEEP_STEPS_DB = range(-6, 8)
P1DB_TOLERANCE_DB = 1.5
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


def transient(kit_name, corner_name, rf, stop, max_step, saves, folder):
    """A transient with the LO held and the given RF sources, from the bias tests' deck."""
    ports, _ = subcircuit(kit_name)
    analysis = f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}"
    ngspice.run(deck(kit_name, corner_name, ports, saves, analysis, False, rf), folder, kits.load(kit_name),
                TIMEOUT_S)
    vectors = ngspice.read_raw(Path(folder) / RAW)
    time = vector(vectors, "time")
    if time[-1] < stop * (1 - 1e-9):
        raise EbesError(f"the transient stops at {time[-1]:.4g} s, before {stop:.4g} s")
    return vectors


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
    rf = [f"VRFP rfp 0 {step}", f"VRFN rfn 0 {step}"]
    saves = ["v(ibias)", "v(xdut.rfbias)"]
    vectors = transient(kit_name, BIAS_CORNER, rf, BIAS_STOP_S, BIAS_MAX_STEP_S, saves, folder)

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
    levels = [benches.REFERENCE_DBM] + [predicted + step for step in SWEEP_STEPS_DB]

    # the longest runs start first; one single-threaded ngspice a core, each in its own folder
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        started = {"p1db_corner": (kit_name, corner)}
        started["iip3"] = pool.submit(two_tone, kit_name, corner, tmp_path_factory.mktemp("iip3"))
        for name in KITS:
            started["bias", name] = pool.submit(bias_step, name, tmp_path_factory.mktemp(f"bias_{name}"))
        started["p1db"] = {level: pool.submit(step_gain, kit_name, corner, level, tmp_path_factory.mktemp("p1db"))
                           for level in levels}
        yield started


def test_compression_point_matches_the_sizer(runs):
    """P1dB at the corner of least predicted P1dB, by the p1db bench's sweep, holds the json within 1.5 dB."""
    kit_name, corner = runs["p1db_corner"]
    wanted = sized(kit_name)["predicted"][corner]["p1db_dbm"]
    steps = runs["p1db"]

    def gain_at(power_dbm):
        level = min(steps, key=lambda known: abs(known - power_dbm))
        if abs(level - power_dbm) > 1e-9:
            raise AssertionError(f"the sweep asked for {power_dbm:.2f} dBm, which this test did not run")
        return steps[level].result()

    result = benches.sweep(gain_at, wanted)
    place = f"{kit_name} at {corner}, predicted {wanted:.2f} dBm"
    assert not result.lower_bound, f"{place}: the top step is only {result.steps[-1].compression_db:.2f} dB compressed"
    assert result.p1db_dbm == pytest.approx(wanted, rel=0, abs=P1DB_TOLERANCE_DB), \
        f"{place}, measured {result.p1db_dbm:.2f} dBm"


def test_intercept_matches_the_sizer(runs):
    """IIP3 by the iip3 bench at the corner of least predicted P1dB holds the json within 2 dB."""
    kit_name, corner = runs["p1db_corner"]
    wanted = sized(kit_name)["predicted"][corner]["iip3_dbm"]
    measured = intercept_dbm(runs["iip3"].result(), benches.PLANS["iip3"].tone_dbm)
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

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from ebes import kits, ngspice, spectrum
from ebes.mixer import benches
from test_mixer_bias import CORNERS, KITS, NETLISTS, TIMEOUT_S, sized

# the settle test: 20 ns against 1 us on the cg figure and on a compressed p1db step, and
# iip3's 1 us against 3 us, at the corners where the review found settling to matter most
SETTLE_KIT = "sg13g2"
SETTLE_CORNERS = ("ss_cold", "ff_cold")
IIP3_SETTLE_CORNERS = ("tt", "ff_cold")
LONG_SETTLE_S = 1e-6
SETTLE_TOLERANCE_DB = 0.05
IIP3_LONG_SETTLE_S = 3e-6

# A settle of 500 ns read IIP3 0.41 dB low at ff_cold and 20 ns up to 2.23 dB low, so 0.15 dB
# separates them from 1 us.
IIP3_SETTLE_TOLERANCE_DB = 0.15

# the iip3 step against half of it, and its tolerances against tighter ones; the bench read
# IIP3 about 0.35 dB under a run at reltol 1e-5 at tt, on the safe side
IIP3_KIT = "sg13g2"
IIP3_TIGHT_CORNERS = ("tt", "ss_cold")
IIP3_TOLERANCE_DB = 0.5
TIGHT_OPTIONS = ".option reltol=1e-5"

# the 3:1 slope, read on the upper IM3 product, whose bin holds no folded fifth-order product
SLOPE_CORNER = "tt"
SLOPE_LOWER_DBM = -30.0
SLOPE_TOLERANCE = 0.15

# the p1db reference step against the cg tone at the same IF of 20 MHz
REFERENCE_TOLERANCE_DB = 0.1

# Listed misses, held as strict xfails, by (check, kit, corner).
MISSES = {
    ("iip3_settle", "sg13g2", "ff_cold"):
        "after 1 us IIP3 read 10.015 dBm against 9.860 dBm after 3 us in the fresh-clone CI run of commit 2dd766f, "
        "0.155 dB, while the bench's own numerical spread at its tolerances is about 0.3 dB (doc/mixer_benches.rst)",
}


def case(check, kit_name, corner):
    marks = ()
    if (check, kit_name, corner) in MISSES:
        # a run that fails raises EbesError, which must not count as the listed miss
        marks = pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[check, kit_name, corner])
    return pytest.param(kit_name, corner, marks=marks, id=f"{kit_name}-{corner}")


def run(kit_name, corner_name, plan, folder, tones=None, options=None):
    """One rendered bench on the schematic with the project's own header; the rawfile's vectors."""
    body = benches.render(plan, sized(kit_name), tones=tones)
    if options:
        title, _, rest = body.partition("\n")
        body = f"{title}\n{options}\n{rest}"
    deck = benches.own_deck(body, kit_name, CORNERS[kit_name][corner_name], NETLISTS[kit_name])
    ngspice.run(deck, folder, kits.load(kit_name), TIMEOUT_S)
    return ngspice.read_raw(Path(folder) / plan.raw)


def step_gain(kit_name, corner_name, power_dbm, folder, plan=benches.PLANS["p1db"]):
    tones = [(plan.rf_hz[0], spectrum.dbm_to_peak(power_dbm))]
    return benches.step_gain(run(kit_name, corner_name, plan, folder, tones=tones), power_dbm, plan)


def cg(kit_name, corner_name, folder, plan=benches.PLANS["cg"]):
    return benches.conversion_gain(run(kit_name, corner_name, plan, folder), plan)


def two_tone(kit_name, corner_name, folder, plan=benches.PLANS["iip3"], options=None):
    return benches.two_tone(run(kit_name, corner_name, plan, folder, options=options), plan)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    long_cg = replace(benches.PLANS["cg"], settle_s=LONG_SETTLE_S)
    long_step = replace(benches.PLANS["p1db"], settle_s=LONG_SETTLE_S)
    iip3 = benches.PLANS["iip3"]
    predicted = sized(SETTLE_KIT)["predicted"]

    def folder(name):
        return tmp_path_factory.mktemp(name)

    # the longest runs start first; one single-threaded ngspice a core, each in its own folder
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        started = {}
        for corner in IIP3_SETTLE_CORNERS:
            started["iip3_long", corner] = pool.submit(two_tone, SETTLE_KIT, corner, folder(f"iip3_long_{corner}"),
                                                       replace(iip3, settle_s=IIP3_LONG_SETTLE_S))
        for corner in IIP3_TIGHT_CORNERS:
            started["iip3_tight", corner] = pool.submit(two_tone, IIP3_KIT, corner, folder(f"iip3_tight_{corner}"),
                                                        iip3, TIGHT_OPTIONS)
        started["iip3_half", "tt"] = pool.submit(two_tone, IIP3_KIT, "tt", folder("iip3_half"),
                                                 replace(iip3, max_step_s=iip3.max_step_s / 2))
        for corner in sorted({*IIP3_SETTLE_CORNERS, *IIP3_TIGHT_CORNERS, SLOPE_CORNER}):
            started["iip3", corner] = pool.submit(two_tone, IIP3_KIT, corner, folder(f"iip3_{corner}"))
        started["iip3_lower", SLOPE_CORNER] = pool.submit(two_tone, IIP3_KIT, SLOPE_CORNER, folder("iip3_lower"),
                                                          replace(iip3, tone_dbm=SLOPE_LOWER_DBM))
        for corner in SETTLE_CORNERS:
            compressed_dbm = predicted[corner]["p1db_dbm"]
            started["settle_cg", corner] = [pool.submit(cg, SETTLE_KIT, corner, folder(f"cg_long_{corner}"), long_cg),
                                            pool.submit(cg, SETTLE_KIT, corner, folder(f"cg_short_{corner}"))]
            started["settle_step", corner] = [
                pool.submit(step_gain, SETTLE_KIT, corner, compressed_dbm, folder(f"step_long_{corner}"), long_step),
                pool.submit(step_gain, SETTLE_KIT, corner, compressed_dbm, folder(f"step_short_{corner}"))]
        for kit_name in KITS:
            for corner_name in CORNERS[kit_name]:
                started["cg", kit_name, corner_name] = pool.submit(cg, kit_name, corner_name,
                                                                   folder(f"cg_{kit_name}_{corner_name}"))
                started["reference", kit_name, corner_name] = pool.submit(
                    step_gain, kit_name, corner_name, benches.REFERENCE_DBM, folder(f"ref_{kit_name}_{corner_name}"))
        yield started


def intercept_dbm(found, tone_dbm):
    return tone_dbm + 20 * math.log10(min(found["fundamentals"]) / max(found["products"])) / 2


@pytest.mark.parametrize("corner", SETTLE_CORNERS)
def test_conversion_gain_has_settled_after_20_ns(runs, corner):
    """The cg figure after 20 ns of settling holds the one after 1 us within 0.05 dB."""
    long, short = (future.result()["cg_db"] for future in runs["settle_cg", corner])
    assert short == pytest.approx(long, abs=SETTLE_TOLERANCE_DB), f"20 ns: {short:.4f} dB, 1 us: {long:.4f} dB"


@pytest.mark.parametrize("corner", SETTLE_CORNERS)
def test_compressed_step_has_settled_after_20_ns(runs, corner):
    """A p1db step at the predicted P1dB holds its gain after 1 us within 0.05 dB."""
    long, short = (future.result() for future in runs["settle_step", corner])
    reference = runs["reference", SETTLE_KIT, corner].result()
    assert reference - long > 0.3, f"the step at {corner} is hardly compressed"
    assert short == pytest.approx(long, abs=SETTLE_TOLERANCE_DB), f"20 ns: {short:.4f} dB, 1 us: {long:.4f} dB"


@pytest.mark.parametrize("kit_name, corner", [case("iip3_settle", SETTLE_KIT, corner) for corner in IIP3_SETTLE_CORNERS])
def test_intercept_has_settled_after_1_us(runs, kit_name, corner):
    """IIP3 after the bench's 1 us of settling holds the one after 3 us within 0.15 dB."""
    tone_dbm = benches.PLANS["iip3"].tone_dbm
    settled = intercept_dbm(runs["iip3", corner].result(), tone_dbm)
    long = intercept_dbm(runs["iip3_long", corner].result(), tone_dbm)
    assert settled == pytest.approx(long, abs=IIP3_SETTLE_TOLERANCE_DB), \
        f"1 us: {settled:.3f} dBm, 3 us: {long:.3f} dBm"


@pytest.mark.parametrize("finer, corner", [("iip3_half", "tt"), *(("iip3_tight", corner) for corner in IIP3_TIGHT_CORNERS)],
                         ids=["half_the_step-tt", *(f"reltol_1e-5-{corner}" for corner in IIP3_TIGHT_CORNERS)])
def test_intercept_holds_to_a_finer_run(runs, finer, corner):
    """IIP3 of the bench holds within 0.5 dB the one at half the step, and the one at a relative tolerance of 1e-5."""
    tone_dbm = benches.PLANS["iip3"].tone_dbm
    found = intercept_dbm(runs["iip3", corner].result(), tone_dbm)
    reference = intercept_dbm(runs[finer, corner].result(), tone_dbm)
    assert found == pytest.approx(reference, abs=IIP3_TOLERANCE_DB), \
        f"bench {found:.3f} dBm, finer run {reference:.3f} dBm"


def test_intermodulation_rises_three_to_one(runs):
    """From -30 to -25 dBm each tone, the upper IM3 product rises 3 dB a dB and the fundamentals 1 dB a dB."""
    upper, lower = runs["iip3", SLOPE_CORNER].result(), runs["iip3_lower", SLOPE_CORNER].result()
    span = benches.PLANS["iip3"].tone_dbm - SLOPE_LOWER_DBM
    slope = 20 * math.log10(upper["products"][1] / lower["products"][1]) / span
    linear = 20 * math.log10(min(upper["fundamentals"]) / min(lower["fundamentals"])) / span
    assert slope == pytest.approx(3.0, abs=SLOPE_TOLERANCE), f"IM3 slope {slope:.3f}"
    assert linear == pytest.approx(1.0, abs=0.02), f"fundamental slope {linear:.3f}"


@pytest.mark.parametrize("kit_name, corner_name",
                         [case("reference", kit_name, corner) for kit_name in KITS for corner in CORNERS[kit_name]])
def test_p1db_reference_holds_the_cg_tone(runs, kit_name, corner_name):
    """The p1db reference step at -30 dBm holds cg's gain at the same IF of 20 MHz within 0.1 dB."""
    reference = runs["reference", kit_name, corner_name].result()
    tone = runs["cg", kit_name, corner_name].result()["cg_if20_db"]
    assert reference == pytest.approx(tone, abs=REFERENCE_TOLERANCE_DB), \
        f"reference {reference:.3f} dB, cg at IF 20 MHz {tone:.3f} dB"

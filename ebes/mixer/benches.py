import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from ebes import kits, ngspice, spectrum
from ebes.errors import EbesError

TEMPLATES = Path(__file__).resolve().parents[2] / "benches"

LO_HZ = 2.14e9
LO_DBM = 5.0
IF_LOAD_F = 0.5e-12
SETTLE_S = 20e-9

# The LO starts from an operating point taken without it, and its own shift of the gate bias
# settles with the slowest common-mode mode, about 700 ns at tt. The fundamentals drift with
# it and leak into the IM3 bins 10 MHz away, so iip3 settles for 1 us. After 20 ns it read
# 1.2 to 1.7 dB low on the schematic, after 1 us within 0.1 dB of 3 us.
IIP3_SETTLE_S = 1e-6

# 1 us was shown for slowest common-mode modes up to this one, the SG13G2 design's at ss_cold,
# 946 ns, where iip3 after 1 us read 0.05 dB from the one after 3 us on the schematic
SETTLED_MODE_NS = 950.0

# a twentieth of the LO period, the plan's step
MAX_STEP_S = 1 / (20 * LO_HZ)

PORT_NODES = {
    "RFP": "rfp", "RFN": "rfn", "LOP": "lop", "LON": "lon",
    "IFP": "ifp", "IFN": "ifn", "IBIAS": "ibias", "VDD": "vdd", "VSS": "0",
}

# the larger IM3 product must stand this far above the loudest empty bin
FLOOR_MARGIN_DB = 30.0

# The floor is the median amplitude over the bins of the plan's grid up to FLOOR_TOP_HZ that
# hold none of its products. Numerical noise fills those bins broadly and moves the median,
# while the products of higher order that sit in some of them do not. The rule guards against
# numerical noise only; the settle and tolerance tests hold the rest.
FLOOR_TOP_HZ = 500e6

# the p1db sweep
REFERENCE_DBM = -30.0
SWEEP_BELOW_DB = 6.0
SWEEP_LOWEST_DBM = -15.0
SWEEP_STEP_DB = 1.0
SWEEP_STEPS = 14
SWEEP_STOP_DB = 1.5
COMPRESSION_DB = 1.0
RESTART_DB = 0.5


@dataclass(frozen=True)
class Plan:
    """The stimulus and window of one bench; tone_dbm is the power of each RF tone.

    intermodulation holds the counts of the RF tones in each measured product, and
    intermodulation_lo the LO harmonic that they all share, 0 for a product of the tones alone.
    """

    name: str
    rf_hz: tuple = ()
    tone_dbm: float = None
    window_s: float = 100e-9
    settle_s: float = SETTLE_S
    grid_hz: float = 10e6
    intermodulation: tuple = ()
    intermodulation_lo: int = 1
    saves: tuple = ("v(ifp)", "v(ifn)")
    max_step_s: float = MAX_STEP_S

    @property
    def stop_s(self):
        return self.settle_s + self.window_s

    @property
    def raw(self):
        return f"{self.name}.raw"

    def fundamentals(self):
        return [spectrum.Product(1, unit(len(self.rf_hz), index), abs(LO_HZ - hz))
                for index, hz in enumerate(self.rf_hz)]

    def products(self):
        lo = self.intermodulation_lo
        return [spectrum.Product(lo, counts, abs(lo * LO_HZ - sum(k * hz for k, hz in zip(counts, self.rf_hz))))
                for counts in self.intermodulation]

    def check(self):
        spectrum.check_plan(LO_HZ, self.rf_hz, self.window_s, self.fundamentals(), self.products())

    def floor_bins(self):
        """Bins of the grid up to FLOOR_TOP_HZ that hold none of the plan's products."""
        every = spectrum.products(LO_HZ, self.rf_hz)
        count = int(round(FLOOR_TOP_HZ / self.grid_hz))
        return [k * self.grid_hz for k in range(1, count + 1)
                if not any(spectrum.shares_bin(k * self.grid_hz, p.hz, 1 / self.window_s) for p in every)]


def unit(length, index):
    return tuple(1 if position == index else 0 for position in range(length))


PLANS = {
    "cg": Plan("cg", rf_hz=(2110e6, 2160e6), tone_dbm=-30.0, window_s=100e-9),
    "iip3": Plan("iip3", rf_hz=(2155e6, 2165e6), tone_dbm=-25.0, window_s=200e-9, settle_s=IIP3_SETTLE_S,
                 grid_hz=5e6, intermodulation=((2, -1), (-1, 2))),
    "iip2": Plan("iip2", rf_hz=(2155e6, 2165e6), tone_dbm=-25.0, window_s=200e-9, settle_s=IIP3_SETTLE_S,
                 grid_hz=5e6, intermodulation=((1, -1),), intermodulation_lo=0),
    "p1db": Plan("p1db", rf_hz=(2160e6,), window_s=50e-9, grid_hz=5e6),
    "idd": Plan("idd", window_s=50e-9, settle_s=10e-9, grid_hz=5e6, saves=("i(vdd)", "v(ifp)", "v(ifn)")),
}


def tone_sources(tones):
    """RF tones as (frequency, peak differential volts or a parameter), half on RFP and RFN in antiphase."""
    if not tones:
        return ["VRFP rfp 0 0", "VRFN rfn 0 0"]
    lines = []
    for pin, sign in (("rfp", 1), ("rfn", -1)):
        nodes = [pin, *(f"{pin}_{index}" for index in range(1, len(tones))), "0"]
        for index, (hz, peak) in enumerate(tones):
            half = f"{sign * peak / 2:.9g}" if isinstance(peak, float) else f"{{{'' if sign > 0 else '-'}{peak}/2}}"
            lines.append(f"V{pin}_{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {half} {hz:.9g})")
    return lines


def render(plan, design, tones=None, title=None):
    """The signoff deck of one plan for a sized design; tones may replace the plan's tones."""
    plan.check()
    if tones is None:
        tones = [(hz, spectrum.dbm_to_peak(plan.tone_dbm)) for hz in plan.rf_hz] if plan.rf_hz else []
    try:
        ports = design["ports"]
        cell = design["cell"]
        ibias_a = design["bias"]["ibias_ua"] * 1e-6
    except (KeyError, TypeError) as error:
        raise EbesError(f"the sized json lacks {error}") from None
    if not isinstance(ports, list) or sorted(ports) != sorted(PORT_NODES):
        raise EbesError(f"the sized json's ports {ports} are not the mixer's {sorted(PORT_NODES)}")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    lo_half = spectrum.dbm_to_peak(LO_DBM) / 2
    return environment.get_template(f"{plan.name}.sp.j2").render(
        title=title or f"{plan.name} of {cell}",
        cell=cell,
        nodes=" ".join(PORT_NODES[port] for port in ports),
        ibias=f"{ibias_a:.6g}",
        lo_half=f"{lo_half:.6g}",
        lo_hz=f"{LO_HZ:.6g}",
        rf_sources=tone_sources(tones),
        if_load=f"{IF_LOAD_F:.6g}",
        saves=" ".join(plan.saves),
        max_step=f"{plan.max_step_s:.6g}",
        stop=f"{plan.stop_s:.6g}",
        raw=plan.raw,
    )


def write(design, out):
    """Render every bench of a sized design into out, with the p1db sweep's predictions beside them."""
    check_settling(design)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in ("cg", "iip3", "iip2", "idd"):
        path = out / f"{name}.sp"
        path.write_text(render(PLANS[name], design))
        written.append(path)

    plan = PLANS["p1db"]
    path = out / "p1db.sp"
    path.write_text(render(plan, design, tones=[(plan.rf_hz[0], "rf_peak")], title=f"p1db step of {design['cell']}"))
    written.append(path)
    try:
        predicted = {corner: figures["p1db_dbm"] for corner, figures in design["predicted"].items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise EbesError(f"the sized json gives no predicted P1dB at every corner: {error}") from None
    path = out / "p1db.json"
    path.write_text(json.dumps({"cell": design["cell"], "predicted_p1db_dbm": predicted}, indent=1) + "\n")
    written.append(path)
    return written


def check_settling(design):
    """Refuse a design whose slowest bias mode is slower than any for which iip3's settling was shown."""
    try:
        slowest = {corner: figures["time_constants_ns"]["common_mode_slowest_ns"]
                   for corner, figures in design["predicted"].items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise EbesError(f"the sized json gives no slowest bias mode at every corner: {error}") from None
    if not slowest:
        raise EbesError("the sized json predicts no corner")
    corner, mode_ns = max(slowest.items(), key=lambda item: item[1])
    if not mode_ns <= SETTLED_MODE_NS:
        raise EbesError(f"the slowest bias mode at {corner} is {mode_ns:g} ns, slower than the {SETTLED_MODE_NS:g} ns "
                        "for which the settle test showed iip3's 1 us of settling; run it again and raise the bound")


def waveform(vectors, name):
    if name not in vectors:
        raise EbesError(f"the run wrote no vector {name}")
    return vectors[name]


def differential(vectors):
    return waveform(vectors, "v(ifp)") - waveform(vectors, "v(ifn)")


def window(plan, time):
    if time[-1] < plan.stop_s * (1 - 1e-9):
        raise EbesError(f"the waveform stops at {time[-1]:.4g} s, before the window ends at {plan.stop_s:.4g} s")
    return plan.settle_s, plan.stop_s


def gains(plan, vectors, peak):
    """Gain in dB of each tone of the plan from its peak at the RF pins to its peak at IF, by IF."""
    plan.check()
    time = waveform(vectors, "time")
    start, stop = window(plan, time)
    output = differential(vectors)
    found = {}
    for product in plan.fundamentals():
        found[product.hz] = decibels(spectrum.amplitude(time, output, product.hz, start, stop) / peak)
    return found


def decibels(ratio):
    if not ratio > 0:
        raise EbesError(f"an amplitude ratio of {ratio:g} has no level in dB")
    return 20 * math.log10(ratio)


def conversion_gain(vectors, plan=PLANS["cg"]):
    found = gains(plan, vectors, spectrum.dbm_to_peak(plan.tone_dbm))
    figures = {f"cg_if{hz / 1e6:.0f}_db": gain for hz, gain in sorted(found.items())}
    return {"cg_db": min(found.values()), **figures}


def two_tone(vectors, plan=PLANS["iip3"]):
    """Amplitudes of the fundamentals and the intermodulation products of a plan, and the floor beside them."""
    plan.check()
    time = waveform(vectors, "time")
    start, stop = window(plan, time)
    output = differential(vectors)
    floor_bins = plan.floor_bins()
    if not floor_bins:
        raise EbesError(f"the {plan.name} plan leaves no empty bin to read the floor from")
    quiet = [spectrum.amplitude(time, output, hz, start, stop) for hz in floor_bins]
    return {
        "fundamentals": [spectrum.amplitude(time, output, p.hz, start, stop) for p in plan.fundamentals()],
        "products": [spectrum.amplitude(time, output, p.hz, start, stop) for p in plan.products()],
        "floor": float(np.median(quiet)),
        "largest_quiet": float(max(quiet)),
    }


def intercept(vectors, plan=PLANS["iip3"]):
    """IIP3 from the lesser fundamental and the larger IM3 product, refused near the floor."""
    found = two_tone(vectors, plan)
    products, floor = found["products"], found["floor"]
    if not (max(products) > 0 and floor > 0):
        raise EbesError("the IM3 products or the floor read zero, so the run holds no two-tone response")
    above_floor = decibels(max(products) / floor)
    if above_floor < FLOOR_MARGIN_DB:
        raise EbesError(f"the larger IM3 product stands {above_floor:.1f} dB above the floor, "
                        f"less than {FLOOR_MARGIN_DB:g} dB")
    return {
        "iip3_dbm": plan.tone_dbm + decibels(min(found["fundamentals"]) / max(products)) / 2,
        "im3_above_floor_db": above_floor,
    }


def second_order_intercept(vectors, plan=PLANS["iip2"]):
    """IIP2 from the lesser fundamental and the IM2 product, as a lower bound near the floor.

    An IM2 product less than FLOOR_MARGIN_DB above the floor is not read as it stands. The
    numerical error in its bin is taken to be no larger than the largest quiet bin of the same
    run, so the product is at most its reading plus that bin, and IIP2 is printed from that sum
    with iip2_lower_bound = 1.
    """
    found = two_tone(vectors, plan)
    (product,), floor, lesser = found["products"], found["floor"], min(found["fundamentals"])
    if not (product > 0 and floor > 0 and lesser > 0):
        raise EbesError("the fundamentals, the IM2 product or the floor read zero, "
                        "so the run holds no two-tone response")
    above_floor = decibels(product / floor)
    lower_bound = above_floor < FLOOR_MARGIN_DB
    if lower_bound:
        product += found["largest_quiet"]
    return {
        "iip2_dbm": plan.tone_dbm + decibels(lesser / product),
        "iip2_lower_bound": float(lower_bound),
        "im2_above_floor_db": above_floor,
    }


def supply(vectors, plan=PLANS["idd"]):
    """Mean supply current, IBIAS included, and the mean IF common mode over the window."""
    time = waveform(vectors, "time")
    start, stop = window(plan, time)
    current = spectrum.mean(time, waveform(vectors, "i(vdd)"), start, stop)
    common = (waveform(vectors, "v(ifp)") + waveform(vectors, "v(ifn)")) / 2
    return {"idd_ma": -current * 1e3, "if_cm_v": spectrum.mean(time, common, start, stop)}


FIGURES = {"cg": conversion_gain, "iip3": intercept, "iip2": second_order_intercept, "idd": supply}


def post(name, folder):
    """Figures of one deck bench from the rawfile that its run wrote in folder."""
    if name not in FIGURES:
        raise EbesError(f"unknown bench {name!r}, expected one of {', '.join(FIGURES)}")
    vectors = ngspice.read_raw(Path(folder) / PLANS[name].raw)
    return FIGURES[name](vectors)


@dataclass
class Step:
    power_dbm: float
    gain_db: float
    compression_db: float


@dataclass
class Sweep:
    reference_gain_db: float
    steps: list = field(default_factory=list)
    restarted: bool = False
    p1db_dbm: float = None
    lower_bound: bool = False


def sweep(gain_at, predicted_dbm):
    """The p1db sweep of the plan, with gain_at(power_dbm) giving the gain of one step in dB.

    A reference step at -30 dBm, then steps of 1 dB from 6 dB below the prediction (never
    below -15 dBm) until the gain has fallen 1.5 dB under the reference or 14 steps have run.
    A first step already 0.5 dB compressed starts the sweep once more from 6 dB lower.
    """
    if not math.isfinite(predicted_dbm):
        raise EbesError(f"the predicted P1dB {predicted_dbm} is not a number")
    result = Sweep(reference_gain_db=gain_at(REFERENCE_DBM))
    start = max(predicted_dbm - SWEEP_BELOW_DB, SWEEP_LOWEST_DBM)
    result.steps = run_steps(gain_at, start, result.reference_gain_db)
    if result.steps[0].compression_db >= RESTART_DB:
        result.restarted = True
        result.steps = run_steps(gain_at, start - SWEEP_BELOW_DB, result.reference_gain_db)

    steps = result.steps
    crossing = next((index for index, step in enumerate(steps) if step.compression_db >= COMPRESSION_DB), None)
    if crossing is None:
        result.p1db_dbm = steps[-1].power_dbm
        result.lower_bound = True
    elif crossing == 0:
        raise EbesError(f"the first step at {steps[0].power_dbm:.2f} dBm is {steps[0].compression_db:.2f} dB "
                        "compressed after the restart, so no two steps straddle 1 dB")
    else:
        below, above = steps[crossing - 1], steps[crossing]
        share = (COMPRESSION_DB - below.compression_db) / (above.compression_db - below.compression_db)
        result.p1db_dbm = below.power_dbm + share * (above.power_dbm - below.power_dbm)
    return result


def run_steps(gain_at, start_dbm, reference_db):
    steps = []
    for index in range(SWEEP_STEPS):
        power = start_dbm + index * SWEEP_STEP_DB
        gain = gain_at(power)
        steps.append(Step(power, gain, reference_db - gain))
        if steps[-1].compression_db >= SWEEP_STOP_DB:
            break
    return steps


def step_gain(vectors, power_dbm, plan=PLANS["p1db"]):
    return gains(plan, vectors, spectrum.dbm_to_peak(power_dbm))[plan.fundamentals()[0].hz]


def step_deck(body, header, netlist, peak):
    """A p1db step: the rendered deck with the run's header, netlist and RF peak after its title."""
    title, _, rest = body.partition("\n")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f".param rf_peak={peak:.9g}", rest])


def signoff_setting(name):
    """A setting that signoff gives a command bench in its environment; missing, the run fails."""
    value = os.environ.get(name)
    if not value:
        raise EbesError(f"{name} is not set; signoff sets it for a command bench")
    return value


def header(kit_name, corner, netlist):
    """Models, temperature, supply and netlist of one corner of a limits file, for the project's own runs."""
    kit = kits.load(kit_name)
    models = kit.model_lines(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
    return [*models, f".temp {corner['temp']}", f".param vdd={corner['vdd']:g}", f'.include "{os.path.abspath(netlist)}"']


def own_deck(body, kit_name, corner, netlist):
    """A rendered deck made runnable outside signoff, with this project's header after its title."""
    title, _, rest = body.partition("\n")
    return "\n".join([title, *header(kit_name, corner, netlist), rest])


def run_own(plan_name, body, kit_name, corner, netlist, folder, timeout_s):
    """Run a rendered deck with the project's own header and return the bench's figures."""
    ngspice.run(own_deck(body, kit_name, corner, netlist), folder, kits.load(kit_name), timeout_s)
    return post(plan_name, folder)

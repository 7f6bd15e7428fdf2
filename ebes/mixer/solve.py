import math
from dataclasses import astuple, dataclass

import numpy as np
import scipy.linalg
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from ebes import kits
from ebes.errors import EbesError
from ebes.mixer import equations
from ebes.mixer.device import SmoothCurrent

# bisection steps of the vectorised gate-voltage search
GATE_STEPS = 26

# the voltages of the DC solutions are solved to this
VOLTAGE_TOLERANCE_V = 1e-7

# LO phases over one period in the switching efficiency
LO_PHASES = 64

# replica solutions kept for reuse
REPLICA_MEMORY = 256

# drain voltages of M1's current curve, and the passes that settle the IF level
CURVE_POINTS = 161
IF_ITERATIONS = 30

# a cubic compression puts the intercept this far above the 1 dB point
INTERCEPT_ABOVE_COMPRESSION_DB = 9.64

# the compression with the IF pins solved: IF and LO phases, M1's current surface, and the
# damped passes that settle the pins
IF_PHASES = 6
COMPRESSION_PHASES = 12
SURFACE_GATES = 49
SURFACE_DRAINS = 81
COMPRESSION_ITERATIONS = 60
COMPRESSION_STEPS = 22
COMPRESSION_DAMPING = 0.8
COMPRESSION_RETRIES = 3
COMPRESSION_TOLERANCE_V = 1e-4

# the compression sweep never starts below this, and takes at most this many 1 dB steps
SWEEP_LOWEST_DBM = -15.0
SWEEP_STEPS = 24

# a sweep that starts from an earlier solution's P1dB starts this far below it
RESWEEP_BELOW_DB = 3

# tone power of the iip3 bench, each tone, and the reference step of the p1db bench
IIP3_TONE_DBM = -25.0
REFERENCE_DBM = -30.0


@dataclass
class Corner:
    """One corner of the kit with its NMOS tables and its passive values.

    nmos is the table of the core's fingers and replica_nmos that of the replica's, which is
    the same table where the kit draws both at one finger width.
    """

    name: str
    process: str
    temp: float
    vdd: float
    nmos: object
    replica_nmos: object
    passives: object


@dataclass
class Resistor:
    """Segments in series, and that string repeated in parallel."""

    w_um: float
    l_um: float
    segments: int = 1
    parallel: int = 1

    def ohm(self, corner):
        return self.segments * corner.passives.resistance(self.w_um, self.l_um) / self.parallel


@dataclass
class Capacitor:
    w_um: float
    l_um: float
    units: int = 1

    def farad(self, corner):
        return self.units * corner.passives.capacitance(self.w_um, self.l_um)


@dataclass
class Sizes:
    """Everything the figures of a corner depend on.

    All of IBIAS flows through MR1, and M1 is sized to carry ratio times IBIAS. MR3 carries
    IBIAS less the divider's current, and a switch is sized for half of M1's current, which it
    carries when the LO crosses. The core devices are counted in fingers of the kit's
    finger_w_um and the replica devices in fingers of its replica_finger_w_um, each on the
    table of its own fingers. ratio is the nominal ratio of the budget; M1's current at a
    corner is what the core table gives at the replica's node voltages. The divider is one
    resistor unit repeated, upper units from IBIAS to RFBIAS and lower units from RFBIAS to
    XR, so its ratio holds at every corner.
    """

    ratio: int
    input_l_um: float
    input_fingers: int
    input_replica_fingers: int
    switch_l_um: float
    switch_fingers: int
    switch_replica_fingers: int
    source: Resistor
    replica_source: Resistor
    divider_unit: Resistor
    divider_upper: int
    divider_lower: int
    load: Resistor
    rf_gate: Resistor
    lo_gate: Resistor
    rf_coupling: Capacitor
    lo_coupling: Capacitor

    @property
    def divider_share(self):
        """The share of the divider's voltage across its lower units."""
        return self.divider_lower / (self.divider_upper + self.divider_lower)


def gate_voltage(lookup, l_um, current, vds, vsb, strict=True):
    """VGS at which one finger carries current, by bisection on arrays of any shape.

    With vds None the finger is diode-connected. Where the finger cannot carry the current
    at the top of the gate axis, the result is an error, or NaN when strict is false.
    """
    diode = vds is None
    values = [np.asarray(v, dtype=float) for v in (current, vsb, l_um, 0.0 if diode else vds)]
    current, vsb, l_um, vds = np.broadcast_arrays(*values)
    low = np.full(current.shape, lookup.axes["vgs"][0])
    high = np.full(current.shape, lookup.axes["vgs"][-1])
    short = lookup.value("id", l_um, high, high if diode else vds, vsb) < current
    if strict and np.any(short):
        raise EbesError(f"a finger cannot carry {current.max():.3g} A within the table {lookup.path}")
    for _ in range(GATE_STEPS):
        middle = (low + high) / 2
        above = lookup.value("id", l_um, middle, middle if diode else vds, vsb) > current
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.where(short, np.nan, (low + high) / 2)


def replica_sweep(corner, ibias, sizes_list, vx):
    """The replica stack at the drain voltages vx of MR1, for many candidate sizes at once.

    sizes_list holds (input_l_um, MR1's current per finger, switch_l_um, MR3's current per
    finger, degeneration drop) as arrays, the fingers being those of the replica's table. For
    each vx the stack is solved from the bottom up, and the divider share that puts MR1's
    drain at vx comes out, with MR1's margin.
    """
    l1, i1, lsw, isw, drop = sizes_list
    lookup = corner.replica_nmos
    vds1 = vx - drop
    vgs1 = gate_voltage(lookup, l1, i1, np.maximum(vds1, 0.0), drop, strict=False)
    vgs_switch = gate_voltage(lookup, lsw, isw, None, vx, strict=False)
    bias_rf = drop + vgs1
    share = (bias_rf - vx) / vgs_switch
    input_margin = vds1 - lookup.value("vdsat", l1, np.nan_to_num(vgs1), np.maximum(vds1, 0.0), drop)

    # a stack that cannot carry its current, or whose divider would need a share outside 0 to 1, is no use
    broken = np.isnan(vgs1) | np.isnan(vgs_switch) | (share <= 0) | (share >= 1)
    return {
        "bias_rf": bias_rf,
        "bias_lo": vx + vgs_switch,
        "share": np.where(broken, np.nan, share),
        "input_margin": np.where(broken, -np.inf, input_margin),
    }


_REPLICAS = {}


def replica(corner, ibias, sizes):
    """The replica stack fed by IBIAS at one corner: its nodes and margins.

    The sizer solves the same replica again for every load it tries, so solutions are kept
    by the corner and the replica's own sizes.
    """
    key = (corner.name, id(corner.replica_nmos), ibias, sizes.input_l_um, sizes.input_replica_fingers,
           sizes.switch_l_um, sizes.switch_replica_fingers, astuple(sizes.replica_source),
           astuple(sizes.divider_unit), sizes.divider_upper, sizes.divider_lower)
    if key not in _REPLICAS:
        if len(_REPLICAS) > REPLICA_MEMORY:
            _REPLICAS.clear()
        _REPLICAS[key] = _solve_replica(corner, ibias, sizes)
    return dict(_REPLICAS[key])


def _solve_replica(corner, ibias, sizes):
    lookup = corner.replica_nmos
    l1, lsw = sizes.input_l_um, sizes.switch_l_um
    unit = sizes.divider_unit.ohm(corner)
    divider = unit * (sizes.divider_upper + sizes.divider_lower)
    share = sizes.divider_share
    drop = ibias * sizes.replica_source.ohm(corner)

    def switch_gate(vx):
        def excess(vgs):
            return sizes.switch_replica_fingers * lookup.value("id", lsw, vgs, vgs, vx) + vgs / divider - ibias
        return brentq(excess, 0.0, lookup.axes["vgs"][-1], xtol=VOLTAGE_TOLERANCE_V)

    def excess(vx):
        bias_rf = vx + share * switch_gate(vx)
        vds1 = max(vx - drop, 0.0)
        return sizes.input_replica_fingers * lookup.value("id", l1, bias_rf - drop, vds1, drop) - ibias

    low, high = drop + 1e-3, lookup.axes["vsb"][-1]
    if excess(low) > 0:
        raise EbesError(f"{corner.name}: the divider leaves MR1 no drain voltage")
    if excess(high) < 0:
        raise EbesError(f"{corner.name}: the divider lifts MR1's drain off the table")
    vx = brentq(excess, low, high, xtol=VOLTAGE_TOLERANCE_V)
    vgs_switch = switch_gate(vx)
    bias_rf = vx + share * vgs_switch
    vgs1, vds1 = bias_rf - drop, vx - drop
    gm = sizes.input_replica_fingers * lookup.value("gm", l1, vgs1, vds1, drop)
    gmb = sizes.input_replica_fingers * lookup.value("gmb", l1, vgs1, vds1, drop)
    rf_node = (1 + (gm + gmb) * sizes.replica_source.ohm(corner)) / gm

    # the diode-connected MR3 holds IBIAS above XR by its own conductance
    diode = sizes.switch_replica_fingers * sum(lookup.value(q, lsw, vgs_switch, vgs_switch, vx)
                                               for q in ("gm", "gmb", "gds"))
    return {
        "source_v": drop,
        "drain_v": vx,
        "bias_rf_v": bias_rf,
        "bias_lo_v": vx + vgs_switch,
        "divider_ua": vgs_switch / divider * 1e6,
        "input_margin_v": vds1 - lookup.value("vdsat", l1, vgs1, vds1, drop),
        "switch_margin_v": vgs_switch - lookup.value("vdsat", lsw, vgs_switch, vgs_switch, vx),
        "rf_node_ohm": rf_node,
        "lo_node_ohm": rf_node + (1 - share) / diode,
    }


def half_stack(corner, sizes, bias_rf, bias_lo):
    """One half of the cell with the LO at its crossing, both switches conducting half of M1's current."""
    lookup = corner.nmos
    l1, lsw = sizes.input_l_um, sizes.switch_l_um
    n1, nsw = sizes.input_fingers, sizes.switch_fingers
    rs = sizes.source.ohm(corner)
    rl = sizes.load.ohm(corner)

    def input_current(vx):
        def excess(current):
            source = current * rs
            vds = max(vx - source, 0.0)
            return n1 * lookup.value("id", l1, bias_rf - source, vds, source) - current
        high = min(vx, bias_rf) / rs
        return brentq(excess, 0.0, high, xtol=1e-12)

    def excess(vx):
        current = input_current(vx)
        drain = corner.vdd - rl * current
        if drain < vx:
            return -current
        return nsw * lookup.value("id", lsw, bias_lo - vx, drain - vx, vx) - current / 2

    high = min(bias_lo, lookup.axes["vsb"][-1])
    vx = brentq(excess, 1e-3, high, xtol=VOLTAGE_TOLERANCE_V)
    current = input_current(vx)
    source = current * rs
    drain = corner.vdd - rl * current
    vgs1, vds1 = bias_rf - source, vx - source
    vgs_switch, vds_switch = bias_lo - vx, drain - vx
    if vds_switch <= 0:
        raise EbesError(f"{corner.name}: the loads drop the IF nodes below the switch sources")
    return {
        "current": current,
        "source_v": source,
        "drain_v": vx,
        "if_v": drain,
        "input": (l1, vgs1, vds1, source),
        "switch": (lsw, vgs_switch, vds_switch, vx),
        "input_margin_v": vds1 - lookup.value("vdsat", l1, vgs1, vds1, source),
        "switch_margin_v": vds_switch - lookup.value("vdsat", lsw, vgs_switch, vds_switch, vx),
    }


def input_curve(corner, sizes, bias_rf, top):
    """M1's current against its drain voltage, degenerated, with its gate at bias_rf."""
    lookup = corner.nmos
    l1, n1 = sizes.input_l_um, sizes.input_fingers
    rs = sizes.source.ohm(corner)
    drains = np.linspace(0.0, top, CURVE_POINTS)
    low = np.zeros(CURVE_POINTS)
    high = np.full(CURVE_POINTS, bias_rf / rs)
    for _ in range(GATE_STEPS + 8):
        current = (low + high) / 2
        source = current * rs
        carried = n1 * lookup.value("id", l1, np.clip(bias_rf - source, 0, None),
                                    np.clip(drains - source, 0, None), source)
        low = np.where(carried > current, current, low)
        high = np.where(carried > current, high, current)
    return drains, (low + high) / 2


def lo_cycle(corner, sizes, bias_rf, bias_lo, lo_peak):
    """The half stack over one LO period, with the IF nodes at the level that the mean current gives.

    At each LO phase the drain of M1 settles where M1's degenerated current equals what the
    switch pair carries with its gates at bias_lo plus and minus half the LO amplitude. The IF
    nodes carry M1's current whichever switch conducts, and the 0.5 pF load averages its ripple.
    """
    lookup = corner.nmos
    lsw, nsw = sizes.switch_l_um, sizes.switch_fingers
    rl = sizes.load.ohm(corner)
    phase = 2 * np.pi * np.arange(LO_PHASES) / LO_PHASES
    swing = lo_peak / 2 * np.cos(phase)
    top = min(bias_lo + lo_peak / 2, lookup.axes["vsb"][-1])
    drains, currents = input_curve(corner, sizes, bias_rf, top)

    if_level = corner.vdd - rl * float(np.interp(top / 2, drains, currents))
    for _ in range(IF_ITERATIONS):
        low = np.zeros(LO_PHASES)
        high = np.full(LO_PHASES, min(top, if_level))
        for _ in range(GATE_STEPS + 8):
            vx = (low + high) / 2
            vds = np.clip(if_level - vx, 0, None)
            carried = nsw * (lookup.value("id", lsw, np.clip(bias_lo + swing - vx, 0, None), vds, vx)
                             + lookup.value("id", lsw, np.clip(bias_lo - swing - vx, 0, None), vds, vx))
            wanted = np.interp(vx, drains, currents)
            low = np.where(carried > wanted, vx, low)
            high = np.where(carried > wanted, high, vx)
        vx = (low + high) / 2
        current = np.interp(vx, drains, currents)
        level = corner.vdd - rl * float(current.mean())
        if abs(level - if_level) < VOLTAGE_TOLERANCE_V * 10:
            if_level = level
            break
        if_level = level
    else:
        raise EbesError(f"{corner.name}: the IF level with the LO running did not settle")
    return {"phase": phase, "swing": swing, "drain_v": vx, "current": current, "if_v": if_level}


def _input_at_phases(corner, sizes, cycle, bias_rf):
    """M1 at each LO phase, degenerated: its transconductance and the conductance it shows at its drain."""
    lookup = corner.nmos
    l1, n1 = sizes.input_l_um, sizes.input_fingers
    rs = sizes.source.ohm(corner)
    vx, current = cycle["drain_v"], cycle["current"]
    source = current * rs
    point = (l1, np.clip(bias_rf - source, 0, None), np.clip(vx - source, 0, None), source)
    gm, gmb, gds = (n1 * lookup.value(q, *point) for q in ("gm", "gmb", "gds"))
    feedback = 1 + (gm + gmb + gds) * rs
    return gm / feedback, gds / feedback


def _switches_at_phases(corner, sizes, cycle, bias_lo):
    """Each switch of a pair at each LO phase: the conductance its source shows (gm + gmb + gds) and its gds."""
    lookup = corner.nmos
    lsw, nsw = sizes.switch_l_um, sizes.switch_fingers
    vx, if_level, swing = cycle["drain_v"], cycle["if_v"], cycle["swing"]

    def switch(gate):
        point = (lsw, np.clip(gate - vx, 0, None), np.clip(if_level - vx, 0, None), vx)
        gm, gmb, gds = (nsw * lookup.value(q, *point) for q in ("gm", "gmb", "gds"))
        return gm + gmb + gds, gds

    return switch(bias_lo + swing), switch(bias_lo - swing)


def lo_gain(corner, sizes, cycle, bias_rf, bias_lo, omega, c_node):
    """M1's transconductance times the switch pair's steering at each LO phase."""
    transconductance, output = _input_at_phases(corner, sizes, cycle, bias_rf)
    (a, _), (b, _) = _switches_at_phases(corner, sizes, cycle, bias_lo)
    return equations.steering(a, b, omega, c_node, output) * transconductance


def if_conductance(corner, sizes, cycle, bias_rf, bias_lo):
    """Conductance of the switches at each IF pin to a differential IF voltage, averaged over the LO period.

    At each LO phase it is the switch pair's conductance at its drains, with M1's degenerated
    output conductance below them. It loads RL at IF.
    """
    _, output = _input_at_phases(corner, sizes, cycle, bias_rf)
    (a, output_a), (b, output_b) = _switches_at_phases(corner, sizes, cycle, bias_lo)
    return float(np.mean(equations.switch_output_conductance(a, b, output_a, output_b, output)))


def node_capacitance(corner, sizes, half):
    """Capacitance of the drain of M1: its own drain, and each switch's gate and source junction."""
    lookup = corner.nmos
    input_point = half["input"]
    switch_point = half["switch"]
    drain = sizes.input_fingers * lookup.value("cdd", *input_point)
    switch = (lookup.value("cgs", *switch_point) + lookup.value("cdd", *switch_point)
              - lookup.value("cgd", *switch_point))
    return drain + 2 * sizes.switch_fingers * switch


def pair_transfer(corner, sizes, half):
    """Differential current of the degenerated pair against the differential gate voltage."""
    l1, vgs1, vds1, source = half["input"]
    bias_rf = vgs1 + source
    vx = half["drain_v"]
    rs = sizes.source.ohm(corner)
    n1 = sizes.input_fingers
    most = min(vx, bias_rf) / rs
    smooth = SmoothCurrent(corner.nmos, l1, (0.0, vx), (0.0, most * rs))

    def device(vgs, vsb):
        return n1 * smooth(np.clip(vgs, 0, None), np.clip(vx - vsb, 0, None), vsb)

    limit = min(bias_rf, corner.nmos.axes["vgs"][-1] - bias_rf)
    return equations.pair_transfer(device, bias_rf, rs, most), 2 * limit


def input_surface(corner, sizes, gates, drains):
    """M1's degenerated current over a grid of gate and drain voltages."""
    lookup = corner.nmos
    l1, n1 = sizes.input_l_um, sizes.input_fingers
    rs = sizes.source.ohm(corner)
    gate, drain = np.meshgrid(gates, drains, indexing="ij")
    low = np.zeros(gate.shape)
    high = np.maximum(gate, 1e-3) / rs
    for _ in range(GATE_STEPS + 8):
        current = (low + high) / 2
        source = current * rs
        carried = n1 * lookup.value("id", l1, np.clip(gate - source, 0, None), np.clip(drain - source, 0, None),
                                    np.clip(source, 0, lookup.axes["vsb"][-1]))
        low = np.where(carried > current, current, low)
        high = np.where(carried > current, high, current)
    return RegularGridInterpolator((gates, drains), (low + high) / 2, bounds_error=False, fill_value=None)


def compressed_gain(corner, sizes, surface, bias_lo, lo_peak, if_level, rf_peak, bias_rf):
    """Gain from the RF gates to the IF pins at one RF amplitude, with the IF pins solved.

    The IF moves slowly against the LO, so at each IF phase the IF pins stand still while
    the LO runs through its period. Each half's common source is solved at every IF and LO
    phase, the pins then take the LO-averaged current through RL, and the two are iterated
    until the pins settle. The gain is the IF fundamental of the differential pin voltage.
    """
    lookup = corner.nmos
    lsw, nsw = sizes.switch_l_um, sizes.switch_fingers
    rl = sizes.load.ohm(corner)
    top = lookup.axes["vsb"][-1]
    if_phase = 2 * np.pi * np.arange(IF_PHASES) / IF_PHASES
    lo_phase = 2 * np.pi * np.arange(COMPRESSION_PHASES) / COMPRESSION_PHASES
    theta, phi = np.meshgrid(if_phase, lo_phase, indexing="ij")
    rf = rf_peak * np.cos(phi + theta)
    lo_p = bias_lo + lo_peak / 2 * np.cos(phi)
    lo_n = bias_lo - lo_peak / 2 * np.cos(phi)
    gate_p, gate_n = bias_rf + rf / 2, bias_rf - rf / 2

    # both halves at once: half P drives M3 on LP into IFN and M4 on LN into IFP, half N drives
    # M5 on LP into IFP and M6 on LN into IFN
    gates = np.stack([gate_p, gate_n])
    high_gates = np.stack([lo_p, lo_p])
    low_gates = np.stack([lo_n, lo_n])
    ceiling = np.minimum(np.maximum(high_gates, low_gates), top)

    def pair(drain_high, drain_low, vx):
        both_gates = np.stack([high_gates, low_gates])
        both_drains = np.stack([drain_high, drain_low])
        sources = np.broadcast_to(vx, both_gates.shape)
        return nsw * lookup.value("id", lsw, np.clip(both_gates - sources, 0, None),
                                  np.clip(both_drains - sources, 0, None), sources)

    def settle(damping, passes):
        pin_p = np.full(IF_PHASES, if_level)
        pin_n = np.full(IF_PHASES, if_level)
        for _ in range(passes):
            p_wide = np.broadcast_to(pin_p[:, None], theta.shape)
            n_wide = np.broadcast_to(pin_n[:, None], theta.shape)
            drain_high = np.stack([n_wide, p_wide])
            drain_low = np.stack([p_wide, n_wide])
            low = np.zeros(gates.shape)
            high = ceiling.copy()
            for _ in range(COMPRESSION_STEPS):
                vx = (low + high) / 2
                carried = pair(drain_high, drain_low, vx).sum(axis=0)
                wanted = surface(np.stack([gates, vx], axis=-1))
                low = np.where(carried > wanted, vx, low)
                high = np.where(carried > wanted, high, vx)
            on_high, on_low = pair(drain_high, drain_low, (low + high) / 2)
            m3, m5 = on_high
            m4, m6 = on_low
            new_p = corner.vdd - rl * (m4 + m5).mean(axis=1)
            new_n = corner.vdd - rl * (m3 + m6).mean(axis=1)
            change = max(np.abs(new_p - pin_p).max(), np.abs(new_n - pin_n).max())
            pin_p = pin_p + damping * (new_p - pin_p)
            pin_n = pin_n + damping * (new_n - pin_n)
            if change < COMPRESSION_TOLERANCE_V:
                return pin_p, pin_n
        return None

    # deep in compression the pins can ring from pass to pass, so the damping is halved until they settle
    damping, passes = COMPRESSION_DAMPING, COMPRESSION_ITERATIONS
    for _ in range(COMPRESSION_RETRIES):
        settled = settle(damping, passes)
        if settled is not None:
            break
        damping, passes = damping / 2, passes * 2
    else:
        raise EbesError(f"{corner.name}: the IF pins did not settle at an RF peak of {rf_peak:.3g} V")
    pin_p, pin_n = settled
    return abs(equations.fundamental(pin_p - pin_n)) / rf_peak


def compression(corner, sizes, bias_rf, bias_lo, lo_peak, if_level, small_peak, guess_peak, below_db=6):
    """Gate peak at which the gain with the IF pins solved has fallen 1 dB, and whether it got there.

    As the p1db bench does, the sweep takes its reference at small_peak, starts below_db under
    the guess but not below -15 dBm, steps up by 1 dB, and starts again 6 dB lower when its
    first step is already 0.5 dB down. It interpolates between the two steps that straddle 1 dB.
    """
    lookup = corner.nmos
    largest = min(bias_rf, lookup.axes["vgs"][-1] - bias_rf) * 2
    gates = np.linspace(max(bias_rf - largest / 2, 0.0), min(bias_rf + largest / 2, lookup.axes["vgs"][-1]),
                        SURFACE_GATES)
    drains = np.linspace(0.0, lookup.axes["vsb"][-1], SURFACE_DRAINS)
    surface = input_surface(corner, sizes, gates, drains)
    reference = compressed_gain(corner, sizes, surface, bias_lo, lo_peak, if_level, small_peak, bias_rf)

    def lost(peak):
        gain = compressed_gain(corner, sizes, surface, bias_lo, lo_peak, if_level, peak, bias_rf)
        return equations.decibels(reference / gain)

    step = 10 ** (1 / 20)
    lowest = small_peak * 10 ** ((SWEEP_LOWEST_DBM - REFERENCE_DBM) / 20)
    peak = min(max(guess_peak / step ** below_db, lowest), largest)
    first = lost(peak)
    if first >= 0.5:
        peak = peak / step ** 6
        first = lost(peak)
    previous = (peak, first)
    for _ in range(SWEEP_STEPS):
        if previous[1] >= 1.0:
            return previous[0], True
        if previous[0] >= largest:
            return previous[0], False
        peak = min(previous[0] * step, largest)
        now = lost(peak)
        if now >= 1.0:
            fraction = (1.0 - previous[1]) / (now - previous[1])
            return math.exp(math.log(previous[0]) + fraction * (math.log(peak) - math.log(previous[0]))), True
        previous = (peak, now)
    return previous[0], False


def bias_modes(corner, sizes, bias, rf_gate_cap, lo_gate_cap):
    """Time constants and quality factors of the slowest modes of the bias network.

    The network is small-signal: the replica (MR1, MR3, RSR and the divider), and the RF and LO
    gate pairs in common mode, each pair a gate resistor in parallel to its bias node and its
    coupling and gate capacitance to the pins, which the sources hold. The common mode of
    the gates returns through the replica, so the modes are those of the joined network and
    not of either node alone.
    """
    lookup = corner.replica_nmos
    nodes = {"T": 0, "A": 1, "X": 2, "S": 3, "RF": 4, "LO": 5}
    size = len(nodes)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def between(matrix, a, b, value):
        for one, other in ((a, b), (b, a)):
            if one is not None:
                matrix[nodes[one], nodes[one]] += value
                if other is not None:
                    matrix[nodes[one], nodes[other]] -= value

    def mos(drain, gate, source, fingers, point):
        gm, gds, gmb = (fingers * lookup.value(q, *point) for q in ("gm", "gds", "gmb"))
        d, g, s = nodes[drain], nodes[gate], nodes[source]

        # the drain current rises with gate, drain and bulk against the source, and the bulk is ground
        for row, sign in ((d, 1), (s, -1)):
            conductance[row, g] += sign * gm
            conductance[row, d] += sign * gds
            conductance[row, s] -= sign * (gm + gds + gmb)
        between(capacitance, gate, source, fingers * lookup.value("cgs", *point))
        between(capacitance, gate, drain, fingers * lookup.value("cgd", *point))
        junction = fingers * max(lookup.value("cdd", *point) - lookup.value("cgd", *point), 0.0)
        between(capacitance, drain, None, junction)
        between(capacitance, source, None, junction)

    unit = sizes.divider_unit.ohm(corner)
    vx, drop = bias["drain_v"], bias["source_v"]
    vgs3 = bias["bias_lo_v"] - vx
    mos("X", "A", "S", sizes.input_replica_fingers, (sizes.input_l_um, bias["bias_rf_v"] - drop, vx - drop, drop))
    mos("T", "T", "X", sizes.switch_replica_fingers, (sizes.switch_l_um, vgs3, vgs3, vx))
    between(conductance, "T", "A", 1 / (unit * sizes.divider_upper))
    between(conductance, "A", "X", 1 / (unit * sizes.divider_lower))
    between(conductance, "S", None, 1 / sizes.replica_source.ohm(corner))
    between(conductance, "A", "RF", 2 / sizes.rf_gate.ohm(corner))
    between(conductance, "T", "LO", 2 / sizes.lo_gate.ohm(corner))
    between(capacitance, "RF", None, 2 * rf_gate_cap)
    between(capacitance, "LO", None, 2 * lo_gate_cap)

    poles = scipy.linalg.eigvals(-conductance, capacitance)
    poles = poles[np.isfinite(poles)]
    if not len(poles) or np.any(poles.real >= 0):
        raise EbesError(f"{corner.name}: the bias network has no stable modes")
    # a complex pair counts once
    poles = poles[poles.imag >= 0]
    order = np.argsort(-poles.real)
    slowest = poles[order[0]]
    return {
        "slowest_ns": float(-1 / slowest.real * 1e9),
        "slowest_q": float(abs(slowest) / (-2 * slowest.real)),
        "second_ns": float(-1 / poles[order[1]].real * 1e9) if len(poles) > 1 else 0.0,
    }


def input_gate_resistance(kit_name, sizes):
    """Poly resistance of M1's gate, from the kit's gate poly sheet and M1's fingers."""
    kit = kits.load(kit_name)
    missing = [field for field in ("gate_poly_sheet_ohm", "finger_w_um") if not hasattr(kit, field)]
    if missing:
        raise EbesError(f"the kit module {kit_name} has no {' or '.join(missing)}")
    return equations.gate_resistance(kit.gate_poly_sheet_ohm, kit.finger_w_um, sizes.input_l_um, sizes.input_fingers)


def figures(corner, spec, sizes, noise_gamma, pair=None, p1db_guess=None):
    """Predicted figures and operating point of one corner.

    pair holds the compression and intercept of the input pair from an earlier solution
    with other loads, which barely move them; without it they are solved here. When it also
    holds p1db_dbm and p1db_reached, the compression of the whole stack is taken from it too.
    p1db_guess, in dBm, starts the compression sweep.
    """
    design = spec.design
    ibias = design["ibias_ua"] * 1e-6
    lookup = corner.nmos
    bias = replica(corner, ibias, sizes)
    bias_rf, bias_lo = bias["bias_rf_v"], bias["bias_lo_v"]
    half = half_stack(corner, sizes, bias_rf, bias_lo)

    # small-signal values of M1 with the LO at its crossing
    point = half["input"]
    n1 = sizes.input_fingers
    gm = n1 * lookup.value("gm", *point)
    gmb = n1 * lookup.value("gmb", *point)
    rs = sizes.source.ohm(corner)
    rl = sizes.load.ohm(corner)
    gm_eff = equations.effective_gm(gm, rs, gmb)

    # coupling to the gates
    input_cgg = n1 * lookup.value("cgg", *point)
    switch_cgg = sizes.switch_fingers * lookup.value("cgg", *half["switch"])
    lo_port_cgg = 2 * switch_cgg
    rf_cc = sizes.rf_coupling.farad(corner)
    lo_cc = sizes.lo_coupling.farad(corner)
    rf_ratio = equations.coupling_ratio(rf_cc, input_cgg)
    lo_ratio = equations.coupling_ratio(lo_cc, lo_port_cgg)

    # the stack with the LO running
    omega = 2 * math.pi * sum(design["rf_band_mhz"]) / 2 * 1e6
    lo_peak = equations.peak_volts(design["lo_power_dbm"]) * lo_ratio
    c_node = node_capacitance(corner, sizes, half)
    cycle = lo_cycle(corner, sizes, bias_rf, bias_lo, lo_peak)
    samples = lo_gain(corner, sizes, cycle, bias_rf, bias_lo, omega, c_node)
    efficiency = equations.switching_efficiency(samples / gm_eff)
    switches_if = if_conductance(corner, sizes, cycle, bias_rf, bias_lo)
    loaded = equations.loaded_resistance(rl, switches_if)
    gain = equations.conversion_gain(gm_eff, loaded, efficiency) * rf_ratio

    # compression and intercept of the pair
    if pair is None:
        transfer, largest = pair_transfer(corner, sizes, half)
        small = equations.peak_volts(REFERENCE_DBM) * rf_ratio
        pair_peak, reached = equations.compression_point(transfer, small, largest)
        tone = equations.peak_volts(IIP3_TONE_DBM) * rf_ratio
        pair = {
            "pair_p1db_dbm": equations.power_dbm(pair_peak / rf_ratio),
            "pair_p1db_reached": reached,
            "pair_iip3_dbm": equations.power_dbm(equations.two_tone_iip3(transfer, tone) / rf_ratio),
        }

    # compression with the IF pins solved, unless an earlier solution at these loads is reused
    if "p1db_dbm" in pair:
        p1db, reached = pair["p1db_dbm"], pair["p1db_reached"]
    else:
        below = RESWEEP_BELOW_DB
        if p1db_guess is None:
            # the IF pins can swing down to about the drain of M1 before the gain folds
            room = max(cycle["if_v"] - float(cycle["drain_v"].mean()), 0.05)
            p1db_guess = min(pair["pair_p1db_dbm"], equations.power_dbm(2 * room / gain))
            below = 6
        guess = equations.peak_volts(p1db_guess) * rf_ratio
        peak, reached = compression(corner, sizes, bias_rf, bias_lo, lo_peak, cycle["if_v"],
                                    equations.peak_volts(REFERENCE_DBM) * rf_ratio, guess, below)
        p1db = min(equations.power_dbm(peak / rf_ratio), pair["pair_p1db_dbm"])
    iip3 = min(pair["pair_iip3_dbm"], p1db + INTERCEPT_ABOVE_COMPRESSION_DB)

    # noise
    rf_gate = sizes.rf_gate.ohm(corner)
    input_gate = input_gate_resistance(spec.kit, sizes)
    temperature = equations.kelvin(corner.temp)
    parts = equations.output_noise(temperature, noise_gamma, gm, rs, rl, gm_eff, design["source_ohm"], efficiency,
                                   input_gate, rf_gate, switches_if)
    nf = equations.noise_figure_dsb(parts)

    # settling of the gate bias
    lo_gate = sizes.lo_gate.ohm(corner)
    mean_current = float(cycle["current"].mean())
    return {
        "cg_db": equations.decibels(gain),
        "iip3_dbm": iip3,
        "p1db_dbm": p1db,
        "idd_ma": (2 * mean_current + ibias) * 1e3,
        "if_cm_v": cycle["if_v"],
        "nf_dsb_db": nf,
        "held_lo": {
            "idd_ma": (2 * half["current"] + ibias) * 1e3,
            "if_cm_v": half["if_v"],
        },
        "p1db_reached": bool(reached),
        "limits": {key: pair[key] for key in ("pair_p1db_dbm", "pair_p1db_reached", "pair_iip3_dbm")},
        "operating_point": {
            "input_current_ma": half["current"] * 1e3,
            "replica_ratio_current_ma": sizes.ratio * ibias * 1e3,
            "current_ratio": half["current"] / ibias,
            "bias_rf_v": bias_rf,
            "bias_lo_v": bias_lo,
            "ibias_compliance_v": corner.vdd - bias_lo,
            "input_source_v": half["source_v"],
            "input_drain_v": half["drain_v"],
            "replica_drain_v": bias["drain_v"],
            "divider_ua": bias["divider_ua"],
            "input_drain_lo_min_v": float(cycle["drain_v"].min()),
            "input_drain_lo_max_v": float(cycle["drain_v"].max()),
            "gm_ms": gm * 1e3,
            "gm_eff_ms": gm_eff * 1e3,
            "gm_rs": gm * rs,
            "gm_id": gm / half["current"],
            "switching_efficiency": efficiency,
            "rf_coupling_ratio": rf_ratio,
            "lo_coupling_ratio": lo_ratio,
            "lo_peak_v": lo_peak,
            "node_capacitance_ff": c_node * 1e15,
            "rs_ohm": rs,
            "rl_ohm": rl,
            "if_conductance_ms": switches_if * 1e3,
            "loaded_rl_ohm": loaded,
            "input_gate_ohm": input_gate,
            "rf_gate_ohm": rf_gate,
        },
        "noise_v2_hz": parts,
        "margins_mv": {
            "M1": half["input_margin_v"] * 1e3,
            "M3": half["switch_margin_v"] * 1e3,
            "MR1": bias["input_margin_v"] * 1e3,
            "MR3": bias["switch_margin_v"] * 1e3,
        },
        "time_constants_ns": {
            "rf_differential": equations.differential_time_constant(rf_gate, rf_cc, input_cgg) * 1e9,
            "lo_differential": equations.differential_time_constant(lo_gate, lo_cc, lo_port_cgg) * 1e9,
            "rf_common_mode_node": equations.common_mode_time_constant(rf_gate, rf_cc, input_cgg,
                                                                       bias["rf_node_ohm"]) * 1e9,
            "lo_common_mode_node": equations.common_mode_time_constant(lo_gate, lo_cc, lo_port_cgg,
                                                                       bias["lo_node_ohm"]) * 1e9,
            **{f"common_mode_{key}": value for key, value in
               bias_modes(corner, sizes, bias, rf_cc + input_cgg, lo_cc + lo_port_cgg).items()},
        },
        "gate_capacitance_ff": {"input": input_cgg * 1e15, "lo_port": lo_port_cgg * 1e15},
    }

import json
import math
import multiprocessing
import os
import tempfile
from dataclasses import asdict

import numpy as np

from ebes import kits, passives, sized
from ebes.errors import EbesError
from ebes.mixer import equations, solve, specification
from ebes.mixer.specification import PREDICTED
from ebes.mos import Lookup
from ebes.tables import separate_replica

SIZED_BY = "ebes size mixer"

# the replica's drain voltages swept in the search, over the whole VSB axis
SWEEP_POINTS = 25

# the divider takes this share of IBIAS at tt, and is drawn as this many equal units
DIVIDER_SHARE = 0.1
DIVIDER_UNITS = 40

# the divider holds MR1 this much above the saturation margin, because M1 sits a few
# millivolts lower than MR1 once its switches see the IF level instead of their own gate,
# and gives way by one unit at a time, this many times at most, until M1 keeps the margin
DIVIDER_ALLOWANCE_V = 0.015
DIVIDER_RETREATS = 4

# candidate widths of the replica devices, in the kit's replica_unit_um, which set the current
# density of M1 and of the switches, because the replica carries IBIAS over its width
REPLICA_WIDTHS = (1, 2, 3, 4, 5)

# core finger counts are multiples of this, because the layout draws each core device as two
# units of an even finger count
CORE_FINGER_STEP = 4

# replica finger counts are even, and at least this
REPLICA_FINGER_STEP = 2

# degeneration drops I1 Rs at tt, in V
DEGENERATION_DROPS = (0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2)

# the search keeps M1 to the shortest table lengths, where fT is highest
INPUT_LENGTHS = 3

# the supply current is planned to this share of its target, which leaves room for the
# corners that the replica does not hold
CURRENT_SHARE = 0.9

# the gate resistors are sized to this share of the differential time constant
TIME_CONSTANT_SHARE = 0.8

# finalists solved at every corner with the large-signal figures, and the most pairs whose
# linearity the search solves before it stops looking
FINALISTS = 3
LINEARITY_BUDGET = 30

# the pair alone must beat the IIP3 target by this much to make the shortlist, because the
# coupling loss and the full solution take a little of it
IIP3_ALLOWANCE_DB = 0.5

# LO phases of the screen's switching efficiency
SCREEN_PHASES = 32

# the loads are scanned over this factor either side of the screen's value, at this many points
LOAD_SPAN = 2.0
LOAD_POINTS = 6

# What the extraction cost the predictions of the SG13G2 block after extraction, in the
# signoff runs of the layouts of 61d3ce1 and of the sizes with the switches' IF conductance:
# CG at ss_hot 1.06 and 0.49 dB, and P1dB at ss_cold 2.00 and 2.02 dB, where the switches
# and the wiring compress sooner than the sizer's ideal switches. The balance against the
# limits raises each limit by this, so that the margins it shares out hold after extraction.
EXTRACTION_COST_DB = {"cg_db": 1.0, "p1db_dbm": 2.0}

# corners whose compression the bisection of the loads solves, the least first
FOCUS_CORNERS = 2

# resistor widths tried for each role in order: widest first where the resistor carries the
# core's current, narrowest first for the bias resistors
RESISTOR_WIDTHS = {
    "sg13g2": {
        "source": (10.0, 5.0, 2.0),
        "load": (4.0, 2.0, 1.0),
        "replica": (0.5, 1.0, 2.0),
        "gate": (0.5, 1.0, 2.0, 4.0),
    },
    "sky130": {
        "source": (5.73, 2.85),
        "load": (5.73, 2.85, 1.41),
        "replica": (0.35, 0.69, 1.41),
        "gate": (0.35, 0.69, 1.41, 2.85),
    },
}

# The source resistors come in pairs of strings, one under each unit of the input pair, so
# that each unit's source strap drops straight onto its own string in the layout.
STRING_MULTIPLES = {"source": 2}

# a resistor segment is kept below this length, in um
SEGMENT_LONGEST_UM = 40.0

# the most strings of a resistor in parallel
MOST_PARALLEL = 12

# drawn sizes are rounded up to this, in um
DRAWING_GRID_UM = 0.01

# dummy fingers: one at each end of the two layout units of a core device, one at each end of a replica device
CORE_DUMMY_FINGERS = 4
REPLICA_DUMMY_FINGERS = 2

PORTS = ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "VDD", "VSS"]


def choose_ratio(spec):
    """The largest even replica ratio whose planned supply current fits its share of the target."""
    ibias = spec.design["ibias_ua"] * 1e-6
    budget = CURRENT_SHARE * spec.targets["idd_ma"] * 1e-3
    ratio = int((budget / ibias - 1) / 2)
    ratio -= ratio % 2
    if ratio < 2:
        raise EbesError(f"a supply current target of {spec.targets['idd_ma']:g} mA leaves no current for the core "
                        f"with IBIAS of {spec.design['ibias_ua']:g} uA")
    return ratio


def _open_tables(spec, tables_folder, replica):
    """The core's or the replica's table of every corner, each of the kit's finger width for it."""
    kit = kits.load(spec.kit)
    finger_w_um, fingers = (kit.replica_finger_w_um, "replica fingers") if replica else (kit.finger_w_um, "fingers")
    tables = {name: Lookup.open(spec.kit, name, "nmos", tables_folder, replica) for name in spec.corners}

    # every device is counted in the fingers of its table, so a table of an older finger width is refused
    for lookup in tables.values():
        if not math.isclose(lookup.finger_w_um, finger_w_um):
            raise EbesError(f"{lookup.path} holds fingers {lookup.finger_w_um:g} um wide and the kit's {fingers} "
                            f"are {finger_w_um:g} um; make tables builds it again")
    return tables


def open_corners(spec, tables_folder, jobs=None):
    """The tables of every corner, opened before the passives are simulated so a missing one fails first.

    A kit whose replica takes the core's finger width reads one table for both.
    """
    tables = _open_tables(spec, tables_folder, replica=False)
    replicas = _open_tables(spec, tables_folder, replica=True) if separate_replica(spec.kit) else tables
    values = passives.characterise_all(spec.kit, spec.corners, jobs)
    return {name: solve.Corner(name, settings["process"], settings["temp"], settings["vdd"], tables[name],
                               replicas[name], values[name])
            for name, settings in spec.corners.items()}


def resistor(kit_name, role, ohm, corner):
    """A resistor of the role's widths whose value at the corner is ohm.

    Where even the shortest segment of every width is too large, equal strings are put in
    parallel, and a role may ask for its strings in multiples.
    """
    kit = kits.load(kit_name)
    least = kit.resistor_l_min_um
    widths = RESISTOR_WIDTHS[kit_name][role]
    multiple = STRING_MULTIPLES.get(role, 1)
    parallel = multiple
    shortest = min(corner.passives.resistance(width, least) for width in widths)
    if ohm * parallel < shortest:
        parallel = multiple * math.ceil(shortest / (ohm * multiple))
        if parallel > MOST_PARALLEL:
            raise EbesError(f"a {role} resistor of {ohm:.3g} ohm needs more than {MOST_PARALLEL} strings in parallel")
    for width in widths:
        short = corner.passives.resistance(width, least)
        per_um = corner.passives.resistance(width, least + 1.0) - short
        string = ohm * parallel
        length = least + (string - short) / per_um
        if length < least:
            continue
        segments = max(1, math.ceil(length / SEGMENT_LONGEST_UM))
        if segments > 1:
            # each segment keeps its own ends, so the length is solved again for the series
            length = least + (string / segments - short) / per_um
        length = math.ceil(length / DRAWING_GRID_UM) * DRAWING_GRID_UM
        return solve.Resistor(width, round(length, 3), segments, parallel)
    raise EbesError(f"no {role} resistor of {ohm:.3g} ohm fits the widths {widths} um")


def capacitor(kit_name, farad, corner):
    """Square MIM units whose total at the corner is at least farad."""
    kit = kits.load(kit_name)
    side = min(kit.mim_side_max_um, math.sqrt(kit.mim_area_max_um2))
    least = max(kit.mim_side_min_um, math.sqrt(kit.mim_area_min_um2))
    largest = corner.passives.capacitance(side, side)
    units = max(1, math.ceil(farad / largest))
    low, high = least, side
    for _ in range(50):
        middle = (low + high) / 2
        if units * corner.passives.capacitance(middle, middle) >= farad:
            high = middle
        else:
            low = middle
    side = min(math.ceil(high / DRAWING_GRID_UM) * DRAWING_GRID_UM, side)
    return solve.Capacitor(round(side, 3), round(side, 3), units)


def _representative(corners, kit_name):
    """Resistance of every corner against tt for one resistor, which the search takes for all of them."""
    width = RESISTOR_WIDTHS[kit_name]["replica"][0]
    kit = kits.load(kit_name)
    length = kit.resistor_l_min_um + 10.0
    tt = corners["tt"].passives.resistance(width, length)
    return {name: corner.passives.resistance(width, length) / tt for name, corner in corners.items()}


def core_fingers(kit, scale, replica_um):
    """Fingers of finger_w_um of a core device scale times as wide as a replica, to the nearest multiple of 4.

    A halfway count rounds up, to the larger device.
    """
    exact = scale * replica_um / kit.finger_w_um
    steps = math.floor(exact / CORE_FINGER_STEP + 0.5)
    return CORE_FINGER_STEP * max(1, steps)


def replica_fingers(kit, width_um):
    """Fingers of replica_finger_w_um of a replica width_um wide, to the nearest even count.

    A halfway count rounds up, to the larger device.
    """
    exact = width_um / kit.replica_finger_w_um
    steps = math.floor(exact / REPLICA_FINGER_STEP + 0.5)
    return REPLICA_FINGER_STEP * max(1, steps)


def replica_options(kit, scale):
    """Core and replica finger counts of a switch over the grid of replica widths.

    A width of the grid sets a current density, IBIAS over that width. The switch takes scale
    times the width, scale being half the ratio, and MR3 the width itself, each rounded to whole
    fingers of its own table.
    """
    options = set()
    for units in REPLICA_WIDTHS:
        width_um = units * kit.replica_unit_um
        options.add((core_fingers(kit, scale, width_um), replica_fingers(kit, width_um)))
    return sorted(options)


def input_replica_options(kit):
    """MR1's finger counts over the grid of replica widths."""
    return sorted({replica_fingers(kit, units * kit.replica_unit_um) for units in REPLICA_WIDTHS})


def match_input_fingers(corner, candidates, ratio):
    """M1's fingers of finger_w_um that carry ratio times MR1's current with MR1's bias at the corner.

    The two tables give different currents per um at one bias, so the count comes from both
    tables and not from the widths alone. Where the widths agree it is ratio times MR1's
    fingers. It is rounded to the nearest multiple of 4, at least 4, a halfway count up.
    """
    l1 = np.array([c["input_l_um"] for c in candidates])
    r1 = np.array([c["input_replica_fingers"] for c in candidates])
    drop = np.array([c["drop_v"] for c in candidates])
    bias_rf = np.array([c["nodes"][corner.name]["bias_rf"] for c in candidates])
    vx = np.array([c["nodes"][corner.name]["vx"] for c in candidates])
    point = (l1, bias_rf - drop, vx - drop, drop)
    exact = ratio * r1 * corner.replica_nmos.value("id", *point) / corner.nmos.value("id", *point)
    steps = np.maximum(np.floor(exact / CORE_FINGER_STEP + 0.5), 1)
    for candidate, count in zip(candidates, steps):
        candidate["input_fingers"] = CORE_FINGER_STEP * int(count)


def _margin_share(row, shares, margin):
    """The divider share at which MR1's margin along one sweep reaches margin, or -inf.

    The share falls as MR1's drain rises, so the share at the first point that keeps the margin
    is a safe bound. Where the point below it has no solution, that share is taken as it is,
    because there is nothing to interpolate to.
    """
    above = np.nonzero(row >= margin)[0]
    if not len(above) or above[0] == 0:
        return -np.inf
    k = above[0]
    if not np.isfinite(shares[k]):
        return -np.inf
    if not (np.isfinite(row[k - 1]) and np.isfinite(shares[k - 1])):
        return float(shares[k])
    fraction = (margin - row[k - 1]) / (row[k] - row[k - 1])
    return float(shares[k - 1] + fraction * (shares[k] - shares[k - 1]))


def core_currents(corners, candidates, ibias, scale):
    """M1's current and source voltage at every corner, from the core table at the replica's nodes.

    RS is drawn for M1's current at tt, so there M1's source sits at MR1's and the ratio of the
    two currents comes straight from the two tables at one bias. It is taken against MR1's own
    current at the nodes, which the interpolation of the sweep leaves a little off IBIAS. At the
    other corners RS follows the resistor's spread from tt, and the ratio that M1's own
    degeneration allows is solved by bisection.
    """
    l1 = np.array([c["input_l_um"] for c in candidates])
    n1 = np.array([c["input_fingers"] for c in candidates])
    r1 = np.array([c["input_replica_fingers"] for c in candidates])
    drop_tt = np.array([c["drop_v"] for c in candidates])

    def current(lookup, fingers, name, source):
        """Current of a device with its gate and drain at the replica's nodes and its source at source."""
        bias_rf = np.array([c["nodes"][name]["bias_rf"] for c in candidates])
        vx = np.array([c["nodes"][name]["vx"] for c in candidates])
        return fingers * lookup.value("id", l1, np.clip(bias_rf - source, 0, None), np.clip(vx - source, 0, None),
                                      source)

    tt = corners["tt"]
    ratio_tt = current(tt.nmos, n1, "tt", drop_tt) / current(tt.replica_nmos, r1, "tt", drop_tt)

    for name, corner in corners.items():
        drop = drop_tt * scale[name]
        ratio = ratio_tt
        if name != "tt":
            # M1's source rises with its current ratio over that at tt, up to the lower of its gate and drain
            replica_current = current(corner.replica_nmos, r1, name, drop)
            room = np.array([min(c["nodes"][name]["bias_rf"], c["nodes"][name]["vx"]) for c in candidates])
            low = np.zeros(len(candidates))
            high = ratio_tt * room / drop
            for _ in range(solve.GATE_STEPS + 8):
                middle = (low + high) / 2
                above = current(corner.nmos, n1, name, drop * middle / ratio_tt) > middle * replica_current
                low = np.where(above, middle, low)
                high = np.where(above, high, middle)
            ratio = (low + high) / 2
        for index, candidate in enumerate(candidates):
            nodes = candidate["nodes"][name]
            nodes["current"] = float(ratio[index] * ibias)
            nodes["source"] = float(drop[index] * ratio[index] / ratio_tt[index])
    for candidate in candidates:
        candidate["current"] = candidate["nodes"]["tt"]["current"]


def screen(spec, corners):
    """Every candidate of lengths, densities and degeneration, solved on its replica at every corner.

    Returns the candidates whose divider keeps MR1 saturated by the margin at every corner,
    each with the divider share, and the replica's nodes and M1's current at every corner.
    """
    kit = kits.load(spec.kit)
    ibias = spec.design["ibias_ua"] * 1e-6
    margin = spec.targets["saturation_margin_mv"] * 1e-3 + DIVIDER_ALLOWANCE_V
    ratio = choose_ratio(spec)
    scale = _representative(corners, spec.kit)
    lengths = kit.table_l_um[:INPUT_LENGTHS]

    # a switch carries half of M1's current when the LO crosses
    inputs = input_replica_options(kit)
    switches = replica_options(kit, ratio / 2)
    grid = [(l1, input_replica, switch_option, drop) for l1 in lengths for input_replica in inputs
            for switch_option in switches for drop in DEGENERATION_DROPS]
    l1 = np.array([g[0] for g in grid])[:, None]
    r1 = np.array([g[1] for g in grid])[:, None]
    r3 = np.array([g[2][1] for g in grid])[:, None]
    drop_tt = np.array([g[3] for g in grid])[:, None]
    switch_current = ibias * (1 - DIVIDER_SHARE)

    largest = np.full(len(grid), np.inf)
    states = {}
    for name, corner in corners.items():
        drop = drop_tt * scale[name]
        top = corner.replica_nmos.axes["vsb"][-1]
        vx = drop + np.linspace(0.02, 1.0, SWEEP_POINTS)[None, :] * (top - drop)
        state = solve.replica_sweep(corner, ibias, (l1, ibias / r1, kit.l_min_um, switch_current / r3, drop), vx)
        state["vx"] = np.broadcast_to(vx, state["share"].shape)
        states[name] = state

        # the share that puts MR1's drain where its margin is reached
        for index in range(len(grid)):
            share = _margin_share(state["input_margin"][index], state["share"][index], margin)
            largest[index] = min(largest[index], share)

    candidates = []
    for index in np.nonzero(largest > 1 / DIVIDER_UNITS)[0]:
        lower = int(math.floor(largest[index] * DIVIDER_UNITS))
        share = lower / DIVIDER_UNITS
        chosen = {}
        for name, state in states.items():
            row = state["share"][index]
            usable = np.isfinite(row)
            order = np.argsort(row[usable])
            chosen[name] = {key: float(np.interp(share, row[usable][order], state[key][index][usable][order]))
                            for key in ("vx", "bias_rf", "bias_lo")}
        _, input_replica, (switch_fingers, switch_replica), _ = grid[index]
        candidates.append({
            "input_l_um": float(l1[index, 0]),
            "input_replica_fingers": input_replica,
            "switch_fingers": switch_fingers,
            "switch_replica_fingers": switch_replica,
            "drop_v": float(drop_tt[index, 0]),
            "divider_lower": lower,
            "nodes": chosen,
            "ratio": ratio,
        })
    if not candidates:
        raise EbesError(f"no replica keeps MR1 {margin * 1e3:g} mV above VDSAT at every corner")
    match_input_fingers(corners["tt"], candidates, ratio)
    core_currents(corners, candidates, ibias, scale)
    return candidates


def build_sizes(spec, corners, candidate, load_ohm_ss_hot, input_cgg, lo_port_cgg):
    """Sizes of a candidate, with its passives drawn to the values of their corners."""
    kit_name = spec.kit
    ibias = spec.design["ibias_ua"] * 1e-6
    tt = corners["tt"]
    rs_ohm = candidate["drop_v"] / candidate["current"]
    source = resistor(kit_name, "source", rs_ohm, tt)

    # RSR drops at IBIAS what RS drops at M1's current, whatever the drawn ratio
    replica_source = resistor(kit_name, "replica", candidate["drop_v"] / ibias, tt)
    nodes = candidate["nodes"]["tt"]
    divider = (nodes["bias_lo"] - nodes["vx"]) / (DIVIDER_SHARE * ibias)
    divider_unit = resistor(kit_name, "replica", divider / DIVIDER_UNITS, tt)

    ss_hot = corners["ss_hot"]
    load = resistor(kit_name, "load", load_ohm_ss_hot, ss_hot)

    # coupling capacitors for the allowed loss at the corner of least capacitance
    loss = spec.design["coupling_loss_db"]
    least = min(corners.values(), key=lambda c: c.passives.capacitance(10.0, 10.0))
    rf_coupling = capacitor(kit_name, equations.coupling_capacitance(input_cgg, loss), least)
    lo_coupling = capacitor(kit_name, equations.coupling_capacitance(lo_port_cgg, loss), least)

    # gate resistors for the differential time constant at the corner of most resistance and capacitance
    tau = TIME_CONSTANT_SHARE * spec.design["differential_time_constant_ns"] * 1e-9
    gate = {}
    scale = _representative(corners, kit_name)
    for label, coupling, cgg in (("rf", rf_coupling, input_cgg), ("lo", lo_coupling, lo_port_cgg)):
        allowed = min(tau / (coupling.farad(c) + cgg) / scale[c.name] for c in corners.values())
        gate[label] = resistor(kit_name, "gate", allowed, tt)

    return solve.Sizes(
        ratio=candidate["ratio"],
        input_l_um=candidate["input_l_um"],
        input_fingers=candidate["input_fingers"],
        input_replica_fingers=candidate["input_replica_fingers"],
        switch_l_um=kits.load(kit_name).l_min_um,
        switch_fingers=candidate["switch_fingers"],
        switch_replica_fingers=candidate["switch_replica_fingers"],
        source=source,
        replica_source=replica_source,
        divider_unit=divider_unit,
        divider_upper=DIVIDER_UNITS - candidate["divider_lower"],
        divider_lower=candidate["divider_lower"],
        load=load,
        rf_gate=gate["rf"],
        lo_gate=gate["lo"],
        rf_coupling=rf_coupling,
        lo_coupling=lo_coupling,
    )


def _switch_screen(spec, corners, candidates):
    """Switching efficiency and IF conductance of every candidate's switch pair at ss_hot, with M1's current there held.

    The pair's common source is solved at each LO phase with the drains at half the headroom.
    The steering of the two sources' conductances gives the efficiency, and the pair's
    conductance at its drains, with M1's degenerated output conductance below, gives the IF
    conductance that the full solution puts in parallel with RL. The node capacitance and M1's
    own conductance are left out of the efficiency.
    """
    kit = kits.load(spec.kit)
    corner = corners["ss_hot"]
    lookup = corner.nmos
    ratio_lo = 10 ** (-spec.design["coupling_loss_db"] / 20)
    lo_peak = equations.peak_volts(spec.design["lo_power_dbm"]) * ratio_lo
    phase = 2 * np.pi * np.arange(SCREEN_PHASES) / SCREEN_PHASES
    swing = (lo_peak / 2 * np.cos(phase))[None, :]
    nodes = [c["nodes"]["ss_hot"] for c in candidates]
    bias_lo = np.array([n["bias_lo"] for n in nodes])[:, None]
    vx0 = np.array([n["vx"] for n in nodes])[:, None]
    drain = (corner.vdd + vx0) / 2
    fingers = np.array([c["switch_fingers"] for c in candidates])[:, None]
    current = np.array([n["current"] for n in nodes])[:, None]
    lsw = kit.l_min_um

    low = np.zeros((len(candidates), SCREEN_PHASES))
    high = np.broadcast_to(np.minimum(bias_lo + lo_peak / 2, drain), low.shape).copy()
    for _ in range(solve.GATE_STEPS):
        vx = (low + high) / 2
        carried = fingers * (lookup.value("id", lsw, np.clip(bias_lo + swing - vx, 0, None), drain - vx, vx)
                             + lookup.value("id", lsw, np.clip(bias_lo - swing - vx, 0, None), drain - vx, vx))
        low = np.where(carried > current, vx, low)
        high = np.where(carried > current, high, vx)
    vx = (low + high) / 2

    def switch(gate):
        point = (lsw, np.clip(gate - vx, 0, None), drain - vx, vx)
        gm, gmb, gds = (lookup.value(q, *point) for q in ("gm", "gmb", "gds"))
        return gm + gmb + gds, gds

    (a, output_a), (b, output_b) = switch(bias_lo + swing), switch(bias_lo - swing)
    steering = equations.steering(a, b, 0.0, 0.0)

    # M1 at its current, degenerated by RS at ss_hot, under the drain of each phase
    source = np.array([n["source"] for n in nodes])[:, None]
    rs = source / current
    l1 = np.array([c["input_l_um"] for c in candidates])[:, None]
    n1 = np.array([c["input_fingers"] for c in candidates])[:, None]
    bias_rf = np.array([n["bias_rf"] for n in nodes])[:, None]
    point = (l1, np.clip(bias_rf - source, 0, None), np.clip(vx - source, 0, None), source)
    gm, gmb, gds = (n1 * lookup.value(q, *point) for q in ("gm", "gmb", "gds"))
    shunt = gds / (1 + (gm + gmb + gds) * rs)
    conductance = equations.switch_output_conductance(fingers * a, fingers * b, fingers * output_a,
                                                      fingers * output_b, shunt)
    return [(equations.switching_efficiency(row), float(np.mean(pin))) for row, pin in zip(steering, conductance)]


def _quick(spec, corners, candidate, scale, efficiency_guess, if_conductance):
    """Conversion gain and headroom of a candidate from its replica nodes, with loads sized at ss_hot.

    The gain takes RL in parallel with the switches' conductance at IF, as the full solution
    does, so the load that gives the CG target is the one whose parallel combination gives it.
    """
    kit = kits.load(spec.kit)
    margin = spec.targets["saturation_margin_mv"] * 1e-3
    rs_tt = candidate["drop_v"] / candidate["current"]
    n1 = candidate["input_fingers"]
    l1 = candidate["input_l_um"]
    ratio_rf = 10 ** (-spec.design["coupling_loss_db"] / 20)
    wanted = 10 ** (spec.targets["cg_db"] / 20)

    gains = {}
    allowed = math.inf
    for name, corner in corners.items():
        nodes = candidate["nodes"][name]
        current, source = nodes["current"], nodes["source"]
        point = (l1, nodes["bias_rf"] - source, nodes["vx"] - source, source)
        gm = n1 * corner.nmos.value("gm", *point)
        gmb = n1 * corner.nmos.value("gmb", *point)
        gains[name] = equations.effective_gm(gm, rs_tt * scale[name], gmb)

        # the largest load that keeps the switches saturated, with VDSAT taken at half their headroom
        vx = nodes["vx"]
        vgs = nodes["bias_lo"] - vx
        spare = max((corner.vdd - vx) / 2, 0.0)
        lowest = vx + corner.nmos.value("vdsat", kit.l_min_um, vgs, spare, vx) + margin
        allowed = min(allowed, (corner.vdd - lowest) / current * scale["ss_hot"] / scale[name])

    # where the switches alone load the pins below the wanted value, no load reaches the target
    loaded = wanted / equations.conversion_gain(gains["ss_hot"], 1.0, efficiency_guess * ratio_rf)
    load = min(equations.load_for(loaded, if_conductance), allowed)
    gain = equations.conversion_gain(gains["ss_hot"], equations.loaded_resistance(load, if_conductance),
                                     efficiency_guess * ratio_rf)
    return load, equations.decibels(gain)


def _capacitance(corners, candidate):
    """Gate capacitance that the four inputs present at tt, which sets the coupling capacitors."""
    kit_nodes = candidate["nodes"]["tt"]
    corner = corners["tt"]
    lookup = corner.nmos
    n1 = candidate["input_fingers"]
    n3 = candidate["switch_fingers"]
    drop = candidate["drop_v"]
    vx = kit_nodes["vx"]
    point = (candidate["input_l_um"], kit_nodes["bias_rf"] - drop, vx - drop, drop)
    switch = (lookup.axes["l_um"][0], kit_nodes["bias_lo"] - vx, max((corner.vdd - vx) / 2, 0.0), vx)
    return 2 * n1 * lookup.value("cgg", *point) + 4 * n3 * lookup.value("cgg", *switch)


def _linearity(spec, corners, candidate, scale):
    """Worst IIP3 over the corners of the pair alone, at the replica's nodes."""
    worst = math.inf
    rs_tt = candidate["drop_v"] / candidate["current"]
    n1 = candidate["input_fingers"]
    for name, corner in corners.items():
        nodes = candidate["nodes"][name]
        rs = rs_tt * scale[name]
        vx = nodes["vx"]
        most = min(vx, nodes["bias_rf"]) / rs
        smooth = solve.SmoothCurrent(corner.nmos, candidate["input_l_um"], (0.0, vx), (0.0, most * rs))

        def device(vgs, vsb, smooth=smooth, vx=vx):
            return n1 * smooth(np.clip(vgs, 0, None), np.clip(vx - vsb, 0, None), vsb)

        transfer = equations.pair_transfer(device, nodes["bias_rf"], rs, most)
        tone = equations.peak_volts(solve.IIP3_TONE_DBM)
        worst = min(worst, equations.power_dbm(equations.two_tone_iip3(transfer, tone)))
    return worst


def _rank(spec, predicted, capacitance):
    """Order of preference: no binding limit missed, then no target of a figure missed, then the
    saturation and compliance targets, then the least capacitance."""
    limits = binding_limits(spec)
    limit_shortfall = min([0.0] + [min(p[key] for p in predicted.values()) - value for key, value in limits.items()])
    target_shortfall = min(0.0, *_margins(spec, predicted, spec.targets))
    compliance = min(p["operating_point"]["ibias_compliance_v"] for p in predicted.values()) * 1e3
    compliance_shortfall = min(0.0, compliance - spec.targets["ibias_compliance_mv"])
    return limit_shortfall, target_shortfall, _saturated(spec, predicted), compliance_shortfall, -capacitance


def evaluate(spec, corners, sizes, noise_gamma, pairs=None, reused=()):
    """Figures of every corner. pairs holds each corner's earlier pair solution and P1dB, and the
    corners named in reused take that P1dB as it is."""
    predicted = {}
    for name, corner in corners.items():
        pair = None
        guess = None
        if pairs is not None:
            pair = {key: pairs[name][key] for key in ("pair_p1db_dbm", "pair_p1db_reached", "pair_iip3_dbm")}
            guess = pairs[name].get("p1db_dbm")
            if name in reused:
                pair.update(p1db_dbm=pairs[name]["p1db_dbm"], p1db_reached=pairs[name]["p1db_reached"])
        predicted[name] = solve.figures(corner, spec, sizes, noise_gamma, pair, guess)
    return predicted


def _remembered(predicted):
    """What a later solution with other loads may take over from this one."""
    return {name: {**p["limits"], "p1db_dbm": p["p1db_dbm"], "p1db_reached": p["p1db_reached"]}
            for name, p in predicted.items()}


def _margins(spec, predicted, reference):
    """The least dB margin of the gain and of the compression and intercept against reference values."""
    gain = min(p["cg_db"] for p in predicted.values()) - reference["cg_db"]
    rest = min(min(p["p1db_dbm"] for p in predicted.values()) - reference["p1db_dbm"],
               min(p["iip3_dbm"] for p in predicted.values()) - reference["iip3_dbm"])
    return gain, rest


def _saturated(spec, predicted):
    margin = spec.targets["saturation_margin_mv"]
    return all(value >= margin for p in predicted.values() for value in p["margins_mv"].values())


def binding_limits(spec):
    """The binding limits of the gain, compression and intercept rows, by predicted figure."""
    found = {}
    for row in spec.rows:
        key = PREDICTED.get(row.figure)
        if key in ("cg_db", "p1db_dbm", "iip3_dbm") and not row.stretch and row.low is not None:
            found[key] = row.low
    return found


def balance_limits(spec):
    """The binding limits that the loads are balanced against, each raised by what extraction costs it."""
    return {key: value + EXTRACTION_COST_DB.get(key, 0.0) for key, value in binding_limits(spec).items()}


def finalise(spec, corners, candidate, load_ohm, noise_gamma):
    """Sizes of a candidate with the loads that balance the gain against compression and intercept.

    The loads are sized at ss_hot. Raising them raises the gain and lowers the IF swing, so
    the sizer scans the loads and interpolates the one at which the least gain margin equals
    the least margin of P1dB and IIP3, against the targets. When that balance misses the
    targets, it balances against the binding limits of the specification instead, each raised
    by what the extraction costs it. Only loads that keep every transistor saturated take part.
    """
    kit = kits.load(spec.kit)
    nodes = candidate["nodes"]["tt"]
    drop = candidate["drop_v"]
    n1 = candidate["input_fingers"]
    n3 = candidate["switch_fingers"]
    most_cgg = 0.0
    most_lo = 0.0
    for corner in corners.values():
        point = (candidate["input_l_um"], nodes["bias_rf"] - drop, nodes["vx"] - drop, drop)
        most_cgg = max(most_cgg, n1 * corner.nmos.value("cgg", *point))
        switch_point = (kit.l_min_um, nodes["bias_lo"] - nodes["vx"], max(corner.vdd / 2 - nodes["vx"], 0.05),
                        nodes["vx"])
        most_lo = max(most_lo, 2 * n3 * corner.nmos.value("cgg", *switch_point))

    sizes = build_sizes(spec, corners, candidate, load_ohm, most_cgg, most_lo)
    predicted = evaluate(spec, corners, sizes, noise_gamma)
    pairs = _remembered(predicted)

    # M1 sits a little below MR1, so the divider gives way until M1 itself keeps its margin
    margin = spec.targets["saturation_margin_mv"]
    for _ in range(DIVIDER_RETREATS):
        if min(p["margins_mv"]["M1"] for p in predicted.values()) >= margin or candidate["divider_lower"] <= 1:
            break
        candidate = dict(candidate, divider_lower=candidate["divider_lower"] - 1)
        sizes = build_sizes(spec, corners, candidate, load_ohm, most_cgg, most_lo)
        predicted = evaluate(spec, corners, sizes, noise_gamma, pairs, list(corners))

    # the bisection of the loads solves the compression only where it is least
    focus = sorted(predicted, key=lambda name: predicted[name]["p1db_dbm"])[:FOCUS_CORNERS]
    reused = [name for name in corners if name not in focus]

    # the margins over a scan of loads, from which each balance is interpolated in log RL
    loads = load_ohm * LOAD_SPAN ** np.linspace(-1, 1, LOAD_POINTS)
    scans = []
    for load in loads:
        trial = build_sizes(spec, corners, candidate, float(load), most_cgg, most_lo)
        try:
            scanned = evaluate(spec, corners, trial, noise_gamma, pairs, reused)
        except EbesError:
            continue
        if not _saturated(spec, scanned):
            continue
        scans.append((math.log(load), _margins(spec, scanned, spec.targets),
                      _margins(spec, scanned, balance_limits(spec)) if len(binding_limits(spec)) == 3 else None))
    if not scans:
        raise EbesError("no load keeps every transistor saturated")

    def balance(index):
        points = [(x, m[index]) for x, *m in scans if m[index] is not None]
        if not points:
            return None
        differences = [gain - rest for _, (gain, rest) in points]
        for (x0, m0), (x1, m1), d0, d1 in zip(points, points[1:], differences, differences[1:]):
            if d0 <= 0 <= d1:
                fraction = -d0 / (d1 - d0) if d1 != d0 else 0.0
                rest = m0[1] + fraction * (m1[1] - m0[1])
                return x0 + fraction * (x1 - x0), rest
        # no crossing in the scan: the end where the two margins come closest
        best = min(range(len(points)), key=lambda k: abs(differences[k]))
        return points[best][0], min(points[best][1])

    chosen = balance(0)
    if chosen is None or chosen[1] < 0:
        fallback = balance(1)
        if fallback is not None:
            chosen = fallback
    load = math.exp(chosen[0])
    sizes = build_sizes(spec, corners, candidate, load, most_cgg, most_lo)
    return sizes, evaluate(spec, corners, sizes, noise_gamma, pairs)


_SHARED = {}


def _finalise_one(index):
    spec, corners, shortlist, noise_gamma = _SHARED["search"]
    candidate = shortlist[index]
    try:
        sizes, predicted = finalise(spec, corners, candidate, candidate["load_ohm"], noise_gamma)
    except EbesError:
        return None, None, None
    return _rank(spec, predicted, candidate["capacitance"]), sizes, predicted


def _finalise_all(spec, corners, shortlist, noise_gamma, jobs):
    """Finalise the shortlist, one candidate a worker; the workers inherit the tables by fork."""
    _SHARED["search"] = (spec, corners, shortlist, noise_gamma)
    try:
        workers = min(jobs or len(os.sched_getaffinity(0)), len(shortlist))
        if workers <= 1:
            return [_finalise_one(index) for index in range(len(shortlist))]
        context = multiprocessing.get_context("fork")
        with context.Pool(workers) as pool:
            return pool.map(_finalise_one, range(len(shortlist)))
    finally:
        _SHARED.clear()


def search(spec, corners, noise_gamma, jobs=None):
    """The candidate that meets every target at every corner with the least gate capacitance.

    Candidates are screened on their replica, then on the gain that the headroom leaves, then
    on the linearity of the pair, and the survivors are solved in full at every corner. When
    none meets every target, the one with the least shortfall is taken.
    """
    scale = _representative(corners, spec.kit)
    candidates = screen(spec, corners)
    for candidate, (efficiency, conductance) in zip(candidates, _switch_screen(spec, corners, candidates)):
        candidate["load_ohm"], candidate["cg_db"] = _quick(spec, corners, candidate, scale, efficiency, conductance)
        candidate["capacitance"] = _capacitance(corners, candidate)

    # gain first, then the least capacitance
    order = sorted(candidates, key=lambda c: (c["cg_db"] < spec.targets["cg_db"] - 0.01, c["capacitance"],
                                              -c["cg_db"]))
    pairs = {}
    shortlist = []
    for candidate in order:
        key = (candidate["input_l_um"], candidate["input_fingers"], candidate["input_replica_fingers"],
               candidate["drop_v"])
        if key not in pairs:
            pairs[key] = _linearity(spec, corners, candidate, scale)
        candidate["iip3_dbm"] = pairs[key]
        if candidate["iip3_dbm"] >= spec.targets["iip3_dbm"] + IIP3_ALLOWANCE_DB:
            shortlist.append(candidate)
        if len(shortlist) >= FINALISTS or len(pairs) >= LINEARITY_BUDGET:
            break
    if not shortlist:
        shortlist = sorted(order[:LINEARITY_BUDGET], key=lambda c: -min(
            c["cg_db"] - spec.targets["cg_db"], c.get("iip3_dbm", -math.inf) - spec.targets["iip3_dbm"]))[:FINALISTS]

    best = None
    for rank, sizes, predicted in _finalise_all(spec, corners, shortlist, noise_gamma, jobs):
        if predicted is not None and (best is None or rank > best[0]):
            best = (rank, sizes, predicted)
    if best is None:
        raise EbesError("no candidate could be solved at every corner")
    return best[1], best[2]


def _mos(name, l_um, fingers, drain, gate, source, finger_w_um, dummy_of=None):
    device = {"name": name, "kind": "nmos", "l_um": l_um, "finger_w_um": finger_w_um, "fingers": fingers,
              "pins": {"d": drain, "g": gate, "s": source, "b": "VSS"}}
    if dummy_of:
        device["dummy_of"] = dummy_of
    return [device]


def devices(kit_name, sizes):
    """Every device of the block with its nets."""
    kit = kits.load(kit_name)
    w, wr = kit.finger_w_um, kit.replica_finger_w_um
    l1, lsw = sizes.input_l_um, sizes.switch_l_um
    n1, nsw = sizes.input_fingers, sizes.switch_fingers
    nr1, nr3 = sizes.input_replica_fingers, sizes.switch_replica_fingers

    def res(name, part, a, b):
        """One device, or one device a string when the resistor has strings in parallel."""
        names = [name] if part.parallel == 1 else [f"{name}{chr(ord('A') + k)}" for k in range(part.parallel)]
        return [{"name": each, "kind": kit.resistor_kind, "w_um": part.w_um, "l_um": part.l_um,
                 "segments": part.segments, "pins": {"a": a, "b": b, "body": "VSS"}} for each in names]

    def divider(name, units, a, b):
        unit = sizes.divider_unit
        if unit.parallel != 1:
            raise EbesError("a divider unit must be a single string")
        return [{"name": name, "kind": kit.resistor_kind, "w_um": unit.w_um, "l_um": unit.l_um,
                 "segments": units * unit.segments, "pins": {"a": a, "b": b, "body": "VSS"}}]

    def cap(name, part, top, bottom):
        return [{"name": name, "kind": kit.capacitor_kind, "w_um": part.w_um, "l_um": part.l_um,
                 "units": part.units, "pins": {"top": top, "bottom": bottom}}]

    parts = [
        # core
        _mos("M1", l1, n1, "XP", "GP", "SP", w),
        _mos("M2", l1, n1, "XN", "GN", "SN", w),
        _mos("M3", lsw, nsw, "IFN", "LP", "XP", w),
        _mos("M4", lsw, nsw, "IFP", "LN", "XP", w),
        _mos("M5", lsw, nsw, "IFP", "LP", "XN", w),
        _mos("M6", lsw, nsw, "IFN", "LN", "XN", w),
        res("RS1", sizes.source, "SP", "VSS"),
        res("RS2", sizes.source, "SN", "VSS"),
        res("RL1", sizes.load, "VDD", "IFP"),
        res("RL2", sizes.load, "VDD", "IFN"),

        # replica half stack fed by IBIAS
        _mos("MR1", l1, nr1, "XR", "RFBIAS", "SR", wr),
        _mos("MR3", lsw, nr3, "IBIAS", "IBIAS", "XR", wr),
        res("RSR", sizes.replica_source, "SR", "VSS"),
        divider("RD1", sizes.divider_upper, "IBIAS", "RFBIAS"),
        divider("RD2", sizes.divider_lower, "RFBIAS", "XR"),

        # gate bias and coupling
        res("RG1", sizes.rf_gate, "RFBIAS", "GP"),
        res("RG2", sizes.rf_gate, "RFBIAS", "GN"),
        res("RG3", sizes.lo_gate, "IBIAS", "LP"),
        res("RG4", sizes.lo_gate, "IBIAS", "LN"),
        cap("CC1", sizes.rf_coupling, "GP", "RFP"),
        cap("CC2", sizes.rf_coupling, "GN", "RFN"),
        cap("CC3", sizes.lo_coupling, "LP", "LOP"),
        cap("CC4", sizes.lo_coupling, "LN", "LON"),

        # dummies
        _mos("MD1", l1, CORE_DUMMY_FINGERS, "SP", "VSS", "SP", w, "M1"),
        _mos("MD2", l1, CORE_DUMMY_FINGERS, "SN", "VSS", "SN", w, "M2"),
        _mos("MD3", lsw, CORE_DUMMY_FINGERS, "XP", "VSS", "XP", w, "M3"),
        _mos("MD4", lsw, CORE_DUMMY_FINGERS, "XP", "VSS", "XP", w, "M4"),
        _mos("MD5", lsw, CORE_DUMMY_FINGERS, "XN", "VSS", "XN", w, "M5"),
        _mos("MD6", lsw, CORE_DUMMY_FINGERS, "XN", "VSS", "XN", w, "M6"),
        _mos("MDR1", l1, REPLICA_DUMMY_FINGERS, "SR", "VSS", "SR", wr, "MR1"),
        _mos("MDR3", lsw, REPLICA_DUMMY_FINGERS, "XR", "VSS", "XR", wr, "MR3"),
    ]
    return [device for part in parts for device in part]


def worst_corner(predicted, key, lowest=True):
    """The corner whose predicted figure is least (or greatest), and that figure."""
    if not predicted:
        raise EbesError("no corners to compare")
    pick = min if lowest else max
    corner = pick(predicted, key=lambda name: predicted[name][key])
    return corner, predicted[corner][key]


def misses(spec, predicted):
    """Every target and every row of the specification that a corner's prediction misses."""
    found = []
    for key in ("cg_db", "iip3_dbm", "p1db_dbm", "idd_ma"):
        target = spec.targets[key]
        low = specification.TARGETS[key] == "min"
        for corner, figures in predicted.items():
            value = figures[key]
            if (low and value < target) or (not low and value > target):
                found.append({"kind": "target", "row": key, "corner": corner, "value": round(value, 3),
                              "limit": target, "binding": False})
    margin = spec.targets["saturation_margin_mv"]
    for corner, figures in predicted.items():
        for device, value in figures["margins_mv"].items():
            if value < margin:
                found.append({"kind": "target", "row": f"saturation_margin_mv {device}", "corner": corner,
                              "value": round(value, 1), "limit": margin, "binding": False})
    compliance = spec.targets["ibias_compliance_mv"]
    for corner, figures in predicted.items():
        value = figures["operating_point"]["ibias_compliance_v"] * 1e3
        if value < compliance:
            found.append({"kind": "target", "row": "ibias_compliance_mv", "corner": corner,
                          "value": round(value, 1), "limit": compliance, "binding": False})
    for row in spec.rows:
        key = PREDICTED.get(row.figure)
        if key is None:
            continue
        for corner, figures in predicted.items():
            if row.misses(figures[key]):
                found.append({"kind": "limit", "row": row.name, "corner": corner, "value": round(figures[key], 3),
                              "limit": row.low if row.low is not None else row.high, "binding": not row.stretch})
    return found


def limit_margins(spec, predicted):
    """The worst predicted margin of each predicted row of the specification, with its corner."""
    result = {}
    for row in spec.rows:
        key = PREDICTED.get(row.figure)
        if key is None:
            continue
        corner = min(predicted, key=lambda name: row.margin(predicted[name][key]))
        result[row.name] = {"figure": key, "corner": corner, "value": round(predicted[corner][key], 3),
                            "limit": row.low if row.low is not None else row.high,
                            "margin": round(row.margin(predicted[corner][key]), 3), "stretch": row.stretch}
    return result


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.5g}")
    return value


def design_json(spec, sizes, predicted, design_path):
    kit = kits.load(spec.kit)
    return {
        "block": "mixer",
        "kit": spec.kit,
        "cell": f"mixer_{spec.kit}",
        "sized_by": SIZED_BY,
        "note": "sized from the gm/ID tables and the design equations; the predicted figures are for the schematic",
        "vdd_v": kit.vdd_nominal,
        "ports": list(PORTS),
        "specification": {"design": design_path, "limits": spec.limits_path, "targets": spec.targets},
        "bias": {"ibias_ua": spec.design["ibias_ua"], "replica_ratio": sizes.ratio,
                 "divider_units": [sizes.divider_upper, sizes.divider_lower]},
        "devices": devices(spec.kit, sizes),
        "predicted": {name: _rounded(figures) for name, figures in predicted.items()},
        "limit_margins": limit_margins(spec, predicted),
        "misses": misses(spec, predicted),
    }


def write(design, path):
    """Write the sized json in one step, so a failure leaves the previous file in place."""
    sized.check(design)
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, partial = tempfile.mkstemp(dir=folder, prefix=".partial-", suffix=".json")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(design, stream, indent=2)
            stream.write("\n")
        os.chmod(partial, 0o644)
        os.replace(partial, path)
    except BaseException:
        os.unlink(partial)
        raise


def run(kit_name, design_path, limits_folder, tables_folder, out_path, jobs=None, report=print):
    """Size the mixer for one kit and write its json. Returns the misses of binding limits."""
    kit = kits.load(kit_name)
    spec = specification.load(kit_name, design_path, limits_folder)
    choose_ratio(spec)
    corners = open_corners(spec, tables_folder, jobs)
    sizes, predicted = search(spec, corners, kit.noise_gamma, jobs)
    design = design_json(spec, sizes, predicted, design_path)
    write(design, out_path)
    report(out_path)
    for miss in design["misses"]:
        kind = "limit" if miss["kind"] == "limit" else "target"
        level = "binding " if miss["binding"] else ("stretch " if kind == "limit" else "")
        report(f"{out_path}: predicted miss of the {level}{kind} {miss['row']} at {miss['corner']}: "
               f"{miss['value']:g} against {miss['limit']:g}")
    return [miss for miss in design["misses"] if miss["binding"]]

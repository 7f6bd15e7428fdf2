import json
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ebes import kits, ngspice
from ebes.errors import EbesError
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sg13g2", "sky130")
SIZED = {kit: ROOT / "build" / "sized" / f"mixer_{kit}.json" for kit in KITS}
LIMITS = {kit: ROOT / "signoff" / f"mixer_{kit}.limits.toml" for kit in KITS}
DESIGN = ROOT / "designs" / "mixer.toml"

NETLISTS = {kit: ROOT / "build" / "views" / f"mixer_{kit}.spice" for kit in KITS}

PORTS = ("RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "VDD", "VSS")
STACK = ("M1", "M2", "M3", "M4", "M5", "M6", "MR1", "MR3")
SIZER_MARGINS = ("M1", "MR1")
INSTANCE = "xdut"
RAW = "bias.raw"
TIMEOUT_S = 600

# the LO of the benches: 5 dBm into 50 ohm, half of the peak on each pin in antiphase
LO_HZ = 2.14e9
LO_PEAK_DIFFERENTIAL_V = 0.5623
IF_LOAD_F = 0.5e-12
MAX_STEP_S = 1 / (20 * LO_HZ)
SETTLE_S = 20e-9

# 22 whole LO periods, 10.28 ns
WINDOW_S = 22 / LO_HZ
LO_CORNERS = ("tt", "ss_cold", "ff_hot")

MARGIN_MIN_V = 0.050
CURRENT_TOLERANCE = 0.05

# the sizer solves M1 on its own table at the replica's nodes, so its prediction is held
# tighter, which a replica source resistor 5 % low already breaks
PREDICTED_CURRENT_TOLERANCE = 0.02
FIGURE_TOLERANCE = 0.05
SIZER_MARGIN_TOLERANCE_MV = 15.0


def read_corners(kit_name):
    with open(LIMITS[kit_name], "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


CORNERS = {kit: read_corners(kit) for kit in KITS}
HELD_CASES = [(kit, corner) for kit in KITS for corner in CORNERS[kit]]
LO_CASES = [(kit, corner) for kit in KITS for corner in LO_CORNERS]

# Listed misses, held as strict xfails, by (check, kit, corner) or (check, kit, corner, device).
# The two SKY130 misses that stood here, M1's current at ff_hot and the IF common mode at
# ss_cold, came from writing the fingers as nf; the view writer now repeats one finger.
MISSES = {}


def cases(check, pairs, devices=(None,)):
    params = []
    for kit, corner in pairs:
        for device in devices:
            key = (check, kit, corner) if device is None else (check, kit, corner, device)
            values = (kit, corner) if device is None else (kit, corner, device)
            marks = ()
            if key in MISSES:
                # a run that fails raises EbesError, which must not count as the listed miss
                marks = pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[key])
            params.append(pytest.param(*values, marks=marks, id="-".join(filter(None, values))))
    return params


def read_file(path, what):
    if not path.is_file():
        pytest.fail(f"no {what} at {path}; make sized built-views builds it before the tests")
    return path.read_text()


def sized(kit_name):
    return json.loads(read_file(SIZED[kit_name], "sized json"))


def ibias_a(kit_name):
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)[kit_name]["ibias_ua"] * 1e-6


def subcircuit(kit_name):
    """The block's port order and the drain, gate, source and bulk nets of each transistor of the stack."""
    text = read_file(NETLISTS[kit_name], "netlist")
    ports = None
    pins = {}
    for _, line in ngspice.logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", f"mixer_{kit_name}"]:
            ports = words[2:]
        elif words and words[0][1:] in STACK and words[0][0] in "Xx":
            pins[words[0][1:]] = words[1:5]
    if ports is None or sorted(ports) != sorted(PORTS):
        raise EbesError(f"{NETLISTS[kit_name]}: subcircuit mixer_{kit_name} has ports {ports}")
    if sorted(pins) != sorted(STACK):
        raise EbesError(f"{NETLISTS[kit_name]} holds {sorted(pins)} of the stack")
    return ports, pins


def vector(vectors, name):
    if name not in vectors:
        raise EbesError(f"the run wrote no vector {name}")
    return vectors[name]


def top_net(port):
    return "0" if port == "VSS" else port.lower()


def voltage(vectors, ports, net):
    """The .op voltage of a net of the block, by its name inside the subcircuit."""
    if net in ports:
        return 0.0 if net == "VSS" else float(vector(vectors, f"v({top_net(net)})")[0])
    return float(vector(vectors, f"v({INSTANCE}.{net.lower()})")[0])


def node_saves(ports, nets):
    return [f"v({top_net(net)})" if net in ports else f"v({INSTANCE}.{net.lower()})"
            for net in sorted(nets) if net != "VSS"]


def model_path(kit, name):
    # the kit names the model instance of a top-level call; the block's devices sit one level down
    _, path = kit.mos_instance(name, "nmos", "d", "g", "s", "b", kit.finger_w_um, kit.l_min_um)
    prefix, rest = path.split(".", 1)
    return f"{prefix}.{INSTANCE}.{rest}"


HELD_RF = ("VRFP rfp 0 0", "VRFN rfn 0 0")


def deck(kit_name, corner_name, ports, saves, analysis, lo_running, rf=HELD_RF):
    corner = CORNERS[kit_name][corner_name]
    half = LO_PEAK_DIFFERENTIAL_V / 2
    if lo_running:
        lo = [f"VLOP lop 0 dc 0 sin(0 {half:g} {LO_HZ:g})", f"VLON lon 0 dc 0 sin(0 {-half:g} {LO_HZ:g})"]
    else:
        lo = ["VLOP lop 0 0", "VLON lon 0 0"]
    return "\n".join([
        f"* bias of mixer_{kit_name} at {corner_name}, LO {'running' if lo_running else 'held'}",
        *benches.header(kit_name, corner, NETLISTS[kit_name]),
        ".option num_threads=1",
        "",
        # the supply feeds IBIAS too, so its current is the block's VDD current plus IBIAS
        f"VDD vdd 0 {corner['vdd']:g}",
        f"IBIAS vdd ibias {ibias_a(kit_name):g}",
        f"CIFP ifp 0 {IF_LOAD_F:g}",
        f"CIFN ifn 0 {IF_LOAD_F:g}",
        *rf,
        *lo,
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


def device_output(kit, vectors, name, quantity):
    path = model_path(kit, name)
    terms = kit.mos_outputs[quantity]
    return sum(sign * float(vector(vectors, f"@{path}[{output}]")[0]) for sign, output in terms)


def held_lo(kit_name, corner_name, folder):
    """The .op point with the LO held at its bias: currents and margins of the stack, supply and IF."""
    kit = kits.load(kit_name)
    ports, pins = subcircuit(kit_name)
    outputs = sorted({output for q in ("id", "vdsat") for _, output in kit.mos_outputs[q]})
    saves = ["i(vdd)", *node_saves(ports, {net for nets in pins.values() for net in nets} | {"IFP", "IFN"})]
    saves += [f"@{model_path(kit, name)}[{output}]" for name in STACK for output in outputs]
    ngspice.run(deck(kit_name, corner_name, ports, saves, "op", False), folder, kit, TIMEOUT_S)
    vectors = ngspice.read_raw(Path(folder) / RAW)

    current = {}
    margin_v = {}
    for name, (drain, _, source, _) in pins.items():
        current[name] = device_output(kit, vectors, name, "id")
        vds = voltage(vectors, ports, drain) - voltage(vectors, ports, source)
        margin_v[name] = vds - device_output(kit, vectors, name, "vdsat")
    return {
        "current_a": current,
        "margin_v": margin_v,
        "idd_ma": -float(vector(vectors, "i(vdd)")[0]) * 1e3,
        "if_cm_v": (voltage(vectors, ports, "IFP") + voltage(vectors, ports, "IFN")) / 2,
    }


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def running_lo(kit_name, corner_name, folder):
    """Supply current and IF common mode averaged over whole LO periods after the settling time."""
    kit = kits.load(kit_name)
    ports, _ = subcircuit(kit_name)
    stop = SETTLE_S + WINDOW_S
    analysis = f"tran {MAX_STEP_S:.6g} {stop:.6g} 0 {MAX_STEP_S:.6g}"
    saves = ["i(vdd)", "v(ifp)", "v(ifn)"]
    ngspice.run(deck(kit_name, corner_name, ports, saves, analysis, True), folder, kit, TIMEOUT_S)
    vectors = ngspice.read_raw(Path(folder) / RAW)

    time = vector(vectors, "time")
    if time[-1] < stop * (1 - 1e-9):
        raise EbesError(f"the transient stops at {time[-1]:.4g} s, before {stop:.4g} s")
    common_mode = (vector(vectors, "v(ifp)") + vector(vectors, "v(ifn)")) / 2
    return {
        "idd_ma": -window_mean(time, vector(vectors, "i(vdd)"), SETTLE_S, stop) * 1e3,
        "if_cm_v": window_mean(time, common_mode, SETTLE_S, stop),
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # the transients take longest, so they start first; one single-threaded ngspice a core
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {}
        for kit_name, corner in LO_CASES:
            folder = tmp_path_factory.mktemp(f"{kit_name}_{corner}_lo")
            futures["lo", kit_name, corner] = pool.submit(running_lo, kit_name, corner, folder)
        for kit_name, corner in HELD_CASES:
            folder = tmp_path_factory.mktemp(f"{kit_name}_{corner}_op")
            futures["op", kit_name, corner] = pool.submit(held_lo, kit_name, corner, folder)
        yield futures


def predicted(kit_name, corner):
    return sized(kit_name)["predicted"][corner]


# operating point with the LO held

@pytest.mark.parametrize("kit_name, corner", cases("current", HELD_CASES))
def test_input_pair_carries_the_predicted_current(runs, kit_name, corner):
    """M1's current against the sizer's, which the core table gives at the replica's nodes."""
    point = runs["op", kit_name, corner].result()
    wanted = predicted(kit_name, corner)["operating_point"]["input_current_ma"] * 1e-3
    for name in ("M1", "M2"):
        assert point["current_a"][name] == pytest.approx(wanted, rel=PREDICTED_CURRENT_TOLERANCE, abs=0), name


@pytest.mark.parametrize("kit_name, corner", cases("ratio", [(kit, "tt") for kit in KITS]))
def test_input_pair_carries_the_nominal_ratio_at_tt(runs, kit_name, corner):
    """M1's current against the replica ratio of the budget times IBIAS."""
    point = runs["op", kit_name, corner].result()
    wanted = sized(kit_name)["bias"]["replica_ratio"] * ibias_a(kit_name)
    for name in ("M1", "M2"):
        assert point["current_a"][name] == pytest.approx(wanted, rel=CURRENT_TOLERANCE, abs=0), name


@pytest.mark.parametrize("kit_name, corner, device", cases("margin", HELD_CASES, STACK))
def test_stack_stays_saturated(runs, kit_name, corner, device):
    """VDS - VDSAT of M1 to M6, MR1 and MR3 at the .op point, VDSAT from the model's own output."""
    point = runs["op", kit_name, corner].result()
    assert point["margin_v"][device] >= MARGIN_MIN_V, f"{device}: {point['margin_v'][device] * 1e3:.1f} mV"


@pytest.mark.parametrize("kit_name, corner", cases("held_idd", HELD_CASES))
def test_held_lo_supply_current_matches_the_sizer(runs, kit_name, corner):
    point = runs["op", kit_name, corner].result()
    wanted = predicted(kit_name, corner)["held_lo"]["idd_ma"]
    assert point["idd_ma"] == pytest.approx(wanted, rel=FIGURE_TOLERANCE, abs=0)


@pytest.mark.parametrize("kit_name, corner", cases("held_if_cm", HELD_CASES))
def test_held_lo_if_common_mode_matches_the_sizer(runs, kit_name, corner):
    point = runs["op", kit_name, corner].result()
    wanted = predicted(kit_name, corner)["held_lo"]["if_cm_v"]
    assert point["if_cm_v"] == pytest.approx(wanted, rel=FIGURE_TOLERANCE, abs=0)


@pytest.mark.parametrize("kit_name, corner, device", cases("sizer_margin", HELD_CASES, SIZER_MARGINS))
def test_margins_match_the_sizer(runs, kit_name, corner, device):
    point = runs["op", kit_name, corner].result()
    wanted = predicted(kit_name, corner)["margins_mv"][device]
    assert point["margin_v"][device] * 1e3 == pytest.approx(wanted, rel=0, abs=SIZER_MARGIN_TOLERANCE_MV)


# LO running

@pytest.mark.parametrize("kit_name, corner", cases("lo_idd", LO_CASES))
def test_running_lo_supply_current_matches_the_sizer(runs, kit_name, corner):
    point = runs["lo", kit_name, corner].result()
    wanted = predicted(kit_name, corner)["idd_ma"]
    assert point["idd_ma"] == pytest.approx(wanted, rel=FIGURE_TOLERANCE, abs=0)


@pytest.mark.parametrize("kit_name, corner", cases("lo_if_cm", LO_CASES))
def test_running_lo_if_common_mode_matches_the_sizer(runs, kit_name, corner):
    point = runs["lo", kit_name, corner].result()
    wanted = predicted(kit_name, corner)["if_cm_v"]
    assert point["if_cm_v"] == pytest.approx(wanted, rel=FIGURE_TOLERANCE, abs=0)

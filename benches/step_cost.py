import argparse
import math
import re
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import jinja2

from ebes import kits, ngspice, sized
from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = "core_tran.sp.j2"
DESIGN = ROOT / "tests" / "cases" / "mixer_sg13g2.hand.json"
LIMITS = ROOT / "signoff" / "mixer_sg13g2.limits.toml"
WORK = ROOT / "build" / "step_cost"

LO_HZ = 2.14e9
LO_DBM = 5.0
RF_HZ = 2.145e9
RF_DBM = -30.0
STOP_S = 1.2e-6
MAX_STEP_S = 1 / (40 * LO_HZ)
IBIAS_A = 50e-6
TIMEOUT_S = 3600

# bench node of each port, with VSS on the deck's ground
NODES = {
    "RFP": "rfp", "RFN": "rfn", "LOP": "lop", "LON": "lon",
    "IFP": "ifp", "IFN": "ifn", "VDD": "vdd", "VSS": "0", "IBIAS": "ibias",
}
REQUIRED_PORTS = ("RFP", "RFN", "LOP", "LON", "IFP", "IFN", "VDD", "VSS")

FIGURES = {
    "marker": re.compile(r"^step_cost points (\S+) reached (\S+)\s*$"),
    "accepted": re.compile(r"^Accepted timepoints = (\S+)\s*$"),
    "rejected": re.compile(r"^Rejected timepoints = (\S+)\s*$"),
    "transient_s": re.compile(r"^Transient analysis time = (\S+)\s*$"),
}

# the run must end at the stop time to this fraction
STOP_TOLERANCE = 1e-6


def peak_differential(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def corner(name, limits=LIMITS):
    """Temperature, supply and model lines of one mixer corner from the locked limits."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise EbesError(f"no limits file at {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise EbesError(f"{limits} is not valid toml: {error}") from None
    if table.get("kit") != kits.load("sg13g2").signoff_kit:
        raise EbesError(f"{limits} is not for the SG13G2 kit")
    found = [c for c in table.get("corner", []) if c.get("name") == name]
    if len(found) != 1:
        raise EbesError(f"{limits} has {len(found)} corners named {name!r}, expected one")
    entry = found[0]
    try:
        model_lines = kits.load("sg13g2").model_lines(entry.get("process"), entry.get("res", "typ"),
                                                       entry.get("cap", "typ"))
    except ValueError as error:
        raise EbesError(f"corner {name}: {error}") from None
    for key in ("temp", "vdd"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise EbesError(f"corner {name}: {key} is not a number")
    return {
        "name": name,
        "temp": entry["temp"],
        "vdd": entry["vdd"],
        "model_lines": model_lines,
    }


def subckt_ports(netlist, cell):
    """Port names of cell in netlist, in the order of its .subckt line."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise EbesError(f"no netlist at {netlist}") from None
    except UnicodeDecodeError:
        raise EbesError(f"{netlist} is not a text netlist") from None

    found = []
    for _, line in ngspice.logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.upper())
            found.append(ports)
    if len(found) != 1:
        raise EbesError(f"{netlist} defines {cell} {len(found)} times, expected once")
    ports = found[0]
    unknown = [p for p in ports if p not in NODES]
    missing = [p for p in REQUIRED_PORTS if p not in ports]
    if unknown or missing or len(set(ports)) != len(ports):
        raise EbesError(f"{cell} ports {' '.join(ports)}: unknown {unknown}, missing {missing}")
    return ports


def common_modes(design):
    """RF and LO common modes: the design's bias, or 0 V where a capacitor couples every input."""
    bias = design.get("bias") or {}
    if all(isinstance(bias.get(k), (int, float)) for k in ("rf_cm_v", "lo_cm_v")):
        return bias["rf_cm_v"], bias["lo_cm_v"]
    coupled = {device["pins"].get("bottom") for device in design.get("devices", [])
               if isinstance(device.get("pins"), dict) and "bottom" in device["pins"]}
    if {"RFP", "RFN", "LOP", "LON"} <= coupled:
        return 0.0, 0.0
    raise EbesError("the design gives no rf_cm_v and lo_cm_v bias and does not couple every input")


def render(netlist, corner_values, design, stop=STOP_S):
    rf_cm, lo_cm = common_modes(design)
    cell = design["cell"]
    ports = subckt_ports(netlist, cell)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(TEMPLATE).render(
        cell=cell,
        corner=corner_values["name"],
        model_lines=corner_values["model_lines"],
        netlist=Path(netlist).resolve(),
        temp=corner_values["temp"],
        vdd=corner_values["vdd"],
        nodes=[NODES[p] for p in ports],
        ibias=IBIAS_A,
        lo_cm=lo_cm,
        lo_half=peak_differential(LO_DBM) / 2,
        lo_hz=LO_HZ,
        rf_cm=rf_cm,
        rf_half=peak_differential(RF_DBM) / 2,
        rf_hz=RF_HZ,
        print_step=MAX_STEP_S,
        max_step=MAX_STEP_S,
        stop=stop,
    )


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise EbesError(f"ngspice printed {name} as {text!r}") from None
    if not math.isfinite(value):
        raise EbesError(f"ngspice printed {name} as {text!r}")
    return value


def _count(name, text):
    value = number(name, text)
    if value != int(value) or value < 0:
        raise EbesError(f"ngspice printed {name} as {text!r}, not a count")
    return int(value)


def parse(log, stop=STOP_S):
    """Accepted steps, rejected steps and the cost of a step from an ngspice log of the deck."""
    matches = {name: [] for name in FIGURES}
    for line in log.splitlines():
        if ngspice.FAILURES.search(line):
            raise EbesError(f"ngspice reported a failure: {line.strip()}")
        for name, pattern in FIGURES.items():
            match = pattern.match(line)
            if match:
                matches[name].append(match.groups())
    for name, found in matches.items():
        if len(found) != 1:
            raise EbesError(f"ngspice printed {name} {len(found)} times, expected once")

    points = _count("the saved points", matches["marker"][0][0])
    reached = number("the last time point", matches["marker"][0][1])
    accepted = _count("the accepted timepoints", matches["accepted"][0][0])
    rejected = _count("the rejected timepoints", matches["rejected"][0][0])
    transient_s = number("the transient analysis time", matches["transient_s"][0][0])

    if abs(reached - stop) > STOP_TOLERANCE * stop:
        raise EbesError(f"the run ended at {reached:g} s, not at the stop time {stop:g} s")
    if points != accepted:
        raise EbesError(f"ngspice accepted {accepted} timepoints but saved {points}")
    if transient_s <= 0:
        raise EbesError(f"ngspice printed a transient analysis time of {transient_s:g} s")
    return {
        "steps": accepted,
        "rejected": rejected,
        "transient_s": transient_s,
        "us_per_step": transient_s / accepted * 1e6,
    }


def run(netlist, corner_name="tt", design_path=DESIGN, limits=LIMITS, work=WORK, stop=STOP_S, timeout=TIMEOUT_S):
    design = sized.load(design_path)
    if design["kit"] != "sg13g2":
        raise EbesError(f"the deck holds SG13G2 model lines, the design is for {design['kit']}")
    kit = kits.load(design["kit"])
    deck = render(netlist, corner(corner_name, limits), design, stop)

    # fresh folder for each run
    Path(work).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{corner_name}_", dir=work))
    start = time.monotonic()
    log = ngspice.run(deck, folder, kit, timeout)
    wall_s = time.monotonic() - start
    figures = parse(log, stop)
    figures.update(wall_s=wall_s, folder=folder)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cost of a transient step of the mixer core in ngspice.")
    parser.add_argument("netlist", help="netlist that defines the block's subcircuit")
    parser.add_argument("--corner", default="tt", help="mixer corner from the limits file")
    parser.add_argument("--design", default=DESIGN, help="sized json that names the cell and its bias")
    parser.add_argument("--limits", default=LIMITS, help="limits file that holds the corners")
    parser.add_argument("--work", default=WORK, help="folder under which each run gets a fresh folder")
    parser.add_argument("--stop", type=float, default=STOP_S, help="simulated time in seconds")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds before ngspice is stopped")
    args = parser.parse_args(argv)
    try:
        figures = run(args.netlist, args.corner, args.design, args.limits, args.work, args.stop, args.timeout)
    except EbesError as error:
        print(f"step_cost: {error}", file=sys.stderr)
        return 1
    print(f"corner       {args.corner}")
    print(f"wall_s       {figures['wall_s']:.2f}")
    print(f"transient_s  {figures['transient_s']:.2f}")
    print(f"steps        {figures['steps']}")
    print(f"rejected     {figures['rejected']}")
    print(f"us_per_step  {figures['us_per_step']:.1f}")
    print(f"folder       {figures['folder']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

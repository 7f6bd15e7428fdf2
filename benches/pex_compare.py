import argparse
import math
import re
import sys
import tempfile
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench_cost  # noqa: E402
import step_cost  # noqa: E402

from ebes import kits, ngspice, sized  # noqa: E402
from ebes.errors import EbesError  # noqa: E402
from ebes.extraction import components  # noqa: E402
from ebes.mixer import benches  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = "sg13g2"
CELL = "mixer_sg13g2"
DESIGN = ROOT / "build" / "sized" / "mixer_sg13g2.json"
LIMITS = ROOT / "signoff" / "mixer_sg13g2.limits.toml"
WORK = ROOT / "build" / "pex_compare"
PORTS = ("RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "VDD", "VSS")
CORNERS = ("tt", "ss_hot")
JOBS = 2
TIMEOUT_S = 1200

# ngspice's global ground, outside every net of the block
GROUND = "0"

# a number with an optional SPICE scale, and nothing after it
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


@dataclass
class Netlist:
    label: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    ties: list = field(default_factory=list)


def number(word):
    """A SPICE value such as 4.7k or 1e15, or None for any other word."""
    match = NUMBER.match(word)
    if not match:
        return None
    result = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return result if math.isfinite(result) else None


def device_models(kit):
    return {name.lower() for name in (kit.nmos, kit.pmos, kit.resistor, kit.capacitor)}


def read(path, cell=CELL, label=None, models=None):
    """Ports, devices, wiring resistors and wiring capacitors of one flat subcircuit.

    A resistor to the global ground is a tie that keeps a floating node defined, such as the
    1e15 ohm resistors that Magic adds, and is kept apart from the wiring.
    """
    models = device_models(kits.load(KIT)) if models is None else models
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise EbesError(f"no netlist at {path}") from None
    except UnicodeDecodeError:
        raise EbesError(f"{path} is not a text netlist") from None

    netlist, ended, names = None, False, set()
    for index, line in ngspice.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path} line {index}"

        # outside the block
        if netlist is None or ended:
            if head == ".end":
                continue
            if head == ".subckt" and netlist is None and len(words) >= 2 and words[1].lower() == cell.lower():
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                netlist = Netlist(label or str(path), ports)
                continue
            if head == ".subckt":
                raise EbesError(f"{where}: subcircuit {' '.join(words[1:2])} besides {cell}, "
                                "and only a flat block is counted")
            raise EbesError(f"{where}: {words[0]} outside the subcircuit {cell}")

        # inside the block
        if head == ".ends":
            ended = True
            continue
        if head in names:
            raise EbesError(f"{where}: a second element named {words[0]}")
        names.add(head)
        if head.startswith("x"):
            netlist.devices.append(instance(words, where, models))
        elif head.startswith("m"):
            if len(words) < 6 or "=" in words[5] or words[5].lower() not in models:
                raise EbesError(f"{where}: {words[0]} is no transistor of the kit with four terminals")
            netlist.devices.append((words[0], words[1:5], words[5].lower()))
        elif head.startswith(("r", "c")):
            value = number(words[3]) if len(words) >= 4 else None
            if value is None:
                if len(words) >= 4 and "=" not in words[3] and words[3].lower() in models:
                    netlist.devices.append((words[0], words[1:3], words[3].lower()))
                    continue
                if len(words) >= 5 and "=" not in words[4] and words[4].lower() in models:
                    netlist.devices.append((words[0], words[1:4], words[4].lower()))
                    continue
                raise EbesError(f"{where}: {words[0]} has neither a value nor a device of the kit")
            if len(words) != 4:
                raise EbesError(f"{where}: a wiring element takes two nodes and a value, not {line.strip()!r}")
            element = (words[0], words[1], words[2], value)
            if head.startswith("r"):
                if not value > 0:
                    raise EbesError(f"{where}: a resistor of {words[3]} ohm")
                (netlist.ties if GROUND in (words[1], words[2]) else netlist.resistors).append(element)
            else:
                if value < 0:
                    raise EbesError(f"{where}: a capacitor of {words[3]} F")
                netlist.capacitors.append(element)
        else:
            raise EbesError(f"{where}: {words[0]} is no device, resistor or capacitor")

    if netlist is None or not ended:
        raise EbesError(f"{path} holds no complete subcircuit {cell}")
    if not netlist.devices:
        raise EbesError(f"{path}: {cell} holds no device")
    return netlist


def instance(words, where, models):
    """An X line as its name, terminals and model, the last word before the parameters."""
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise EbesError(f"{where}: {words[0]} has no terminal or no model")
    model = words[first - 1].lower()
    if model not in models:
        raise EbesError(f"{where}: {words[0]} is an instance of {words[first - 1]}, which is no device of the kit")
    return words[0], words[1:first - 1], model


def nodes(netlist):
    found = set(netlist.ports)
    for _, terminals, _ in netlist.devices:
        found.update(terminals)
    for _, first, second, _ in netlist.resistors + netlist.capacitors + netlist.ties:
        found.update((first, second))
    return found


def port_node(netlist, port):
    """The node of the subcircuit's port of this name, in any case."""
    found = [node for node in netlist.ports if node.upper() == port.upper()]
    if len(found) != 1:
        raise EbesError(f"{netlist.label}: {len(found)} ports named {port}, expected one")
    return found[0]


def port_capacitance(netlist, ports=PORTS):
    """Wiring capacitance in F from each port's net to everything else.

    A net is the port's node and every node that wiring resistors join to it. A capacitor with
    one end on the net counts, and one with both ends on it joins nothing else and does not.
    """
    touched = set()
    for _, terminals, _ in netlist.devices:
        touched.update(terminals)
    for _, first, second, _ in netlist.resistors + netlist.capacitors + netlist.ties:
        touched.update((first, second))

    groups = components(sorted(nodes(netlist)), netlist.resistors)
    group_of = {node: index for index, group in enumerate(groups) for node in group}
    found, owner = {}, {}
    for port in ports:
        node = port_node(netlist, port)
        if node not in touched:
            raise EbesError(f"{netlist.label}: port {port} touches no element")
        group = group_of[node]
        if group in owner:
            raise EbesError(f"{netlist.label}: wiring joins port {port} to port {owner[group]}")
        owner[group] = port
        found[port] = sum(farads for _, first, second, farads in netlist.capacitors
                          if (group_of[first] == group) != (group_of[second] == group))
    return found


def counts(netlist):
    return {
        "devices": len(netlist.devices),
        "resistors": len(netlist.resistors),
        "capacitors": len(netlist.capacitors),
        "ties": len(netlist.ties),
        "nodes": len(nodes(netlist)),
        "by_model": Counter(model for _, _, model in netlist.devices),
    }


def corners(limits=LIMITS, names=CORNERS):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise EbesError(f"no limits file at {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise EbesError(f"{limits} is not valid toml: {error}") from None
    if table.get("kit") != kits.load(KIT).signoff_kit:
        raise EbesError(f"{limits} is not for the SG13G2 kit")
    found = {}
    for name in names:
        entries = [entry for entry in table.get("corner", []) if entry.get("name") == name]
        if len(entries) != 1:
            raise EbesError(f"{limits} has {len(entries)} corners named {name!r}, expected one")
        found[name] = entries[0]
    return found


def conversion_gain(netlist, path, corner_name, corner, design, work, timeout_s=TIMEOUT_S):
    """cg of the project's deck on one netlist at one corner, with its steps and their cost.

    The deck connects the block in the order of its own ports, so a netlist whose ports come in
    another order gets the design's ports in its order, matched by name.
    """
    order = [port.upper() for port in netlist.ports]
    if sorted(order) != sorted(design["ports"]):
        raise EbesError(f"{netlist.label}: ports {' '.join(order)} are not the design's {' '.join(design['ports'])}")
    deck, stop = bench_cost.deck(KIT, corner, "cg", dict(design, ports=order), Path(path).resolve())
    Path(work).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"cg_{corner_name}_", dir=work))
    log = ngspice.run(deck, folder, kits.load(KIT), timeout_s)
    figures = step_cost.parse(log, stop)
    figures.update(benches.post("cg", folder), folder=folder)
    return figures


def labelled(argument):
    label, separator, path = argument.partition("=")
    return (label, path) if separator else (argument, argument)


def table(netlists, capacitances):
    width = max(12, *(len(netlist.label) for netlist in netlists))
    lines = [f"{'':18}" + "".join(f"{netlist.label:>{width + 2}}" for netlist in netlists)]
    found = [counts(netlist) for netlist in netlists]
    for name in ("devices", "resistors", "capacitors", "ties", "nodes"):
        lines.append(f"{name:18}" + "".join(f"{row[name]:>{width + 2}}" for row in found))
    for model in sorted(set().union(*(row["by_model"] for row in found))):
        lines.append(f"{'  ' + model:18}" + "".join(f"{row['by_model'][model]:>{width + 2}}" for row in found))
    for port in PORTS:
        lines.append(f"{'C ' + port + ' fF':18}"
                     + "".join(f"{capacitance[port] * 1e15:>{width + 2}.1f}" for capacitance in capacitances))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counts and port-net capacitance of extracted netlists of the "
                                                 "block, side by side, and optionally their conversion gain.")
    parser.add_argument("netlists", nargs="+", metavar="[LABEL=]NETLIST", help="a netlist that defines the block")
    parser.add_argument("--cell", default=CELL, help="subcircuit of the block")
    parser.add_argument("--cg", action="store_true", help="also run the cg deck on each netlist at each corner")
    parser.add_argument("--corner", action="append", help=f"corner of the limits file (default {' '.join(CORNERS)})")
    parser.add_argument("--design", default=DESIGN, help="sized json that gives the ports and the bias")
    parser.add_argument("--limits", default=LIMITS, help="limits file that holds the corners")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds before a run is stopped")
    parser.add_argument("--work", default=WORK, help="folder under which each run gets a fresh folder")
    args = parser.parse_args(argv)
    if len(args.netlists) < 2:
        parser.error("give two netlists or more")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        read_in = [(read(path, args.cell, label), path) for label, path in map(labelled, args.netlists)]
        netlists = [netlist for netlist, _ in read_in]
        capacitances = [port_capacitance(netlist) for netlist in netlists]
    except EbesError as error:
        print(f"pex_compare: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(netlists, capacitances)))
    if not args.cg:
        return 0

    failed = False
    try:
        design = sized.load(args.design)
        chosen = corners(args.limits, args.corner or CORNERS)
    except EbesError as error:
        print(f"pex_compare: {error}", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        started = [(netlist.label, name, pool.submit(conversion_gain, netlist, path, name, corner, design,
                                                     args.work, args.timeout))
                   for name, corner in chosen.items() for netlist, path in read_in]
        print(f"\n{'netlist':24} {'corner':8} {'cg_db':>8} {'steps':>7} {'transient_s':>11} {'ms_per_step':>11}")
        for label, name, future in started:
            try:
                figures = future.result()
            except EbesError as error:
                print(f"pex_compare: {label} at {name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{label:24} {name:8} {figures['cg_db']:8.3f} {figures['steps']:7d} "
                  f"{figures['transient_s']:11.2f} {figures['us_per_step'] / 1e3:11.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

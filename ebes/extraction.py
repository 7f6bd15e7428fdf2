import hashlib
import re
from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from ebes.errors import EbesError
from ebes.ngspice import logical_lines

# Coupling between two nets under this total goes to ground at both ends. A rule that also
# kept any pair above 2 % of the smaller net's capacitance held the divider's couplings and
# doubled the cost of a step (doc/ci_budget.rst).
COUPLING_KEPT_F = 1e-15

# paths of the ground network above this resistance are dropped, far above the few ohms in
# parallel with them
GROUND_PATH_MAX_OHM = 1e6

SOURCE = re.compile(r"^\* source sha256 ([0-9a-f]{64})$", re.MULTILINE)


def net_of(node):
    """The schematic net of a node of Magic's netlist, which names the pieces of a net NET__*."""
    return node.split("__", 1)[0]


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


@dataclass
class Reduction:
    devices: int = 0
    resistors_in: int = 0
    resistors_out: int = 0
    ground_terminals: int = 0
    ground_resistors: int = 0
    capacitors_in: int = 0
    couplings_kept: int = 0
    couplings_grounded: int = 0
    capacitance_in_f: float = 0.0
    capacitance_out_f: float = 0.0


def value(word, number):
    try:
        result = float(word)
    except ValueError:
        raise EbesError(f"netlist line {number}: {word!r} is not a value") from None
    if not result >= 0:
        raise EbesError(f"netlist line {number}: the value {word} is negative or not a number")
    return result


def parse(text, cell):
    """Ports, devices, wiring resistors and wiring capacitors of the subcircuit cell."""
    ports = None
    devices, resistors, capacitors = [], [], []
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ended:
            if head == ".end":
                continue
            raise EbesError(f"netlist line {number}: {words[0]} after the end of {cell}")
        if head == ".subckt":
            if ports is not None:
                raise EbesError(f"netlist line {number}: a second subcircuit in the extraction of {cell}")
            if len(words) < 2 or words[1] != cell:
                raise EbesError(f"netlist line {number}: subcircuit {words[1:2]} is not {cell}")
            ports = words[2:]
            continue
        if ports is None:
            raise EbesError(f"netlist line {number}: {words[0]} before the subcircuit {cell}")
        if head == ".ends":
            ended = True
        elif head.startswith("x"):
            # terminals run up to the model, the last word before the first parameter
            first = next((index for index, word in enumerate(words) if "=" in word), None)
            if first is None or first < 3:
                raise EbesError(f"netlist line {number}: device {words[0]} has no model or parameters")
            devices.append((words[0], words[1:first - 1], words[first - 1], words[first:]))
        elif head.startswith(("r", "c")):
            if len(words) != 4:
                raise EbesError(f"netlist line {number}: a wiring element takes two nodes and a value")
            element = (words[0], words[1], words[2], value(words[3], number))
            (resistors if head.startswith("r") else capacitors).append(element)
        else:
            raise EbesError(f"netlist line {number}: unexpected {words[0]} in the extraction of {cell}")
    if ports is None or not ended:
        raise EbesError(f"the netlist holds no complete subcircuit {cell}")
    if not devices:
        raise EbesError(f"the extraction of {cell} holds no device")
    return ports, devices, resistors, capacitors


def ground_terminals(devices, ground, quiet_terminals):
    """Pieces of the ground net on a device terminal that carries current."""
    found = []
    for name, terminals, model, _ in devices:
        if model not in quiet_terminals:
            raise EbesError(f"device {name}: the kit names no quiet terminals for model {model}")
        for index, node in enumerate(terminals):
            if index not in quiet_terminals[model] and net_of(node) == ground and node not in found:
                found.append(node)
    return found


def components(nodes, resistors):
    """The nodes split into groups joined by resistors."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, first, second, _ in resistors:
        parent[root(first)] = root(second)
    groups = defaultdict(list)
    for node in nodes:
        groups[root(node)].append(node)
    return list(groups.values())


def ground_network(resistors, kept, ground):
    """The ground net's wiring reduced exactly to resistors between the port and the kept pieces.

    Every other node of the net is eliminated from its conductance matrix (a Kron reduction).
    A group of nodes that holds no kept piece and not the port is left out, and its pieces go to
    the port.
    """
    nodes = sorted({node for _, first, second, _ in resistors for node in (first, second)} | set(kept) | {ground})
    lines, reached = [], set()
    for group in components(nodes, resistors):
        held = [node for node in group if node == ground or node in kept]
        if not held:
            continue
        reached.update(held)
        index = {node: position for position, node in enumerate(group)}
        matrix = np.zeros((len(group), len(group)))
        for _, first, second, ohm in resistors:
            if first in index and first != second:
                if ohm <= 0:
                    raise EbesError(f"a resistor of {ohm} ohm between {first} and {second} in the ground net")
                a, b = index[first], index[second]
                conductance = 1 / ohm
                matrix[a, a] += conductance
                matrix[b, b] += conductance
                matrix[a, b] -= conductance
                matrix[b, a] -= conductance
        keep = [index[node] for node in held]
        drop = [position for position in range(len(group)) if position not in keep]
        reduced = matrix[np.ix_(keep, keep)]
        if drop:
            try:
                reduced = reduced - matrix[np.ix_(keep, drop)] @ np.linalg.solve(
                    matrix[np.ix_(drop, drop)], matrix[np.ix_(drop, keep)])
            except np.linalg.LinAlgError:
                raise EbesError("the ground net's wiring cannot be reduced: a part of it is singular") from None
        for a in range(len(held)):
            for b in range(a + 1, len(held)):
                conductance = -reduced[a, b]
                if conductance > 1 / GROUND_PATH_MAX_OHM:
                    lines.append((f"Rground_{len(lines)}", held[a], held[b], 1 / conductance))
    return lines, reached


def reduce(text, cell, quiet_terminals, ground="VSS", kept_f=COUPLING_KEPT_F):
    """The block's own extraction from Magic's: the ground net reduced, couplings by pair of nets.

    The ground net's wiring becomes exact resistors between its port and the pieces on device
    terminals that carry current (sources, drains and resistor ends), and every other piece of
    it joins the port. Couplings between two other nets are summed by pair: a pair under kept_f
    goes to ground, its whole value at each end, and any other becomes one capacitor between
    the two pieces that held its largest coupling. Devices and the other wiring stay as they are.
    """
    ports, devices, resistors, capacitors = parse(text, cell)
    if ground not in ports:
        raise EbesError(f"{cell} has no port {ground}")
    summary = Reduction(devices=len(devices), resistors_in=len(resistors), capacitors_in=len(capacitors),
                        capacitance_in_f=sum(farads for *_, farads in capacitors))

    kept = ground_terminals(devices, ground, quiet_terminals)
    on_ground = [element for element in resistors if net_of(element[1]) == ground and net_of(element[2]) == ground]
    mixed = [element for element in resistors if (net_of(element[1]) == ground) != (net_of(element[2]) == ground)]
    if mixed:
        raise EbesError(f"the wiring resistor {mixed[0][0]} joins the ground net to another net")
    ground_lines, reached = ground_network(on_ground, kept, ground)
    summary.ground_terminals = len(kept)
    summary.ground_resistors = len(ground_lines)

    def node(name):
        if net_of(name) != ground:
            return name
        return name if name in reached and name != ground else ground

    device_lines = [" ".join([name, *(node(t) for t in terminals), model, *parameters])
                    for name, terminals, model, parameters in devices]
    wiring = [(name, first, second, ohm) for name, first, second, ohm in resistors
              if net_of(first) != ground]

    kept_capacitors, to_ground = [], defaultdict(float)
    pairs = defaultdict(list)
    for name, first, second, farads in capacitors:
        first, second = node(first), node(second)
        if first == second:
            continue
        if net_of(first) == ground or net_of(second) == ground:
            other = second if net_of(first) == ground else first
            to_ground[other] += farads
        elif net_of(first) == net_of(second):
            kept_capacitors.append((name, first, second, farads))
        else:
            pairs[tuple(sorted((net_of(first), net_of(second))))].append((name, first, second, farads))
    for (first_net, second_net), members in sorted(pairs.items()):
        pair_f = sum(member[3] for member in members)
        if pair_f < kept_f:
            for _, first, second, farads in members:
                to_ground[first] += farads
                to_ground[second] += farads
            summary.couplings_grounded += len(members)
        else:
            _, first, second, _ = max(members, key=lambda member: member[3])
            kept_capacitors.append((f"Cpair_{first_net}_{second_net}", first, second, pair_f))
            summary.couplings_kept += 1
    kept_capacitors += [(f"Cground_{index}", name, ground, farads)
                        for index, (name, farads) in enumerate(sorted(to_ground.items()))]

    summary.resistors_out = len(wiring) + len(ground_lines)
    summary.capacitance_out_f = sum(farads for *_, farads in kept_capacitors)
    lines = [
        f"* {cell}, extracted by Magic and reduced by ebes.extraction",
        f"* source sha256 {digest(text)}",
        f".subckt {cell} {' '.join(ports)}",
        *device_lines,
        *(f"{name} {first} {second} {ohm:.6g}" for name, first, second, ohm in wiring + ground_lines),
        *(f"{name} {first} {second} {farads:.6g}" for name, first, second, farads in kept_capacitors),
        f".ends {cell}",
        "",
    ]
    return "\n".join(lines), summary


def check_source(reduced_text, source_text):
    """Refuse a reduced netlist that was not made from this source netlist."""
    found = SOURCE.search(reduced_text)
    if not found:
        raise EbesError("the reduced netlist names no source digest")
    if found.group(1) != digest(source_text):
        raise EbesError("the reduced netlist was made from another extraction; run make reduced")

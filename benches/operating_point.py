import argparse
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from step_cost import LIMITS, NODES, common_modes, corner, number, subckt_ports  # noqa: E402

from ebes import kits, ngspice, sized  # noqa: E402
from ebes.errors import EbesError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "build" / "sized" / "mixer_sg13g2.json"
WORK = ROOT / "build" / "operating_point"
TIMEOUT_S = 600

# the extraction may move each figure by this fraction of the schematic's
TOLERANCE = 0.05

FIGURES = ("ifp_v", "ifn_v", "idd_ma")
LINE = re.compile(r"^op (\w+) = (\S+)\s*$")


def render(netlist, corner_values, design):
    """An .op deck of the block with its supply, IBIAS and its inputs at their common modes."""
    cell = design["cell"]
    ports = subckt_ports(netlist, cell)
    rf_cm, lo_cm = common_modes(design)
    nodes = [NODES[port] for port in ports]
    lines = [f"* operating point of {cell} at {corner_values['name']}", *corner_values["model_lines"],
             f'.include "{Path(netlist).resolve()}"', f".temp {corner_values['temp']}", ".option num_threads=1",
             f"VDD vdd 0 {corner_values['vdd']}"]
    if "ibias" in nodes:
        ibias_ua = (design.get("bias") or {}).get("ibias_ua")
        if isinstance(ibias_ua, bool) or not isinstance(ibias_ua, (int, float)) or ibias_ua <= 0:
            raise EbesError("the block has an IBIAS pin and the design gives no ibias_ua")
        lines.append(f"IBIAS vdd ibias {ibias_ua * 1e-6}")
    lines += [f"VRFP rfp 0 {rf_cm}", f"VRFN rfn 0 {rf_cm}", f"VLOP lop 0 {lo_cm}", f"VLON lon 0 {lo_cm}",
              f"X1 {' '.join(nodes)} {cell}",
              ".control", "op",
              'echo "op ifp_v = $&v(ifp)"', 'echo "op ifn_v = $&v(ifn)"',
              "let idd_ma = -i(vdd) * 1e3", 'echo "op idd_ma = $&idd_ma"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log):
    """The three figures of the deck, each printed once as a finite number."""
    found = {}
    for line in log.splitlines():
        if ngspice.FAILURES.search(line):
            raise EbesError(f"ngspice reported a failure: {line.strip()}")
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise EbesError(f"ngspice printed {name} twice")
        found[name] = number(name, text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise EbesError(f"ngspice printed no {', '.join(missing)}")
    return found


def compare(reference, other, tolerance=TOLERANCE):
    """The figures of other that differ from the reference by more than the tolerance, with their error."""
    misses = []
    for name in FIGURES:
        if reference[name] == 0:
            raise EbesError(f"the reference {name} is zero, so no relative error can be taken")
        error = other[name] / reference[name] - 1
        if abs(error) > tolerance:
            misses.append((name, reference[name], other[name], error))
    return misses


def run(netlist, design, corner_name="tt", limits=LIMITS, work=WORK, timeout=TIMEOUT_S):
    kit = kits.load(design["kit"])
    deck = render(netlist, corner(corner_name, limits), design)
    Path(work).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{corner_name}_", dir=work))
    return parse(ngspice.run(deck, folder, kit, timeout))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The block's operating point on two netlists, compared.")
    parser.add_argument("schematic", help="netlist of the schematic")
    parser.add_argument("extracted", help="netlist of the extracted layout")
    parser.add_argument("--design", default=DESIGN, help="sized json that names the cell and its bias")
    parser.add_argument("--corner", default="tt", help="mixer corner from the limits file")
    args = parser.parse_args(argv)
    try:
        design = sized.load(args.design)
        reference = run(args.schematic, design, args.corner)
        other = run(args.extracted, design, args.corner)
        misses = compare(reference, other)
    except EbesError as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name:8} schematic {reference[name]:.6g}  extracted {other[name]:.6g}  "
              f"error {100 * (other[name] / reference[name] - 1):+.2f} %")
    for name, _, _, error in misses:
        print(f"operating_point: {name} moves {100 * error:+.2f} % after extraction, more than "
              f"{100 * TOLERANCE:g} %", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import sys
import tomllib
from pathlib import Path

from ebes import kits
from ebes.errors import EbesError
from ebes.mixer import benches, noise

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 1800
SEED = 1


def corner_of(kit_name, name, root=ROOT):
    path = Path(root) / "signoff" / f"mixer_{kit_name}.limits.toml"
    try:
        with open(path, "rb") as handle:
            corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise EbesError(f"cannot read the corners of {path}: {error}") from None
    if name not in corners:
        raise EbesError(f"{path} has no corner {name}")
    return corners[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The nf bench's estimator against .noise with the LO held.")
    parser.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    parser.add_argument("--corner", default="tt", help="corner of the limits file")
    parser.add_argument("--sized", required=True, help="the sized json of the block")
    parser.add_argument("--schematic", required=True, help="the schematic netlist, whose lines give each element")
    parser.add_argument("--netlist", required=True, help="the netlist to simulate, the schematic or an extraction")
    parser.add_argument("--work", required=True, help="folder of the runs")
    parser.add_argument("--root", default=ROOT, help="the project, whose limits file gives the corner")
    args = parser.parse_args(argv)
    try:
        corner = corner_of(args.kit, args.corner, args.root)
        design = json.loads(Path(args.sized).read_text())
        prefix = benches.header(args.kit, corner, args.netlist)
        estimate, reference, _ = noise.static(design, Path(args.schematic).read_text(), Path(args.netlist).read_text(),
                                              prefix, kits.load(args.kit), args.work, corner["vdd"], corner["temp"],
                                              TIMEOUT_S, SEED)
        print(f"static transient density = {estimate:.6g}")
        print(f"static .noise density = {reference:.6g}")
        difference = noise.compare(estimate, reference)
    except (EbesError, OSError, ValueError) as error:
        print(f"nf_static: {error}", file=sys.stderr)
        return 1
    print(f"static difference = {difference:.4g} dB, within {noise.STATIC_TOLERANCE_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

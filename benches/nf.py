import argparse
import json
import os
import sys
from pathlib import Path

from ebes import kits
from ebes.errors import EbesError
from ebes.mixer import benches, noise

TIMEOUT_S = 3600

# signoff sets SIGNOFF_SEED for mismatch samples only, so a run without them takes this one
SEED = 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="The DSB noise figure of a mixer, as a signoff command bench.")
    parser.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    parser.add_argument("--sized", required=True, help="the sized json of the block")
    parser.add_argument("--schematic", required=True, help="the schematic netlist, whose lines give each element")
    parser.add_argument("--record", type=float, default=noise.RECORD_S, help="record after the settling, in s")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        folder = Path(benches.signoff_setting("SIGNOFF_DIR"))
        netlist = benches.signoff_setting("SIGNOFF_NETLIST")
        prefix = [f'.include "{benches.signoff_setting("SIGNOFF_HEADER")}"', f'.include "{netlist}"']
        vdd = float(benches.signoff_setting("SIGNOFF_VDD"))
        temperature = float(benches.signoff_setting("SIGNOFF_TEMP"))
        seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
        design = json.loads(Path(args.sized).read_text())
        schematic = Path(args.schematic).read_text()
        figures = noise.running(design, schematic, Path(netlist).read_text(), prefix, kit, folder, vdd, temperature,
                                args.record, TIMEOUT_S, seed)
    except (EbesError, OSError, KeyError, ValueError) as error:
        print(f"nf: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

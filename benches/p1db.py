import argparse
import itertools
import json
import sys
from pathlib import Path

from ebes import kits, ngspice, spectrum
from ebes.errors import EbesError
from ebes.mixer import benches

TIMEOUT_S = 1800


def main(argv=None):
    parser = argparse.ArgumentParser(description="The p1db sweep of a mixer, as a signoff command bench.")
    parser.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    parser.add_argument("--benches", required=True, help="folder of the rendered benches, build/benches/KIT")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        corner = benches.signoff_setting("SIGNOFF_CORNER")
        folder = Path(benches.signoff_setting("SIGNOFF_DIR"))
        header = benches.signoff_setting("SIGNOFF_HEADER")
        netlist = benches.signoff_setting("SIGNOFF_NETLIST")
        body = (Path(args.benches) / "p1db.sp").read_text()
        predictions = json.loads((Path(args.benches) / "p1db.json").read_text())["predicted_p1db_dbm"]
        if corner not in predictions:
            raise EbesError(f"p1db.json has no prediction at {corner}")

        # each step a fresh run from the operating point, in a folder of its own
        count = itertools.count()

        def gain_at(power_dbm):
            step = folder / f"step_{next(count):02d}"
            deck = benches.step_deck(body, header, netlist, spectrum.dbm_to_peak(power_dbm))
            ngspice.run(deck, step, kit, TIMEOUT_S)
            gain = benches.step_gain(ngspice.read_raw(step / benches.PLANS["p1db"].raw), power_dbm)
            print(f"step {step.name} at {power_dbm:.2f} dBm: gain {gain:.4f} dB", file=sys.stderr)
            return gain

        result = benches.sweep(gain_at, float(predictions[corner]))
    except (EbesError, OSError, KeyError, ValueError) as error:
        print(f"p1db: {error}", file=sys.stderr)
        return 1
    print(f"p1db_dbm = {result.p1db_dbm:.6g}")
    print(f"p1db_lower_bound = {int(result.lower_bound)}")
    print(f"p1db_reference_gain_db = {result.reference_gain_db:.6g}")
    print(f"p1db_steps = {len(result.steps)}")
    print(f"p1db_restarted = {int(result.restarted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

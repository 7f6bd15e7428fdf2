import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ebes import sized
from ebes.errors import EbesError
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sg13g2", "sky130")
TOLERANCE_DB = 1.5
TIMEOUT_S = 1800

# Listed misses by (kit, corner): printed, and they fail the test only when they pass. None at present.
LISTED_MISSES = {}


def limit_corners(kit_name, root=ROOT):
    path = root / "signoff" / f"mixer_{kit_name}.limits.toml"
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EbesError(f"cannot read the corners of {path}: {error}") from None
    if not entries:
        raise EbesError(f"{path} names no corner")
    return {entry["name"]: entry for entry in entries}


def misses(rows, tolerance_db=TOLERANCE_DB):
    """Rows of (kit, corner, predicted, simulated) whose difference lies beyond the tolerance either way."""
    found = []
    for kit_name, corner, predicted, simulated in rows:
        for name, figure in (("predicted", predicted), ("simulated", simulated)):
            if not isinstance(figure, (int, float)) or figure != figure:
                raise EbesError(f"{kit_name} at {corner}: the {name} CG {figure!r} is not a number")
        if abs(simulated - predicted) > tolerance_db:
            found.append((kit_name, corner, predicted, simulated))
    return found


def simulate(kit_name, corner_name, corner, work, root=ROOT):
    body = (root / "build" / "benches" / kit_name / "cg.sp").read_text()
    netlist = root / "build" / "views" / f"mixer_{kit_name}.spice"
    folder = Path(work) / f"{kit_name}_{corner_name}"
    return benches.run_own("cg", body, kit_name, corner, netlist, folder, TIMEOUT_S)["cg_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The sizer's CG prediction against the schematic at every corner.")
    parser.add_argument("--work", default=ROOT / "build" / "cg_prediction", help="folder of the runs")
    args = parser.parse_args(argv)

    try:
        jobs = []
        with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
            for kit_name in KITS:
                design = sized.load(ROOT / "build" / "sized" / f"mixer_{kit_name}.json")
                for corner_name, corner in limit_corners(kit_name).items():
                    predicted = design["predicted"][corner_name]["cg_db"]
                    future = pool.submit(simulate, kit_name, corner_name, corner, args.work)
                    jobs.append((kit_name, corner_name, predicted, future))
            rows = [(kit_name, corner, predicted, future.result()) for kit_name, corner, predicted, future in jobs]
        missed = misses(rows)
    except (EbesError, OSError, KeyError) as error:
        print(f"cg_prediction: {error}", file=sys.stderr)
        return 1
    failed, listed, mended = verdict(rows, missed)

    print(f"{'kit':8} {'corner':8} {'predicted':>10} {'simulated':>10} {'difference':>10}")
    for kit_name, corner, predicted, simulated in rows:
        print(f"{kit_name:8} {corner:8} {predicted:10.2f} {simulated:10.2f} {simulated - predicted:+10.2f}")
    for kit_name, corner, predicted, simulated in listed:
        print(f"listed miss: {kit_name} at {corner}, predicted {predicted:.2f} dB, simulated {simulated:.2f} dB "
              f"({LISTED_MISSES[kit_name, corner]})")
    for kit_name, corner in mended:
        print(f"CG prediction: the listed miss at {kit_name} {corner} now holds; take it off the list")
    for kit_name, corner, predicted, simulated in failed:
        print(f"CG prediction missed by more than {TOLERANCE_DB} dB: {kit_name} at {corner}, "
              f"predicted {predicted:.2f} dB, simulated {simulated:.2f} dB")
    return 1 if failed or mended else 0


def verdict(rows, missed, listed_misses=LISTED_MISSES):
    """Misses that fail, listed misses that stay missed, and listed misses that now hold."""
    failed = [row for row in missed if row[:2] not in listed_misses]
    listed = [row for row in missed if row[:2] in listed_misses]
    simulated = {row[:2] for row in rows}
    mended = [key for key in listed_misses if key in simulated and key not in {row[:2] for row in missed}]
    return failed, listed, mended


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import step_cost  # noqa: E402

from ebes import kits, ngspice, sized, spectrum  # noqa: E402
from ebes.errors import EbesError  # noqa: E402
from ebes.mixer import benches  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "bench_cost"
TIMEOUT_S = 3600

# the netlist that signoff simulates for each kit
NETLISTS = {
    "sg13g2": ROOT / "build" / "reduced" / "mixer_sg13g2.spice",
    "sky130": ROOT / "build" / "views" / "mixer_sky130.spice",
}

# each bench once; p1db as its reference step, which costs what any step of the sweep costs
RUNS = ("iip3", "cg", "p1db", "idd")

# lines after the deck's run that print what step_cost.parse reads
MEASURE = ["let points = length(time)", "let reached = time[points - 1]",
           "echo step_cost points $&points reached $&reached", "rusage all"]


def corners(kit_name, root=ROOT):
    path = root / "signoff" / f"mixer_{kit_name}.limits.toml"
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def deck(kit_name, corner, bench, design, netlist):
    plan = benches.PLANS[bench]
    tones = [(plan.rf_hz[0], spectrum.dbm_to_peak(benches.REFERENCE_DBM))] if bench == "p1db" else None
    body = benches.own_deck(benches.render(plan, design, tones=tones), kit_name, corner, netlist)
    if "\nrun\n" not in body:
        raise EbesError(f"the rendered {bench} deck has no run line")
    return body.replace("\nrun\n", "\nrun\n" + "\n".join(MEASURE) + "\n", 1), plan.stop_s


def measure(kit_name, corner_name, corner, bench, work):
    design = sized.load(ROOT / "build" / "sized" / f"mixer_{kit_name}.json")
    text, stop = deck(kit_name, corner, bench, design, NETLISTS[kit_name])
    Path(work).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{kit_name}_{corner_name}_{bench}_", dir=work))
    start = time.monotonic()
    log = ngspice.run(text, folder, kits.load(kit_name), TIMEOUT_S)
    figures = step_cost.parse(log, stop)
    figures["wall_s"] = time.monotonic() - start
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time and steps of each mixer bench at each corner.")
    parser.add_argument("--kit", action="append", choices=sorted(NETLISTS), help="kit (default both); may repeat")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--work", default=WORK, help="folder under which each run gets a fresh folder")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("bench_cost: --jobs must be at least 1", file=sys.stderr)
        return 1

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            started = [(kit_name, corner_name, bench,
                        pool.submit(measure, kit_name, corner_name, corner, bench, args.work))
                       for kit_name in args.kit or sorted(NETLISTS)
                       for bench in RUNS
                       for corner_name, corner in corners(kit_name).items()]
            rows = [(kit_name, corner_name, bench, future.result()) for kit_name, corner_name, bench, future in started]
    except (EbesError, OSError, KeyError) as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1

    print(f"{'kit':8} {'corner':8} {'bench':6} {'steps':>7} {'rejected':>8} {'transient_s':>11} {'ms_per_step':>11} "
          f"{'wall_s':>7}")
    for kit_name, corner_name, bench, figures in rows:
        print(f"{kit_name:8} {corner_name:8} {bench:6} {figures['steps']:7d} {figures['rejected']:8d} "
              f"{figures['transient_s']:11.2f} {figures['us_per_step'] / 1e3:11.3f} {figures['wall_s']:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

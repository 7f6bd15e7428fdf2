import argparse
import os
import sys
import time
from pathlib import Path

from ebes import kits, tables
from ebes.errors import EbesError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff"
OUT = ROOT / "build" / "table_cost"
JOBS = 2


def progress(line):
    print(line, file=sys.stderr)


def timed_build(kit_names, out_folder, jobs):
    """Seconds of each kit and corner, and the wall time of the whole build."""
    start = time.monotonic()
    built = tables.build_all(kit_names, None, str(out_folder), str(LIMITS), jobs, progress)
    wall_s = time.monotonic() - start
    return {(kit_name, corner_name): seconds for kit_name, corner_name, seconds in built}, wall_s


def run(kit_names, jobs, out_folder):
    wanted = [(kit_name, corner_name) for kit_name in kit_names
              for corner_name in sorted(tables.corners(kit_name, LIMITS)[0])]

    # serial first, then parallel
    serial, serial_wall_s = timed_build(kit_names, Path(out_folder) / "serial", 1)
    parallel, parallel_wall_s = timed_build(kit_names, Path(out_folder) / "parallel", jobs)

    for mode, seconds in (("serial", serial), ("parallel", parallel)):
        if sorted(seconds) != sorted(wanted):
            raise EbesError(f"the {mode} build returned {len(seconds)} tables, expected {len(wanted)}")
    rows = [(kit_name, corner_name, serial[kit_name, corner_name], parallel[kit_name, corner_name])
            for kit_name, corner_name in wanted]
    return rows, serial_wall_s, parallel_wall_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build time of the gm/ID tables of each kit and corner, "
                                                 "serial and in parallel.")
    parser.add_argument("--kit", action="append", choices=kits.KITS,
                        help="kit to build, repeatable (default all kits)")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"workers of the parallel build (default {JOBS}, the cores of CI)")
    parser.add_argument("--out", default=OUT, help="folder that gets the serial and parallel tables")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    kit_names = list(dict.fromkeys(args.kit or kits.KITS))

    try:
        rows, serial_wall_s, parallel_wall_s = run(kit_names, args.jobs, args.out)
    except EbesError as error:
        print(f"table_cost: {error}", file=sys.stderr)
        return 1

    print(f"{'kit':<8} {'corner':<8} {'serial_s':>9} {'parallel_s':>11}")
    for kit_name, corner_name, serial_s, parallel_s in rows:
        print(f"{kit_name:<8} {corner_name:<8} {serial_s:>9.1f} {parallel_s:>11.1f}")
    print(f"serial_wall_s    {serial_wall_s:.1f}")
    print(f"parallel_wall_s  {parallel_wall_s:.1f}")
    print(f"jobs             {args.jobs}")
    print(f"host_cores       {os.cpu_count()}")

    # os.cpu_count ignores taskset, so a pinned run shows the cores it may use too
    print(f"usable_cores     {len(os.sched_getaffinity(0))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

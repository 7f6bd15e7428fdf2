import argparse
import hashlib
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

from ebes import datasheet, kits, ngspice, sized, spectrum
from ebes.errors import EbesError
from ebes.mixer import benches, specification
from ebes.mixer.report import commit_name

ROOT = Path(__file__).resolve().parents[1]
KIT = "sg13g2"
CORNER = "tt"
TIMEOUT_S = 1800

# The LO stays at 2140 MHz and one RF tone moves, so that the chart shows the gain against IF
# on both sidebands. The points in the band lie on both sides of the LO, and those beyond it
# reach IF 1 GHz on each side. 2110 and 2160 MHz are the cg bench's own tones, which the
# datasheet holds to signoff's cg at tt.
RF_MHZ = (1140, 1840, 2040, 2110, 2130, 2150, 2160, 2170, 2240, 2440, 3140)


def plan_at(rf_hz, max_step_s):
    """The cg plan with one tone at rf_hz, rendered from its own template."""
    plan = replace(benches.PLANS["cg"], name="gain_sweep", rf_hz=(rf_hz,), max_step_s=max_step_s)
    plan.check()
    return plan


def run_point(rf_mhz, design, corner, netlist, folder, max_step_s):
    """Gain in dB of one tone at rf_mhz, and the ngspice core time of its run."""
    plan = plan_at(rf_mhz * 1e6, max_step_s)
    body = benches.render(plan, design, title=f"gain sweep of {design['cell']} at RF {rf_mhz} MHz")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(benches.own_deck(body, KIT, corner, netlist), folder, kits.load(KIT), TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = benches.gains(plan, ngspice.read_raw(Path(folder) / plan.raw), spectrum.dbm_to_peak(plan.tone_dbm))
    (gain,) = found.values()
    return gain, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conversion gain of the SG13G2 mixer at tt against RF frequency, "
                                                 "on its reduced extraction, for the datasheet's chart.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "reduced" / "mixer_sg13g2.spice")
    parser.add_argument("--sized", type=Path, default=ROOT / "build" / "sized" / "mixer_sg13g2.json")
    parser.add_argument("--rf-mhz", type=int, action="append", help="RF of one point in MHz (default the chart's "
                                                                      "points); may repeat")
    parser.add_argument("--max-step-ps", type=float, help="maximum time step (default the benches' step)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each single-threaded")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gain_sweep", help="folder of the runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "images" / "mixer_sg13g2_gain.csv")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        design = sized.load(args.sized)
        corners, _ = specification.read_limits(ROOT / "signoff" / f"mixer_{KIT}.limits.toml", KIT)
        if CORNER not in corners:
            raise EbesError(f"the limits file has no corner {CORNER}")
        corner = corners[CORNER]
        max_step_s = args.max_step_ps * 1e-12 if args.max_step_ps else benches.MAX_STEP_S
        points = sorted(set(args.rf_mhz or RF_MHZ))
        for rf_mhz in points:
            plan_at(rf_mhz * 1e6, max_step_s)

        if not args.netlist.is_file():
            raise EbesError(f"no netlist at {args.netlist}; make reduced builds it")

        # every point runs on a copy taken now, because the build may replace the netlist
        args.work.mkdir(parents=True, exist_ok=True)
        netlist = args.work / args.netlist.name
        shutil.copyfile(args.netlist, netlist)
        header = {
            "commit": commit_name(),
            "netlist": os.path.relpath(args.netlist, ROOT),
            "netlist_sha256": digest(netlist),
            "sized_sha256": digest(args.sized),
            "corner": f"{CORNER}, {corner['vdd']:g} V, {corner['temp']:g} C",
            "lo": f"{benches.LO_HZ / 1e6:g} MHz at {benches.LO_DBM:g} dBm",
            "tone": f"{benches.PLANS['cg'].tone_dbm:g} dBm",
            "window": f"{benches.SETTLE_S * 1e9:g} ns of settling, {benches.PLANS['cg'].window_s * 1e9:g} ns",
            "max_step_ps": f"{max_step_s * 1e12:.6g}",
            "ngspice": ngspice.version(),
        }
    except (EbesError, OSError) as error:
        print(f"gain_sweep: {error}", file=sys.stderr)
        return 1

    load_start = os.getloadavg()[0]
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {rf_mhz: pool.submit(run_point, rf_mhz, design, corner, netlist, args.work / f"rf_{rf_mhz}",
                                       max_step_s)
                   for rf_mhz in points}
        found, failed = {}, []
        for rf_mhz, future in futures.items():
            try:
                found[rf_mhz] = future.result()
            except Exception as error:
                # a failed point fails the sweep, after the others have run
                failed.append(f"RF {rf_mhz} MHz: {type(error).__name__}: {error}")
    wall_s = time.monotonic() - start
    if failed:
        print("gain_sweep: " + "; ".join(failed), file=sys.stderr)
        return 1

    core_s = sum(core for _, core in found.values())
    header.update({
        "host": f"{os.cpu_count()} cores, load average {load_start:.1f} at the start and {os.getloadavg()[0]:.1f} "
                f"at the end, {args.jobs} runs at once",
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "time": f"{len(found)} runs, {core_s:.0f} core-seconds, {wall_s:.0f} s of wall time",
    })
    rows = [datasheet.SweepPoint(rf_mhz, gain, core) for rf_mhz, (gain, core) in found.items()]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    datasheet.write_sweep(args.out, header, rows)
    print(args.out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

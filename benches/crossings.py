import argparse
import csv
import hashlib
import itertools
import math
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ebes import kits, ngspice, sized
from ebes.errors import EbesError
from ebes.mixer import benches

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sg13g2", "sky130")

NETLISTS = {
    "sg13g2": ("reduced extraction", ROOT / "build" / "reduced" / "mixer_sg13g2.spice"),
    "sky130": ("schematic", ROOT / "build" / "views" / "mixer_sky130.spice"),
}
LAYOUTS = {"sg13g2": ROOT / "build" / "gds" / "mixer_sg13g2.gds"}
SIZED = {kit: ROOT / "build" / "sized" / f"mixer_{kit}.json" for kit in KITS}

# The plan's long form of cg: a third tone at RF 2139 MHz (IF 1 MHz) beside the two of cg,
# read over 1 us, 2140 LO periods.
LONG_CG = replace(benches.PLANS["cg"], rf_hz=(2110e6, 2139e6, 2160e6), window_s=1e-6, grid_hz=1e6)
IDD = benches.PLANS["idd"]

# the benches that the study runs, by the bench name that a row's figure carries
STUDIED = ("cg", "idd")

# Skewed processes that each kit adds to ss and ff. SG13G2's sf and fs give sg13_lv_nmos
# parameters halfway between tt and ss or ff (cornerMOSlv.lib), so they lie inside the span
# of the NMOS-only core. SKY130's sf moves nfet_01v8 further than ff (vth0 -27 mV against
# -15 mV, u0 +5 % against +2 %) and fs further than ss, so they are crossed as well.
SKEWED = {"sg13g2": (), "sky130": ("sf", "fs")}

# the operating range's supply, as a share of the kit's nominal
SUPPLY_SPAN = 0.10

# CG this far under a row's minimum is half the voltage gain that the row asks for or less
COLLAPSE_BELOW_ROW_DB = 6.0

# a hang guard only; a run that reaches it fails its crossing
TIMEOUT_S = 3600

FIELDS = ("crossing", "signoff_corner", "process", "res", "cap", "temp", "vdd",
          "cg_db", "cg_if1_db", "cg_if20_db", "cg_if30_db", "idd_ma", "if_cm_v",
          "verdict", "reasons", "cg_core_s", "idd_core_s")


@dataclass(frozen=True)
class Crossing:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    signoff: str = ""

    @property
    def name(self):
        return f"{self.process}_res_{self.res}_cap_{self.cap}_{self.temp:g}C_{self.vdd:g}V"

    @property
    def corner(self):
        return {"process": self.process, "res": self.res, "cap": self.cap, "temp": self.temp, "vdd": self.vdd}


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    unit: str = ""


@dataclass(frozen=True)
class Verdict:
    status: str
    reasons: tuple = ()


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise EbesError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise EbesError(f"{path} is not TOML: {error}") from None
    for section in ("corner", "spec"):
        if not isinstance(table.get(section), list) or not table[section]:
            raise EbesError(f"{path} has no [[{section}]]")
    return table


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EbesError(f"{what} {value!r} is not a number")
    return float(value)


def rows(table):
    """The rows of a limits table whose figures the study's benches print."""
    found = []
    for entry in table["spec"]:
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in STUDIED:
            continue
        if not figure or ("min" not in entry and "max" not in entry):
            raise EbesError(f"row {entry.get('name')!r} gives no figure or no limit")
        found.append(Row(
            name=entry.get("name", figure), bench=bench, figure=figure,
            minimum=number(entry["min"], f"the minimum of row {entry.get('name')}") if "min" in entry else None,
            maximum=number(entry["max"], f"the maximum of row {entry.get('name')}") if "max" in entry else None,
            stretch=bool(entry.get("stretch", False)), unit=entry.get("unit", "")))
    if not any(row.bench == "cg" for row in found) or not any(row.bench == "idd" for row in found):
        raise EbesError("the limits give no row for both cg and idd, so a crossing cannot be judged")
    return found


def passive_pairs(kit, process):
    """(res, cap) pairs of the kit's extremes that its module can load with the process."""
    extremes = [corner for corner in kit.passive_corners if corner != "typ"]
    if not extremes:
        raise EbesError(f"the kit module {kit.name} names no passive extreme")
    pairs = []
    for res, cap in itertools.product(extremes, extremes):
        try:
            kit.model_lines(process, res, cap)
        except ValueError:
            continue
        pairs.append((res, cap))
    return pairs


def crossings(kit_name, table):
    """Every crossing of the transistor, resistor and capacitor extremes, temperature and supply."""
    kit = kits.load(kit_name)
    corners = table["corner"]
    try:
        temps = sorted({number(corner["temp"], "a corner's temp") for corner in corners})
        supplies = sorted({number(corner["vdd"], "a corner's vdd") for corner in corners})
        processes = sorted({corner["process"] for corner in corners} - {"tt"})
    except KeyError as error:
        raise EbesError(f"a corner of the limits gives no {error}") from None
    if not processes:
        raise EbesError("the limits name no transistor extreme")
    unknown = [process for process in (*processes, *SKEWED[kit_name]) if process not in kit.processes]
    if unknown:
        raise EbesError(f"the kit module {kit_name} has no process {', '.join(unknown)}")

    # the limits' supplies must span the operating range, or the crossings would miss its ends
    expected = (kit.vdd_nominal * (1 - SUPPLY_SPAN), kit.vdd_nominal * (1 + SUPPLY_SPAN))
    ends = (supplies[0], supplies[-1])
    if any(abs(end - want) > 1e-6 for end, want in zip(ends, expected)):
        raise EbesError(f"the limits' supplies run from {ends[0]:g} to {ends[1]:g} V, not the "
                        f"operating range {expected[0]:g} to {expected[1]:g} V")
    if len(temps) < 2:
        raise EbesError("the limits give one temperature only")

    found = []
    for process in [*processes, *SKEWED[kit_name]]:
        for (res, cap), temp, vdd in itertools.product(passive_pairs(kit, process), (temps[0], temps[-1]), ends):
            crossing = Crossing(process, res, cap, temp, vdd)
            found.append(replace(crossing, signoff=signoff_corner(crossing, corners)))
    return found


def signoff_corner(crossing, corners):
    """The name of the limits' corner that is this crossing, or an empty string."""
    for corner in corners:
        same = (corner.get("process") == crossing.process and corner.get("res", "typ") == crossing.res
                and corner.get("cap", "typ") == crossing.cap and corner.get("temp") == crossing.temp
                and corner.get("vdd") == crossing.vdd)
        if same:
            return corner["name"]
    return ""


def collapse_floor(design):
    """The highest switch-source voltage that the sizer predicts; an IF common mode at or below
    it leaves the switches no drain-source voltage."""
    try:
        return max(number(figures["operating_point"]["input_drain_v"], f"input_drain_v at {corner}")
                   for corner, figures in design["predicted"].items())
    except (KeyError, TypeError, AttributeError) as error:
        raise EbesError(f"the sized json gives no switch-source voltage at every corner: {error}") from None
    except ValueError:
        raise EbesError("the sized json predicts no corner") from None


def judge(result, limits, floor_v):
    """The verdict of one crossing: error, collapsed, miss or pass, with the reasons."""
    if "error" in result:
        return Verdict("error", (f"did not run: {result['error']}",))
    wanted = [row.figure for row in limits] + ["cg_db", "if_cm_v"]
    garbled = []
    values = {}
    for figure in wanted:
        value = result.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            garbled.append(f"{figure} is {value!r}, not a number")
        else:
            values[figure] = float(value)
    if garbled:
        return Verdict("error", tuple(garbled))

    collapsed = []
    for row in limits:
        if row.bench == "cg" and row.minimum is not None and values[row.figure] <= row.minimum - COLLAPSE_BELOW_ROW_DB:
            collapsed.append(f"{row.figure} {values[row.figure]:.2f} dB, {COLLAPSE_BELOW_ROW_DB:g} dB or more "
                             f"under the row's {row.minimum:g} dB")
    if values["if_cm_v"] <= floor_v:
        collapsed.append(f"if_cm_v {values['if_cm_v']:.3f} V, at or below the switch sources' {floor_v:.3f} V")

    missed = []
    for row in limits:
        value = values[row.figure]
        if row.minimum is not None and value < row.minimum:
            missed.append(f"{row.name}: {row.figure} {value:.3f} under the minimum {row.minimum:g} {row.unit}".rstrip())
        if row.maximum is not None and value > row.maximum:
            missed.append(f"{row.name}: {row.figure} {value:.3f} over the maximum {row.maximum:g} {row.unit}".rstrip())

    if collapsed:
        return Verdict("collapsed", tuple(collapsed + missed))
    if missed:
        return Verdict("miss", tuple(missed))
    return Verdict("pass")


def worst(results, figure, greatest=False):
    """(crossing name, value) of the least value of a figure, or the greatest; None when no crossing gives it."""
    found = None
    for name, result in results.items():
        value = result.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            continue
        if found is None or (value > found[1] if greatest else value < found[1]):
            found = (name, float(value))
    return found


def run_crossing(kit_name, crossing, design, netlist, folder):
    """The long cg and the idd bench at one crossing, with the ngspice core time of each."""
    result = {}
    try:
        for plan, figures in ((LONG_CG, lambda vectors: benches.conversion_gain(vectors, LONG_CG)),
                              (IDD, lambda vectors: benches.supply(vectors, IDD))):
            body = benches.render(plan, design, title=f"{plan.name} of {design['cell']} at {crossing.name}")
            run_folder = Path(folder) / plan.name
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            ngspice.run(benches.own_deck(body, kit_name, crossing.corner, netlist), run_folder,
                        kits.load(kit_name), TIMEOUT_S)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            result[f"{plan.name}_core_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            result.update(figures(ngspice.read_raw(run_folder / plan.raw)))
    except Exception as error:
        # any failure, a crash included, fails this crossing and is reported with the others
        result["error"] = f"{type(error).__name__}: {error}"
    return result


def provenance(kit_name, source, netlist):
    """What the study ran on: the commit, whether the tree was clean, and the hashes of the netlist and layout."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise EbesError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    def digest(path):
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]

    lines = [f"commit {git('rev-parse', '--short', 'HEAD')}"
             + (" with the working tree of that day" if git("status", "--porcelain") else ""),
             f"sized json {SIZED[kit_name].relative_to(ROOT)}, sha256 {digest(SIZED[kit_name])}",
             f"netlist {source.relative_to(ROOT)}, sha256 {digest(netlist)}, copied to {netlist}"]
    layout = LAYOUTS.get(kit_name)
    if layout is not None:
        lines.append(f"layout {layout.relative_to(ROOT)}, sha256 {digest(layout)}")
        if layout.stat().st_mtime > source.stat().st_mtime:
            lines.append("the layout is newer than the netlist, which may therefore not be extracted from it")
    return lines


def table_lines(found, verdicts):
    lines = [f"{'crossing':36} {'signoff':8} {'cg_db':>7} {'if1':>7} {'if20':>7} {'if30':>7} {'idd_ma':>7} "
             f"{'if_cm_v':>7}  verdict"]
    for name, result in found.items():
        figures = [result.get(key) for key in ("cg_db", "cg_if1_db", "cg_if20_db", "cg_if30_db", "idd_ma")]
        text = [f"{value:7.2f}" if isinstance(value, float) else f"{'-':>7}" for value in figures]
        common = result.get("if_cm_v")
        text.append(f"{common:7.3f}" if isinstance(common, float) else f"{'-':>7}")
        lines.append(f"{name:36} {result['signoff'] or '-':8} {' '.join(text)}  {verdicts[name].status}")
    return lines


def summary(kit_name, what, limits, floor_v, found, verdicts, header, jobs, wall_s):
    counts = {status: sum(1 for v in verdicts.values() if v.status == status)
              for status in ("pass", "miss", "collapsed", "error")}
    lines = [f"crossings of mixer_{kit_name} on the {what}", *header,
             f"{len(found)} crossings: {counts['pass']} pass, {counts['miss']} miss a row, "
             f"{counts['collapsed']} stop working, {counts['error']} did not run or gave garbled figures"]
    for row in limits:
        bounds = [f"at least {row.minimum:g}" if row.minimum is not None else "",
                  f"at most {row.maximum:g}" if row.maximum is not None else ""]
        lines.append(f"row {row.name}: {row.bench}.{row.figure} {' and '.join(b for b in bounds if b)} {row.unit}, "
                     f"{'stretch' if row.stretch else 'binding'}")
        picked = worst(found, row.figure, greatest=row.minimum is None)
        lines.append(f"  worst {picked[1]:.3f} at {picked[0]}" if picked else "  no crossing gives it")
    picked = worst(found, "if_cm_v")
    lines.append(f"least if_cm_v {picked[1]:.3f} V at {picked[0]}; the collapse floor is {floor_v:.3f} V"
                 if picked else "no crossing gives if_cm_v")
    lines.append("signoff corners among the crossings: "
                 + (", ".join(f"{r['signoff']} = {n}" for n, r in found.items() if r["signoff"]) or "none"))
    for name, verdict in verdicts.items():
        if verdict.status != "pass":
            lines.append(f"{verdict.status}: {name}: {'; '.join(verdict.reasons)}")
    core = sum(result.get(key, 0.0) for result in found.values() for key in ("cg_core_s", "idd_core_s"))
    lines.append(f"time: {2 * len(found)} ngspice runs, {core:.0f} core-seconds, {wall_s:.0f} s of wall time with "
                 f"{jobs} jobs")
    return [*lines, "", *table_lines(found, verdicts)]


def write_csv(path, found, verdicts):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, extrasaction="ignore")
        writer.writeheader()
        for name, result in found.items():
            writer.writerow({**result, "crossing": name, "signoff_corner": result["signoff"],
                             "verdict": verdicts[name].status, "reasons": "; ".join(verdicts[name].reasons)})


def main(argv=None):
    parser = argparse.ArgumentParser(description="The mixer's long cg and idd benches at every crossing "
                                                 "of the operating range.")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, each single-threaded")
    parser.add_argument("--out", type=Path, help="folder of the runs and results (build/crossings/KIT)")
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / "crossings" / args.kit
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        table = read_limits(ROOT / "signoff" / f"mixer_{args.kit}.limits.toml")
        limits = rows(table)
        listed = crossings(args.kit, table)
        design = sized.load(SIZED[args.kit])
        floor_v = collapse_floor(design)
        what, source = NETLISTS[args.kit]
        if not source.is_file():
            raise EbesError(f"no netlist at {source}; make reduced and make built-views build them")

        # Every crossing runs on a copy taken now, because the build may replace the netlist
        # while the study runs.
        out.mkdir(parents=True, exist_ok=True)
        netlist = out / source.name
        shutil.copyfile(source, netlist)
        header = provenance(args.kit, source, netlist)
    except (EbesError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # one single-threaded ngspice a worker, each crossing in its own folder
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        started = {crossing.name: (crossing, pool.submit(run_crossing, args.kit, crossing, design, netlist,
                                                         out / "runs" / crossing.name))
                   for crossing in listed}
        found = {name: {**future.result(), "signoff": crossing.signoff, **crossing.corner}
                 for name, (crossing, future) in started.items()}
    wall_s = time.monotonic() - start

    verdicts = {name: judge(result, limits, floor_v) for name, result in found.items()}
    write_csv(out / "crossings.csv", found, verdicts)
    text = summary(args.kit, what, limits, floor_v, found, verdicts, header, args.jobs, wall_s)
    (out / "summary.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if all(verdict.status == "pass" for verdict in verdicts.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

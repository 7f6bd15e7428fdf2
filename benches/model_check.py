import argparse
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ebes import kits, ngspice, sized, spectrum
from ebes.errors import EbesError
from ebes.mixer import benches, model

ROOT = Path(__file__).resolve().parents[1]
KIT = "sg13g2"
CELL = "mixer_sg13g2"
CORNER = "tt"
TIMEOUT_S = 1800

# two runs at once, the reduced netlist's beside the model's
JOBS = 2

# the plan's tolerance of CG and IIP3 against the transistor level after extraction
FIGURE_TOLERANCE_DB = 0.5

# The model has no delay, while the transistor level at tt read +22 and -24 degrees against
# it at IF 30 and 20 MHz. A swapped IF sign adds 180 degrees.
PHASE_TOLERANCE_DEG = 60.0

# The reduced netlist's cg run here and signoff's run of the same deck and netlist read the
# same figure, so a wider gap means that values.csv comes from another netlist or run.
SAME_RUN_TOLERANCE_DB = 0.05

# the model draws the figures it was built from by construction, so these bound only the
# numerical error of the idd bench and of the compression sweep
CURRENT_TOLERANCE_MA = 0.02
COMMON_MODE_TOLERANCE_V = 0.002
P1DB_TOLERANCE_DB = 0.3

SIGNOFF_NETLIST = "layout"


@dataclass(frozen=True)
class Row:
    """One figure of the model (or of the reduced netlist) against the figure it is held to."""

    figure: str
    found: float
    reference: float
    tolerance: float
    unit: str
    against: str
    circular: bool = False

    def difference(self):
        difference = self.found - self.reference
        if self.circular:
            difference = (difference + 180.0) % 360.0 - 180.0
        return difference


def misses(rows):
    """Rows whose difference lies beyond their tolerance either way; a figure that is not a number fails."""
    for row in rows:
        for name, value in (("found", row.found), ("reference", row.reference), ("tolerance", row.tolerance)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise EbesError(f"{row.figure}: the {name} value {value!r} is not a number")
        if not row.tolerance > 0:
            raise EbesError(f"{row.figure}: the tolerance {row.tolerance:g} is not positive")
    return [row for row in rows if not abs(row.difference()) <= row.tolerance]


def tone_phases(vectors, plan=benches.PLANS["cg"]):
    """Phase in degrees of each IF tone of the cg plan in the differential output, by IF."""
    time = benches.waveform(vectors, "time")
    start, stop = benches.window(plan, time)
    output = benches.differential(vectors)
    return {product.hz: spectrum.phase(time, output, product.hz, start, stop) for product in plan.fundamentals()}


def run_bench(name, body, corner, netlist, folder):
    """One rendered bench with the project's own header; its figures and the vectors of its rawfile."""
    figures = benches.run_own(name, body, KIT, corner, netlist, folder, TIMEOUT_S)
    return figures, ngspice.read_raw(Path(folder) / benches.PLANS[name].raw)


def compression(body, corner, netlist, folder, predicted_dbm):
    """The p1db sweep of the benches on a netlist, each step a fresh run in a folder of its own."""
    count = itertools.count()
    title, _, rest = body.partition("\n")

    def gain_at(power_dbm):
        step = Path(folder) / f"step_{next(count):02d}"
        deck = benches.own_deck(f"{title}\n.param rf_peak={spectrum.dbm_to_peak(power_dbm):.9g}\n{rest}",
                                KIT, corner, netlist)
        ngspice.run(deck, step, kits.load(KIT), TIMEOUT_S)
        return benches.step_gain(ngspice.read_raw(step / benches.PLANS["p1db"].raw), power_dbm)

    result = benches.sweep(gain_at, predicted_dbm)
    if result.lower_bound:
        raise EbesError(f"the model's p1db sweep reached no 1 dB of compression up to {result.p1db_dbm:.2f} dBm")
    return result.p1db_dbm


def rows_of(found, model_p1db_dbm, model_runs, reduced_runs, values):
    """The rows that the check holds, from the runs' figures."""
    cg, cg_vectors = model_runs["cg"]
    iip3, _ = model_runs["iip3"]
    idd, _ = model_runs["idd"]
    reduced, reduced_vectors = reduced_runs
    signoff = f"signoff at {CORNER}"
    rows = [
        Row("cg_db", cg["cg_db"], values["cg"], FIGURE_TOLERANCE_DB, "dB", signoff),
        Row("iip3_dbm", iip3["iip3_dbm"], values["iip3"], FIGURE_TOLERANCE_DB, "dBm", signoff),
    ]
    model_phases = tone_phases(cg_vectors)
    for hz, phase in tone_phases(reduced_vectors).items():
        rows.append(Row(f"phase_if{hz / 1e6:.0f}_deg", model_phases[hz], phase, PHASE_TOLERANCE_DEG, "deg",
                        "reduced netlist", circular=True))
    rows += [
        Row("idd_ma", idd["idd_ma"], found.idd_ma, CURRENT_TOLERANCE_MA, "mA", "built from"),
        Row("if_cm_v", idd["if_cm_v"], found.if_cm_v, COMMON_MODE_TOLERANCE_V, "V", "built from"),
        Row("p1db_dbm", model_runs["p1db"], model_p1db_dbm, P1DB_TOLERANCE_DB, "dBm", "written for"),
        Row("reduced cg_db", reduced["cg_db"], values["cg"], SAME_RUN_TOLERANCE_DB, "dB", signoff),
    ]
    return rows


def report(rows, missed):
    print(f"{'figure':16} {'found':>10} {'held to':>10} {'difference':>10} {'tolerance':>9}  against")
    for row in rows:
        print(f"{row.figure:16} {row.found:10.4f} {row.reference:10.4f} {row.difference():+10.4f} "
              f"{row.tolerance:9.3g}  {row.against} ({row.unit})")
    for row in missed:
        subject = "the reduced netlist's CG" if row.figure.startswith("reduced") else f"the model's {row.figure}"
        print(f"model check: {subject} is {row.found:.4g} {row.unit}, {abs(row.difference()):.4g} {row.unit} from "
              f"{row.reference:.4g} {row.unit} ({row.against}), beyond {row.tolerance:g} {row.unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The Verilog-A model of the mixer against its transistor level at tt.")
    parser.add_argument("--sized", default=ROOT / "build" / "sized" / f"{CELL}.json", help="sized json")
    parser.add_argument("--figures", default=ROOT / "build" / "signoff" / CELL / "spec" / "values.csv",
                        help="signoff's values.csv of this run")
    parser.add_argument("--reduced", default=ROOT / "build" / "reduced" / f"{CELL}.spice",
                        help="the reduced extraction that signoff simulates")
    parser.add_argument("--benches", default=ROOT / "build" / "benches" / KIT, help="folder of the rendered benches")
    parser.add_argument("--limits", default=ROOT / "signoff", help="folder of the locked limits files")
    parser.add_argument("--out", default=ROOT / "build" / "model" / f"{CELL}.va", help="the model's .va file")
    parser.add_argument("--work", default=ROOT / "build" / "model_check", help="folder of the runs")
    args = parser.parse_args(argv)

    try:
        design = sized.load(args.sized)
        values, netlist = model.read_values(args.figures, CORNER)
        if netlist != SIGNOFF_NETLIST:
            raise EbesError(f"{args.figures} gives its figures at {CORNER} on the {netlist} netlist, "
                            f"not the {SIGNOFF_NETLIST} one")
        if not Path(args.reduced).is_file():
            raise EbesError(f"no reduced netlist at {args.reduced}")
        written, found, parameters = model.build(design, KIT, CORNER, args.limits, args.figures, args.out)
        for path in written:
            print(f"model check: built {path}")
        corner = model.corner_entry(args.limits, CELL, CORNER)
        wrapper = written[1]
        work = Path(args.work)
        bodies = {name: (Path(args.benches) / f"{name}.sp").read_text() for name in ("cg", "iip3", "idd", "p1db")}

        # the reduced netlist's run is the longest, so it starts first
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            reduced = pool.submit(run_bench, "cg", bodies["cg"], corner, Path(args.reduced).resolve(),
                                  work / "reduced_cg")
            started = {name: pool.submit(run_bench, name, bodies[name], corner, wrapper, work / f"model_{name}")
                       for name in ("cg", "iip3", "idd")}
            started["p1db"] = pool.submit(compression, bodies["p1db"], corner, wrapper, work / "model_p1db",
                                          found.p1db_dbm)
            model_runs = {name: future.result() for name, future in started.items()}
            reduced_runs = reduced.result()
        rows = rows_of(found, parameters.model_p1db_dbm, model_runs, reduced_runs, values)
        missed = misses(rows)
    except (EbesError, OSError) as error:
        print(f"model check: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    report(rows, missed)
    note = model.early_compression(found, parameters)
    if note:
        print(f"model check: {note}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

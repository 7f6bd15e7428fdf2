import argparse
import math
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ebes.errors import EbesError
from ebes.kits import sg13g2 as kit

CHECKS = ("closed", "contacted", "joined", "encloses")
RULE = Path(__file__).resolve().parent.parent / "rules" / "guard_ring.drc"
DEFAULT_REPORT = Path("build/rules/guard_ring.lyrdb")
TIMEOUT_S = 300


def read_report(path):
    """Return the marker count of each check from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise EbesError(f"guard ring report {path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise EbesError(f"guard ring report {path} is unreadable: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise EbesError(f"guard ring report {path} is not a report database")

    names = [category.findtext("name") for category in root.find("categories").findall("category")]
    missing = [check for check in CHECKS if check not in names]
    if missing:
        raise EbesError(f"guard ring report {path} lacks the check {', '.join(missing)}")

    counts = dict.fromkeys(CHECKS, 0)
    items = root.find("items")
    for item in ([] if items is None else items.findall("item")):
        category = (item.findtext("category") or "").strip("'")
        if category not in counts:
            raise EbesError(f"guard ring report {path} has a marker of unknown check {category!r}")
        counts[category] += 1
    return counts


def _pitch():
    pitch = kit.guard_ring_contact_pitch_max_um
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not math.isfinite(pitch) or pitch <= 0:
        raise EbesError(f"guard ring contact pitch {pitch!r} in the kit module is not a positive number")
    return pitch


def _last_error(output):
    lines = [line for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("ERROR")]
    return (errors or lines or ["no output"])[0]


def run(gds, cell=None, report=DEFAULT_REPORT, timeout=TIMEOUT_S):
    """Run the rule on gds and return the marker count of each check."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise EbesError("klayout is not on PATH")
    if not RULE.is_file():
        raise EbesError(f"rule {RULE.name} is missing")
    gds = Path(gds)
    if not gds.is_file():
        raise EbesError(f"GDS {gds} does not exist")

    # a report left from an earlier run must not be read as this one
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    command = [klayout, "-b", "-r", str(RULE),
               "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"pitch={_pitch()!r}"]
    if cell:
        command += ["-rd", f"cell={cell}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise EbesError(f"klayout did not finish the guard ring rule within {timeout} s") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise EbesError(f"klayout failed on the guard ring rule (exit {result.returncode}): {_last_error(output)}")
    if any(line.startswith("ERROR") for line in output.splitlines()):
        raise EbesError(f"klayout reported an error on the guard ring rule: {_last_error(output)}")
    return read_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebes.guard_ring",
                                     description="Check the guard ring of an SG13G2 block.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    parser.add_argument("--report", default=str(DEFAULT_REPORT), help="report database to write")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds allowed for klayout")
    args = parser.parse_args(argv)

    try:
        counts = run(args.gds, cell=args.cell, report=args.report, timeout=args.timeout)
    except EbesError as error:
        print(f"guard ring: error: {error}", file=sys.stderr)
        return 2

    for check in CHECKS:
        print(f"{check}: {counts[check]} markers")
    total = sum(counts.values())
    print(f"guard ring: {'pass' if total == 0 else f'fail, {total} markers'}, report {args.report}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

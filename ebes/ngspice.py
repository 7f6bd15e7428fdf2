import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ebes.errors import EbesError

DECK = "deck.sp"
LOG = "ngspice.out"

# lines of a log that mean the run cannot be trusted, whatever the exit code; a filesource
# that cannot read its file says so in a warning, in ngspice's own spelling, and plays zeros
FAILURES = re.compile(
    r"^\s*(error\b|.*\berror:)|timestep too small|simulation\(s\) aborted|no convergence|"
    r"could not find|unknown subckt|unable to find definition|error occured",
    re.IGNORECASE,
)

WRAPPED = re.compile(r"^[vi]\((@.*)\)$")


def logical_lines(text):
    """Yield (number, line) with SPICE continuation lines joined to the line they continue."""
    number, joined = None, None
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if joined is None:
                raise EbesError(f"netlist line {index}: a continuation line comes first")
            joined += " " + line[1:]
            continue
        if joined is not None:
            yield number, joined
        number, joined = index, line
    if joined is not None:
        yield number, joined


def version():
    """The first line in which ngspice names its version."""
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise EbesError("ngspice is not on PATH") from None
    for line in done.stdout.splitlines():
        match = re.search(r"ngspice-(\S+)", line)
        if match:
            return match.group(1)
    raise EbesError("ngspice --version names no version")


def run(deck, folder, kit, timeout_s):
    """Run one deck in batch mode in its own folder, single-threaded, and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start_up = Path(kit.spiceinit())
    if not start_up.is_file():
        raise EbesError(f"the kit has no ngspice start-up file at {start_up}")
    shutil.copy(start_up, folder / ".spiceinit")
    (folder / DECK).write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1", **kit.ngspice_environment())
    log_path = folder / LOG
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=timeout_s)
    except FileNotFoundError:
        raise EbesError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise EbesError(f"ngspice ran past {timeout_s} s in {folder}") from None
    log = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise EbesError(f"ngspice exited with {done.returncode}, log in {log_path}")
    for line in log.splitlines():
        if FAILURES.search(line):
            raise EbesError(f"ngspice reported a failure in {log_path}: {line.strip()}")
    return log


def read_raw(path):
    """Vectors of a real binary rawfile with one plot, by name."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise EbesError(f"no rawfile at {path}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise EbesError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise EbesError(f"{path}: garbled variable line {line!r}")
            # ngspice writes a device output that the model does not have as zeros marked dims=0
            if "dims=0" in words[3:]:
                raise EbesError(f"{path}: ngspice has no values for {words[1]}")

            # ngspice wraps a device output in v() or i() by its unit
            wrapped = WRAPPED.match(words[1])
            names.append(wrapped.group(1) if wrapped else words[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EbesError(f"{path} gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise EbesError(f"{path} holds complex data, expected real")
    if count != len(names) or count < 1:
        raise EbesError(f"{path} lists {len(names)} variables, its header says {count}")
    if len(body) != 8 * count * points:
        raise EbesError(f"{path} holds {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if len(set(names)) != len(names):
        raise EbesError(f"{path} names a variable twice")
    return {name: table[:, index].copy() for index, name in enumerate(names)}

import hashlib
import json
import math
import os
import shutil
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ebes import kits, ngspice
from ebes.errors import EbesError

DEVICES = ("nmos", "pmos")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
VOLTAGE_STEP = 0.025
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
TIMEOUT_S = 1800

# the terminal voltages are solved to a few microvolts, far below a table step
GRID_TOLERANCE_V = 1e-6

# a point counts towards the series resistance where it carries this share of the peak current
SERIES_SHARE = 0.1
SERIES_SPREAD = 0.01

# a replica table sits in a folder of its own beside the core's tables of the kit
REPLICA_FOLDER = "replica"


def corners(kit_name, limits_folder="signoff"):
    """Process and temperature of every corner of the kit's locked limits files, by name."""
    kit = kits.load(kit_name)
    paths = sorted(Path(limits_folder).glob("*.limits.toml"))
    found = {}
    supplies = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise EbesError(f"{path} is not valid toml: {error}") from None
        if table.get("kit") != kit.signoff_kit:
            continue
        for entry in table.get("corner", []):
            name = entry.get("name")
            process = entry.get("process")
            temp = entry.get("temp")
            vdd = entry.get("vdd")
            if not isinstance(name, str) or process not in kit.processes:
                raise EbesError(f"{path}: corner {name!r} has process {process!r}")
            for key, value in (("temp", temp), ("vdd", vdd)):
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise EbesError(f"{path}: corner {name} has no numeric {key}")
            if name in found and found[name] != (process, temp):
                raise EbesError(f"{path}: corner {name} is {process} at {temp} C here "
                                f"and {found[name][0]} at {found[name][1]} C in another limits file")
            found[name] = (process, temp)
            supplies.append(vdd)
    if not found:
        raise EbesError(f"no limits file in {limits_folder} names corners for {kit.signoff_kit}")
    return {name: {"process": p, "temp": t} for name, (p, t) in found.items()}, max(supplies)


def separate_replica(kit_name):
    """Whether the kit's replica fingers differ from its core fingers and so need tables of their own."""
    kit = kits.load(kit_name)
    return not math.isclose(kit.replica_finger_w_um, kit.finger_w_um)


def table_file(folder, kit_name, corner_name, replica=False):
    """The file of one table: the core's, or the replica's in its own folder."""
    kit_folder = Path(folder) / kit_name
    if replica:
        kit_folder = kit_folder / REPLICA_FOLDER
    return kit_folder / f"{corner_name}.npz"


def grid(kit_name, highest_vdd, replica=False):
    kit = kits.load(kit_name)

    # the voltage axes reach the highest supply of any corner
    steps = math.ceil(highest_vdd / VOLTAGE_STEP - 1e-9)
    volts = np.round(np.arange(steps + 1) * VOLTAGE_STEP, 6)
    return {
        "l_um": np.array(kit.table_l_um, dtype=float),
        "vgs": volts,
        "vds": volts.copy(),
        "vsb": np.array(VSB),
        "finger_w_um": kit.replica_finger_w_um if replica else kit.finger_w_um,
    }


def _instances(kit, axes):
    """Instance lines and model paths, one finger for each device and length."""
    lines = []
    paths = {}
    for device in DEVICES:
        # the pmos sees the magnitudes of the nmos biases through inverting sources
        nodes = ("d", "g", "0", "b") if device == "nmos" else ("dp", "gp", "0", "bp")
        for index, length in enumerate(axes["l_um"]):
            line, path = kit.mos_instance(f"{device[0]}{index}", device, *nodes, axes["finger_w_um"], length)
            lines.append(line)
            paths[device, index] = path
    return lines, paths


def deck(kit_name, corner_name, corner, axes):
    kit = kits.load(kit_name)
    lines, paths = _instances(kit, axes)
    outputs = sorted({name for terms in kit.mos_outputs.values() for _, name in terms})
    saves = ["v(g)", "v(d)", "v(b)"]
    saves += [f"@{path}[{name}]" for path in paths.values() for name in outputs]
    top = axes["vgs"][-1]
    step = VOLTAGE_STEP
    vsb = " ".join(f"{v:g}" for v in axes["vsb"])
    text = [
        f"* gm/ID tables of {kit_name} at {corner_name}, fingers {axes['finger_w_um']:g} um wide",
        *kit.mos_model_lines(corner["process"]),
        f".temp {corner['temp']}",
        ".option num_threads=1",
        "",
        "VG g 0 0",
        "VD d 0 0",
        "VB b 0 0",
        "EGP gp 0 g 0 -1",
        "EDP dp 0 d 0 -1",
        "EBP bp 0 b 0 -1",
        "",
        *lines,
        "",
        *[f".save {name}" for name in saves],
        "",
        ".control",
        "set filetype=binary",
        f"foreach vsb {vsb}",
        "  alter vb dc = -$vsb",
        f"  dc vg 0 {top:g} {step:g} vd 0 {top:g} {step:g}",
        "  write vsb_$vsb",
        "end",
        "echo tables done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text), paths


def _vector(vectors, name, path):
    if name not in vectors:
        raise EbesError(f"{path} holds no vector {name}")
    return vectors[name]


def _series_resistance(delta, current, label):
    """The fixed resistance that carries the current with the given drop, zero where there is none."""
    strong = current >= SERIES_SHARE * current.max()
    if current.max() <= 0 or not strong.any():
        raise EbesError(f"{label}: the sweep carries no current")
    ratios = delta[strong] / current[strong]
    resistance = float(np.median(ratios))

    # a drop that does not follow one resistance is a model that the correction does not fit
    predicted = resistance * current
    allowed = SERIES_SPREAD * np.abs(delta) + GRID_TOLERANCE_V
    if np.any(np.abs(delta - predicted) > allowed):
        worst = float(np.max(np.abs(delta - predicted)))
        raise EbesError(f"{label}: the internal drop departs from a fixed series resistance "
                        f"by {worst:.3g} V")
    return resistance


def terminal(outputs, source_ohm, drain_ohm):
    """Turn the intrinsic conductances and capacitances into those seen at the terminals.

    The internal source and drain move with the current through the series resistances, so a
    small change at one terminal reaches the intrinsic device divided, and the charges follow
    the internal nodes. The capacitances hold at frequencies where the resistances are small
    against their reactances.
    """
    gm, gds, gmb = outputs["gm"], outputs["gds"], outputs["gmb"]
    divider = 1 + (gm + gmb + gds) * source_ohm + gds * drain_ohm
    gm, gds, gmb = gm / divider, gds / divider, gmb / divider
    every = gm + gds + gmb

    cgg, cgs, cgd, cdd = (outputs[q] for q in ("cgg", "cgs", "cgd", "cdd"))
    outputs["cgg"] = cgg - cgs * source_ohm * gm + cgd * drain_ohm * gm
    outputs["cgs"] = cgs * (1 - source_ohm * every) + cgd * drain_ohm * every
    outputs["cgd"] = cgd * (1 - drain_ohm * gds) + cgs * source_ohm * gds
    outputs["cdd"] = cdd * (1 - drain_ohm * gds) + outputs["dqd_dvs"] * source_ohm * gds
    outputs["gm"], outputs["gds"], outputs["gmb"] = gm, gds, gmb


def assemble(raws, kit_name, axes, paths):
    """Table arrays (length, vgs, vds, vsb) of every device and quantity from the sweep rawfiles."""
    kit = kits.load(kit_name)
    size = (len(axes["vgs"]), len(axes["vds"]))
    shape = (len(axes["l_um"]), *size, len(axes["vsb"]))
    arrays = {(device, q): np.zeros(shape) for device in DEVICES for q in QUANTITIES}
    series = {}

    for bias_index, (vsb, raw_path) in enumerate(zip(axes["vsb"], raws)):
        vectors = ngspice.read_raw(raw_path)

        # the inner sweep is the gate, the outer the drain
        gate = _vector(vectors, "v(g)", raw_path)
        drain = _vector(vectors, "v(d)", raw_path)
        bulk = _vector(vectors, "v(b)", raw_path)
        if gate.size != size[0] * size[1]:
            raise EbesError(f"{raw_path} holds {gate.size} points, expected {size[0] * size[1]}")
        gate = gate.reshape(size[1], size[0]).T
        drain = drain.reshape(size[1], size[0]).T
        if (np.abs(gate - axes["vgs"][:, None]).max() > GRID_TOLERANCE_V
                or np.abs(drain - axes["vds"][None, :]).max() > GRID_TOLERANCE_V
                or np.abs(bulk + vsb).max() > GRID_TOLERANCE_V):
            raise EbesError(f"{raw_path}: the swept voltages are not the table's grid")

        for (device, index), path in paths.items():
            label = f"{device} L={axes['l_um'][index]:g} um, vsb={vsb:g} V"
            outputs = {}
            for quantity, terms in kit.mos_outputs.items():
                total = np.zeros(size)
                for sign, name in terms:
                    total += sign * _vector(vectors, f"@{path}[{name}]", raw_path).reshape(size[1], size[0]).T
                if not np.all(np.isfinite(total)):
                    raise EbesError(f"{raw_path}: {label} gives a non-finite {quantity}")
                outputs[quantity] = total

            # the drops across the source and drain resistances of the model
            source_drop = gate - outputs["vgs_internal"]
            drain_drop = drain - outputs["vds_internal"] - source_drop
            current = outputs["id"]
            source_ohm = _series_resistance(source_drop, current, label)
            drain_ohm = _series_resistance(drain_drop, current, label)
            series[device, index, bias_index] = (source_ohm, drain_ohm)

            terminal(outputs, source_ohm, drain_ohm)

            for quantity in QUANTITIES:
                arrays[device, quantity][index, :, :, bias_index] = outputs[quantity]
    return arrays, series


def digest(columns):
    """SHA-256 of every array of a table but its metadata, in name order."""
    hashed = hashlib.sha256()
    for name in sorted(columns):
        if name != "meta":
            array = np.ascontiguousarray(columns[name])
            hashed.update(f"{name} {array.dtype.str} {array.shape}".encode())
            hashed.update(array.tobytes())
    return hashed.hexdigest()


def save(path, arrays, axes, meta):
    """Write the table next to its final name and move it there, so no half table is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = {f"{device}_{q}": arrays[device, q].astype(np.float32) for device, q in arrays}
    for axis in ("l_um", "vgs", "vds", "vsb"):
        columns[axis] = np.asarray(axes[axis], dtype=np.float64)
    columns["meta"] = np.array(json.dumps(dict(meta, digest=digest(columns)), sort_keys=True))
    handle, partial = tempfile.mkstemp(prefix=path.name + ".", suffix=".partial", dir=path.parent)
    with os.fdopen(handle, "wb") as stream:
        np.savez(stream, **columns)
    os.replace(partial, path)


def build(kit_name, corner_name, corner, axes, out_folder, version, replica=False):
    """Sweep one kit and corner in its own folder and write its table, the replica's if asked."""
    kit = kits.load(kit_name)
    target = table_file(out_folder, kit_name, corner_name, replica)

    # a fresh run folder, so that two builds into one output folder cannot meet
    target.parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"run_{corner_name}_", dir=target.parent))
    text, paths = deck(kit_name, corner_name, corner, axes)
    start = time.monotonic()
    log = ngspice.run(text, folder, kit, TIMEOUT_S)
    if "tables done" not in log:
        raise EbesError(f"the sweep of {kit_name} {corner_name} stopped before its end, log in {folder}")
    raws = [folder / f"vsb_{v:g}" for v in axes["vsb"]]
    arrays, series = assemble(raws, kit_name, axes, paths)
    meta = {
        "kit": kit_name,
        "corner": corner_name,
        "process": corner["process"],
        "temp": corner["temp"],
        "model_lines": kit.mos_model_lines(corner["process"]),
        "ngspice": version,
        "finger_w_um": axes["finger_w_um"],
        "devices": {"nmos": kit.nmos, "pmos": kit.pmos},
        "series_ohm": {f"{d} L={axes['l_um'][i]:g} vsb={axes['vsb'][b]:g}": list(r)
                       for (d, i, b), r in series.items()},
        "units": {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V", "vdsat": "V",
                  "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F", "l_um": "um",
                  "vgs": "V", "vds": "V", "vsb": "V"},
    }
    save(target, arrays, axes, meta)
    shutil.rmtree(folder)
    return target, time.monotonic() - start


def build_all(kit_names, corner_names=None, out_folder=os.path.join("build", "tables"),
              limits_folder="signoff", jobs=None, report=lambda line: print(line, flush=True)):
    """Build the tables of the given kits and corners, one single-threaded ngspice a worker.

    Each corner has the table of the core's finger width, and a second one of the replica's
    where the kit draws the replica with other fingers.
    """
    if jobs is not None and jobs < 1:
        raise EbesError(f"--jobs must be at least 1, got {jobs}")

    # a kit or corner named twice would put two sweeps into one run folder
    kit_names = list(dict.fromkeys(kit_names))
    corner_names = list(dict.fromkeys(corner_names or []))

    runs = []
    for kit_name in kit_names:
        known, highest_vdd = corners(kit_name, limits_folder)
        wanted = corner_names or sorted(known)
        unknown = [name for name in wanted if name not in known]
        if unknown:
            raise EbesError(f"{kit_name} has no corner {', '.join(unknown)}; "
                            f"its corners are {', '.join(sorted(known))}")
        for replica in ([False, True] if separate_replica(kit_name) else [False]):
            axes = grid(kit_name, highest_vdd, replica)
            runs += [(kit_name, name, known[name], axes, replica) for name in wanted]

    version = ngspice.version()
    jobs = jobs if jobs is not None else len(os.sched_getaffinity(0))
    built = []
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build, kit_name, name, corner, axes, out_folder, version, replica):
                   (kit_name, name + (" replica" if replica else ""))
                   for kit_name, name, corner, axes, replica in runs}
        for future in as_completed(futures):
            kit_name, name = futures[future]
            try:
                target, seconds = future.result()
            except EbesError as error:
                failures.append(f"{kit_name} {name}: {error}")
                report(f"tables {kit_name} {name}: failed")
                continue
            built.append((kit_name, name, seconds))
            report(f"tables {kit_name} {name}: {target} in {seconds:.1f} s")
    if failures:
        raise EbesError("; ".join(failures))
    return built

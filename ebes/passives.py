import math
import numbers
import os
import shutil
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebes import kits, ngspice
from ebes.errors import EbesError
from ebes.kits import sky130

BIAS_V = 0.1
FREQUENCY = 1e6
TIMEOUT_S = 600
FIT_TOLERANCE = 0.005
RESISTOR_LENGTHS_UM = (1.0, 20.0)

# a size or area within this of a kit limit counts as on it, so that sizes read back from text pass
SLACK = 1e-9


@dataclass(frozen=True)
class WidthScaledResistor:
    """rppd: end_ohm_um / w + sheet_ohm * l / (w + width_offset_um), the form of the kit's subcircuit.

    The offset comes out at 12 nm, the subcircuit's 6 nm and the xw of res_rppd, where the kit's
    xschem symbol takes 6 nm only.
    """
    end_ohm_um: float
    sheet_ohm: float
    width_offset_um: float

    def __call__(self, w_um, l_um):
        return self.end_ohm_um / w_um + self.sheet_ohm * l_um / (w_um + self.width_offset_um)

    def terms(self):
        return {"end_ohm_um": self.end_ohm_um, "sheet_ohm": self.sheet_ohm}

    @classmethod
    def fit(cls, measured):
        widths = sorted({w for w, _ in measured})
        lines = [_line(measured, w) for w in widths]

        # the sheet term falls as 1/(w + offset), so its inverse is a line in w
        inverse_slope, intercept = np.polyfit(widths, [1 / slope for _, slope in lines], 1)
        sheet = 1 / inverse_slope
        offset = intercept * sheet

        # the end term goes as 1/w, fitted in least squares over the widths
        inverse = np.array([1 / w for w in widths])
        heads = np.array([head for head, _ in lines])
        end = float(np.sum(heads * inverse) / np.sum(inverse ** 2))
        return cls(end, float(sheet), float(offset))


@dataclass(frozen=True)
class PerWidthResistor:
    """res_high_po: head_ohm + ohm_per_um * l at each legal width, which has a model of its own."""
    lines: dict

    def __call__(self, w_um, l_um):
        head, slope = self.lines[w_um]
        return head + slope * l_um

    def terms(self):
        return {f"{name} at {w:g} um": value for w, line in self.lines.items()
                for name, value in zip(("head_ohm", "ohm_per_um"), line)}

    @classmethod
    def fit(cls, measured):
        return cls({w: _line(measured, w) for w in sorted({w for w, _ in measured})})


@dataclass(frozen=True)
class PlateAndEdge:
    """cap_cmim: area_f_um2 * w * l + edge_f_um * 2 * (w + l)."""
    area_f_um2: float
    edge_f_um: float

    def __call__(self, w_um, l_um):
        return self.area_f_um2 * w_um * l_um + self.edge_f_um * 2 * (w_um + l_um)

    def terms(self):
        return {"area_f_um2": self.area_f_um2, "edge_f_um": self.edge_f_um}

    @classmethod
    def fit(cls, sides, values):
        sides = np.asarray(sides, dtype=float)
        columns = np.column_stack([sides ** 2, 4 * sides])
        (area, edge), *_ = np.linalg.lstsq(columns, np.asarray(values), rcond=None)
        return cls(float(area), float(edge))


@dataclass(frozen=True)
class GrownPlate:
    """cap_mim_m3_1: area_f_um2 * (w + growth_um) * (l + growth_um)."""
    area_f_um2: float
    growth_um: float

    def __call__(self, w_um, l_um):
        return self.area_f_um2 * (w_um + self.growth_um) * (l_um + self.growth_um)

    def terms(self):
        return {"area_f_um2": self.area_f_um2}

    @classmethod
    def fit(cls, sides, values):
        # the root of a square unit's capacitance is a line in its side
        slope, intercept = np.polyfit(sides, np.sqrt(values), 1)
        return cls(float(slope ** 2), float(intercept / slope))


# Deck geometries in um: two lengths at each width and two square MIM units for the fits, and
# sizes that the fits do not see, at the kit's least length and side among them, for their checks.
PLANS = {
    "sg13g2": {
        "resistor": WidthScaledResistor,
        "resistor_widths_um": (0.5, 1.0, 2.0, 4.0),
        "resistor_checks": ((3.0, 7.0), (0.5, 0.5)),
        "capacitor": PlateAndEdge,
        "mim_sides_um": (4.0, 40.0),
        "mim_checks": ((10.0, 60.0), (1.14, 1.2)),
    },
    "sky130": {
        "resistor": PerWidthResistor,
        "resistor_widths_um": sky130.resistor_widths_um,
        "resistor_checks": tuple((w, 0.5) for w in sky130.resistor_widths_um),
        "capacitor": GrownPlate,
        "mim_sides_um": (4.0, 25.0),
        "mim_checks": ((5.0, 30.0), (2.0, 2.0)),
    },
}


def _line(measured, width):
    """Head and slope of the resistance against length at one width."""
    lengths = [l for w, l in measured if w == width]
    slope, head = np.polyfit(lengths, [measured[width, l] for l in lengths], 1)
    return float(head), float(slope)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise EbesError(f"{what} must be a finite number of um, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Passives:
    """Resistor and MIM values of one kit at one corner, fitted to ngspice."""
    kit_name: str
    corner: dict
    resistor: object
    capacitor: object
    seconds: float

    def resistance(self, w_um, l_um):
        """Resistance of one segment in ohm."""
        kit = kits.load(self.kit_name)
        kind = kit.resistor_kind
        w_um = _number(w_um, f"{kind} width")
        l_um = _number(l_um, f"{kind} length")
        widths = getattr(kit, "resistor_widths_um", None)
        if widths is not None:
            legal = [w for w in widths if abs(w - w_um) <= SLACK]
            if not legal:
                raise EbesError(f"{kind} width {w_um:g} um is not one of the kit's widths, "
                                f"{', '.join(f'{w:g}' for w in widths)} um")
            w_um = legal[0]
        elif w_um < kit.resistor_w_min_um - SLACK:
            raise EbesError(f"{kind} width {w_um:g} um is under the kit's least, {kit.resistor_w_min_um:g} um")
        if l_um < kit.resistor_l_min_um - SLACK:
            raise EbesError(f"{kind} length {l_um:g} um is under the kit's least, {kit.resistor_l_min_um:g} um")
        return self.resistor(w_um, l_um)

    def capacitance(self, w_um, l_um):
        """Capacitance of one MIM unit in F."""
        kit = kits.load(self.kit_name)
        kind = kit.capacitor_kind
        for side, name in ((w_um, "width"), (l_um, "length")):
            side = _number(side, f"{kind} {name}")
            if side < kit.mim_side_min_um - SLACK:
                raise EbesError(f"{kind} {name} {side:g} um is under the kit's least side, {kit.mim_side_min_um:g} um")
            if side > kit.mim_side_max_um + SLACK:
                raise EbesError(f"{kind} {name} {side:g} um is over the kit's largest side, {kit.mim_side_max_um:g} um")
        area = w_um * l_um
        if area < kit.mim_area_min_um2 - SLACK:
            raise EbesError(f"{kind} unit of {w_um:g} by {l_um:g} um is under the kit's least area, "
                            f"{kit.mim_area_min_um2:g} um2")
        if area > kit.mim_area_max_um2 + SLACK:
            raise EbesError(f"{kind} unit of {w_um:g} by {l_um:g} um is over the kit's largest area, "
                            f"{kit.mim_area_max_um2:g} um2")
        return self.capacitor(float(w_um), float(l_um))


def corner_settings(kit_name, corner):
    """Process, temperature, resistor and capacitor corner of a corner table, and its library lines."""
    kit = kits.load(kit_name)
    if not isinstance(corner, dict):
        raise EbesError(f"{kit_name}: a corner is a table of process, temp, res and cap, got {corner!r}")
    temp = corner.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, numbers.Real) or not math.isfinite(temp):
        raise EbesError(f"{kit_name}: the corner {corner!r} has no numeric temp")
    settings = {"process": corner.get("process"), "temp": float(temp),
                "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    try:
        lines = kit.model_lines(settings["process"], settings["res"], settings["cap"])
    except ValueError as error:
        raise EbesError(f"{kit_name}: {error}") from None
    return settings, lines


def geometries(kit_name):
    """Sizes of the deck in um: resistors and MIM units to fit, and those to check the fits with."""
    plan = PLANS[kit_name]
    return {
        "resistors": [(w, l) for w in plan["resistor_widths_um"] for l in RESISTOR_LENGTHS_UM],
        "resistor_checks": list(plan["resistor_checks"]),
        "units": [(side, side) for side in plan["mim_sides_um"]],
        "unit_checks": list(plan["mim_checks"]),
    }


def deck(kit_name, settings, model_lines):
    kit = kits.load(kit_name)
    sizes = geometries(kit_name)
    resistors = sizes["resistors"] + sizes["resistor_checks"]
    capacitors = sizes["units"] + sizes["unit_checks"]
    lines = [
        f"* resistors and MIM units of {kit_name} at {settings['process']}, {settings['temp']:g} C, "
        f"res {settings['res']}, cap {settings['cap']}",
        *model_lines,
        f".temp {settings['temp']:g}",
        ".option num_threads=1",
        "",
    ]
    for index, (w, l) in enumerate(resistors):
        lines += [f"VR{index} r{index} 0 {BIAS_V:g}", kit.resistor_instance(f"R{index}", f"r{index}", "0", "0", w, l)]
    for index, (w, l) in enumerate(capacitors):
        lines += [f"VC{index} c{index} 0 0 ac 1", kit.capacitor_instance(f"C{index}", f"c{index}", "0", w, l)]

    # The AC plot is complex, so the capacitances go to a plot of their own that writes as real.
    capacitances = [f"let cap{index} = -imag({{$acplot}}.i(vc{index})) / (2 * pi * real({{$acplot}}.frequency))"
                    for index in range(len(capacitors))]
    lines += [
        "",
        ".control",
        "set filetype=binary",
        "op",
        "write resistors.raw " + " ".join(f"i(vr{index})" for index in range(len(resistors))),
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "set acplot = $curplot",
        "setplot new",
        *capacitances,
        "write capacitors.raw " + " ".join(f"cap{index}" for index in range(len(capacitors))),
        "echo passives done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_values(vectors, names, path, sign=1):
    """One value of each named vector, which times the sign must be finite and positive."""
    values = []
    for name in names:
        if name not in vectors:
            raise EbesError(f"{path} holds no vector {name}")
        vector = vectors[name]
        if vector.size != 1 or not math.isfinite(vector[0]) or sign * vector[0] <= 0:
            raise EbesError(f"{path}: {name} is {vector.tolist()}, expected one finite value of sign {sign:+d}")
        values.append(float(vector[0]))
    return values


def check_fit(label, model, measured, tolerance=FIT_TOLERANCE):
    """Hold a fitted model to sizes that the fit did not see."""
    for (w, l), value in measured.items():
        predicted = model(w, l)
        miss = abs(predicted / value - 1)
        if not miss <= tolerance:
            raise EbesError(f"{label}: the fit gives {predicted:.6g} at w={w:g} l={l:g} um, "
                            f"ngspice {value:.6g}, {100 * miss:.2f} % apart (limit {100 * tolerance:g} %)")


def check_terms(label, model):
    """Refuse a fit whose sheet, head or area term is not a finite positive number."""
    for name, value in model.terms().items():
        if not (math.isfinite(value) and value > 0):
            raise EbesError(f"{label}: the fit gives {name} = {value:g}")


def characterise(kit_name, corner, folder):
    """Fit the resistor and MIM models of one corner to a single ngspice run."""
    kit = kits.load(kit_name)
    settings, model_lines = corner_settings(kit_name, corner)
    label = f"{kit_name} {settings['process']} {settings['temp']:g} C res {settings['res']} cap {settings['cap']}"
    plan = PLANS[kit_name]
    sizes = geometries(kit_name)
    resistors = sizes["resistors"] + sizes["resistor_checks"]
    capacitors = sizes["units"] + sizes["unit_checks"]

    # a fresh run folder, so that two runs into one folder cannot meet
    parent = Path(folder) / kit_name
    parent.mkdir(parents=True, exist_ok=True)
    prefix = f"run_{settings['process']}_{settings['res']}_{settings['cap']}_"
    run_folder = Path(tempfile.mkdtemp(prefix=prefix, dir=parent))
    start = time.monotonic()
    log = ngspice.run(deck(kit_name, settings, model_lines), run_folder, kit, TIMEOUT_S)
    if "passives done" not in log:
        raise EbesError(f"{label}: the run stopped before its end, log in {run_folder}")
    seconds = time.monotonic() - start

    # the bias sources deliver the resistor currents, which ngspice counts as negative
    path = run_folder / "resistors.raw"
    currents = read_values(ngspice.read_raw(path), [f"i(vr{i})" for i in range(len(resistors))], path, sign=-1)
    ohms = dict(zip(resistors, (-BIAS_V / current for current in currents)))
    path = run_folder / "capacitors.raw"
    farads = dict(zip(capacitors, read_values(ngspice.read_raw(path), [f"cap{i}" for i in range(len(capacitors))], path)))

    # fit on the first sizes, check on the others
    resistor = plan["resistor"].fit({size: ohms[size] for size in sizes["resistors"]})
    check_terms(f"{label}, {kit.resistor_kind}", resistor)
    check_fit(f"{label}, {kit.resistor_kind}", resistor, {size: ohms[size] for size in sizes["resistor_checks"]})
    capacitor = plan["capacitor"].fit(plan["mim_sides_um"], [farads[size] for size in sizes["units"]])
    check_terms(f"{label}, {kit.capacitor_kind}", capacitor)
    check_fit(f"{label}, {kit.capacitor_kind}", capacitor, {size: farads[size] for size in sizes["unit_checks"]})

    shutil.rmtree(run_folder)
    return Passives(kit_name, settings, resistor, capacitor, seconds)


def characterise_all(kit_name, corners, jobs=None, folder=os.path.join("build", "passives")):
    """Characterise the named corners of a kit, one single-threaded ngspice a worker."""
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise EbesError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    kits.load(kit_name)
    if not corners:
        raise EbesError(f"no corners of {kit_name} to characterise")

    jobs = jobs if jobs is not None else len(os.sched_getaffinity(0))
    found = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise, kit_name, corner, folder): name for name, corner in corners.items()}
        for future in as_completed(futures):
            name = futures[future]
            try:
                found[name] = future.result()
            except EbesError as error:
                failures.append(f"{kit_name} {name}: {error}")
    if failures:
        raise EbesError("; ".join(sorted(failures)))
    return {name: found[name] for name in corners}

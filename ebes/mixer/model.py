import csv
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ebes import kits, spectrum
from ebes.errors import EbesError
from ebes.mixer import benches

TEMPLATES = Path(__file__).resolve().parent
MODEL_TEMPLATE = "mixer_model.va.j2"
WRAPPER_TEMPLATE = "mixer_model.spice.j2"

PORTS = tuple(benches.PORT_NODES)

# rows of signoff's values.csv that replace the prediction, with the sized json's name and the unit
SIGNED_OFF = {
    "cg": ("cg_db", "dB"),
    "iip3": ("iip3_dbm", "dBm"),
    "p1db": ("p1db_dbm", "dBm"),
    "current": ("idd_ma", "mA"),
}
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")

# The output limit bends over a knee a twentieth of its level wide. Its share of the gain and
# of the cubic term at the levels of the cg and iip3 benches is then below 1e-8.
LIMIT_KNEE = 1 / 20

# The model bounds its time step to this share of the time that the LO of the benches takes
# to cross one switch width, since the switching draws no charge that would make ngspice
# shorten its steps there. At the benches' own step of 23 ps, CG read 0.19 dB low and the
# IM3 products of a model without a cubic stood 42 dB under the tones at tt.
STEPS_PER_WIDTH = 8

# The IBIAS pin is drawn as a diode-connected device that carries the nominal current at the
# predicted pin voltage with this overdrive, and with a subthreshold knee this wide.
IBIAS_OVERDRIVE_V = 0.15
IBIAS_KNEE_V = 0.05

# the command and the check say so when the model compresses this much before the P1dB it was given
P1DB_NOTE_DB = 0.1

# a supply remainder more negative than this share of the supply current means that the IF
# common mode and the supply current were taken from figures that disagree
REMAINDER_FLOOR = -0.02

# samples of one period in the switching and compression integrals
SAMPLES = 4096
SOLVE_STEPS = 80

OPENVAF = "openvaf"
ANSI = re.compile(r"\x1b\[[0-9;]*m")
OPENVAF_TIMEOUT_S = 300


@dataclass(frozen=True)
class Figures:
    """The figures of one corner that a model is written from, and where the signed-off ones came from."""

    cell: str
    corner: str
    vdd_v: float
    cg_db: float
    iip3_dbm: float
    p1db_dbm: float
    idd_ma: float
    if_cm_v: float
    rl_ohm: float
    switching_efficiency: float
    ibias_a: float
    ibias_v: float
    rf_port_f: float
    lo_port_f: float
    rf_coupling_s: float
    lo_coupling_s: float
    ports: tuple = PORTS
    signed_off: str = ""


@dataclass(frozen=True)
class Parameters:
    """The module's parameters, and the compression that they give."""

    transconductance: float
    load_resistance: float
    switch_width: float
    step_bound: float
    third_order: float
    input_peak: float
    output_limit: float
    limit_knee: float
    branch_current: float
    supply_remainder: float
    bias_current: float
    bias_threshold: float
    bias_knee: float
    bias_overdrive: float
    rf_capacitance: float
    lo_capacitance: float
    rf_coupling: float
    lo_coupling: float
    model_p1db_dbm: float
    cubic_compresses_first: bool


def early_compression(found, model_parameters):
    """A line that says how far below its given P1dB the model compresses, or None within P1DB_NOTE_DB."""
    early = found.p1db_dbm - model_parameters.model_p1db_dbm
    if early <= P1DB_NOTE_DB:
        return None
    return (f"the model's cubic compresses one tone by 1 dB at {model_parameters.model_p1db_dbm:.2f} dBm, "
            f"{early:.2f} dB below the P1dB of {found.p1db_dbm:.2f} dBm that it was given")


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EbesError(f"{name} is not a number: {value!r}")
    return float(value)


def positive(value, name):
    value = number(value, name)
    if not value > 0:
        raise EbesError(f"{name} must be positive, got {value:g}")
    return value


def field(mapping, path, where):
    """The value at a dotted path of nested json objects, or a plain message naming the field."""
    value = mapping
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise EbesError(f"{where} has no {path}")
        value = value[key]
    return value


def corner_entry(limits, cell, corner):
    """One corner of the cell's locked limits file in the folder limits, as a table."""
    path = Path(limits) / f"{cell}.limits.toml"
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise EbesError(f"no limits file at {path}") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise EbesError(f"cannot read {path}: {error}") from None
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == corner]
    if len(found) != 1:
        raise EbesError(f"{path} names corner {corner!r} {len(found)} times, expected once")
    positive(found[0].get("vdd"), f"the vdd of corner {corner} in {path}")
    return found[0]


def read_values(path, corner):
    """The signed-off rows of one corner of signoff's values.csv, and the netlist they were simulated on."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise EbesError(f"no signoff values at {path}") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise EbesError(f"cannot read {path}: {error}") from None
    if not rows or tuple(rows[0]) != VALUES_COLUMNS:
        raise EbesError(f"{path} does not start with the columns {','.join(VALUES_COLUMNS)}")

    found, netlists = {}, set()
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_COLUMNS):
            raise EbesError(f"{path} line {line}: {len(row)} fields, expected {len(VALUES_COLUMNS)}")
        name, where, value, unit, netlist = row
        if name not in SIGNED_OFF or where != corner:
            continue
        if name in found:
            raise EbesError(f"{path} gives row {name} at {corner} twice")
        if unit != SIGNED_OFF[name][1]:
            raise EbesError(f"{path} line {line}: row {name} is in {unit!r}, expected {SIGNED_OFF[name][1]}")
        try:
            found[name] = number(float(value), f"{path} line {line}, row {name}")
        except ValueError:
            raise EbesError(f"{path} line {line}: the value {value!r} of row {name} is not a number") from None
        netlists.add(netlist)
    missing = [name for name in SIGNED_OFF if name not in found]
    if missing:
        raise EbesError(f"{path} gives no {', '.join(missing)} at {corner}")
    if len(netlists) != 1:
        raise EbesError(f"{path} gives the rows at {corner} on more than one netlist: {', '.join(sorted(netlists))}")
    return found, netlists.pop()


def figures(design, corner, vdd_v, values=None, netlist=None):
    """The figures of one corner: the sized json's prediction, with signoff's values in their place where given."""
    where = f"the sized json at {corner}"
    cell = field(design, "cell", "the sized json")
    ports = field(design, "ports", "the sized json")
    if not isinstance(ports, list) or sorted(ports) != sorted(PORTS):
        raise EbesError(f"the sized json's ports {ports} are not the mixer's {', '.join(PORTS)}")
    predicted = field(design, "predicted", "the sized json")
    if not isinstance(predicted, dict) or corner not in predicted:
        raise EbesError(f"the sized json predicts no corner {corner!r}")
    figures_of_corner = predicted[corner]

    taken = {}
    for name in ("cg_db", "iip3_dbm", "p1db_dbm", "idd_ma", "if_cm_v"):
        taken[name] = number(field(figures_of_corner, name, where), f"{where}: {name}")
    signed_off = ""
    if values is not None:
        for row, (name, _) in SIGNED_OFF.items():
            taken[name] = number(values[row], f"signoff's {row} at {corner}")
        signed_off = netlist or "unnamed"

    efficiency = number(field(figures_of_corner, "operating_point.switching_efficiency", where),
                        f"{where}: switching_efficiency")
    if not 0 < efficiency < 1:
        raise EbesError(f"{where}: the switching efficiency {efficiency:g} lies outside 0 to 1")
    rf_ratio = positive(field(figures_of_corner, "operating_point.rf_coupling_ratio", where), f"{where}: rf_coupling_ratio")
    lo_ratio = positive(field(figures_of_corner, "operating_point.lo_coupling_ratio", where), f"{where}: lo_coupling_ratio")
    rf_gate = positive(field(figures_of_corner, "gate_capacitance_ff.input", where), f"{where}: input gate capacitance")
    lo_gate = positive(field(figures_of_corner, "gate_capacitance_ff.lo_port", where), f"{where}: lo_port gate capacitance")

    found = Figures(
        cell=cell,
        corner=corner,
        vdd_v=positive(vdd_v, f"the vdd of {corner}"),
        rl_ohm=positive(field(figures_of_corner, "operating_point.rl_ohm", where), f"{where}: rl_ohm"),
        switching_efficiency=efficiency,
        ibias_a=positive(field(design, "bias.ibias_ua", "the sized json"), "the sized json's ibias_ua") * 1e-6,
        ibias_v=positive(field(figures_of_corner, "operating_point.bias_lo_v", where), f"{where}: bias_lo_v"),
        rf_port_f=rf_gate * rf_ratio * 1e-15,
        lo_port_f=lo_gate * lo_ratio * 1e-15,
        rf_coupling_s=positive(field(figures_of_corner, "time_constants_ns.rf_differential", where),
                               f"{where}: rf_differential") * 1e-9,
        lo_coupling_s=positive(field(figures_of_corner, "time_constants_ns.lo_differential", where),
                               f"{where}: lo_differential") * 1e-9,
        ports=tuple(ports),
        signed_off=signed_off,
        **taken,
    )
    positive(found.idd_ma, f"the supply current at {corner}")
    if not 0 < found.if_cm_v < found.vdd_v:
        raise EbesError(f"{where}: the IF common mode {found.if_cm_v:g} V lies outside 0 V to VDD {found.vdd_v:g} V")
    return found


def switching_width(efficiency, lo_peak_v):
    """The width w of the smooth sign tanh(v_LO / w) whose fundamental is efficiency times a square wave's."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES

    def reached(drive):
        return 2 * np.mean(np.tanh(drive * np.cos(phase)) * np.cos(phase)) / (4 / np.pi)

    low, high = 1e-3, 1e3
    if not reached(low) < efficiency < reached(high):
        raise EbesError(f"no smooth sign reaches a switching efficiency of {efficiency:g}")
    for _ in range(SOLVE_STEPS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if reached(middle) < efficiency else (low, middle)
    return lo_peak_v / math.sqrt(low * high)


def softplus(value, knee):
    """knee * ln(1 + exp(value / knee)), in the split form that the model uses too."""
    scaled = np.asarray(value, dtype=float) / knee
    return knee * (np.maximum(scaled, 0) + np.log1p(np.exp(-np.abs(scaled))))


def transfer(x, third_order, input_peak, output_limit, limit_knee):
    """The model's input pair: a cubic held at its peak, then a soft limit on each side."""
    clamped = np.clip(np.asarray(x, dtype=float), -input_peak, input_peak)
    cubic = clamped - third_order * clamped ** 3
    return cubic - softplus(cubic - output_limit, limit_knee) + softplus(-cubic - output_limit, limit_knee)


def single_tone_gain(amplitude, third_order, input_peak, output_limit, limit_knee):
    """Gain of the transfer's fundamental for one tone of the given peak."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    output = transfer(amplitude * np.cos(phase), third_order, input_peak, output_limit, limit_knee)
    return 2 * np.mean(output * np.cos(phase)) / amplitude


def compression_db(amplitude, third_order, input_peak, output_limit):
    """Compression of one tone against the p1db bench's reference step, in dB."""
    knee = output_limit * LIMIT_KNEE
    reference = spectrum.dbm_to_peak(benches.REFERENCE_DBM)
    return 20 * math.log10(single_tone_gain(reference, third_order, input_peak, output_limit, knee)
                           / single_tone_gain(amplitude, third_order, input_peak, output_limit, knee))


def output_limit(third_order, input_peak, p1db_dbm):
    """The limit that compresses a tone at p1db_dbm by 1 dB, or the cubic's peak when the cubic already does."""
    peak = input_peak - third_order * input_peak ** 3
    amplitude = spectrum.dbm_to_peak(p1db_dbm)
    if compression_db(amplitude, third_order, input_peak, peak) >= benches.COMPRESSION_DB:
        return peak, True
    low, high = peak * 1e-3, peak
    if compression_db(amplitude, third_order, input_peak, low) < benches.COMPRESSION_DB:
        raise EbesError(f"no output limit compresses a tone at {p1db_dbm:g} dBm by 1 dB")
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if compression_db(amplitude, third_order, input_peak, middle) \
            >= benches.COMPRESSION_DB else (low, middle)
    return low, False


def compression_point(third_order, input_peak, limit):
    """The power of one tone, in dBm, that the transfer compresses by 1 dB."""
    low, high = benches.REFERENCE_DBM, benches.REFERENCE_DBM
    while compression_db(spectrum.dbm_to_peak(high), third_order, input_peak, limit) < benches.COMPRESSION_DB:
        high += 10
        if high > 60:
            raise EbesError("the model does not compress by 1 dB below 60 dBm")
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        compressed = compression_db(spectrum.dbm_to_peak(middle), third_order, input_peak, limit)
        low, high = (middle, high) if compressed < benches.COMPRESSION_DB else (low, middle)
    return (low + high) / 2


def ibias_law(voltage, threshold, knee):
    """The IBIAS pin's overdrive, a softplus of the voltage over the threshold."""
    return float(softplus(voltage - threshold, knee))


def parameters(found):
    """The module's parameters from the figures of one corner."""
    lo_peak = spectrum.dbm_to_peak(benches.LO_DBM)
    width = switching_width(found.switching_efficiency, lo_peak)

    # The switch quad's fundamental is the efficiency times 4/pi, and the IF tone takes half
    # of it, so CG = gm RL (2/pi) efficiency.
    fundamental = found.switching_efficiency * 4 / math.pi
    transconductance = 2 * 10 ** (found.cg_db / 20) / (found.rl_ohm * fundamental)

    # two tones of peak A and a cubic c3 give IM3 = fundamental at A^2 = 4 / (3 c3)
    third_order = 4 / (3 * spectrum.dbm_to_peak(found.iip3_dbm) ** 2)
    input_peak = 1 / math.sqrt(3 * third_order)
    limit, cubic_first = output_limit(third_order, input_peak, found.p1db_dbm)

    branch = (found.vdd_v - found.if_cm_v) / found.rl_ohm
    remainder = found.idd_ma * 1e-3 - found.ibias_a - 2 * branch
    if remainder < REMAINDER_FLOOR * found.idd_ma * 1e-3:
        raise EbesError(f"the loads carry {2 * branch * 1e3:.4g} mA at an IF common mode of {found.if_cm_v:.4g} V, "
                        f"more than the supply current of {found.idd_ma:.4g} mA less IBIAS")

    threshold = found.ibias_v - IBIAS_OVERDRIVE_V
    return Parameters(
        transconductance=transconductance,
        load_resistance=found.rl_ohm,
        switch_width=width,
        step_bound=width / (lo_peak * 2 * math.pi * benches.LO_HZ) / STEPS_PER_WIDTH,
        third_order=third_order,
        input_peak=input_peak,
        output_limit=limit,
        limit_knee=limit * LIMIT_KNEE,
        branch_current=branch,
        supply_remainder=remainder,
        bias_current=found.ibias_a,
        bias_threshold=threshold,
        bias_knee=IBIAS_KNEE_V,
        bias_overdrive=ibias_law(found.ibias_v, threshold, IBIAS_KNEE_V),
        rf_capacitance=found.rf_port_f,
        lo_capacitance=found.lo_port_f,
        rf_coupling=found.rf_coupling_s,
        lo_coupling=found.lo_coupling_s,
        model_p1db_dbm=compression_point(third_order, input_peak, limit),
        cubic_compresses_first=cubic_first,
    )


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def source_line(found):
    if found.signed_off:
        return (f"cg, iip3, p1db and current from signoff's values at {found.corner} on the {found.signed_off} "
                f"netlist, the rest from the sized json's prediction at {found.corner}")
    return f"every figure from the sized json's prediction at {found.corner}"


def render(found, model_parameters=None):
    """The Verilog-A module of one corner, with the parameters that the figures give unless others are passed."""
    model_parameters = model_parameters or parameters(found)
    return environment().get_template(MODEL_TEMPLATE).render(
        cell=found.cell,
        corner=found.corner,
        ports=", ".join(found.ports),
        source=source_line(found),
        figures=found,
        model=model_parameters,
        lo_dbm=f"{benches.LO_DBM:g}",
        number=lambda value: f"{value:.9g}",
    )


def wrapper(found, osdi):
    """The spice subcircuit of the cell's name that loads the compiled module and instances it."""
    osdi = Path(osdi).resolve()
    if any(character.isspace() or character in "'\"" for character in str(osdi)):
        raise EbesError(f"ngspice cannot load an OSDI file from a path with spaces or quotes: {osdi}")
    return environment().get_template(WRAPPER_TEMPLATE).render(
        cell=found.cell,
        corner=found.corner,
        ports=" ".join(found.ports),
        osdi=osdi,
        model_name=Path(osdi).with_suffix(".va").name,
    )


def compile_model(source, osdi, timeout_s=OPENVAF_TIMEOUT_S):
    """Compile a Verilog-A file into an OSDI library with OpenVAF, for any x86-64 host."""
    osdi = Path(osdi)
    osdi.unlink(missing_ok=True)
    program = shutil.which(OPENVAF)
    if program is None:
        raise EbesError("openvaf is not on PATH, so the model cannot be compiled")

    # OpenVAF compiles for the host's own processor by default, which another host may lack
    command = [program, "--target_cpu", "generic", "-o", str(osdi), str(source)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise EbesError(f"openvaf ran past {timeout_s} s on {source}") from None
    if done.returncode != 0 or not osdi.is_file():
        message = " ".join(ANSI.sub("", done.stdout + done.stderr).split())[-600:]
        raise EbesError(f"openvaf failed on {source} with exit code {done.returncode}: {message}")
    return osdi


def write(found, out, model_parameters=None):
    """The model of one corner written to out (.va), its wrapper beside it (.spice), and both paths."""
    out = Path(out)
    if out.suffix != ".va":
        raise EbesError(f"the model's file {out} does not end in .va")
    out.parent.mkdir(parents=True, exist_ok=True)
    spice = out.with_suffix(".spice")
    out.write_text(render(found, model_parameters))
    spice.write_text(wrapper(found, out.with_suffix(".osdi")))
    return out, spice


def build(design, kit_name, corner, limits, values_path, out):
    """Render and compile the model of one corner of a sized design; the written paths, figures and parameters."""
    kits.load(kit_name)
    kit_of_design = field(design, "kit", "the sized json")
    if kit_of_design != kit_name:
        raise EbesError(f"the sized json is for kit {kit_of_design!r}, not {kit_name}")
    vdd = corner_entry(limits, field(design, "cell", "the sized json"), corner)["vdd"]
    values, netlist = read_values(values_path, corner) if values_path else (None, None)
    found = figures(design, corner, vdd, values, netlist)
    model_parameters = parameters(found)
    source, spice = write(found, out, model_parameters)
    osdi = compile_model(source, Path(out).with_suffix(".osdi"))
    return [source, spice, osdi], found, model_parameters

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from ebes import ngspice, spectrum
from ebes.errors import EbesError
from ebes.mixer import benches

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# the noise figure's reference temperature, and each side of the 100 ohm differential source
REFERENCE_K = 290.0
SOURCE_OHM = 50.0

# the band that the figure averages, as bins from BAND_LOW_HZ up to but not at BAND_HIGH_HZ
BAND_LOW_HZ = 1e6
BAND_HIGH_HZ = 26e6

# The gain that refers the output noise to the source comes from a tone at IF 30 MHz, just
# above the band, on a bin of every record below. At -40 dBm it stands about 70 dB above a
# bin's noise and 35 dB below the block's compression, and its products miss the band.
TONE_IF_HZ = 30e6
TONE_DBM = -40.0

# a tone nearer the noise than this is taken as missing
TONE_ABOVE_NOISE_DB = 30.0

# the LO-resolved record in CI, 25 bins; make nf-long takes 3 us, 75 bins
RECORD_S = 1e-6

# The static case needs no LO-resolved step, so it takes 20 us at 1 ns, about 500 bins.
STATIC_RECORD_S = 20e-6
STATIC_STEP_S = 1e-9

# A first run of the static case failed with a step too small at its very last point, so
# each run goes on a few steps past the record and no window ends on a run's last point.
RUN_ON_STEPS = 4

# the transient estimate and .noise must agree on the static case within this
STATIC_TOLERANCE_DB = 1.0

# noisy elements: the input pair, the switches, the degeneration strings, the loads and the
# four gate bias resistors; the replica, the divider and the dummies reach the IF pins only
# in common mode
NOISY = re.compile(r"M[1-6]|RS[12][A-Z]?|RL[12]|RG[1-4]")

# the most devices that one element's noise enters the simulated block at
UNITS_KEPT = 4

# The wiring of these nets carries noise of its own into the extraction: in the static case
# on the reduced block its resistors held 30 % of the output noise, and those of every other
# net 0.7 % together. Each resistor of theirs gets a noise current of 4kT/R.
WIRED_NETS = ("GP", "GN", "RFBIAS")

# the element .noise runs: points over the band, and the grid of gate-source voltages
ELEMENT_POINTS = 26
GATE_STEP_V = 0.05
GATE_BELOW_V = 0.1

# the white and flicker fit of an element may miss a .noise point by this share of it,
# plus this share of the element's largest density, which covers devices that are off
FIT_TOLERANCE = 0.1
FIT_FLOOR = 0.01

TEMPLATES = benches.TEMPLATES

# ngspice's filesource failed to read lines of 48 columns and played zeros, with a warning
# only, so the samples go into files of at most this many nodes
SAMPLE_COLUMNS = 16


@dataclass
class Element:
    """One noisy device of the block, its nets in the order of its netlist line, and that line's tail."""

    name: str
    kind: str
    nets: list
    tail: str

    @property
    def transistor(self):
        return len(self.nets) == 4

    @property
    def terminals(self):
        """The pair of nets that its noise current flows between, drain and source or end and end."""
        return (self.nets[0], self.nets[2]) if self.transistor else (self.nets[0], self.nets[1])


@dataclass
class Density:
    """One-sided current noise density of an element, white + flicker / f, in A^2/Hz, by gate-source voltage."""

    name: str
    gate_source_v: list = field(default_factory=list)
    white: list = field(default_factory=list)
    flicker: list = field(default_factory=list)


def elements(design, netlist_text):
    """The noisy elements of a sized design, with their lines from the schematic netlist."""
    try:
        devices = design["devices"]
        chosen = [d for d in devices if NOISY.fullmatch(d["name"])]
        pins = {d["name"]: [net.upper() for net in d["pins"].values()] for d in chosen}
    except (KeyError, TypeError, AttributeError) as error:
        raise EbesError(f"the sized json's devices are garbled: {error}") from None
    if not chosen:
        raise EbesError("the sized json names no noisy element")

    lines = {}
    for _, line in ngspice.logical_lines(netlist_text):
        words = WORD.findall(line)
        if words and words[0].upper().startswith("X"):
            lines[words[0][1:].upper()] = words

    found = []
    for device in chosen:
        name = device["name"]
        words = lines.get(name.upper())
        if words is None:
            raise EbesError(f"the schematic netlist has no line for {name}")
        nets = pins[name]
        if [word.upper() for word in words[1:1 + len(nets)]] != nets:
            raise EbesError(f"the schematic's {name} joins {words[1:1 + len(nets)]}, the sized json {nets}")
        found.append(Element(name, device.get("kind", ""), nets, " ".join(words[1 + len(nets):])))
    for required in ("M1", "M2", "M3", "M4", "M5", "M6", "RL1", "RL2"):
        if required not in {e.name for e in found}:
            raise EbesError(f"the sized json has no {required}")
    return found


@dataclass
class Unit:
    """A device of the simulated netlist that carries a share of an element's noise, and its pieces of net."""

    element: str
    pieces: list
    share: float


def base(piece):
    """The net that a piece of an extracted net belongs to, as Magic names them (NET__...)."""
    return piece.split("__")[0].upper()


def subcircuit_lines(netlist_text, cell):
    """The words of each element line inside the block's subcircuit."""
    inside = False
    for _, line in ngspice.logical_lines(netlist_text):
        words = WORD.findall(line)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield words


def subcircuit_devices(netlist_text, cell):
    """Name, nets and remaining words of each device line inside the block's subcircuit."""
    found = []
    for words in subcircuit_lines(netlist_text, cell):
        if words[0].lower().startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            found.append((words[0], nets[:-1], nets[-1], [w for w in words[1:] if "=" in w]))
    if not found:
        raise EbesError(f"the netlist holds no device of {cell}")
    return found


def width(parameters):
    """Relative strength of a device line: W times its fingers and multipliers, or W/L of a resistor."""
    values = {}
    for word in parameters:
        key, _, value = word.partition("=")
        values[key.lower()] = value.strip("'")
    try:
        w = spice_number(values.get("w", "1"))
        count = 1.0
        for key in ("m", "mult"):
            if key in values:
                count = max(count, spice_number(values[key]))
        if "l" in values and "ng" not in values and "nf" not in values and "ad" not in values:
            return w / spice_number(values["l"]) * count
        return w * count
    except ValueError:
        raise EbesError(f"a device's size {parameters} cannot be read") from None


# a word of a netlist line, with a quoted expression kept whole
WORD = re.compile(r"(?:'[^']*'|[^\s'])+")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def units(found, netlist_text, cell):
    """The devices of the simulated netlist that make up each element, with each one's share of its noise.

    A transistor's units are the devices of its model whose gate and channel ends lie on its
    nets, either way round. A resistor's are the devices between its two nets, and resistors
    on the same two nets, such as the strings of RS1, share them all in proportion.
    """
    devices = subcircuit_devices(netlist_text, cell)
    result = {}
    for element in found:
        model = element.tail.split()[0].lower()
        mine = []
        for name, nets, device_model, parameters in devices:
            if device_model.lower() != model:
                continue
            bases = [base(net) for net in nets]
            if element.transistor:
                if len(nets) != 4 or bases[1] != element.nets[1]:
                    continue
                if bases[0] == element.nets[0] and bases[2] == element.nets[2]:
                    pieces = [nets[0], nets[1], nets[2]]
                elif bases[2] == element.nets[0] and bases[0] == element.nets[2]:
                    pieces = [nets[2], nets[1], nets[0]]
                else:
                    continue
            else:
                if len(nets) < 2 or sorted(bases[:2]) != sorted(element.nets[:2]):
                    continue
                pieces = nets[:2] if bases[0] == element.nets[0] else [nets[1], nets[0]]
            mine.append((pieces, width(parameters)))
        if not mine:
            raise EbesError(f"the simulated netlist holds no device of {element.name}")
        total = sum(strength for _, strength in mine)
        result[element.name] = gathered([Unit(element.name, pieces, strength / total) for pieces, strength in mine])
    return result


def wiring(netlist_text, cell, nets=WIRED_NETS):
    """The wiring resistors of the simulated block on the given nets, as (pieces, ohm)."""
    found = []
    for words in subcircuit_lines(netlist_text, cell):
        if not words[0].lower().startswith("r") or len(words) < 4:
            continue
        if base(words[1]) in nets and base(words[2]) in nets:
            try:
                ohm = spice_number(words[3])
            except ValueError:
                raise EbesError(f"the wiring resistor {words[0]} has no value: {' '.join(words)}") from None
            if not ohm > 0:
                raise EbesError(f"the wiring resistor {words[0]} is {ohm} ohm")
            found.append(((words[1], words[2]), ohm))
    return found


def gathered(found, count=None):
    """At most count units, each taking the shares of the units after it in the list up to the next one kept.

    A current source costs the benches' every step, so an element of many fingers enters at a
    few of them, spread over the netlist's order.
    """
    count = count or UNITS_KEPT
    if len(found) <= count:
        return found
    edges = np.linspace(0, len(found), count + 1).round().astype(int)
    return [Unit(found[a].element, found[a].pieces, sum(u.share for u in found[a:b]))
            for a, b in zip(edges[:-1], edges[1:])]


def piece_node(piece):
    """The bench's name of a piece of net in the simulated block: a port's own node, or through XDUT."""
    port = benches.PORT_NODES.get(piece)
    return port if port is not None else f"xdut.{piece.lower()}"


def node(net):
    """The bench's name of a net of the block: a port's own node, or the inner net through XDUT."""
    port = benches.PORT_NODES.get(net.upper())
    return port if port is not None else f"xdut.{net.lower()}"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def lo_levels(static):
    """LOP and LON: a running 5 dBm sine, or 0 V in the static case, whose switch gates are held directly."""
    if static:
        return "dc 0", "dc 0"
    half = spectrum.dbm_to_peak(benches.LO_DBM) / 2
    return (f"dc 0 sin(0 {half:.6g} {benches.LO_HZ:.6g})", f"dc 0 sin(0 {-half:.6g} {benches.LO_HZ:.6g})")


def render_op(design, found, hold=None):
    """A deck that prints the operating point of every element's nets, the LO at rest or held."""
    nets = sorted({net for element in found for net in element.nets} - {"VSS"})
    return environment().get_template("nf_op.sp.j2").render(
        cell=design["cell"], ports=" ".join(benches.PORT_NODES[p] for p in design["ports"]),
        ibias=f"{design['bias']['ibias_ua'] * 1e-6:.6g}", holds=holds(hold),
        source_ohm=f"{SOURCE_OHM:g}", if_load=f"{benches.IF_LOAD_F:.6g}",
        probes=" ".join(f"v({node(net)})" for net in nets))


def held_gates(found, volts):
    """The switch gates held at their bias plus and minus half the LO's peak, so that M3 and M5 conduct.

    The LO pins are coupled through CC, so a DC level on them would leave the gates at their
    bias, where the pairs steer nothing and the input stage's noise never reaches the output.
    """
    half = spectrum.dbm_to_peak(benches.LO_DBM) / 2
    by_name = {element.name: element for element in found}
    high, low = by_name["M3"].nets[1], by_name["M4"].nets[1]
    if high == low:
        raise EbesError(f"M3 and M4 share their gate {high}, so the LO cannot be held at one phase")
    return {high: volts[high] + half, low: volts[low] - half}


def read_op(log, found):
    """Volts of every element's nets from the op deck's printout."""
    volts = {"VSS": 0.0}
    for line in log.splitlines():
        match = re.match(r"\s*v\(([^)]+)\)\s*=\s*(\S+)", line)
        if match:
            volts[match.group(1).lower()] = float(match.group(2))
    found_volts = {}
    for element in found:
        for net in element.nets:
            key = "VSS" if net == "VSS" else node(net).lower()
            if key not in volts:
                raise EbesError(f"the operating point prints no voltage for {net}")
            found_volts[net] = volts[key]
    return found_volts


def gate_grid(vdd):
    """Gate-source voltages of the transistor runs, from a little below zero to the supply."""
    count = int(round((vdd + GATE_BELOW_V) / GATE_STEP_V)) + 1
    return [round(-GATE_BELOW_V + index * GATE_STEP_V, 6) for index in range(count)]


def render_elements(found, volts, vdd):
    """A deck of .noise runs, one for each element and, for a transistor, each gate-source voltage."""
    runs = []
    circuits = []
    for index, element in enumerate(found):
        held = [volts[net] for net in element.nets]
        circuits.append({"index": index, "element": element, "held": [f"{v:.6g}" for v in held]})
        if element.transistor:
            source = held[2]
            for step, vgs in enumerate(gate_grid(vdd)):
                runs.append({"index": index, "gate": f"{source + vgs:.6g}", "vgs": vgs,
                             "file": f"{element.name}_{step:02d}.txt"})
        else:
            runs.append({"index": index, "gate": None, "vgs": 0.0, "file": f"{element.name}.txt"})
    text = environment().get_template("nf_elements.sp.j2").render(
        circuits=circuits, runs=runs, points=ELEMENT_POINTS,
        low=f"{BAND_LOW_HZ:.6g}", high=f"{BAND_HIGH_HZ:.6g}")
    return text, runs


def read_spectrum(path):
    """Frequencies and one-sided densities (A^2/Hz) of a wrdata file of onoise_spectrum."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EbesError(f"cannot read the noise spectrum {path}: {error}") from None
    if rows.shape[1] != 2 or len(rows) != ELEMENT_POINTS:
        raise EbesError(f"{path} holds {rows.shape} values, not {ELEMENT_POINTS} rows of frequency and density")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1] < 0):
        raise EbesError(f"{path} holds a density that is not a number or is negative")
    return rows[:, 0], rows[:, 1] ** 2


def fit(frequency, density, largest):
    """White and flicker parts of a density, density = white + flicker / f, by least squares.

    A part that comes out negative is dropped and the other fitted alone. A fit that misses a
    point by more than FIT_TOLERANCE of it plus FIT_FLOOR of largest is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 3 or frequency.shape != density.shape or np.any(frequency <= 0):
        raise EbesError("a noise density needs three or more points at positive frequencies")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency])
    (white, flicker), *_ = np.linalg.lstsq(basis, density, rcond=None)
    if flicker < 0:
        white, flicker = float(density.mean()), 0.0
    elif white < 0:
        white, flicker = 0.0, float(np.dot(density, 1 / frequency) / np.dot(1 / frequency, 1 / frequency))
    model = white + flicker / frequency
    miss = np.abs(model - density)
    if np.any(miss > FIT_TOLERANCE * density + FIT_FLOOR * largest):
        worst = int(np.argmax(miss / (density + FIT_FLOOR * largest / FIT_TOLERANCE)))
        raise EbesError(f"white and flicker noise miss the .noise density at {frequency[worst] / 1e6:.3g} MHz: "
                        f"{model[worst]:.3g} against {density[worst]:.3g} A^2/Hz")
    return float(white), float(flicker)


def densities(found, runs, folder):
    """The fitted density of each element, from the files of the element runs."""
    spectra = [read_spectrum(Path(folder) / run["file"]) for run in runs]
    result = {}
    for element_index, element in enumerate(found):
        mine = [(run, spectra[k]) for k, run in enumerate(runs) if run["index"] == element_index]
        largest = max(float(s[1].max()) for _, s in mine)
        density = Density(element.name)
        for run, (frequency, values) in mine:
            white, flicker = fit(frequency, values, largest)
            density.gate_source_v.append(run["vgs"])
            density.white.append(white)
            density.flicker.append(flicker)
        result[element.name] = density
    return result


def white_amplitude(density, step_s):
    """rms of white samples at step_s for a one-sided density, held to it by S = 2 sigma^2 step."""
    if not density >= 0 or not step_s > 0:
        raise EbesError(f"no sample amplitude for a density of {density} over a step of {step_s}")
    return math.sqrt(density / (2 * step_s))


def unit_noise(count, step_s, generator):
    """White samples of unit rms and flicker samples of one-sided density 1/f, count of each, spaced step_s.

    The flicker is white noise shaped by 1/sqrt(f) in the frequency domain, with nothing at DC,
    and is periodic over its record.
    """
    white = generator.standard_normal(count)
    spectrum_bins = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step_s)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(1 / (2 * step_s * frequency[1:]))
    flicker = np.fft.irfft(spectrum_bins * shape, count)
    return white, flicker


def table(xs, ys):
    """pwl() pairs with a flat run beyond each end, since ngspice extends a pwl by its end slopes."""
    pairs = [(xs[0] - 10.0, ys[0]), *zip(xs, ys), (xs[-1] + 10.0, ys[-1])]
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in pairs)


@dataclass
class Sources:
    """The noise of a record: its sample columns, and the deck lines that turn them into currents."""

    columns: list = field(default_factory=list)
    names: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def add(self, name, samples):
        self.names.append(name)
        self.columns.append(samples)
        return name


def sources(found, found_densities, found_units, found_wiring, step_s, count, generator, source_k, circuit_k):
    """Independent noise samples for the source and each element, and the currents they drive.

    An element's current is split over its units in proportion to their size, so that it
    enters the block at the devices' own pieces of net. A transistor's current is its white
    and flicker samples scaled through pwl() tables of each unit's gate-source voltage, so
    that it follows the transistor's conductance through the LO cycle. Resistors on the same
    two nets, such as the strings of RS1, share one set of samples.
    """
    noise = Sources()
    source_rms = white_amplitude(4 * BOLTZMANN * source_k * SOURCE_OHM, step_s)
    for side in ("rfp", "rfn"):
        noise.add(f"{side}_noise", source_rms * generator.standard_normal(count))

    passive = {}
    for index, element in enumerate(found):
        density = found_densities[element.name]
        if not element.transistor:
            key = tuple(sorted(element.nets[:2]))
            total = passive.setdefault(key, [0.0, 0.0, element.name])
            total[0] += density.white[0]
            total[1] += density.flicker[0]
            continue
        white_samples, flicker_samples = unit_noise(count, step_s, generator)
        white_node = noise.add(f"nw{index}", white_samples)
        flicker_node = noise.add(f"nf{index}", flicker_samples)
        white = table(density.gate_source_v, [white_amplitude(w, step_s) for w in density.white])
        flicker = table(density.gate_source_v, [math.sqrt(k) for k in density.flicker])
        for number, unit in enumerate(found_units[element.name]):
            drain, gate, source = (piece_node(piece) for piece in unit.pieces)
            vgs = f"v({gate})-v({source})"
            noise.lines.append(f"BN{index}_{number} {drain} {source} I = {unit.share:.6g}*(v({white_node})*pwl({vgs}, "
                               f"{white}) + v({flicker_node})*pwl({vgs}, {flicker}))")

    for index, (white, flicker, name) in enumerate(passive.values()):
        white_samples, flicker_samples = unit_noise(count, step_s, generator)
        sample = noise.add(f"np{index}", white_amplitude(white, step_s) * white_samples
                           + math.sqrt(flicker) * flicker_samples)
        for number, unit in enumerate(found_units[name]):
            high, low = (piece_node(piece) for piece in unit.pieces)
            noise.lines.append(f"GN{index}_{number} {high} {low} {sample} 0 {unit.share:.6g}")

    for index, (pieces, ohm) in enumerate(found_wiring):
        rms = white_amplitude(4 * BOLTZMANN * circuit_k / ohm, step_s)
        sample = noise.add(f"nr{index}", rms * generator.standard_normal(count))
        high, low = (piece_node(piece) for piece in pieces)
        noise.lines.append(f"GW{index} {high} {low} {sample} 0 1")
    return noise


def write_samples(folder, noise, step_s):
    """The samples as filesource files of at most SAMPLE_COLUMNS noise nodes each, time first.

    Returns each file's name with its nodes.
    """
    count = len(noise.columns[0])
    time = np.arange(count) * step_s
    files = []
    for first in range(0, len(noise.columns), SAMPLE_COLUMNS):
        name = f"noise_samples_{first // SAMPLE_COLUMNS}.txt"
        rows = np.column_stack([time, *noise.columns[first:first + SAMPLE_COLUMNS]])
        np.savetxt(Path(folder) / name, rows, fmt="%.6e")
        files.append({"file": name, "nodes": noise.names[first:first + SAMPLE_COLUMNS]})
    return files


def render_record(design, found, found_densities, found_units, found_wiring, hold, record_s, source_k, circuit_k,
                  folder, seed):
    """The record deck and its sample file: the block with the noise of its elements and source."""
    static = hold is not None
    step_s = STATIC_STEP_S if static else benches.MAX_STEP_S
    stop_s = benches.SETTLE_S + record_s + RUN_ON_STEPS * step_s
    count = int(math.ceil(stop_s / step_s)) + 2
    generator = np.random.default_rng(seed)
    noise = sources(found, found_densities, found_units, found_wiring, step_s, count, generator, source_k,
                    circuit_k)
    Path(folder).mkdir(parents=True, exist_ok=True)
    files = write_samples(folder, noise, step_s)

    lop, lon = lo_levels(static)
    tone_half = spectrum.dbm_to_peak(TONE_DBM) / 2
    tone_hz = TONE_IF_HZ if static else benches.LO_HZ + TONE_IF_HZ
    return environment().get_template("nf.sp.j2").render(
        title=f"nf of {design['cell']}{' with the LO held' if static else ''}",
        cell=design["cell"], ports=" ".join(benches.PORT_NODES[p] for p in design["ports"]),
        ibias=f"{design['bias']['ibias_ua'] * 1e-6:.6g}", lop=lop, lon=lon, holds=holds(hold),
        source_ohm=f"{SOURCE_OHM:g}", tone_half=f"{tone_half:.6g}", tone_hz=f"{tone_hz:.6g}",
        if_load=f"{benches.IF_LOAD_F:.6g}", sample_files=files,
        noise_sources=noise.lines, step=f"{step_s:.6g}", stop=f"{stop_s:.6g}")


def holds(hold):
    return [f"VHOLD{index} {node(net)} 0 dc {volts:.6g}" for index, (net, volts) in enumerate((hold or {}).items())]


def bins(record_s):
    """Bin frequencies of a record in the band, from BAND_LOW_HZ up to but not at BAND_HIGH_HZ."""
    resolution = 1 / record_s
    first = int(math.ceil(BAND_LOW_HZ / resolution - 1e-9))
    last = int(math.ceil(BAND_HIGH_HZ / resolution - 1e-9))
    return [k * resolution for k in range(first, last)]


def output_density(time, output, record_s):
    """Mean one-sided density (V^2/Hz) of the output over the band's bins, S = a^2 T / 2 for each bin."""
    start = benches.SETTLE_S
    stop = start + record_s
    if time[-1] < stop * (1 - 1e-9):
        raise EbesError(f"the record stops at {time[-1]:.4g} s, short of {stop:.4g} s")
    found = [spectrum.amplitude(time, output, hz, start, stop) ** 2 * record_s / 2 for hz in bins(record_s)]
    if not found:
        raise EbesError("the record's bins miss the band")
    return float(np.mean(found)), len(found), (start, stop)


def figure(vectors, record_s):
    """DSB noise figure of a running record: its mean output density against the source's, both sidebands."""
    time = benches.waveform(vectors, "time")
    output = benches.differential(vectors)
    total, count, (start, stop) = output_density(time, output, record_s)
    tone = spectrum.amplitude(time, output, TONE_IF_HZ, start, stop)
    above = 10 * math.log10(tone ** 2 / (2 * total / record_s)) if tone > 0 else -math.inf
    if above < TONE_ABOVE_NOISE_DB:
        raise EbesError(f"the gain tone stands {above:.1f} dB above a bin's noise at the IF pins, "
                        f"less than {TONE_ABOVE_NOISE_DB:g} dB")
    gain = tone / spectrum.dbm_to_peak(TONE_DBM)
    source = 2 * 4 * BOLTZMANN * REFERENCE_K * 2 * SOURCE_OHM * gain ** 2
    return {
        "nf_dsb_db": 10 * math.log10(total / source),
        "nf_output_density": total,
        "nf_tone_gain_db": 20 * math.log10(gain),
        "nf_bins": count,
    }


def static_density(vectors, record_s):
    time = benches.waveform(vectors, "time")
    return output_density(time, benches.differential(vectors), record_s)[0]


def render_static_noise(design, hold):
    """The block's own .noise with the switch gates held, at the static record's bins."""
    frequencies = bins(STATIC_RECORD_S)
    return environment().get_template("nf_static_noise.sp.j2").render(
        cell=design["cell"], ports=" ".join(benches.PORT_NODES[p] for p in design["ports"]),
        ibias=f"{design['bias']['ibias_ua'] * 1e-6:.6g}", holds=holds(hold),
        source_ohm=f"{SOURCE_OHM:g}", if_load=f"{benches.IF_LOAD_F:.6g}",
        points=len(frequencies), low=f"{frequencies[0]:.6g}", high=f"{frequencies[-1]:.6g}")


def read_static_noise(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EbesError(f"cannot read the static .noise spectrum {path}: {error}") from None
    expected = len(bins(STATIC_RECORD_S))
    if rows.shape != (expected, 2) or not np.all(np.isfinite(rows)):
        raise EbesError(f"{path} holds {rows.shape} values, not {expected} rows of frequency and density")
    return float(np.mean(rows[:, 1] ** 2))


def compare(transient_density, noise_density, tolerance_db=STATIC_TOLERANCE_DB):
    """Difference in dB of the transient estimate from .noise, refused beyond the tolerance either way."""
    for name, value in (("transient", transient_density), (".noise", noise_density)):
        if not (isinstance(value, float) and value > 0 and math.isfinite(value)):
            raise EbesError(f"the {name} density {value!r} is not a positive number")
    difference = 10 * math.log10(transient_density / noise_density)
    if abs(difference) > tolerance_db:
        raise EbesError(f"the static case's transient density lies {difference:+.2f} dB from .noise, "
                        f"beyond {tolerance_db:g} dB")
    return difference


def with_header(body, prefix):
    title, _, rest = body.partition("\n")
    return "\n".join([title, *prefix, rest])


def element_densities(design, netlist_text, prefix, kit, folder, vdd, static, timeout_s):
    """Operating point and element runs of one state of the LO, the fitted densities and any held gates."""
    folder = Path(folder)
    found = elements(design, netlist_text)
    log = ngspice.run(with_header(render_op(design, found), prefix), folder / "op", kit, timeout_s)
    volts = read_op(log, found)
    hold = None
    if static:
        hold = held_gates(found, volts)
        log = ngspice.run(with_header(render_op(design, found, hold), prefix), folder / "held", kit, timeout_s)
        volts = read_op(log, found)
    text, runs = render_elements(found, volts, vdd)
    ngspice.run(with_header(text, prefix), folder / "elements", kit, timeout_s)
    return found, densities(found, runs, folder / "elements"), hold


def running(design, netlist_text, block_text, prefix, kit, folder, vdd, temperature_c, record_s, timeout_s, seed):
    """DSB noise figure of the block with the LO running, its elements sized at the LO's crossing.

    netlist_text is the schematic, whose lines give each element, and block_text the netlist
    that is simulated, whose devices and wiring carry the noise.
    """
    folder = Path(folder)
    found, found_densities, _ = element_densities(design, netlist_text, prefix, kit, folder, vdd, False, timeout_s)
    found_units = units(found, block_text, design["cell"])
    found_wiring = wiring(block_text, design["cell"])
    deck = render_record(design, found, found_densities, found_units, found_wiring, None, record_s, REFERENCE_K,
                         temperature_c + CELSIUS, folder / "record", seed)
    ngspice.run(with_header(deck, prefix), folder / "record", kit, timeout_s)
    return figure(ngspice.read_raw(folder / "record" / "nf.raw"), record_s)


def static(design, netlist_text, block_text, prefix, kit, folder, vdd, temperature_c, timeout_s, seed):
    """The static case: the transient's and .noise's densities of the block with the LO held, in V^2/Hz.

    The source's resistors are noisy at the circuit's temperature in .noise, so here the
    source's samples are sized at that temperature too.
    """
    folder = Path(folder)
    found, found_densities, hold = element_densities(design, netlist_text, prefix, kit, folder, vdd, True,
                                                     timeout_s)
    found_units = units(found, block_text, design["cell"])
    found_wiring = wiring(block_text, design["cell"])
    circuit_k = temperature_c + CELSIUS
    deck = render_record(design, found, found_densities, found_units, found_wiring, hold, STATIC_RECORD_S,
                         circuit_k, circuit_k, folder / "record", seed)
    ngspice.run(with_header(deck, prefix), folder / "record", kit, timeout_s)
    estimate = static_density(ngspice.read_raw(folder / "record" / "nf.raw"), STATIC_RECORD_S)
    ngspice.run(with_header(render_static_noise(design, hold), prefix), folder / "noise", kit, timeout_s)
    reference = read_static_noise(folder / "noise" / "static_noise.txt")
    return estimate, reference, found_densities

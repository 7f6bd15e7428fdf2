import math
import numbers

import numpy as np

from ebes.errors import EbesError

BOLTZMANN = 1.380649e-23
REFERENCE_OHM = 50.0

# samples of one period in the two-tone, and the bins of its tones, so that IM3 falls on 6
# and 12 and no product up to the ninth order folds onto those bins
PERIOD_SAMPLES = 128
TONE_BINS = (8, 10)

# samples of one period of the single tone of the compression sweep
TONE_SAMPLES = 32

# bisection steps of the degenerated device, which halve the current interval each time
SOLVE_STEPS = 36

# odd LO harmonics whose sidebands the noise prediction folds down
FOLDED_HARMONICS = 1000

# a finger contacted at one end shows a third of its poly's resistance end to end
GATE_CONTACT_SHARE = 1 / 3


def kelvin(celsius):
    return celsius + 273.15


def peak_volts(power_dbm, ohm=REFERENCE_OHM):
    """Peak differential voltage of a sine of the given power into ohm, P = Vpk^2 / (2 R)."""
    return math.sqrt(2 * ohm * 1e-3 * 10 ** (power_dbm / 10))


def power_dbm(peak, ohm=REFERENCE_OHM):
    """Power in dBm of a sine of the given peak differential voltage into ohm."""
    if not peak > 0:
        raise EbesError(f"a peak voltage of {peak} V has no power in dBm")
    return 10 * math.log10(peak ** 2 / (2 * ohm) / 1e-3)


def decibels(ratio):
    if not ratio > 0:
        raise EbesError(f"a voltage ratio of {ratio} has no value in dB")
    return 20 * math.log10(ratio)


def effective_gm(gm, rs, gmb=0.0):
    """Transconductance of a source-degenerated device, Gm,eff = gm / (1 + gm Rs).

    The source moves with the signal, so the body transconductance adds to gm in the
    feedback term.
    """
    return gm / (1 + (gm + gmb) * rs)


def conversion_gain(gm_eff, rl, efficiency=1.0):
    """Voltage conversion gain of the double-balanced cell, 2/pi Gm,eff RL, times the switching efficiency."""
    return 2 / math.pi * gm_eff * rl * efficiency


def _number(name, value, least=0.0, open_low=False, infinite=False):
    """value as a float, refused if it is not a number, lies below least, or is infinite unless allowed."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise EbesError(f"{name} of {value!r} is not a number")
    value = float(value)
    below = value <= least if open_low else value < least
    if math.isnan(value) or below or (math.isinf(value) and not infinite):
        bound = "above" if open_low else "at least"
        kind = "a number" if infinite else "finite and"
        raise EbesError(f"{name} of {value!r} must be {kind} {bound} {least:g}")
    return value


def loaded_resistance(rl, conductance):
    """The load of an IF pin, RL in parallel with the conductance that the switches show there."""
    rl = _number("a load", rl, open_low=True)
    conductance = _number("an IF conductance", conductance)
    return rl / (1 + conductance * rl)


def load_for(loaded, conductance):
    """The RL that gives the loaded resistance in parallel with conductance, the inverse of loaded_resistance.

    Where the conductance alone already lowers the pin below the wanted value, no RL reaches
    it and the result is infinite.
    """
    loaded = _number("a loaded resistance", loaded, open_low=True)
    conductance = _number("an IF conductance", conductance)
    if conductance * loaded >= 1:
        return math.inf
    return loaded / (1 - conductance * loaded)


def switch_output_conductance(conductance_a, conductance_b, output_a, output_b, shunt):
    """Conductance that a switch pair shows at its drains to a differential IF voltage, at each LO phase.

    conductance_a and conductance_b are what each switch's source presents to the common node
    X (gm + gmb + gds), output_a and output_b the switches' gds, and shunt the degenerated
    output conductance of the input device below X. The IF pins move in antiphase, so a pin
    voltage v drives gds_a v into X through one switch and -gds_b v through the other, and
    the two drain currents over v add up to

        (gds_a (2 g_b + shunt) + gds_b (2 g_a + shunt)) / (g_a + g_b + shunt).

    Each IF pin takes one switch of each half of the cell, one driven by LP and one by LN,
    so this is also the conductance at one pin. At the crossing it is twice a switch's gds,
    and with one switch off it is that of a cascode on shunt.
    """
    values = []
    for name, value in (("conductance_a", conductance_a), ("conductance_b", conductance_b),
                        ("output_a", output_a), ("output_b", output_b), ("shunt", shunt)):
        value = np.asarray(value)
        if value.dtype.kind not in "iuf":
            raise EbesError(f"the switch pair's {name} of {value!r} is not a number")
        value = value.astype(float)
        if np.any(np.isnan(value)) or np.any(np.isinf(value)) or np.any(value < 0):
            raise EbesError(f"the switch pair's {name} must be finite and at least 0")
        values.append(value)
    a, b, output_a, output_b, shunt = values
    total = a + b + shunt
    if np.any(total <= 0):
        raise EbesError("the switch pair has no conductance at its common node")
    return (output_a * (2 * b + shunt) + output_b * (2 * a + shunt)) / total


def gate_resistance(sheet_ohm, finger_w_um, l_um, fingers):
    """Gate resistance of one device's fingers in parallel, each contacted at one end of its poly."""
    sheet_ohm = _number("a gate poly sheet", sheet_ohm, open_low=True)
    finger_w_um = _number("a finger width", finger_w_um, open_low=True)
    l_um = _number("a channel length", l_um, open_low=True)
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise EbesError(f"a device of {fingers!r} fingers has no gate resistance")
    return GATE_CONTACT_SHARE * sheet_ohm * finger_w_um / l_um / fingers


def bias_share(source_ohm, bias_ohm):
    """Share of the source's EMF on one side that reaches a gate which bias_ohm ties to a virtual ground.

    source_ohm is the differential source, so each side has half of it.
    """
    side = _number("a source", source_ohm, open_low=True) / 2
    bias_ohm = _number("a gate bias resistor", bias_ohm, open_low=True, infinite=True)
    return 1.0 if math.isinf(bias_ohm) else bias_ohm / (bias_ohm + side)


def odd_harmonic_sum(count):
    """The sum of 1/n^2 over the first count odd harmonics, which tends to pi^2/8."""
    return sum(1 / (2 * k + 1) ** 2 for k in range(count))


def coupling_ratio(cc, cgg):
    """Voltage that reaches a gate of capacitance cgg through a coupling capacitor cc."""
    return cc / (cc + cgg)


def coupling_capacitance(cgg, loss_db):
    """The coupling capacitor that loses loss_db of the signal against a gate of capacitance cgg."""
    if not loss_db > 0:
        raise EbesError(f"a coupling loss of {loss_db} dB needs an infinite capacitor")
    ratio = 10 ** (-loss_db / 20)
    return cgg * ratio / (1 - ratio)


def differential_time_constant(rg, cc, cgg):
    """Differential settling of a gate, RG against the coupling and gate capacitance."""
    return rg * (cc + cgg)


def common_mode_time_constant(rg, cc, cgg, node_ohm):
    """Common-mode settling of a pair of gates, both RG in parallel into a bias node of node_ohm."""
    return (rg / 2 + node_ohm) * 2 * (cc + cgg)


def steering(conductance_a, conductance_b, omega, c_node, shunt=0.0):
    """Share of the input pair's signal current that a switch pair steers to its outputs.

    conductance_a and conductance_b are what each switch's source presents to node X at one
    LO phase (gm + gmb + gds). The capacitance c_node of X and the input device's own output
    conductance shunt take the rest.
    """
    a = np.asarray(conductance_a)
    b = np.asarray(conductance_b)
    return (a - b) / (a + b + shunt + 1j * omega * c_node)


def fundamental(samples):
    """Complex amplitude of the first harmonic of one period sampled evenly."""
    samples = np.asarray(samples)
    phase = 2 * np.pi * np.arange(len(samples)) / len(samples)
    return 2 * np.mean(samples * np.exp(-1j * phase))


def switching_efficiency(steering_samples):
    """Fundamental of the steering over one LO period against that of an ideal square wave, 4/pi."""
    return abs(fundamental(steering_samples)) / (4 / math.pi)


def degenerated_current(device_current, vg, rs, high):
    """Drain current of a device whose source runs to ground through rs, with its gate at vg.

    device_current(vgs, vsb) returns the current at the given gate-source and source-bulk
    voltages, rises with vgs, and takes arrays. The current lies between 0 and high, so the
    solution is bracketed and bisected on every sample at once.
    """
    vg = np.asarray(vg, dtype=float)
    low = np.zeros_like(vg)
    top = np.full_like(vg, float(high))
    for _ in range(SOLVE_STEPS):
        middle = (low + top) / 2
        source = middle * rs
        excess = device_current(vg - source, source) - middle
        low = np.where(excess > 0, middle, low)
        top = np.where(excess > 0, top, middle)
    return (low + top) / 2


def pair_transfer(device_current, vg, rs, high):
    """Differential output current of the source-degenerated pair for a differential input v.

    Each device is degenerated by its own rs, so the halves are independent and the even
    orders cancel between them.
    """
    def transfer(v):
        v = np.asarray(v, dtype=float)
        both = degenerated_current(device_current, np.concatenate([vg + v / 2, vg - v / 2]), rs, high)
        return both[:v.size].reshape(v.shape) - both[v.size:].reshape(v.shape)
    return transfer


def _bin(spectrum, index):
    return abs(spectrum[index]) * 2 / PERIOD_SAMPLES


def two_tone_iip3(transfer, tone_peak):
    """Input third-order intercept, as peak differential volts, of a memoryless transfer.

    Two tones of tone_peak each are applied and the intercept is extrapolated from the
    larger of the two third-order products, as the iip3 bench reads it.
    """
    low, high = TONE_BINS
    n = np.arange(PERIOD_SAMPLES)
    phase = 2 * np.pi * n / PERIOD_SAMPLES
    output = transfer(tone_peak * (np.cos(low * phase) + np.cos(high * phase)))
    spectrum = np.fft.rfft(output)
    wanted = min(_bin(spectrum, low), _bin(spectrum, high))
    product = max(_bin(spectrum, 2 * low - high), _bin(spectrum, 2 * high - low))
    if not wanted > 0:
        raise EbesError("the transfer passes no signal")
    if not product > 0:
        return math.inf
    return tone_peak * math.sqrt(wanted / product)


def single_tone_gain(transfer, peak):
    """Ratio of the fundamental of the output to the input of a memoryless transfer."""
    phase = 2 * np.pi * np.arange(TONE_SAMPLES) / TONE_SAMPLES
    output = transfer(peak * np.cos(phase))
    return abs(fundamental(output)) / peak


def compression_point(transfer, small_peak, largest_peak, compression_db=1.0, step_db=1.0):
    """Input peak at which the gain has fallen compression_db below its small-signal value.

    The amplitude rises in steps of step_db from small_peak and the crossing is then
    bisected. Returns (peak, True), or (largest_peak, False) when the gain has not fallen
    that far at largest_peak, which makes the figure a lower bound.
    """
    reference = single_tone_gain(transfer, small_peak)
    limit = reference * 10 ** (-compression_db / 20)
    previous = small_peak
    peak = small_peak
    while peak < largest_peak:
        peak = min(peak * 10 ** (step_db / 20), largest_peak)
        if single_tone_gain(transfer, peak) <= limit:
            low, high = previous, peak
            for _ in range(16):
                middle = math.sqrt(low * high)
                if single_tone_gain(transfer, middle) <= limit:
                    high = middle
                else:
                    low = middle
            return math.sqrt(low * high), True
        previous = peak
    return largest_peak, False


def output_noise(temperature_k, gamma, gm, rs, rl, gm_eff, source_ohm, efficiency, gate_ohm, bias_ohm,
                 if_conductance):
    """Output noise density at IF (V^2/Hz) of the cell, split into its sources.

    G is the conversion gain from the gates, 2/pi Gm,eff RL' times the efficiency, where RL'
    is RL in parallel with the switches' conductance at IF, if_conductance. Noise at the
    gates lies in both sidebands of every odd LO harmonic and folds to IF with the weight
    1/n^2, so it reaches IF with G^2 S, where S = 2 (1 + 1/9 + 1/25 + ...). Each side of the
    differential source has source_ohm / 2, and its gate bias resistor bias_ohm ties the gate
    to the bias node, a virtual ground for the differential signal. A gate therefore sees
    k = bias_ohm / (bias_ohm + source_ohm / 2) of the source's EMF.

    The source adds 4kT source_ohm k^2 G^2 S, both sides together. Each gate bias resistor
    drives its noise current 4kT / bias_ohm into itself in parallel with the source's side,
    which gives 8kT (source_ohm / 2)^2 / bias_ohm k^2 G^2 S for the two. The poly
    resistance gate_ohm in series with each input gate adds 8kT gate_ohm G^2 S. Each input
    device's channel, referred to its gate through gm, adds 8kT gamma / gm G^2 S, and each
    Rs in series with its source 8kT Rs G^2 S. Each load drives its noise current 4kT / RL
    into RL' at IF alone, 8kT RL'^2 / RL for the two.

    The switches' own noise, the LO gate resistors and the loading of the source by the gate
    capacitance are left out.
    """
    temperature_k = _number("a temperature", temperature_k, open_low=True)
    gamma = _number("gamma", gamma)
    gm = _number("a gm", gm, open_low=True)
    rs = _number("a degeneration", rs)
    gm_eff = _number("a Gm,eff", gm_eff, open_low=True)
    efficiency = _number("a switching efficiency", efficiency, open_low=True)
    gate_ohm = _number("a gate resistance", gate_ohm)
    loaded = loaded_resistance(rl, if_conductance)
    share = bias_share(source_ohm, bias_ohm)
    side = source_ohm / 2
    kt4 = 4 * BOLTZMANN * temperature_k
    gain = conversion_gain(gm_eff, loaded, efficiency)
    folded = gain ** 2 * 2 * odd_harmonic_sum(FOLDED_HARMONICS)
    return {
        "source": kt4 * source_ohm * share ** 2 * folded,
        "bias": 2 * kt4 * side ** 2 / bias_ohm * share ** 2 * folded,
        "gate": 2 * kt4 * gate_ohm * folded,
        "pair": 2 * kt4 * gamma / gm * folded,
        "degeneration": 2 * kt4 * rs * folded,
        "loads": 2 * kt4 * loaded ** 2 / rl,
    }


def noise_figure_dsb(parts):
    """Double-sideband noise figure in dB, the total against the source's noise in both sidebands of the fundamental.

    The source's part holds its noise from every odd harmonic, each with the weight 1/n^2,
    so the fundamental's two sidebands are that part over the sum of the weights.
    """
    if "source" not in parts:
        raise EbesError("the noise has no part of the source")
    values = {name: _number(f"the noise of {name}", value) for name, value in parts.items()}
    if not values["source"] > 0:
        raise EbesError("the source adds no noise, so the noise figure has no reference")
    reference = values["source"] / odd_harmonic_sum(FOLDED_HARMONICS)
    return 10 * math.log10(sum(values.values()) / reference)

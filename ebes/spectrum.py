import itertools
import math
from dataclasses import dataclass

import numpy as np

from ebes.errors import EbesError

# a frequency is on the window's grid when it holds this close to a whole number of periods
GRID_TOLERANCE = 1e-6

# products of the RF tones up to this order, with the LO harmonics up to this one
PRODUCT_ORDER = 3
LO_HARMONICS = 7


def amplitude(time, values, hz, start, stop):
    """Peak amplitude at hz of values over [start, stop], by one DFT bin.

    The waveform is taken as linear between the simulator's time points, and the bin is
    integrated exactly over each segment, so the uneven steps need no resampling.
    """
    return float(abs(component(time, values, hz, start, stop)))


def phase(time, values, hz, start, stop):
    """Phase in degrees at hz of values over [start, stop], as A cos(2 pi hz t + phase) with t from 0 s.

    A bin that holds nothing has no phase, so an amplitude that is zero or not a number is refused.
    """
    found = component(time, values, hz, start, stop)
    if not abs(found) > 0:
        raise EbesError(f"the waveform holds nothing at {hz / 1e6:.6g} MHz, so it has no phase there")
    return float(np.degrees(np.angle(found)))


def component(time, values, hz, start, stop):
    """Complex peak amplitude A exp(j phase) at hz of values over [start, stop], by one DFT bin."""
    time, values = checked_waveform(time, values, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    omega = 2 * np.pi * hz
    turn = np.exp(-1j * omega * points)
    slope = np.diff(samples) / np.diff(points)

    # by parts on each segment; the end terms of neighbouring segments cancel
    ends = (samples[0] * turn[0] - samples[-1] * turn[-1]) / (1j * omega)
    ramps = np.sum(slope * np.diff(turn)) / omega ** 2
    return complex(ends + ramps) * 2 / (stop - start)


def mean(time, values, start, stop):
    """Time average of values over [start, stop], linear between the time points."""
    time, values = checked_waveform(time, values, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def checked_waveform(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise EbesError("the waveform has no time points or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise EbesError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise EbesError("the waveform's time does not rise at every point")
    if not 0 <= start < stop:
        raise EbesError(f"the window {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise EbesError(f"the waveform spans {time[0]:.4g} s to {time[-1]:.4g} s, "
                        f"short of the window {start:.4g} s to {stop:.4g} s")
    return time, values


@dataclass(frozen=True)
class Product:
    """An output frequency |lo * f_LO - sum(k_i * f_i)| of the tones, with its RF order sum(|k_i|)."""

    lo: int
    tones: tuple
    hz: float

    @property
    def order(self):
        return sum(abs(k) for k in self.tones)

    def __str__(self):
        terms = [f"{self.lo} LO"] if self.lo else []
        terms += [f"{k:+d} RF{index + 1}" for index, k in enumerate(self.tones) if k]
        return f"{' '.join(terms)} at {self.hz / 1e6:.6g} MHz"


def products(lo_hz, tones_hz, order=PRODUCT_ORDER, lo_harmonics=LO_HARMONICS):
    """Every product of the tones up to order with the LO harmonics up to lo_harmonics.

    A product and its negative are the same output frequency, so each is listed once, with
    the LO harmonic not negative and, at the zeroth harmonic, the first nonzero k positive.
    """
    found = []
    for counts in itertools.product(range(-order, order + 1), repeat=len(tones_hz)):
        if not 0 < sum(abs(k) for k in counts) <= order:
            continue
        for lo in range(lo_harmonics + 1):
            if lo == 0 and next(k for k in counts if k) < 0:
                continue
            hz = abs(lo * lo_hz - sum(k * f for k, f in zip(counts, tones_hz)))
            found.append(Product(lo, counts, hz))
    return found


def check_plan(lo_hz, tones_hz, window_s, fundamentals, intermodulation=()):
    """Refuse a plan whose window or measured bins cannot give a clean single-bin amplitude.

    fundamentals and intermodulation are Products that the bench measures. Every tone, the
    LO and each measured product must hold a whole number of periods in the window. A
    fundamental bin must hold no other product of first order (an image) and none of second
    order, and an intermodulation bin no product up to the plan's order other than itself.
    """
    for name, hz in [("the LO", lo_hz), *((f"RF{i + 1}", f) for i, f in enumerate(tones_hz)),
                     *((str(p), p.hz) for p in (*fundamentals, *intermodulation))]:
        periods = hz * window_s
        if hz <= 0 or abs(periods - round(periods)) > GRID_TOLERANCE * max(1.0, periods):
            raise EbesError(f"{name} holds {periods:.6g} periods in the {window_s * 1e9:.6g} ns window, "
                            "not a whole number")

    every = products(lo_hz, tones_hz)
    resolution = 1 / window_s
    for measured in fundamentals:
        for other in every:
            if other.order <= 2 and not same(other, measured) and shares_bin(measured.hz, other.hz, resolution):
                raise EbesError(f"the fundamental bin of {measured} also holds {other}")
    for measured in intermodulation:
        for other in every:
            if not same(other, measured) and shares_bin(measured.hz, other.hz, resolution):
                raise EbesError(f"the intermodulation bin of {measured} also holds {other}")


def same(first, second):
    """Whether two products are one term; without the LO a product and its negative are the same."""
    if first.lo == second.lo == 0 and first.tones == tuple(-k for k in second.tones):
        return True
    return (first.lo, first.tones) == (second.lo, second.tones)


def shares_bin(first_hz, second_hz, resolution_hz):
    return abs(first_hz - second_hz) < 0.5 * resolution_hz


def dbm_to_peak(power_dbm, reference_ohm=50.0):
    """Peak differential voltage of a sine of power_dbm into reference_ohm, P = Vpk^2 / (2 R)."""
    return math.sqrt(2 * reference_ohm * 1e-3 * 10 ** (power_dbm / 10))

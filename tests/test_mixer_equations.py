import math

import numpy as np
import pytest

from ebes.errors import EbesError
from ebes.mixer import equations

# square-law device i = K (vgs - VT)^2 above VT, biased at 0.2 V overdrive so that
# a1 = 2 K (VGS - VT) = 2 mS and the bias current is K 0.2^2 = 0.2 mA
SQUARE_K = 5e-3
SQUARE_VT = 0.4
OVERDRIVE = 0.2
BIAS_CURRENT = SQUARE_K * OVERDRIVE ** 2
HIGH_CURRENT = 10 * BIAS_CURRENT


def square_law(vgs, vsb):
    return SQUARE_K * np.maximum(vgs - SQUARE_VT, 0.0) ** 2


def gate_bias(rs):
    """Gate voltage that puts the degenerated device at the overdrive of the plan."""
    return SQUARE_VT + OVERDRIVE + BIAS_CURRENT * rs


def decibels_between(measured, expected):
    return 20 * math.log10(measured / expected)


def square_wave_conductances(count, conductance):
    """Switch conductances of an ideal LO: one switch fully on for each half period.

    The edges sit at a quarter and three quarters of the period, between samples when
    count is 2 modulo 4, so neither half holds a sample on its edge.
    """
    phase = 2 * np.pi * np.arange(count) / count
    on = np.cos(phase) > 0
    return np.where(on, conductance, 0.0), np.where(on, 0.0, conductance)


# power and peak

def test_five_dbm_into_fifty_ohm():
    # 5 dBm = 3.1623 mW, Vpk = sqrt(2 * 50 * 3.1623e-3) = sqrt(0.31623) = 0.56234 V
    assert equations.peak_volts(5.0) == pytest.approx(0.56234, rel=1e-4, abs=0)


def test_peak_into_other_resistance():
    # 0 dBm into 100 ohm: Vpk = sqrt(2 * 100 * 1e-3) = 0.44721 V
    assert equations.peak_volts(0.0, ohm=100.0) == pytest.approx(0.44721, rel=1e-4, abs=0)


def test_one_volt_peak_is_ten_dbm():
    # 1 V peak into 50 ohm: 1 / 100 = 10 mW = 10 dBm
    assert equations.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("power", [-30.0, -5.0, 0.0, 5.0, 12.5])
def test_power_round_trip(power):
    assert equations.power_dbm(equations.peak_volts(power)) == pytest.approx(power, abs=1e-9)


@pytest.mark.parametrize("peak", [0.0, -0.1])
def test_power_of_non_positive_peak_raises(peak):
    with pytest.raises(EbesError):
        equations.power_dbm(peak)


def test_decibels():
    assert equations.decibels(10.0) == pytest.approx(20.0, abs=1e-12)
    with pytest.raises(EbesError):
        equations.decibels(0.0)


# degenerated transconductance

def test_effective_gm():
    # gm = 10 mS, Rs = 100 ohm: gm Rs = 1, so Gm,eff = 10 mS / 2 = 5 mS
    assert equations.effective_gm(10e-3, 100.0) == pytest.approx(5e-3, rel=1e-12, abs=0)


def test_effective_gm_with_body():
    # the source carries vs, so vbs = -vs and the feedback is (gm + gmb) Rs:
    # 10 mS / (1 + 12 mS * 100) = 10 mS / 2.2 = 4.5455 mS
    assert equations.effective_gm(10e-3, 100.0, gmb=2e-3) == pytest.approx(4.5455e-3, rel=1e-4, abs=0)


# conversion gain

def test_conversion_gain():
    # 2/pi * 5 mS * 1 kohm * 0.9 = 0.63662 * 4.5 = 2.8648, 9.142 dB;
    # without 2/pi it would be 4.5, 13.064 dB, 3.92 dB higher
    gain = equations.conversion_gain(5e-3, 1000.0, efficiency=0.9)
    assert 20 * math.log10(gain) == pytest.approx(9.142, abs=0.05)


def test_conversion_gain_default_efficiency():
    # 2/pi * 2 mS * 2 kohm = 4 * 0.63662 = 2.5465
    assert equations.conversion_gain(2e-3, 2000.0) == pytest.approx(2.5465, rel=1e-4, abs=0)


# odd harmonic sum

def test_odd_harmonic_sum_first_terms():
    # 1, 1 + 1/9 = 10/9, 1 + 1/9 + 1/25 = (225 + 25 + 9) / 225 = 259/225
    assert equations.odd_harmonic_sum(1) == pytest.approx(1.0, rel=1e-15, abs=0)
    assert equations.odd_harmonic_sum(2) == pytest.approx(10 / 9, rel=1e-15, abs=0)
    assert equations.odd_harmonic_sum(3) == pytest.approx(259 / 225, rel=1e-15, abs=0)


def test_odd_harmonic_sum_limit():
    # the tail of 1/(2k + 1)^2 from k = N lies between 1/(4N + 2) and 1/(4N - 2)
    count = 1000
    tail = math.pi ** 2 / 8 - equations.odd_harmonic_sum(count)
    assert 1 / (4 * count + 2) < tail < 1 / (4 * count - 2)


# coupling

def test_coupling_capacitance_for_two_tenths_db():
    # 0.2 dB is a ratio r = 10^(-0.01) = 0.97724, and CC / (CC + Cgg) = r gives
    # CC = Cgg r / (1 - r) = Cgg * 0.97724 / 0.02276 = 42.93 Cgg
    cgg = 20e-15
    assert equations.coupling_capacitance(cgg, 0.2) == pytest.approx(42.93 * cgg, rel=1e-3, abs=0)


def test_coupling_ratio_gives_back_the_loss():
    cgg = 20e-15
    cc = equations.coupling_capacitance(cgg, 0.2)
    assert 20 * math.log10(equations.coupling_ratio(cc, cgg)) == pytest.approx(-0.2, abs=1e-9)


def test_coupling_ratio_at_a_point():
    # 1 pF against 250 fF: 1 / 1.25 = 0.8
    assert equations.coupling_ratio(1e-12, 250e-15) == pytest.approx(0.8, rel=1e-12, abs=0)


@pytest.mark.parametrize("loss", [0.0, -0.2])
def test_coupling_capacitance_of_non_positive_loss_raises(loss):
    with pytest.raises(EbesError):
        equations.coupling_capacitance(20e-15, loss)


# bias time constants

def test_differential_time_constant():
    # the bias node is a virtual ground: 20 kohm * (1 pF + 25 fF) = 20.5 ns
    tau = equations.differential_time_constant(20e3, 1e-12, 25e-15)
    assert tau == pytest.approx(20.5e-9, rel=1e-9, abs=0)


def test_common_mode_time_constant():
    # both gates move together: (20 kohm / 2 + 500 ohm) * 2 * 1.025 pF = 10.5 kohm * 2.05 pF = 21.525 ns
    tau = equations.common_mode_time_constant(20e3, 1e-12, 25e-15, 500.0)
    assert tau == pytest.approx(21.525e-9, rel=1e-9, abs=0)


# steering and switching efficiency

def test_steering_at_a_point():
    # 3 mS against 1 mS with omega C = 4 mS: 2 / (4 + 4j) = 0.25 - 0.25j, magnitude 0.5 / sqrt(2)
    omega = 2 * math.pi * 2.14e9
    value = equations.steering(3e-3, 1e-3, omega, 4e-3 / omega)
    assert value.real == pytest.approx(0.25, rel=1e-12, abs=0)
    assert value.imag == pytest.approx(-0.25, rel=1e-12, abs=0)


def test_steering_with_shunt():
    # the input device's output conductance takes its share too: 2 / (3 + 1 + 4 + 4j) mS
    # = 2 (8 - 4j) / 80 = 0.2 - 0.1j
    omega = 2 * math.pi * 2.14e9
    value = equations.steering(3e-3, 1e-3, omega, 4e-3 / omega, shunt=4e-3)
    assert value.real == pytest.approx(0.2, rel=1e-12, abs=0)
    assert value.imag == pytest.approx(-0.1, rel=1e-12, abs=0)


def test_fundamental_of_a_cosine():
    # 0.7 cos(phase + 0.3) has the complex amplitude 0.7 e^(0.3j)
    phase = 2 * np.pi * np.arange(64) / 64
    value = equations.fundamental(0.7 * np.cos(phase + 0.3))
    assert value.real == pytest.approx(0.7 * math.cos(0.3), rel=1e-12, abs=0)
    assert value.imag == pytest.approx(0.7 * math.sin(0.3), rel=1e-12, abs=0)


@pytest.mark.parametrize("count", [66, 130, 514])
def test_square_wave_steering_is_fully_efficient(count):
    # the sampled square wave's fundamental is 4 / (N sin(pi/N)), so against 4/pi the
    # efficiency is pi / (N sin(pi/N)) = 1 + (pi/N)^2 / 6, 1.0004 at N = 66
    on, off = square_wave_conductances(count, 5e-3)
    steering = equations.steering(on, off, 2 * math.pi * 2.14e9, 0.0)
    assert equations.switching_efficiency(steering) == pytest.approx(1.0, abs=1e-3)


def test_sine_steering_is_pi_over_four():
    # conductances g (1 +- cos) / 2 steer (a - b) / (a + b) = cos, whose fundamental is 1
    phase = 2 * np.pi * np.arange(64) / 64
    conductance = 5e-3
    steering = equations.steering(conductance * (1 + np.cos(phase)) / 2,
                                  conductance * (1 - np.cos(phase)) / 2, 0.0, 0.0)
    assert equations.switching_efficiency(steering) == pytest.approx(math.pi / 4, rel=1e-9, abs=0)


def test_node_capacitance_lowers_steering():
    # one switch on at g and the other off, with omega C = g: +-g / (g + j g), magnitude 1/sqrt(2)
    omega = 2 * math.pi * 2.14e9
    conductance = 5e-3
    on, off = square_wave_conductances(66, conductance)
    steering = equations.steering(on, off, omega, conductance / omega)
    assert np.abs(steering) == pytest.approx(np.full(66, 1 / math.sqrt(2)), rel=1e-12, abs=0)
    assert equations.switching_efficiency(steering) == pytest.approx(1 / math.sqrt(2), abs=1e-3)


# degenerated device

@pytest.mark.parametrize("rs, gate, current", [
    # K Rs x^2 + x = vg - VT with i = K x^2. Rs = 100: 0.5 x^2 + x = 0.22, x = (1.2 - 1) / 1 = 0.2
    (100.0, 0.62, 0.2e-3),
    # Rs = 1500: 7.5 x^2 + x = 0.5, x = (sqrt(1 + 15) - 1) / 15 = 0.2
    (1500.0, 0.9, 0.2e-3),
    # Rs = 1000: 5 x^2 + x = 0.6, x = (sqrt(13) - 1) / 10 = 0.26056, i = 0.33944 mA
    (1000.0, 1.0, 0.33944e-3),
])
def test_degenerated_current_at_a_point(rs, gate, current):
    value = equations.degenerated_current(square_law, gate, rs, HIGH_CURRENT)
    assert float(value) == pytest.approx(current, rel=1e-4, abs=0)


def test_degenerated_current_over_a_sweep():
    # i = K x^2 with x = (sqrt(1 + 4 K Rs (vg - VT)) - 1) / (2 K Rs) above VT, and no current below
    rs = 300.0
    gate = np.linspace(0.2, 1.1, 37)
    drive = np.maximum(gate - SQUARE_VT, 0.0)
    overdrive = (np.sqrt(1 + 4 * SQUARE_K * rs * drive) - 1) / (2 * SQUARE_K * rs)
    expected = SQUARE_K * overdrive ** 2
    high = 5e-3
    value = equations.degenerated_current(square_law, gate, rs, high)
    assert value.shape == gate.shape

    # the bisection leaves an interval of high / 2^steps
    resolution = high * 2.0 ** -equations.SOLVE_STEPS
    assert value == pytest.approx(expected, rel=0, abs=resolution)


# degenerated pair and its intercept
#
# One side: vg = y + Rs i with i = a1 y + K y^2 and T = 1 + a1 Rs. Reverting the series,
# y = d/T - K Rs d^2/T^3 + 2 K^2 Rs^2 d^3/T^5, so i = a1/T d + K/T^3 d^2 - 2 K^2 Rs/T^5 d^3.
# The two sides take +-v/2, so the even orders cancel and the differential output is
# c1 v + c3 v^3 with c1 = a1/T and c3 = -2 K^2 Rs / T^5 / 4. Two tones of peak A give
# c1 A at each tone and 3/4 |c3| A^3 at each IM3, which meet at A^2 = 4/3 |c1/c3|.

def square_law_intercept(rs):
    a1 = 2 * SQUARE_K * OVERDRIVE
    feedback = 1 + a1 * rs
    c1 = a1 / feedback
    c3 = -2 * SQUARE_K ** 2 * rs / feedback ** 5 / 4
    return math.sqrt(4 / 3 * abs(c1 / c3))


def test_pair_transfer_small_signal():
    # Rs = 1500 ohm: c1 = 2 mS / (1 + 3) = 0.5 mS
    rs = 1500.0
    transfer = equations.pair_transfer(square_law, gate_bias(rs), rs, HIGH_CURRENT)
    assert equations.single_tone_gain(transfer, 1e-3) == pytest.approx(0.5e-3, rel=1e-4, abs=0)


def test_pair_transfer_is_odd():
    rs = 300.0
    transfer = equations.pair_transfer(square_law, gate_bias(rs), rs, HIGH_CURRENT)
    v = np.linspace(-0.3, 0.3, 13)
    resolution = HIGH_CURRENT * 2.0 ** -equations.SOLVE_STEPS
    assert transfer(v) == pytest.approx(-transfer(-v), rel=0, abs=2 * resolution)
    assert transfer(np.zeros(1)) == pytest.approx(np.zeros(1), rel=0, abs=resolution)


@pytest.mark.parametrize("rs, intercept", [
    # gm Rs = 0.2: T = 1.2, c1 = 1.6667 mS, c3 = -2 * 25e-6 * 100 / 2.4883 / 4 = -5.0235e-4,
    # A^2 = 4/3 * 3.3178 = 4.4237, A = 2.1033 V
    (100.0, 2.1033),
    # gm Rs = 3: T = 4, c1 = 0.5 mS, c3 = -2 * 25e-6 * 1500 / 1024 / 4 = -1.8311e-5,
    # A^2 = 4/3 * 27.307 = 36.410, A = 6.0340 V
    (1500.0, 6.0340),
])
def test_two_tone_iip3_of_degenerated_square_law(rs, intercept):
    assert square_law_intercept(rs) == pytest.approx(intercept, rel=1e-4, abs=0)

    # tones 40 dB under the intercept, where the fifth order is negligible
    transfer = equations.pair_transfer(square_law, gate_bias(rs), rs, HIGH_CURRENT)
    iip3 = equations.two_tone_iip3(transfer, intercept / 100)
    assert decibels_between(iip3, intercept) == pytest.approx(0.0, abs=0.3)


def test_undegenerated_square_law_pair_is_linear():
    # K (x + v/2)^2 - K (x - v/2)^2 = 2 K x v, so only the 1 uohm leaves a cubic
    rs = 1e-6
    transfer = equations.pair_transfer(square_law, gate_bias(rs), rs, HIGH_CURRENT)
    iip3 = equations.two_tone_iip3(transfer, 0.05)
    assert iip3 > 1000.0


def test_two_tone_iip3_of_a_cubic():
    # c1 = 1e-3, c3 = -1e-4, A = 0.2: each tone c1 A + 9/4 c3 A^3 = 2e-4 - 1.8e-6 = 1.982e-4,
    # each IM3 3/4 |c3| A^3 = 6e-7, extrapolated 0.2 * sqrt(1.982e-4 / 6e-7) = 3.6351 V
    def cubic(v):
        return 1e-3 * v - 1e-4 * v ** 3
    assert equations.two_tone_iip3(cubic, 0.2) == pytest.approx(3.6351, rel=1e-4, abs=0)


def test_two_tone_iip3_reads_the_larger_product():
    # a linear 1 mS with 1 uA added at the upper IM3 and 0.25 uA at the lower one, tones of
    # 0.1 V: 0.1 * sqrt(100 uA / 1 uA) = 1 V, where the lower product would give 2 V
    low, high = equations.TONE_BINS
    phase = 2 * np.pi * np.arange(equations.PERIOD_SAMPLES) / equations.PERIOD_SAMPLES

    def uneven(v):
        return 1e-3 * v + 1e-6 * np.cos((2 * high - low) * phase) + 0.25e-6 * np.cos((2 * low - high) * phase)
    assert equations.two_tone_iip3(uneven, 0.1) == pytest.approx(1.0, rel=1e-9, abs=0)


def test_two_tone_iip3_of_a_dead_transfer_raises():
    with pytest.raises(EbesError):
        equations.two_tone_iip3(lambda v: 0.0 * v, 0.1)


# compression

def test_compression_point_of_a_cubic():
    # one tone gives c1 A + 3/4 c3 A^3, down 1 dB when 3/4 |c3/c1| A^2 = 1 - 10^(-1/20) = 0.10875,
    # so A^2 = 0.145 |c1/c3|; c1 = 1e-3 and c3 = -1e-4 give A = sqrt(1.45) = 1.2042 V, 9.64 dB
    # under the intercept sqrt(4/3 * 10) = 3.6515 V
    def cubic(v):
        return 1e-3 * v - 1e-4 * v ** 3
    peak, reached = equations.compression_point(cubic, 0.01, 10.0)
    assert reached
    assert decibels_between(peak, 1.2042) == pytest.approx(0.0, abs=0.1)
    assert decibels_between(peak, 3.6515) == pytest.approx(-9.64, abs=0.1)


def test_compression_point_of_a_linear_transfer():
    peak, reached = equations.compression_point(lambda v: 2e-3 * v, 0.01, 1.0)
    assert (peak, reached) == (1.0, False)


# the switches' conductance at IF

def test_loaded_resistance_at_a_point():
    # 1 kohm in parallel with 1 mS: 1000 / (1 + 1) = 500 ohm
    assert equations.loaded_resistance(1000.0, 1e-3) == pytest.approx(500.0, rel=1e-12, abs=0)
    assert equations.loaded_resistance(1000.0, 0.0) == 1000.0


@pytest.mark.parametrize("rl, conductance", [
    (1000.0, -1e-12), (0.0, 1e-3), (-1.0, 1e-3), (math.nan, 1e-3), (1000.0, math.nan), (1000.0, math.inf),
    (math.inf, 1e-3), ("1000", 1e-3), (None, 1e-3),
])
def test_loaded_resistance_refuses_a_bad_value(rl, conductance):
    with pytest.raises(EbesError):
        equations.loaded_resistance(rl, conductance)


def test_load_for_inverts_loaded_resistance():
    # 500 ohm wanted against 1 mS: 500 / (1 - 0.5) = 1 kohm
    assert equations.load_for(500.0, 1e-3) == pytest.approx(1000.0, rel=1e-12, abs=0)
    for conductance in (0.0, 0.3e-3, 1.9e-3):
        load = equations.load_for(500.0, conductance)
        assert equations.loaded_resistance(load, conductance) == pytest.approx(500.0, rel=1e-12, abs=0)


def test_load_for_is_infinite_once_the_conductance_alone_reaches_the_wanted_value():
    # 1 kohm wanted: 1 mS just under reaches it with 1 kohm / 1e-6 = 1 Gohm, 1 mS itself and above never do
    assert equations.load_for(1000.0, 1e-3 * (1 - 1e-6)) == pytest.approx(1e9, rel=1e-5, abs=0)
    assert equations.load_for(1000.0, 1e-3) == math.inf
    assert equations.load_for(1000.0, 1e-3 * (1 + 1e-6)) == math.inf


@pytest.mark.parametrize("loaded, conductance", [(0.0, 1e-3), (500.0, -1e-12), (500.0, math.nan), ("500", 1e-3)])
def test_load_for_refuses_a_bad_value(loaded, conductance):
    with pytest.raises(EbesError):
        equations.load_for(loaded, conductance)


def test_switch_output_conductance_at_the_crossing_is_twice_gds():
    # g_a = g_b = 20 mS and gds 0.4 mS each, shunt 0.1 mS:
    # 0.4 (40 + 0.1) * 2 / (40 + 0.1) = 0.8 mS, whatever the shunt
    for shunt in (0.0, 0.1e-3, 5e-3):
        value = equations.switch_output_conductance(20e-3, 20e-3, 0.4e-3, 0.4e-3, shunt)
        assert value == pytest.approx(0.8e-3, rel=1e-12, abs=0)


def test_switch_output_conductance_with_one_switch_off_is_a_cascode():
    # g_b = gds_b = 0: gds_a shunt / (g_a + shunt) = 0.4 mS * 0.1 / 20.1 = 1.9900 uS
    value = equations.switch_output_conductance(20e-3, 0.0, 0.4e-3, 0.0, 0.1e-3)
    assert value == pytest.approx(1.9900e-6, rel=1e-4, abs=0)


def test_switch_output_conductance_at_a_point_in_both_orders():
    # g_a = 30 mS, g_b = 10 mS, gds_a = 0.6 mS, gds_b = 0.2 mS, shunt 0.2 mS:
    # (0.6 (20 + 0.2) + 0.2 (60 + 0.2)) / (40 + 0.2) mS = (12.12 + 12.04) / 40.2 = 0.60100 mS
    one = equations.switch_output_conductance(30e-3, 10e-3, 0.6e-3, 0.2e-3, 0.2e-3)
    other = equations.switch_output_conductance(10e-3, 30e-3, 0.2e-3, 0.6e-3, 0.2e-3)
    assert one == pytest.approx(0.60100e-3, rel=1e-4, abs=0)
    assert other == pytest.approx(one, rel=1e-12, abs=0)


def test_switch_output_conductance_takes_arrays():
    value = equations.switch_output_conductance(np.array([20e-3, 20e-3]), np.array([20e-3, 0.0]),
                                                np.array([0.4e-3, 0.4e-3]), np.array([0.4e-3, 0.0]), 0.1e-3)
    assert value == pytest.approx([0.8e-3, 1.9900e-6], rel=1e-4, abs=0)


@pytest.mark.parametrize("index, value", [(0, -1e-18), (1, -1e-18), (2, -1e-18), (3, -1e-18), (4, -1e-18),
                                          (0, math.nan), (3, math.inf), (2, "0.4m")])
def test_switch_output_conductance_refuses_a_bad_value(index, value):
    values = [20e-3, 10e-3, 0.4e-3, 0.2e-3, 0.1e-3]
    values[index] = value
    with pytest.raises(EbesError):
        equations.switch_output_conductance(*values)


def test_switch_output_conductance_of_a_dead_node_is_refused():
    with pytest.raises(EbesError, match="no conductance at its common node"):
        equations.switch_output_conductance(0.0, 0.0, 0.0, 0.0, 0.0)


# gate resistance and gate bias

def test_gate_resistance_of_the_layout_page():
    # 7.0 ohm per square over 10 um by 0.13 um is 538.46 ohm, a third of it 179.49 ohm, and
    # 24 fingers in parallel 7.4786 ohm
    assert equations.gate_resistance(7.0, 10.0, 0.13, 24) == pytest.approx(7.4786, rel=1e-4, abs=0)
    assert equations.gate_resistance(7.0, 10.0, 0.13, 1) == pytest.approx(179.49, rel=1e-4, abs=0)


@pytest.mark.parametrize("sheet, width, length, fingers", [
    (7.0, 10.0, 0.13, 0), (7.0, 10.0, 0.13, -4), (7.0, 10.0, 0.13, 2.0), (7.0, 10.0, 0.13, True),
    (0.0, 10.0, 0.13, 24), (-7.0, 10.0, 0.13, 24), (math.nan, 10.0, 0.13, 24), ("7", 10.0, 0.13, 24),
    (None, 10.0, 0.13, 24), (7.0, 0.0, 0.13, 24), (7.0, 10.0, 0.0, 24), (7.0, 10.0, math.inf, 24),
])
def test_gate_resistance_refuses_a_bad_value(sheet, width, length, fingers):
    with pytest.raises(EbesError):
        equations.gate_resistance(sheet, width, length, fingers)


def test_bias_share():
    # 100 ohm differential is 50 ohm a side: 150 / (150 + 50) = 0.75, and no resistor passes it all
    assert equations.bias_share(100.0, 150.0) == pytest.approx(0.75, rel=1e-12, abs=0)
    assert equations.bias_share(100.0, math.inf) == 1.0


@pytest.mark.parametrize("source, bias", [(100.0, 0.0), (100.0, -150.0), (0.0, 150.0), (100.0, math.nan),
                                          ("100", 150.0)])
def test_bias_share_refuses_a_bad_value(source, bias):
    with pytest.raises(EbesError):
        equations.bias_share(source, bias)


# noise

# T = 300 K: 4kT = 4 * 1.380649e-23 * 300 = 1.65678e-20 J.
# G = 2/pi * 5 mS * 1 kohm * 0.9 = 2.86479, G^2 = 8.20702, and both sidebands of every
# odd harmonic fold with 2 * pi^2/8 = 2.46740. The point has no gate resistance, no gate bias
# resistor and no conductance at IF, and the cases below add each.
NOISE_POINT = {
    "temperature_k": 300.0, "gamma": 0.8, "gm": 10e-3, "rs": 100.0, "rl": 1000.0,
    "gm_eff": 5e-3, "source_ohm": 100.0, "efficiency": 0.9,
    "gate_ohm": 0.0, "bias_ohm": math.inf, "if_conductance": 0.0,
}


@pytest.mark.parametrize("part, density", [
    # 1.65678e-20 * 100 * 8.20702 * 2.46740
    ("source", 3.35498e-17),
    ("bias", 0.0),
    ("gate", 0.0),
    # 2 * 1.65678e-20 * 0.8 / 10 mS * 8.20702 * 2.46740
    ("pair", 5.36796e-17),
    # 2 * 1.65678e-20 * 100 * 8.20702 * 2.46740
    ("degeneration", 6.70995e-17),
    # 2 * 1.65678e-20 * 1000
    ("loads", 3.31356e-17),
])
def test_output_noise_parts(part, density):
    parts = equations.output_noise(**NOISE_POINT)
    assert parts[part] == pytest.approx(density, rel=1e-3, abs=0)


@pytest.mark.parametrize("part, density", [
    # k = 150 / 200 = 0.75: 1.65678e-20 * 100 * 0.5625 * 8.20702 * 2.46740
    ("source", 1.88718e-17),
    # 2 * 1.65678e-20 * 50^2 / 150 * 0.5625 * 8.20702 * 2.46740
    ("bias", 6.29059e-18),
    # 2 * 1.65678e-20 * 10 * 8.20702 * 2.46740
    ("gate", 6.70995e-18),
    ("pair", 5.36796e-17),
])
def test_output_noise_of_the_gate_resistors(part, density):
    parts = equations.output_noise(**{**NOISE_POINT, "gate_ohm": 10.0, "bias_ohm": 150.0})
    assert parts[part] == pytest.approx(density, rel=1e-3, abs=0)


@pytest.mark.parametrize("part, density", [
    # RL' = 1000 / (1 + 1) = 500 ohm halves G: 3.35498e-17 / 4
    ("source", 8.38745e-18),
    # 2 * 1.65678e-20 * 500^2 / 1000
    ("loads", 8.28390e-18),
])
def test_output_noise_with_the_switches_at_if(part, density):
    parts = equations.output_noise(**{**NOISE_POINT, "if_conductance": 1e-3})
    assert parts[part] == pytest.approx(density, rel=1e-3, abs=0)


def test_noise_figure_dsb():
    # reference 4kT * 100 * G^2 * 2; the parts against it are pi^2/8 = 1.23370,
    # 2 * 80 / 100 * 1.23370 = 1.97392, 2 * 100 / 100 * 1.23370 = 2.46740 and
    # 2 * 1000 / (100 * 8.20702 * 2) = 1.21847, 6.89349 in all, 8.384 dB
    parts = equations.output_noise(**NOISE_POINT)
    nf = equations.noise_figure_dsb(parts)
    assert nf == pytest.approx(8.384, abs=0.01)


def test_noise_figure_of_a_noiseless_mixer():
    # only the source remains, folded from all odd harmonics against the fundamental's
    # two sidebands: 10 log10(pi^2/8) = 0.912 dB
    parts = equations.output_noise(**{**NOISE_POINT, "gamma": 0.0, "rs": 0.0})
    parts["loads"] = 0.0
    nf = equations.noise_figure_dsb(parts)
    assert nf == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=0.005)


def test_noise_figure_of_a_gate_bias_resistor_alone():
    # the source and a bias resistor of 150 ohm on each 50 ohm side, nothing else: the
    # resistor adds 50 / 150 to the source's pi^2/8, 10 log10(1.23370 * 4/3) = 2.162 dB
    parts = equations.output_noise(**{**NOISE_POINT, "gamma": 0.0, "rs": 0.0, "bias_ohm": 150.0})
    parts["loads"] = 0.0
    nf = equations.noise_figure_dsb(parts)
    assert nf == pytest.approx(2.162, abs=0.005)


# The operating point of the SG13G2 design at tt, from its sized json on the working tree of
# commit 61ce786 with the switches' IF conductance and the gate resistances in the sizer.
# T = 300.15 K, 4kT = 1.657605e-20 J. RL' = 119.89 / (1 + 0.52497 mS * 119.89) = 112.791 ohm.
# G = 2/pi * 28.569 mS * 112.791 * 0.92106 = 1.88946, G^2 = 3.57006. The fold is
# 2 (pi^2/8 - 1/4000) = 2.466901 over the first 1000 odd harmonics. k = 116.41 / 166.41 =
# 0.699537, k^2 = 0.489352. The gate is 7.0 ohm per square over 10 um by 0.13 um, a third
# of it over 36 fingers, 4.9858 ohm.
SG13G2_TT = {
    "temperature_k": 300.15, "gamma": 1.0, "gm": 38.051e-3, "rs": 7.8527, "rl": 119.89,
    "gm_eff": 28.569e-3, "source_ohm": 100.0, "efficiency": 0.92106,
    "gate_ohm": 4.9858, "bias_ohm": 116.41, "if_conductance": 0.52497e-3,
}

# each part in ohm at the gates, before 4kT G^2 fold: the source 100 k^2 = 48.9352, the bias
# resistors 2 * 50^2 / 116.41 * k^2 = 21.0184, the gates 2 * 4.9858 = 9.9716, the pair
# 2 / 38.051 mS = 52.5611 and the degeneration 2 * 7.8527 = 15.7054. The loads are
# 2 * 112.791^2 / 119.89 = 212.226 ohm at IF.
SG13G2_TT_OHM = {"source": 48.9352, "bias": 21.0184, "gate": 9.9716, "pair": 52.5611, "degeneration": 15.7054}
SG13G2_TT_LOADS_OHM = 212.226
SG13G2_TT_FOLD = 1.657605e-20 * 3.57006 * 2.466901

# against the source's fundamental, 48.9352 * 2 G^2: 148.1917 * 2.466901 / 97.8704 = 3.73528
# from the gates and 212.226 / (97.8704 * 3.57006) = 0.60740 from the loads, 4.34268 in all
SG13G2_TT_NF_DB = 10 * math.log10(4.34268)


@pytest.mark.parametrize("part", sorted(SG13G2_TT_OHM))
def test_output_noise_by_hand_at_sg13g2_tt(part):
    parts = equations.output_noise(**SG13G2_TT)
    assert parts[part] == pytest.approx(SG13G2_TT_OHM[part] * SG13G2_TT_FOLD, rel=2e-4, abs=0)
    assert parts["loads"] == pytest.approx(2 * 1.657605e-20 * 112.791 ** 2 / 119.89, rel=2e-4, abs=0)


def test_noise_figure_by_hand_at_sg13g2_tt():
    assert SG13G2_TT_NF_DB == pytest.approx(6.3776, abs=1e-4)
    nf = equations.noise_figure_dsb(equations.output_noise(**SG13G2_TT))
    assert nf == pytest.approx(SG13G2_TT_NF_DB, abs=0.005)


def test_a_factor_of_two_in_any_part_lies_outside_the_hand_check():
    # the least part, the gates, moves the figure by 0.24 dB when doubled, far beyond 0.005 dB
    parts = equations.output_noise(**SG13G2_TT)
    nf = equations.noise_figure_dsb(parts)
    for name in parts:
        for factor in (0.5, 2.0):
            changed = dict(parts, **{name: parts[name] * factor})
            assert abs(equations.noise_figure_dsb(changed) - nf) > 0.05, (name, factor)


@pytest.mark.parametrize("name", ["gate_ohm", "bias_ohm", "if_conductance"])
def test_output_noise_without_a_new_input_is_refused(name):
    point = dict(SG13G2_TT)
    point.pop(name)
    with pytest.raises(TypeError):
        equations.output_noise(**point)


@pytest.mark.parametrize("name, value", [
    ("gate_ohm", -1e-9), ("gate_ohm", math.nan), ("bias_ohm", 0.0), ("bias_ohm", "116"),
    ("if_conductance", -1e-12), ("if_conductance", math.inf), ("gm", 0.0), ("temperature_k", math.nan),
])
def test_output_noise_refuses_a_garbled_input(name, value):
    with pytest.raises(EbesError):
        equations.output_noise(**{**SG13G2_TT, name: value})


def test_noise_figure_without_the_source_is_refused():
    parts = equations.output_noise(**SG13G2_TT)
    with pytest.raises(EbesError, match="no part of the source"):
        equations.noise_figure_dsb({name: value for name, value in parts.items() if name != "source"})
    with pytest.raises(EbesError):
        equations.noise_figure_dsb(dict(parts, source=0.0))
    with pytest.raises(EbesError):
        equations.noise_figure_dsb(dict(parts, gate=math.nan))

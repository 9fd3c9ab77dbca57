import math
from pathlib import Path

import numpy as np
import pytest

from silk_turn import blocks
from silk_turn.codes import ideal_code
from silk_turn.model import (BOLTZMANN, Parameters, amplifier_draws, amplifier_input_variance,
                             autocovariance, convert, input_noise)

CASES = Path(__file__).parent / "cases"
CLASSES = ("first", "swap", "a_crossed", "b_crossed")
SIGNS = np.array([1] + [-1] * 8)                # straight, then crossed
PHASE = 0.5 / 2.4e6
GAINS = 2.0 ** np.arange(1, 10)


def ideal(**changes):
    values = dict(
        gain_in={"a": 2.0, "b": 2.0}, gain_ref={"a": 1.0, "b": 1.0}, sampling_pf={"a": 1.0, "b": 1.0},
        loop_gain=1e12, static_error={name: 0.0 for name in CLASSES},
        remaining={"first": 0.0, "swap": 0.0, "later": 0.0}, trip_hi=0.2, trip_lo=-0.2,
        amplifier_covariance=(0.0,) * 9, temperature=27.0)
    values.update(changes)
    return Parameters(**values)


def test_ideal_parameters_give_the_ideal_codes():
    inputs = np.random.default_rng(3).uniform(-0.8, 0.8, 400)
    codes = convert(inputs, ideal())
    assert list(codes) == [ideal_code(vin) for vin in inputs]


def test_comparator_offsets_inside_the_redundancy_leave_the_codes():
    inputs = np.random.default_rng(4).uniform(-0.79, 0.79, 400)
    shifted = convert(inputs, ideal(trip_hi=0.29, trip_lo=-0.11))
    assert np.max(np.abs(shifted - convert(inputs, ideal()))) <= 1


def test_first_residue_error_moves_the_code_by_half_its_size_in_lsb():
    # 3.125 mV at the first residue is 1.5625 mV, one LSB, at the input
    errors = {name: 0.0 for name in CLASSES} | {"first": 3.125e-3}
    inputs = np.linspace(-0.5, 0.5, 201)
    shift = convert(inputs, ideal(static_error=errors)) - convert(inputs, ideal())
    assert 0.8 < np.mean(shift) < 1.2


@pytest.mark.parametrize("sign", [1, -1])
def test_a_low_gain_set_compresses_the_transfer(sign):
    gain = {"a": 2.0, "b": 2.0 - 0.02}
    codes = convert(np.array([sign * 0.7]), ideal(gain_in=gain))
    assert sign * (codes[0] - ideal_code(sign * 0.7)) < 0


def test_input_noise_of_kt_over_c_alone():
    # set A of 1 pF per side samples the input and the even residues, set B
    # is so large that its kT/C vanishes: 2kT/C differential each time
    quiet = ideal(sampling_pf={"a": 1.0, "b": 1e9})
    residues = sum(4.0**-step for step in (2, 4, 6, 8))
    expected = math.sqrt(2 * BOLTZMANN * 300.15 / 1e-12 * (1 + residues))
    assert input_noise(quiet) == pytest.approx(expected, rel=1e-3)


def white(rms):
    return (rms**2,) + (0.0,) * 8


def constant(rms):
    return (rms**2,) * 9


def quiet_amplifier(covariance):
    """The ideal converter with no kT/C, so that only the amplifier's noise is left."""
    return ideal(sampling_pf={"a": 1e9, "b": 1e9}, amplifier_covariance=covariance)


# AMPLIFIER NOISE AT THE INPUT

def test_uncorrelated_residue_noise_is_divided_by_the_gain_in_front():
    series = sum(0.25**step for step in range(1, 10))
    assert input_noise(quiet_amplifier(white(1e-3))) == pytest.approx(1e-3 * math.sqrt(series), rel=1e-3)


def test_noise_held_over_the_conversion_cancels_to_1_over_512():
    # 1/2 - 1/4 - ... - 1/512
    held = amplifier_input_variance(quiet_amplifier(constant(1e-3)))
    assert math.sqrt(held) == pytest.approx(1e-3 / 512, rel=1e-6)
    assert input_noise(quiet_amplifier(constant(1e-3))) == pytest.approx(1e-3 / 512, rel=1e-5)


@pytest.mark.parametrize("tone", [0.0, 150e3, 600e3, 1.2e6, 2.4e6])
def test_a_tone_is_weighted_by_the_sampling_instants_signs_and_gains(tone):
    covariance = tuple(1e-6 * math.cos(2 * math.pi * tone * lag * PHASE) for lag in range(9))
    instants = np.arange(1, 10) * PHASE
    weight = abs(np.sum(SIGNS * np.exp(2j * math.pi * tone * instants) / GAINS)) ** 2
    assert amplifier_input_variance(quiet_amplifier(covariance)) == pytest.approx(1e-6 * weight, rel=1e-9)


def test_white_spectrum_gives_a_third_of_its_power():
    frequency = np.geomspace(1e3, 1e10, 141)
    covariance = autocovariance(frequency, np.full(141, 100e-9), 1e3, 1e10)
    power = 100e-9**2 * (1e10 - 1e3)
    assert covariance[0] == pytest.approx(power, rel=1e-9)
    assert np.max(np.abs(covariance[1:])) < 1e-4 * power
    expected = power * np.sum(1 / GAINS**2)
    assert amplifier_input_variance(quiet_amplifier(tuple(covariance))) == pytest.approx(expected, rel=1e-3)


def cosine_integral(x):
    """Ci(x) by its power series, good to x of about 12."""
    total, term = 0.0, 1.0
    for order in range(1, 60):
        term *= -x * x / ((2 * order - 1) * (2 * order))
        total += term / (2 * order)
    return 0.5772156649015329 + math.log(x) + total


def test_flicker_spectrum_follows_the_cosine_integral():
    # S = A/f from 1 kHz to 1 MHz at 20 points a decade; R(k) = A (Ci(w 1 MHz) - Ci(w 1 kHz))
    level = 1e-9
    frequency = np.geomspace(1e3, 1e6, 61)
    covariance = autocovariance(frequency, np.sqrt(level / frequency), 1e3, 1e6)
    assert covariance[0] == pytest.approx(level * math.log(1e3), rel=1e-6)
    for lag in range(1, 9):
        omega = 2 * math.pi * lag * PHASE
        expected = level * (cosine_integral(omega * 1e6) - cosine_integral(omega * 1e3))
        assert covariance[lag] == pytest.approx(expected, abs=1e-5 * covariance[0])


@pytest.mark.parametrize("frequency, density, message", [
    ([1e3, 1e4, 1e4, 1e10], [1e-7] * 4, "increasing"),
    ([1e3, 1e6, 1e8, 1e10], [1e-7, -1e-7, 1e-7, 1e-7], "not positive"),
    ([1e3, 1e6, 1e8, 1e10], [1e-7, float("nan"), 1e-7, 1e-7], "not finite"),
    ([1e3, 1e6, 1e8, 1e9], [1e-7] * 4, "outside"),
    ([1e3, 1e6, 1e10], [1e-7] * 4, "densities"),
])
def test_garbled_spectrum_fails(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        autocovariance(frequency, density, 1e3, 1e10)


def test_spectrum_of_the_amplify_connection_agrees_with_ngspice():
    covariance = blocks.noise_covariance(CASES / "amplify_noise.txt", 938.285e-6)
    assert math.sqrt(covariance[0]) == pytest.approx(938.285e-6, rel=1e-3)
    assert 0 < covariance[8] < covariance[1] < covariance[0]


@pytest.mark.parametrize("name, total, message", [
    ("amplify_noise_cut.txt", 938.285e-6, "'1.42824255e-0' is not a number"),
    ("amplify_noise_unterminated.txt", 938.285e-6, "no line break"),
    ("amplify_noise_absent.txt", 938.285e-6, "no such table"),
    ("amplify_noise.txt", 2 * 938.285e-6, "ngspice's total"),
])
def test_cut_or_missing_spectrum_fails(name, total, message):
    with pytest.raises(blocks.SimulationError, match=message):
        blocks.noise_covariance(CASES / name, total)


@pytest.mark.parametrize("covariance", [(1e-6, 2e-6) + (0.0,) * 7, (1e-6,) * 8, (-1e-6,) + (0.0,) * 8])
def test_covariance_of_no_spectrum_fails(covariance):
    parameters = quiet_amplifier(covariance)
    with pytest.raises(ValueError):
        input_noise(parameters)
    with pytest.raises(ValueError):
        convert(np.zeros(4), parameters, np.random.default_rng(1))


# AMPLIFIER NOISE IN THE CONVERSION

def test_draws_carry_the_chopper_signs_and_lags():
    covariance = tuple(1e-6 * 0.8**lag for lag in range(9))
    draws = amplifier_draws(quiet_amplifier(covariance), np.random.default_rng(5), (200000,))
    lags = np.abs(np.subtract.outer(np.arange(9), np.arange(9)))
    expected = np.outer(SIGNS, SIGNS) * 1e-6 * 0.8**lags
    assert np.max(np.abs(np.cov(draws, rowvar=False) - expected)) < 2e-8


def test_conversion_sees_white_residue_noise_in_full():
    # 40 mV in each residue is 23.1 mV, 14.8 LSB, at the input
    codes = convert(np.full(20000, 0.1234), quiet_amplifier(white(40e-3)), np.random.default_rng(8))
    expected = math.sqrt(np.sum(1 / GAINS**2)) * 40e-3 / 1.5625e-3
    assert np.std(codes) == pytest.approx(expected, rel=0.03)


def test_conversion_sees_held_residue_noise_at_1_over_512():
    # an input one input-referred sigma (40 mV / 512) above a code edge reads
    # high with the probability of one sigma, 0.841
    low, high = 0.1234, 0.1234 + 2 * 1.5625e-3
    first = convert(np.array([low]), ideal())[0]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if convert(np.array([middle]), ideal())[0] == first else (low, middle)
    edge = high
    codes = convert(np.full(20000, edge + 40e-3 / 512), quiet_amplifier(constant(40e-3)),
                    np.random.default_rng(9))
    assert set(codes) <= {first, first + 1}
    assert np.mean(codes > first) == pytest.approx(0.5 * (1 + math.erf(1 / math.sqrt(2))), abs=0.015)


def test_noise_draws_follow_the_seed():
    inputs = np.full(2000, 0.1234)
    noisy = ideal(amplifier_covariance=white(2e-3))
    first = convert(inputs, noisy, np.random.default_rng(7))
    again = convert(inputs, noisy, np.random.default_rng(7))
    assert np.array_equal(first, again)
    assert np.std(first) > 0.3


def _strobed(decisions, period=15e-9):
    """A clock, an input ramp and a latched output that holds each decision."""
    time, clock, ramp, output = [], [], [], []
    held = False
    for index, decided in enumerate(decisions):
        for fraction, high in ((0.0, 0), (0.49, 0), (0.5, 1), (0.9, 1), (0.91, 0)):
            if fraction >= 0.5:
                held = decided
            time.append((index + fraction) * period)
            clock.append(1.8 * high)
            ramp.append(-0.01 + 0.001 * (index + fraction))
            output.append(1.8 if held else 0.0)
    return time, clock, ramp, output


def test_trip_point_of_a_clean_ramp():
    decisions = [False] * 12 + [True] * 12
    trip, band = blocks.trip_point(*_strobed(decisions))
    # the input at strobe k is -0.01 + 0.001 (k + 0.5) V
    assert trip == pytest.approx(-0.01 + 0.001 * 12, abs=1e-5)
    assert band == pytest.approx(0.001, abs=1e-6)


def test_trip_point_takes_the_middle_of_a_band_either_way():
    early = [False] * 10 + [True, False, True, False] + [True] * 10
    late = [False] * 10 + [False, True, False, True] + [True] * 10
    first, band_first = blocks.trip_point(*_strobed(early))
    second, band_second = blocks.trip_point(*_strobed(late))
    assert band_first == pytest.approx(0.003, abs=1e-6)
    assert band_second == pytest.approx(0.001, abs=1e-6)
    assert first == pytest.approx(second, abs=1e-6)


def test_trip_point_needs_both_decisions():
    with pytest.raises(blocks.SimulationError):
        blocks.trip_point(*_strobed([True] * 24))

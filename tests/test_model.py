import math

import numpy as np
import pytest

from silk_turn import blocks
from silk_turn.codes import ideal_code
from silk_turn.model import BOLTZMANN, Parameters, convert, input_noise

CLASSES = ("first", "swap", "a_crossed", "b_crossed")


def ideal(**changes):
    values = dict(
        gain_in={"a": 2.0, "b": 2.0}, gain_ref={"a": 1.0, "b": 1.0}, sampling_pf={"a": 1.0, "b": 1.0},
        loop_gain=1e12, static_error={name: 0.0 for name in CLASSES},
        remaining={"first": 0.0, "swap": 0.0, "later": 0.0}, trip_hi=0.2, trip_lo=-0.2,
        amplifier_noise=0.0, temperature=27.0)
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


def test_residue_noise_is_divided_by_the_gain_in_front():
    loud = ideal(sampling_pf={"a": 1e9, "b": 1e9}, amplifier_noise=1e-3)
    series = sum(0.25**step for step in range(1, 10))
    assert input_noise(loud) == pytest.approx(1e-3 * math.sqrt(series), rel=1e-3)


def test_noise_draws_follow_the_seed():
    inputs = np.full(2000, 0.1234)
    noisy = ideal(amplifier_noise=2e-3)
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

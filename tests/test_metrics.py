import math

import numpy as np
import pytest

from silk_turn.metrics import (MetricsError, coherent_cycles, integrated_noise, ramp_linearity,
                               sine_figures, time_constant, worst)

SAMPLES = 4096
CYCLES = 101


def quantized_sine(level_db=0.0, harmonic_db=None, bits=10):
    phase = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    amplitude = 2**bits / 2 * 10 ** (level_db / 20)
    wave = amplitude * np.sin(phase)
    if harmonic_db is not None:
        wave += amplitude * 10 ** (harmonic_db / 20) * np.sin(3 * phase)
    return np.clip(np.floor(2**bits / 2 + wave), 0, 2**bits - 1)


# SINE

def test_full_scale_sine_is_ideal():
    figures = sine_figures(quantized_sine(), CYCLES)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.2)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)
    assert figures["enob"] == pytest.approx(10.0, abs=0.04)
    assert figures["signal_dbfs"] == pytest.approx(0.0, abs=0.02)


def test_backed_off_sine_loses_its_level():
    figures = sine_figures(quantized_sine(level_db=-0.5), CYCLES)
    assert figures["sndr_db"] == pytest.approx(61.46, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.02)


def test_third_harmonic_sets_sfdr():
    figures = sine_figures(quantized_sine(level_db=-1.0, harmonic_db=-40.0), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("codes, cycles, message", [
    (quantized_sine()[:63], 1, "fewer than 64"),
    (quantized_sine(), 100, "share a factor"),
    (quantized_sine(), 103, "no signal in bin 103"),
    (np.full(SAMPLES, 512.0), CYCLES, "no signal"),
    (np.append(quantized_sine()[1:], 1024), CYCLES, "outside 0 to 1023"),
    (np.append(quantized_sine()[1:], np.nan), CYCLES, "not finite"),
])
def test_unusable_records_fail(codes, cycles, message):
    with pytest.raises(MetricsError, match=message):
        sine_figures(codes, cycles)


def test_coherent_cycles_are_odd_and_nearest():
    assert coherent_cycles(4096, 99.8) == 99
    assert coherent_cycles(4096, 100.2) == 101
    assert coherent_cycles(4096, 0.3) == 1
    assert math.gcd(coherent_cycles(4096, 512), 4096) == 1
    with pytest.raises(MetricsError):
        coherent_cycles(3000, 101)


# RAMP

def ramp_codes(hits=32, bits=10):
    ramp = np.arange(-20 * hits, (2**bits + 20) * hits) / hits
    return np.clip(np.floor(ramp), 0, 2**bits - 1).astype(int)


def test_ideal_ramp_is_linear():
    linearity = ramp_linearity(ramp_codes())
    assert linearity["dnl_lsb"] == 0 and linearity["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert len(linearity["dnl"]) == len(linearity["inl"]) == 1022


def test_missing_code_and_its_wide_neighbour():
    codes = ramp_codes()
    codes[codes == 300] = 301
    linearity = ramp_linearity(codes)
    assert linearity["missing"] == [300]
    assert linearity["dnl"][300 - 1] == -1.0
    assert linearity["dnl"][301 - 1] == 1.0
    assert linearity["dnl_lsb"] == 1.0
    assert linearity["inl"][300 - 1] == pytest.approx(-1.0)
    assert linearity["inl"][301 - 1] == pytest.approx(0.0, abs=1e-12)


def test_wide_code_raises_inl_until_a_missing_one():
    codes = ramp_codes()
    codes[codes == 200] = 100
    linearity = ramp_linearity(codes)
    inl = linearity["inl"]
    assert np.allclose(inl[100 - 1:199], 1.0)
    assert np.allclose(inl[:100 - 1], 0.0) and np.allclose(inl[200 - 1:], 0.0)
    assert linearity["inl_lsb"] == pytest.approx(1.0)


def test_bowed_transfer_peaks_at_mid_scale():
    codes = np.concatenate((np.zeros(40, int), np.repeat(np.arange(1, 512), 33),
                            np.repeat(np.arange(512, 1023), 31), np.full(40, 1023)))
    linearity = ramp_linearity(codes)
    assert linearity["dnl"][0] == pytest.approx(1 / 32)
    assert linearity["dnl"][-1] == pytest.approx(-1 / 32)
    assert linearity["inl"][511 - 1] == pytest.approx(511 / 32)
    assert linearity["inl_lsb"] == pytest.approx(511 / 32)


def test_sparse_or_short_ramps_fail():
    with pytest.raises(MetricsError, match="fewer than 16"):
        ramp_linearity(ramp_codes(hits=8))
    with pytest.raises(MetricsError, match="both end codes"):
        ramp_linearity(ramp_codes()[21 * 32:])
    with pytest.raises(MetricsError, match="outside"):
        ramp_linearity(np.append(ramp_codes(), -1))


# STEP

def exponential_step(tau, low, high, start=10e-9, end=300e-9, step=0.1e-9):
    time = np.arange(round(end / step) + 1) * step
    values = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, values


@pytest.mark.parametrize("low, high", [(-0.8, 0.8), (0.8, -0.8), (0.2, 0.6)])
def test_known_time_constant(low, high):
    time, values = exponential_step(12.5e-9, low, high)
    fit = time_constant(time, values, 10e-9, 300e-9)
    assert fit["tau"] == pytest.approx(12.5e-9, rel=0.01)
    assert fit["v_final"] == pytest.approx(high, abs=1e-6)
    assert fit["a"] == pytest.approx(low - high, abs=1e-6)
    assert fit["rms_residual"] < 1e-6


def test_late_window_sees_the_same_tau():
    time, values = exponential_step(25e-9, -0.8, 0.8)
    fit = time_constant(time, values, 30e-9, 300e-9)
    assert fit["tau"] == pytest.approx(25e-9, rel=0.01)
    assert fit["a"] == pytest.approx(-1.6 * math.exp(-20 / 25), rel=0.01)


@pytest.mark.parametrize("shape", ["ramp", "constant"])
def test_no_decay_fails(shape):
    time = np.arange(1001) * 0.1e-9
    values = 0.3 + 1e6 * time if shape == "ramp" else np.full_like(time, 0.3)
    with pytest.raises(MetricsError, match="no decay"):
        time_constant(time, values, 0.0, 100e-9)


def test_short_window_fails():
    time, values = exponential_step(12.5e-9, -0.8, 0.8)
    with pytest.raises(MetricsError, match="fewer than 8"):
        time_constant(time, values, 10e-9, 10.5e-9)


# NOISE

def test_flat_density_integrates_to_its_root_bandwidth():
    frequency = np.linspace(0, 1e6, 11)
    assert integrated_noise(frequency, np.full(11, 10e-9)) == pytest.approx(10e-6, rel=1e-9)


def test_falling_density_weighs_the_low_band():
    frequency = np.linspace(0, 1e6, 101)
    density = 20e-9 * np.sqrt(1 - frequency / 1e6)
    total = integrated_noise(frequency, density)
    low_band = integrated_noise(frequency, density, high=0.5e6)
    high_band = integrated_noise(frequency, density, low=0.5e6)
    assert total == pytest.approx(20e-9 * math.sqrt(0.5e6), rel=1e-9)
    assert low_band == pytest.approx(20e-9 * math.sqrt(0.375e6), rel=1e-9)
    assert high_band == pytest.approx(20e-9 * math.sqrt(0.125e6), rel=1e-9)
    assert low_band**2 + high_band**2 == pytest.approx(total**2)


def test_bad_densities_fail():
    frequency = np.linspace(0, 1e6, 11)
    with pytest.raises(MetricsError, match="does not increase"):
        integrated_noise(frequency[::-1], np.full(11, 10e-9))
    with pytest.raises(MetricsError, match="negative"):
        integrated_noise(frequency, np.full(11, -10e-9))
    with pytest.raises(MetricsError, match="not finite"):
        integrated_noise(frequency, np.append(np.full(10, 10e-9), np.inf))


# WORST

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0]])
def test_worst_in_either_order(values):
    assert worst(values) == (-3.0, 1)
    assert worst(values, key=lambda value: value) == (2.0, values.index(2.0))


def test_worst_keeps_the_first_tie():
    assert worst([2.0, -2.0]) == (2.0, 0)
    assert worst([-2.0, 2.0]) == (-2.0, 0)
    with pytest.raises(MetricsError):
        worst([])
    with pytest.raises(MetricsError):
        worst([1.0, math.nan])

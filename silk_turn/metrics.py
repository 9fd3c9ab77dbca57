"""Converter figures from output codes and simulated waveforms."""

import math

import numpy as np

GOLDEN = (math.sqrt(5) - 1) / 2


class MetricsError(ValueError):
    """Input from which a figure cannot be measured."""


def worst(values, key=abs):
    """The entry with the largest key and its index; ties keep the first."""
    found, index = None, None
    for position, value in enumerate(values):
        score = key(value)
        if math.isnan(score):
            raise MetricsError(f"entry {position} is not a number")
        if found is None or score > key(found):
            found, index = value, position
    if found is None:
        raise MetricsError("no values to take the worst of")
    return found, index


def _samples(values, name, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MetricsError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if len(array) < least:
        raise MetricsError(f"{name} has {len(array)} samples, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise MetricsError(f"{name} holds a value that is not finite")
    return array


def _codes(codes, bits, least):
    codes = _samples(codes, "codes", least)
    if np.any(codes != np.round(codes)):
        raise MetricsError("codes must be whole numbers")
    top = 2**bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise MetricsError(f"codes span {codes.min():.0f} to {codes.max():.0f}, outside 0 to {top}")
    return codes.astype(int)


# DYNAMIC

def coherent_cycles(samples, near):
    """The odd cycle count closest to near, for a power-of-two record length."""
    if samples < 4 or samples & (samples - 1):
        raise MetricsError(f"{samples} samples is not a power of two of at least 4")
    if not 0 < near < samples / 2:
        raise MetricsError(f"{near} cycles is not between 0 and {samples // 2}")
    return 2 * math.floor(near / 2) + 1


def sine_figures(codes, cycles, bits=10):
    """SNDR, SFDR, ENOB and level of a coherently sampled sine, unwindowed."""
    codes = _codes(codes, bits, 64)
    count = len(codes)
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise MetricsError(f"{cycles} cycles is not a whole number between 0 and {count // 2}")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise MetricsError(f"{cycles} cycles and {count} samples share a factor, so the sampling repeats")

    # one-sided power, DC dropped
    spectrum = np.abs(np.fft.rfft(codes)) ** 2 / count**2
    spectrum[1:(count + 1) // 2] *= 2
    bins = spectrum[1:]
    signal = bins[cycles - 1]
    others = np.delete(bins, cycles - 1)

    spur, spur_bin = worst(others, key=float)
    if signal == 0 or spur >= signal:
        largest = spur_bin + 1 if spur_bin + 1 < cycles else spur_bin + 2
        raise MetricsError(f"no signal in bin {cycles}; the largest bin is {largest}")
    noise = others.sum()

    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr = 10 * math.log10(signal / spur) if spur > 0 else math.inf
    full_scale = 2**bits / 2
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(2 * signal) - 20 * math.log10(full_scale),
    }


# STATIC

def ramp_linearity(codes, bits=10, least_hits=16):
    """DNL and INL in LSB from the code histogram of a ramp that overdrives both ends."""
    codes = _codes(codes, bits, 1)
    hits = np.bincount(codes, minlength=2**bits)
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < least_hits:
        raise MetricsError(f"{mean:.3g} hits per code on average, fewer than {least_hits}")
    if hits[0] == 0 or hits[-1] == 0:
        raise MetricsError("the ramp does not reach both end codes, so the outer codes are cut short")
    dnl = inner / mean - 1

    # INL of code k is the error of the transition above it, so it sums DNL of codes 1 to k.
    # The line through the transitions below code 1 and above the last inner code is removed.
    transitions = np.concatenate(([0.0], np.cumsum(dnl)))
    transitions -= np.linspace(transitions[0], transitions[-1], len(transitions))
    inl = transitions[1:]

    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": abs(worst(dnl)[0]),
        "inl_lsb": abs(worst(inl)[0]),
        "missing": [int(code) for code in np.flatnonzero(inner == 0) + 1],
    }


# TRANSIENT

def _exponential_fit(elapsed, values, tau):
    basis = np.column_stack((np.ones_like(elapsed), np.exp(-elapsed / tau)))
    (v_final, a), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ (v_final, a)
    return v_final, a, float(np.mean(residual**2))


def time_constant(time, values, start, stop):
    """Least-squares fit of v_final + a exp(-(t - start)/tau) over start to stop."""
    time = _samples(time, "time", 2)
    values = _samples(values, "values", 2)
    if len(time) != len(values):
        raise MetricsError(f"{len(time)} times against {len(values)} values")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MetricsError(f"{np.count_nonzero(inside)} points from {start:g} to {stop:g} s, fewer than 8")
    elapsed, values = time[inside] - start, values[inside]
    span = elapsed.max() - elapsed.min()
    if span <= 0 or np.ptp(values) <= 1e-12 * max(1.0, np.abs(values).max()):
        raise MetricsError("the window holds no decay")

    # coarse scan over log tau, then golden section between the neighbours of the best
    step = np.median(np.diff(np.unique(elapsed)))
    grid = np.linspace(math.log(step / 10), math.log(span * 100), 81)
    errors = [_exponential_fit(elapsed, values, math.exp(point))[2] for point in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        edge = "below the sample step" if best == 0 else "beyond a hundred times the window"
        raise MetricsError(f"the window holds no decay; the best time constant lies {edge}")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(80):
        left = high - GOLDEN * (high - low)
        right = low + GOLDEN * (high - low)
        if _exponential_fit(elapsed, values, math.exp(left))[2] < \
                _exponential_fit(elapsed, values, math.exp(right))[2]:
            high = right
        else:
            low = left

    tau = math.exp((low + high) / 2)
    v_final, a, mean_square = _exponential_fit(elapsed, values, tau)
    return {"tau": tau, "v_final": float(v_final), "a": float(a), "rms_residual": math.sqrt(mean_square)}


# NOISE

def integrated_noise(frequency, density, low=None, high=None):
    """RMS in V from a one-sided density in V/sqrt(Hz), between low and high in Hz."""
    frequency = _samples(frequency, "frequency", 2)
    density = _samples(density, "density", 2)
    if len(frequency) != len(density):
        raise MetricsError(f"{len(frequency)} frequencies against {len(density)} densities")
    if np.any(np.diff(frequency) <= 0):
        raise MetricsError("frequency does not increase")
    if np.any(density < 0):
        raise MetricsError("the density is negative")

    power = density**2
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MetricsError(f"band {low:g} to {high:g} Hz is empty or outside "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    # band edges by linear interpolation of the power, as the trapezoid assumes
    inside = (frequency > low) & (frequency < high)
    edges = np.interp([low, high], frequency, power)
    frequency = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))

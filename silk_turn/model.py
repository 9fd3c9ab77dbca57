"""Behavioural model of the cyclic conversion, with its errors and noise."""

import math
from dataclasses import dataclass

import numpy as np

BITS = 10
VREF = 0.8
BOLTZMANN = 1.380649e-23
AMPLIFICATIONS = BITS - 1
PHASE = 0.5 / 2.4e6             # residue i is sampled i phases after the input
CELLS_PER_DECADE = 2000         # grid on which the spectrum is weighted


@dataclass(frozen=True)
class Parameters:
    """What the block simulations give the model, every voltage differential."""

    gain_in: dict        # set -> (Cs + Cf)/Cf, mean of both sides
    gain_ref: dict       # set -> Cs/Cf, mean of both sides
    sampling_pf: dict    # set -> Cs + Cf of one side, pF
    loop_gain: float     # amplifier gain times feedback factor at 1 kHz
    static_error: dict   # class -> residue error at the end of the phase, V
    remaining: dict      # class -> fraction of a step left at the sampling instant
    trip_hi: float       # input at which the upper comparator trips, V
    trip_lo: float       # input at which the lower comparator trips, V
    amplifier_covariance: tuple  # R(k) of the amplify connection's output noise, k phases apart, V^2
    temperature: float   # C

    @property
    def amplifier_noise(self):
        """rms output noise of the amplify connection, V"""
        return math.sqrt(self.amplifier_covariance[0])


def amplifying_set(step):
    """Set A makes the odd residues, set B the even ones."""
    return "a" if step % 2 else "b"


def error_class(step):
    """The four static-error classes: the first amplification is the only
    straight one, the second is the chopper's swap, and later ones are
    crossed on set A or set B."""
    if step == 1:
        return "first"
    if step == 2:
        return "swap"
    return "a_crossed" if step % 2 else "b_crossed"


def settling_class(step):
    return {1: "first", 2: "swap"}.get(step, "later")


def chopper_sign(step):
    """The chopper is straight for the first amplification and crossed for the rest."""
    return 1 if step == 1 else -1


def ktc_variance(capacitance_pf, temperature):
    """Differential kT/C of one sampling set, both sides."""
    return 2 * BOLTZMANN * (temperature + 273.15) / (capacitance_pf * 1e-12)


def residue_gains(parameters):
    """G_i, the product of the gains (Cs + Cf)/Cf in front of residue i."""
    gains, gain = [], 1.0
    for step in range(1, AMPLIFICATIONS + 1):
        gain *= parameters.gain_in[amplifying_set(step)]
        gains.append(gain)
    return np.array(gains)


def ktc_residue_variance(parameters, step):
    """kT/C of the set that samples residue `step`."""
    return ktc_variance(parameters.sampling_pf[amplifying_set(step + 1)], parameters.temperature)


def autocovariance(frequency, density, low, high, lags=AMPLIFICATIONS, phase=PHASE):
    """R(k), the integral of S(f) cos(2 pi f k phase) df from low to high, for k = 0 .. lags - 1.

    density is one-sided in V/sqrt(Hz). S is interpolated log-log onto a fine
    grid, integrated as a power law in every cell and weighted by the mean of
    the cosine over the cell, which falls to zero where the cosine turns many
    times within a cell.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError(f"noise spectrum of {frequency.shape} frequencies and {density.shape} densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise spectrum's frequency is not positive and increasing")
    if np.any(density <= 0):
        raise ValueError("noise spectrum's density is not positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")

    # FINE GRID
    cells = int(np.ceil(CELLS_PER_DECADE * np.log10(high / low)))
    inside = frequency[(frequency > low) & (frequency < high)]
    edges = np.unique(np.concatenate((np.geomspace(low, high, cells + 1), inside)))
    power = np.exp(np.interp(np.log(edges), np.log(frequency), 2 * np.log(density)))

    # POWER OF EACH CELL
    # S = S_a (f / a)^slope from a to b integrates to S_a a ((b/a)^(slope + 1) - 1) / (slope + 1),
    # which tends to S_a a ln(b/a) for 1/f
    start, stop = edges[:-1], edges[1:]
    span = np.log(stop / start)
    exponent = np.log(power[1:] / power[:-1]) / span + 1
    flicker = np.abs(exponent) < 1e-9
    divisor = np.where(flicker, 1.0, exponent)
    cell_power = power[:-1] * start * np.where(flicker, span, np.expm1(divisor * span) / divisor)

    # MEAN OF THE COSINE OVER EACH CELL
    middle, width = (start + stop) / 2, stop - start
    delays = np.arange(lags)[:, None] * phase
    weights = np.cos(2 * np.pi * middle * delays) * np.sinc(width * delays)
    return weights @ cell_power


def amplifier_covariance_matrix(parameters):
    """Covariance of the amplifier's noise in the nine residues, s_i s_j R(|i - j|)."""
    covariance = np.asarray(parameters.amplifier_covariance, dtype=float)
    if covariance.shape != (AMPLIFICATIONS,) or not np.all(np.isfinite(covariance)):
        raise ValueError(f"amplifier covariance needs {AMPLIFICATIONS} finite lags, "
                         f"not {parameters.amplifier_covariance}")
    steps = np.arange(1, AMPLIFICATIONS + 1)
    signs = np.array([chopper_sign(step) for step in steps])
    matrix = np.outer(signs, signs) * covariance[np.abs(np.subtract.outer(steps, steps))]

    # a spectrum that is nowhere negative gives a positive semidefinite matrix
    least = np.linalg.eigvalsh(matrix)[0]
    if covariance[0] < 0 or least < -1e-9 * max(covariance[0], 1e-30):
        raise ValueError(f"amplifier covariance {list(covariance)} belongs to no spectrum")
    return matrix


def ktc_input_variance(parameters):
    """The input's kT/C and every residue's, each divided by the gain in front of it."""
    gains = residue_gains(parameters)
    residues = [ktc_residue_variance(parameters, step) for step in range(1, AMPLIFICATIONS + 1)]
    sampled = ktc_variance(parameters.sampling_pf["a"], parameters.temperature)
    return sampled + float(np.sum(np.array(residues) / gains**2))


def amplifier_input_variance(parameters):
    """The amplifier's noise at the input: the residues' noise, correlated
    through R(k) and the chopper's signs, each divided by the gain in front of it."""
    weights = 1 / residue_gains(parameters)
    return float(weights @ amplifier_covariance_matrix(parameters) @ weights)


def input_noise(parameters):
    """Input-referred rms noise, kT/C and amplifier."""
    return math.sqrt(ktc_input_variance(parameters) + amplifier_input_variance(parameters))


def amplifier_draws(parameters, rng, shape):
    """The amplifier's noise in the nine residues of each conversion, drawn jointly."""
    values, vectors = np.linalg.eigh(amplifier_covariance_matrix(parameters))
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return rng.standard_normal(tuple(shape) + (AMPLIFICATIONS,)) @ root.T


def decide(residue, parameters):
    up = residue > parameters.trip_hi
    down = residue <= parameters.trip_lo
    return up.astype(int) - down.astype(int)


def convert(vin, parameters, rng=None):
    """Codes of the inputs vin (V). rng draws the noise; None leaves it out."""
    vin = np.asarray(vin, dtype=float)
    closed_loop = parameters.loop_gain / (1 + parameters.loop_gain)

    def noise(variance):
        if rng is None:
            return 0.0
        return rng.normal(0.0, np.sqrt(variance), vin.shape)

    # SAMPLING
    residue = vin + noise(ktc_variance(parameters.sampling_pf["a"], parameters.temperature))
    if rng is None:
        amplifier = np.zeros(vin.shape + (AMPLIFICATIONS,))
    else:
        amplifier = amplifier_draws(parameters, rng, vin.shape)
    output = np.zeros_like(vin)     # set B holds zero until P13
    decision = decide(residue, parameters)
    total = decision << (BITS - 1)

    # AMPLIFICATIONS
    for step in range(1, AMPLIFICATIONS + 1):
        capacitors = amplifying_set(step)
        final = (parameters.gain_in[capacitors] * residue
                 - parameters.gain_ref[capacitors] * decision * VREF) * closed_loop
        final = final + parameters.static_error[error_class(step)]

        # the chopper's swap turns the output that the amplifier starts from
        start = -output if step == 2 else output
        output = final + (start - final) * parameters.remaining[settling_class(step)]

        residue = output + amplifier[..., step - 1] + noise(ktc_residue_variance(parameters, step))
        decision = decide(residue, parameters)
        total = total + (decision << (BITS - 1 - step))

    # CORRECTION
    return np.clip((total + 2**BITS) // 2, 0, 2**BITS - 1)

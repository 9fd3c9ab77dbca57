"""Behavioural model of the cyclic conversion, with its errors and noise."""

from dataclasses import dataclass

import numpy as np

BITS = 10
VREF = 0.8
BOLTZMANN = 1.380649e-23
AMPLIFICATIONS = BITS - 1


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
    amplifier_noise: float  # rms output noise of the amplify connection, V
    temperature: float   # C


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


def ktc_variance(capacitance_pf, temperature):
    """Differential kT/C of one sampling set, both sides."""
    return 2 * BOLTZMANN * (temperature + 273.15) / (capacitance_pf * 1e-12)


def residue_variance(parameters, step):
    """Noise sampled with residue `step`: amplifier noise plus the next set's kT/C."""
    sampling = amplifying_set(step + 1)
    return parameters.amplifier_noise**2 + ktc_variance(parameters.sampling_pf[sampling],
                                                        parameters.temperature)


def input_noise(parameters):
    """Input-referred rms noise: the input's kT/C and every residue's noise,
    each divided by the gain in front of it."""
    variance = ktc_variance(parameters.sampling_pf["a"], parameters.temperature)
    gain = 1.0
    for step in range(1, AMPLIFICATIONS + 1):
        gain *= parameters.gain_in[amplifying_set(step)]
        variance += residue_variance(parameters, step) / gain**2
    return float(np.sqrt(variance))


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

        residue = output + noise(residue_variance(parameters, step))
        decision = decide(residue, parameters)
        total = total + (decision << (BITS - 1 - step))

    # CORRECTION
    return np.clip((total + 2**BITS) // 2, 0, 2**BITS - 1)

"""The model bench: block simulations at one corner and sample, then the model's figures."""

import argparse
import dataclasses
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import blocks
from .metrics import MetricsError, coherent_cycles, ramp_linearity, sine_figures
from .model import BITS, VREF, amplifier_input_variance, convert, input_noise, ktc_input_variance

FIGURES = ("input_noise_uv", "ktc_noise_uv", "amplifier_input_noise_uv", "sndr_db", "sfdr_db", "enob",
           "dnl_lsb", "inl_lsb")

SINE_SAMPLES = 4096
SINE_DBFS = -0.5
SINE_CYCLES_NEAR = 0.1 * SINE_SAMPLES
RAMP_HITS = 64            # per code on average
RAMP_OVERDRIVE = 0.025    # V beyond each end of full scale


def sine_input(samples=SINE_SAMPLES, dbfs=SINE_DBFS):
    cycles = coherent_cycles(samples, SINE_CYCLES_NEAR)
    amplitude = VREF * 10 ** (dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    return amplitude * np.sin(phase), cycles


def ramp_input(hits=RAMP_HITS, overdrive=RAMP_OVERDRIVE):
    span = 2 * (VREF + overdrive)
    samples = int(round(hits * 2**BITS * span / (2 * VREF)))
    return np.linspace(-VREF - overdrive, VREF + overdrive, samples)


def figures(parameters, seed):
    """The model's figures for one set of block parameters; seed draws the noise."""
    rng = np.random.default_rng(seed)
    vin, cycles = sine_input()
    sine = sine_figures(convert(vin, parameters, rng), cycles, BITS)
    linearity = ramp_linearity(convert(ramp_input(), parameters, rng), BITS)
    return {
        "input_noise_uv": input_noise(parameters) * 1e6,
        "ktc_noise_uv": np.sqrt(ktc_input_variance(parameters)) * 1e6,
        "amplifier_input_noise_uv": np.sqrt(amplifier_input_variance(parameters)) * 1e6,
        "sndr_db": sine["sndr_db"],
        "sfdr_db": sine["sfdr_db"],
        "enob": sine["enob"],
        "dnl_lsb": linearity["dnl_lsb"],
        "inl_lsb": linearity["inl_lsb"],
        "missing_codes": len(linearity["missing"]),
    }


def parameter_lines(parameters, details):
    """Block parameters as figures, for the datasheet's error budget."""
    lines = {
        "gain_a": parameters.gain_in["a"],
        "gain_b": parameters.gain_in["b"],
        "sampling_a_pf": parameters.sampling_pf["a"],
        "loop_gain_db": details["amplify"]["loop_gain_db"],
        "dc_gain_db": details["amplify"]["dc_gain_db"],
        "amplifier_noise_uv": parameters.amplifier_noise * 1e6,
        "trip_hi_mv": parameters.trip_hi * 1e3,
        "trip_lo_mv": parameters.trip_lo * 1e3,
    }
    for name, value in parameters.static_error.items():
        lines[f"static_{name}_mv"] = value * 1e3
    for name, value in details["mdac"]["tau"].items():
        lines[f"tau_{name}_ns"] = value * 1e9
    return lines


def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise blocks.SimulationError("no SIGNOFF_HEADER or SIGNOFF_NETLIST")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    # the nominal run has no seed of its own
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    return folder, Path(header).resolve(), Path(netlist).resolve(), temperature, seed


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        folder, header, netlist, temperature, seed = environment()
        parameters, details = blocks.parameters(folder, header, netlist, temperature)
        found = figures(parameters, seed)
    except (blocks.SimulationError, MetricsError, OSError, ValueError) as error:
        for name in FIGURES:
            print(f"{name} = failed")
        print(f"error: {error}", file=sys.stderr)
        return 1
    # the datasheet's plots redraw the spectrum and the linearity from this
    record = {"parameters": dataclasses.asdict(parameters), "seed": seed}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in parameter_lines(parameters, details).items():
        print(f"{name} = {value:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

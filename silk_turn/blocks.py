"""Block simulations that give the model its parameters, at one corner and sample."""

import os
import subprocess
from pathlib import Path

import numpy as np

from .metrics import MetricsError, time_constant
from .model import VREF, Parameters, autocovariance
from .spice_output import SpiceOutputError, read_figures, read_noise
from .waveform import WaveformError, crossings, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SWITCHES = ROOT / "cells" / "mdac_switches.spice"

PERIOD = 416.6667e-9
HALF = PERIOD / 2
AMPLIFY_START = 50e-9 + 2 * PERIOD  # P13 of the mdac deck
SAMPLE_BEFORE_END = 1e-9
NOISE_BAND = (1e3, 10e9)        # the .noise sweep of amplify.sp
NOISE_AGREEMENT = 0.01          # of the spectrum's integral against ngspice's total
SETTLED_FRACTION = 0.1          # the exponential fit starts once a step stays 90% done


class SimulationError(RuntimeError):
    """A block simulation that failed or left no usable result."""


def write_deck(folder, name, header, netlist, switches=False, source=None):
    """The deck benches/model/NAME.sp, or source, as NAME.sp in folder with the
    corner's models and cells in front."""
    title, body = Path(source or DECKS / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    if switches:
        lines.append(f".include {SWITCHES}")
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root())
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def run_deck(deck):
    """Run one deck in its own folder, one thread, and return its log."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    return log


def check_log(log, names, marker):
    """The figures of a log that must be free of errors and reach its marker."""
    try:
        return read_figures(log, names, final=marker)
    except (SpiceOutputError, OSError) as error:
        raise SimulationError(f"{log.name}: {error}") from None


# CAPACITOR ARRAY
def capacitors(folder, header, netlist):
    deck = write_deck(folder, "caps", header, netlist)
    names = [f"{kind}_{group}_{side}_pf" for group in "ab" for side in "pn" for kind in ("cs", "cf")]
    values = check_log(run_deck(deck), names, "caps done")
    if any(value <= 0 for value in values.values()):
        raise SimulationError(f"caps: a unit came out non-positive: {values}")
    gain_in, gain_ref, sampling = {}, {}, {}
    for group in "ab":
        sides = [(values[f"cs_{group}_{side}_pf"], values[f"cf_{group}_{side}_pf"]) for side in "pn"]
        gain_in[group] = float(np.mean([(cs + cf) / cf for cs, cf in sides]))
        gain_ref[group] = float(np.mean([cs / cf for cs, cf in sides]))
        sampling[group] = float(np.mean([cs + cf for cs, cf in sides]))
    return {"gain_in": gain_in, "gain_ref": gain_ref, "sampling_pf": sampling, "units": values}


# AMPLIFY CONNECTION: GAIN AND NOISE
def amplify(folder, header, netlist):
    deck = write_deck(folder, "amplify", header, netlist, switches=True)
    log = run_deck(deck)
    values = check_log(log, ["loop_gain_db", "dc_gain_db", "output_noise_uv"], "amplify done")
    covariance = noise_covariance(Path(folder) / "noise.txt", values["output_noise_uv"] * 1e-6)
    return {
        "loop_gain": 10 ** (values["loop_gain_db"] / 20),
        "loop_gain_db": values["loop_gain_db"],
        "dc_gain_db": values["dc_gain_db"],
        "amplifier_covariance": covariance,
        "ngspice_noise_uv": values["output_noise_uv"],
    }


def noise_covariance(path, total):
    """R(k) of the amplifier's output noise from its wrdata spectrum.

    ngspice's own total covers the same band, so R(0) must agree with it.
    """
    try:
        frequency, density = read_noise(path)
        covariance = autocovariance(frequency, density, *NOISE_BAND)
    except (SpiceOutputError, ValueError) as error:
        raise SimulationError(f"amplify: {error}") from None
    rms = float(np.sqrt(covariance[0]))
    if not abs(rms - total) <= NOISE_AGREEMENT * total:
        raise SimulationError(f"amplify: the spectrum in {Path(path).name} integrates to {rms * 1e6:.1f} uV, "
                              f"ngspice's total is {total * 1e6:.1f} uV")
    return tuple(float(value) for value in covariance)


# AMPLIFY CONNECTION: STATIC ERROR AND SETTLING
def mdac(folder, header, netlist, loop_gain):
    """P13 to P15 of one conversion of +0.7 V, with phase_gen making the edges.

    The static error of each amplification is its settled value, from the
    exponential fit, against (2 r - d Vref) times the closed-loop factor, with
    d read from the DAC lines in mid-phase. The deck's own capacitors draw their own mismatch, so
    their ratio error at these residues stays in the static error. Set B's
    later amplifications take the swap's static error, and every later one
    the third amplification's time constant.
    """
    deck = write_deck(folder, "mdac", header, netlist, switches=True)
    check_log(run_deck(deck), ["input_v"], "mdac done")
    try:
        table = read_table(Path(folder) / "mdac.txt")
    except WaveformError as error:
        raise SimulationError(f"mdac: {error}") from None
    time = np.array(table["time"])
    residue = np.array(table["residue"])
    closed_loop = loop_gain / (1 + loop_gain)
    swing = max(table["a_dp"] + table["b_dp"] + table["a_dn"] + table["b_dn"])

    def at(column, instant):
        return value_at(table["time"], table[column], instant)

    previous = at("vin", AMPLIFY_START - 1e-9)
    errors, remaining, taus, ends, decisions = {}, {}, {}, [], []
    classes = ("first", "swap", "a_crossed")
    for step, name in enumerate(classes, start=1):
        begin = AMPLIFY_START + (step - 1) * HALF
        sample = begin + HALF - SAMPLE_BEFORE_END
        lines = "a" if step % 2 else "b"
        middle = begin + HALF / 2
        decision = int(at(f"{lines}_dp", middle) > swing / 2) - int(at(f"{lines}_dn", middle) > swing / 2)
        end = at("residue", sample)
        ends.append(end)
        decisions.append(decision)

        # the swap turns the amplifier's own output over, so its step is the largest
        start = at("residue", begin + 1e-9)
        step_size = end - start
        # the fit starts where the residue last enters a band of a tenth of
        # its step, because the swap first swings through the band the wrong way
        window = (time >= begin + 1e-9) & (time <= sample)
        outside = np.flatnonzero(np.abs(residue[window] - end) >= SETTLED_FRACTION * abs(step_size))
        if abs(step_size) < 0.05 or not outside.size or outside[-1] >= window.sum() - 8:
            raise SimulationError(f"mdac: amplification {step} made no usable step ({step_size:.3g} V)")
        settled_from = time[window][outside[-1] + 1]
        try:
            fit = time_constant(time, residue, settled_from, sample)
        except MetricsError as error:
            raise SimulationError(f"mdac: amplification {step}: {error}") from None

        # static error against the settled value, and the part of the step
        # still left at the sampling instant
        settled = fit["v_final"]
        errors[name] = settled - (2 * previous - decision * VREF) * closed_loop
        label = {1: "first", 2: "swap", 3: "later"}[step]
        taus[label] = fit["tau"]
        left = fit["a"] * float(np.exp(-(sample - settled_from) / fit["tau"]))
        remaining[label] = left / (start - settled)
        previous = end
    errors["b_crossed"] = errors["swap"]
    return {"static_error": errors, "remaining": remaining, "tau": taus, "residues": ends,
            "decisions": decisions}


# COMPARATORS
def comparators(folder, header, netlist):
    deck = write_deck(folder, "comparators", header, netlist)
    log = run_deck(deck)
    ladder = check_log(log, ["ladder_v"], "comparators done")["ladder_v"]
    try:
        table = read_table(Path(folder) / "comparators.txt")
    except WaveformError as error:
        raise SimulationError(f"comparators: {error}") from None
    found = {"ladder_v": ladder}
    time = np.array(table["time"])
    halfway = time[-1] / 2
    for name, part in (("lo", time < halfway), ("hi", time >= halfway)):
        columns = [list(np.array(table[column])[part]) for column in ("time", "clk", "vin_d", f"{name}_out")]
        trip, band = trip_point(*columns)
        found[f"trip_{name}"] = trip
        found[f"band_{name}"] = band
    return found


def trip_point(time, clock, differential, output):
    """Middle of the band between the last strobe that decided low and the
    first that decided high. Kickback through the shared ladder lets a few
    decisions inside the band go either way, so the band's width is returned too."""
    swing = max(clock)
    strobes = crossings(time, clock, swing / 2, rising=True)
    if len(strobes) < 8:
        raise SimulationError(f"comparators: {len(strobes)} strobes")
    inputs, decisions = [], []
    for instant, following in zip(strobes, strobes[1:] + [time[-1] + 1e-9]):
        read = min(following - 1e-9, time[-1])
        inputs.append(value_at(time, differential, instant))
        decisions.append(value_at(time, output, read) > swing / 2)
    if decisions[0] or not decisions[-1]:
        raise SimulationError("comparators: the ramp does not take a comparator from low to high")
    first_high = decisions.index(True)
    last_low = len(decisions) - 1 - decisions[::-1].index(False)
    low, high = sorted((inputs[first_high], inputs[last_low]))
    return (low + high) / 2, high - low


def parameters(folder, header, netlist, temperature):
    """Every block simulation of the model, in one run folder."""
    folder = Path(folder)
    caps = capacitors(folder, header, netlist)
    gain = amplify(folder, header, netlist)
    steps = mdac(folder, header, netlist, gain["loop_gain"])
    trips = comparators(folder, header, netlist)
    model = Parameters(
        gain_in=caps["gain_in"], gain_ref=caps["gain_ref"], sampling_pf=caps["sampling_pf"],
        loop_gain=gain["loop_gain"], static_error=steps["static_error"], remaining=steps["remaining"],
        trip_hi=trips["trip_hi"], trip_lo=trips["trip_lo"], amplifier_covariance=gain["amplifier_covariance"],
        temperature=temperature)
    return model, {"caps": caps, "amplify": gain, "mdac": steps, "comparators": trips}

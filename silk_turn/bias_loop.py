"""Loop gain of the bias generator, cut at its control node."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import netlist
from .waveform import WaveformError, read_table, run_file, unwrapped_phase

CELL = "bias_gen"
NET = "control"
FORWARD = "loop_forward"
FIGURES = ("phase_margin_deg", "crossover_mhz", "loop_gain_db", "ibias_ua")

# under a quarter of the nominal 10 uA the generator has not started
LEAST_CURRENT = 2.5e-6

# ngspice can print these and still exit with 0
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small",
                   re.IGNORECASE | re.MULTILINE)


class CutError(ValueError):
    """A netlist in which the loop cannot be found or cut."""


def _transistor_nodes(fields):
    """Drain, gate, source and bulk of a kit transistor instance, else None."""
    if fields[0][0] not in "xXmM":
        return None
    model = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
    if model != 5 or "fet" not in fields[model].lower():
        return None
    return fields[1:5]


def cut_control(text, cell=CELL, net=NET, forward=FORWARD):
    """Copy of the netlist with the gates on net moved to a new node.

    The cut subcircuit is named CELL_cut and gains two ports at the end of its
    list: the new node (the forward side, gates only) and net itself (the
    return side, everything that drives it). Returns the text and the names of
    the transistors whose gates were moved.
    """
    statements = netlist.statements(text)
    start, end = netlist.subcircuit(statements, cell, CutError)

    header = statements[start].split()
    ports = [port.lower() for port in header[2:]]
    if net in ports or forward in ports:
        raise CutError(f"{net} or {forward} is already a port of {cell}")

    body, moved, others = [], [], 0
    for line in statements[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            body.append(line)
            continue
        nodes = _transistor_nodes(fields)
        if nodes is not None and nodes[1].lower() == net:
            fields[2] = forward
            moved.append(fields[0])
            if any(node.lower() == net for node in nodes[:1] + nodes[2:]):
                others += 1
            body.append(" ".join(fields))
            continue
        if any(field.lower() == net for field in fields[1:]):
            others += 1
        if any(field.lower() == forward for field in fields[1:]):
            raise CutError(f"{cell} already has a net {forward}")
        body.append(line)
    if not moved:
        raise CutError(f"no transistor of {cell} has its gate on {net}")
    if not others:
        raise CutError(f"nothing drives {net} in {cell} once its gates are cut")

    cut_header = " ".join([".subckt", f"{cell}_cut"] + header[2:] + [forward, net])
    lines = statements[:start] + [cut_header] + body + [f".ends {cell}_cut"] + statements[end + 1:]
    return "\n".join(lines) + "\n", moved


def loop_gain(v_forward, v_return, i_return):
    """Loop gain from a series voltage and a shunt current injection.

    v_forward and v_return are the node voltages either side of a 1 V series
    source (forward minus return), and i_return is the part of a 1 A injection
    into the forward node that flows on into the return side.
    """
    loop = []
    for forward, back, current in zip(v_forward, v_return, i_return, strict=True):
        if forward == 0 or current == 1:
            raise WaveformError("an injection left the forward side without signal")
        voltage_ratio = -back / forward
        current_ratio = current / (1 - current)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise WaveformError("the two injections cannot be combined")
        loop.append((voltage_ratio * current_ratio - 1) / denominator)
    return loop


def phase_margin(frequency, loop):
    """Worst phase margin over the unity-gain crossings, and its frequency.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop must have a gain above one and a phase near zero.
    """
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise WaveformError("need a loop gain at two or more frequencies")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise WaveformError("frequency does not increase")
    phase = unwrapped_phase(loop)
    magnitude = [abs(value) for value in loop]
    if magnitude[0] <= 1:
        raise WaveformError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not above one")
    if abs(phase[0]) > 90:
        raise WaveformError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:g} Hz: not negative feedback")

    worst = None
    for index in range(1, len(loop)):
        low, high = magnitude[index - 1], magnitude[index]
        if (low - 1) * (high - 1) > 0 or low == high:
            continue
        # linear in dB against log frequency
        weight = math.log(low) / (math.log(low) - math.log(high))
        crossing = math.exp(math.log(frequency[index - 1])
                            + weight * (math.log(frequency[index]) - math.log(frequency[index - 1])))
        margin = 180 + phase[index - 1] + weight * (phase[index] - phase[index - 1])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise WaveformError(f"loop gain stays above one up to {frequency[-1]:g} Hz")
    return worst


def complex_column(table, name):
    real, imaginary = f"{name}_re", f"{name}_im"
    if real not in table or imaginary not in table:
        raise WaveformError(f"no columns {real} and {imaginary}")
    return [complex(x, y) for x, y in zip(table[real], table[imaginary])]


def figures_from_tables(voltage_path, current_path):
    voltage, current = read_table(voltage_path), read_table(current_path)
    frequency = list(voltage.values())[0]
    if list(current.values())[0] != frequency:
        raise WaveformError("the two injection runs have different frequencies")
    loop = loop_gain(complex_column(voltage, "forward"), complex_column(voltage, "return"),
                     complex_column(current, "through"))
    margin, crossing = phase_margin(frequency, loop)
    return {
        "phase_margin_deg": margin,
        "crossover_mhz": crossing / 1e6,
        "loop_gain_db": 20 * math.log10(abs(loop[0])),
    }


DECK = """\
bias generator loop gain with the control node cut
.include {header}
.include {netlist}

* SUPPLY AND REFERENCES
vsupply vdd 0 {{vdd}}
vrefp refp 0 1.3
vrefn refn 0 0.5

xdut refp refn ibias vcmi vcm thr_hi thr_lo vdd 0 {forward} loop_return {cell}_cut

* AMPLIFIER DIODE AS LOAD
vload ibias load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INJECTION
vinject {forward} loop_return dc 0 ac 0
iinject 0 {forward} dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {forward} loop_return vinject#branch vload#branch
op
let ibias = vload#branch
wrdata operating.txt ibias

* VOLTAGE INJECTION
alter @vinject[acmag] = 1
ac dec 40 1 1g
let forward_re = real(v({forward}))
let forward_im = imag(v({forward}))
let return_re = real(v(loop_return))
let return_im = imag(v(loop_return))
wrdata voltage.txt forward_re forward_im return_re return_im

* CURRENT INJECTION
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
let through_re = real(vinject#branch)
let through_im = imag(vinject#branch)
wrdata current.txt through_re through_im
.endc
.end
"""

def simulator_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def read_operating_point(path):
    """One row of named values, as wrdata writes an operating point."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[1]) != len(lines[0]):
        raise WaveformError(f"{path}: not one row under one header")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    return dict(zip(lines[0], values))


def write_deck(folder, header, netlist):
    text, _ = cut_control(Path(netlist).read_text())
    cut = folder / f"{CELL}_cut.spice"
    cut.write_text(text)
    deck = folder / "bias_loop.sp"
    deck.write_text(DECK.format(header=header, netlist=cut.name, forward=FORWARD, cell=CELL))
    return deck


def run(folder, header, netlist):
    deck = write_deck(folder, header, netlist)
    for stale in ("operating.txt", "voltage.txt", "current.txt"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "bias_loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise WaveformError(f"ngspice exited with {result.returncode}, see {folder / 'bias_loop.log'}")
    problems = simulator_errors((folder / "bias_loop.log").read_text())
    if problems:
        raise WaveformError(f"ngspice reported: {problems[0]}")
    operating = _operating_current(folder)
    if operating < LEAST_CURRENT:
        raise WaveformError(f"operating point at {operating * 1e6:.3g} uA: the generator is off")
    figures = figures_from_tables(folder / "voltage.txt", folder / "current.txt")
    figures["ibias_ua"] = operating * 1e6
    return figures


def _operating_current(folder):
    table = read_operating_point(folder / "operating.txt")
    if "ibias" not in table:
        raise WaveformError("operating.txt: no ibias")
    return table["ibias"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the bias generator's loop.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    args = parser.parse_args(argv)
    folder = run_file("").resolve()
    try:
        if not args.netlist or not args.header:
            raise WaveformError("no netlist or header (SIGNOFF_NETLIST, SIGNOFF_HEADER)")
        figures = run(folder, Path(args.header).resolve(), Path(args.netlist).resolve())
    except (WaveformError, CutError, OSError) as error:
        for figure in FIGURES:
            print(f"{figure} = failed")
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {figures[figure]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

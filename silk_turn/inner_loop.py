"""Gain margin of the residue amplifier's inner loop, through Cc and the cascode."""

import argparse
import math
import os
import sys
from pathlib import Path

from . import blocks, netlist
from .waveform import WaveformError, read_table, unwrapped_phase

CELL = "residue_amp"
CUT = "residue_amp_inner"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SIDES = (("outp", "foldp", "ccp"), ("outn", "foldn", "ccn"))
AMP_LOOP = blocks.ROOT / "benches" / "amp_loop.sp"
INSTANCE = "xamp"
FIGURES = ("inner_gain_margin_db", "inner_margin_mhz")
MARKER = "inner loop done"


class CutError(ValueError):
    """A netlist in which the compensation capacitors cannot be found or cut."""


def _two_terminals(fields):
    """The two nodes of a kit MIM capacitor or a plain capacitor, and which it is."""
    first = fields[0][0].lower()
    if first == "c" and len(fields) >= 4:
        return fields[1:3], "mim" if fields[3].lower() == CAPACITOR else "wire"
    if first == "x" and len(fields) >= 4:
        model = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
        if model == 3 and fields[model].lower() == CAPACITOR:
            return fields[1:3], "mim"
    return None, None


def cut_compensation(text, cell=CELL):
    """Copy of the netlist with each Cc's folding-node terminal on a node of its own.

    Every MIM capacitor between an output and its folding node (outp and
    foldp, outn and foldn) is a Cc. Extracted wiring capacitance between the
    same two nodes is moved with it, so that no path around the cut is left.
    The copy is named residue_amp_inner and gains four ports after its own:
    foldp, ccp, foldn and ccn, ccp and ccn being the moved terminals. Returns
    the text and, for each output, the moved devices.
    """
    statements = netlist.statements(text)
    start, end = netlist.subcircuit(statements, cell, CutError)
    header = statements[start].split()
    ports = [field for field in header[2:] if "=" not in field]
    parameters = [field for field in header[2:] if "=" in field]
    lowered = [port.lower() for port in ports]
    for output, _, _ in SIDES:
        if output not in lowered:
            raise CutError(f"{output} is not a port of {cell}")
    for _, fold, new in SIDES:
        if fold in lowered or new in lowered:
            raise CutError(f"{fold} or {new} is already a port of {cell}")

    nets = set()
    for line in statements[start + 1:end]:
        fields = line.split()
        if fields and not fields[0].startswith("*"):
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    for _, fold, new in SIDES:
        if fold not in nets:
            raise CutError(f"{cell} has no net {fold}")
        if new in nets:
            raise CutError(f"{cell} already has a net {new}")

    body, moved = [], {output: [] for output, _, _ in SIDES}
    mims = {output: 0 for output, _, _ in SIDES}
    for line in statements[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            body.append(line)
            continue
        nodes, kind = _two_terminals(fields)
        if nodes is not None:
            pair = {node.lower() for node in nodes}
            for output, fold, new in SIDES:
                if pair == {output, fold}:
                    position = 1 + [node.lower() for node in nodes].index(fold)
                    fields[position] = new
                    moved[output].append(fields[0])
                    mims[output] += kind == "mim"
                    line = " ".join(fields)
                    break
        body.append(line)
    for output, fold, _ in SIDES:
        if not mims[output]:
            raise CutError(f"no {CAPACITOR} between {output} and {fold} in {cell}")

    extra = [name for _, fold, new in SIDES for name in (fold, new)]
    cut_header = " ".join([".subckt", CUT] + ports + extra + parameters)
    lines = statements[:start] + [cut_header] + body + [f".ends {CUT}"] + statements[end + 1:]
    return "\n".join(lines) + "\n", moved


CONTROL = """\
* INNER-LOOP INJECTION
* In series with each Cc at its folding node, the folding node being the
* forward side. The main loop stays closed through the zero sources at the
* gates.
vccp foldp ccp dc 0 ac 0
vccn foldn ccn dc 0 ac 0
iccp 0 foldp dc 0 ac 0
iccn 0 foldn dc 0 ac 0

.control
echo "op_error_v = $&op_error"
save foldp foldn ccp ccn vccp#branch vccn#branch

* VOLTAGE INJECTION
alter @vccp[acmag] = 0.5
alter @vccn[acmag] = 0.5
alter @vccn[acphase] = 180
ac dec 40 100 10g
set voltage_run = $curplot

* CURRENT INJECTION
alter @vccp[acmag] = 0
alter @vccn[acmag] = 0
alter @iccp[acmag] = 0.5
alter @iccn[acmag] = 0.5
alter @iccn[acphase] = 180
ac dec 40 100 10g
set current_run = $curplot

* LOOP GAIN
let tv = -({$voltage_run}.v(ccp) - {$voltage_run}.v(ccn))/({$voltage_run}.v(foldp) - {$voltage_run}.v(foldn))
let ireturn = {$current_run}.vccp#branch - {$current_run}.vccn#branch
let ti = ireturn/(1 - ireturn)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata inner_loop.txt loop_re loop_im
echo "inner loop done"
.endc
.end
"""


def inner_deck(amp_loop):
    """amp_loop's connection, with its amplifier cut at both Cc and its own
    measurement replaced by the inner loop's."""
    statements = netlist.statements(amp_loop)
    control = [index for index, line in enumerate(statements) if line.strip().lower() == ".control"]
    if not control:
        raise CutError("amp_loop has no .control block")
    statements = statements[:control[0]]
    instances = [index for index, line in enumerate(statements)
                 if line.split() and line.split()[0].lower() == INSTANCE]
    if len(instances) != 1:
        raise CutError(f"amp_loop has {len(instances)} instances {INSTANCE}, not one")
    fields = statements[instances[0]].split()
    if fields[-1].lower() != CELL:
        raise CutError(f"{INSTANCE} in amp_loop is a {fields[-1]}, not a {CELL}")
    extra = [name for _, fold, new in SIDES for name in (fold, new)]
    statements[instances[0]] = " ".join(fields[:-1] + extra + [CUT])
    return "\n".join(statements).rstrip() + "\n\n" + CONTROL


def crossings(frequency, loop):
    """Where the loop gain is negative real: frequency, gain in dB and turn.

    The phase is unwrapped from the lowest frequency, and every odd multiple
    of 180 degrees that it passes counts. The turn is +1 where the phase rises
    through it (counterclockwise round the origin) and -1 where it falls.
    """
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise WaveformError("need a loop gain at two or more frequencies")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise WaveformError("frequency does not increase")
    if any(value == 0 for value in loop):
        raise WaveformError("the loop gain is zero at some frequency")
    phase = unwrapped_phase(loop)
    gain = [20 * math.log10(abs(value)) for value in loop]

    found = []
    for index in range(1, len(loop)):
        before, after = phase[index - 1], phase[index]
        low, high = sorted((before, after))
        turn = 180 + 360 * math.ceil((low - 180) / 360)
        while turn < high:
            weight = (turn - before) / (after - before)
            found.append((
                math.exp(math.log(frequency[index - 1])
                         + weight * (math.log(frequency[index]) - math.log(frequency[index - 1]))),
                gain[index - 1] + weight * (gain[index] - gain[index - 1]),
                1 if after > before else -1))
            turn += 360
    return found


def margins(frequency, loop):
    """Gain margins of a loop whose cut may leave the rest unstable.

    With the main loop closed and Cc cut, the amplifier is uncompensated, so
    the inner loop's gain can pass -180 degrees above unity on its way up.
    Such a crossing is a margin against the gain falling, and must turn
    counterclockwise on balance, or else the closed loop is unstable. A
    crossing below unity is the usual margin against the gain rising. Returns
    the worst of both as (dB, Hz) and each part, None where there is none.
    """
    found = crossings(frequency, loop)
    if not found:
        raise WaveformError(f"the phase never crosses -180 deg between {frequency[0]:g} and "
                            f"{frequency[-1]:g} Hz, so no gain margin can be read")
    above = [(gain, where, turn) for where, gain, turn in found if gain >= 0]
    below = [(-gain, where) for where, gain, turn in found if gain < 0]
    if sum(turn for _, _, turn in above) < 0:
        where = ", ".join(f"{hertz / 1e6:.4g} MHz" for _, hertz, _ in above)
        raise WaveformError(f"the loop gain passes -180 deg above unity clockwise ({where}): "
                            f"the closed loop is unstable")
    if not below:
        raise WaveformError(f"the phase crosses -180 deg only above unity gain up to "
                            f"{frequency[-1]:g} Hz, so the margin against a rising gain cannot be read")
    rise = min(below)
    fall = min((gain, where) for gain, where, _ in above) if above else None
    worst = min(part for part in (rise, fall) if part is not None)
    return worst, rise, fall


def figures_from_table(path):
    table = read_table(path)
    for name in ("loop_re", "loop_im"):
        if name not in table:
            raise WaveformError(f"{path}: no column {name}")
    frequency = list(table.values())[0]
    loop = [complex(x, y) for x, y in zip(table["loop_re"], table["loop_im"])]
    worst, rise, fall = margins(frequency, loop)
    figures = {"inner_gain_margin_db": worst[0], "inner_margin_mhz": worst[1] / 1e6,
               "inner_rise_margin_db": rise[0], "inner_rise_mhz": rise[1] / 1e6}
    if fall is not None:
        figures.update(inner_fall_margin_db=fall[0], inner_fall_mhz=fall[1] / 1e6)
    return figures


def run(folder, header, netlist):
    cut_text, moved = cut_compensation(Path(netlist).read_text())
    cut = folder / f"{CUT}.spice"
    cut.write_text(cut_text)
    source = folder / "inner_loop.source.sp"
    source.write_text(inner_deck(AMP_LOOP.read_text()))
    deck = blocks.write_deck(folder, "inner_loop", header, cut, source=source)
    table = folder / "inner_loop.txt"
    table.unlink(missing_ok=True)
    blocks.check_log(blocks.run_deck(deck), ["op_error_v"], MARKER)
    return figures_from_table(table), moved


def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise blocks.SimulationError("no SIGNOFF_HEADER or SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    return folder, Path(header).resolve(), Path(netlist).resolve()


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        folder, header, netlist = environment()
        figures, moved = run(folder, header, netlist)
    except (blocks.SimulationError, CutError, WaveformError, OSError) as error:
        for name in FIGURES:
            print(f"{name} = failed")
        print(f"error: {error}", file=sys.stderr)
        return 1
    for output, devices in moved.items():
        print(f"cut at {output}: {' '.join(devices)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from silk_turn.bias_loop import CutError, cut_control, figures_from_tables, loop_gain, phase_margin, simulator_errors
from silk_turn.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# TWO-POLE LOOP BEHIND A REAL DRIVER AND LOAD
def frequencies(low=1.0, high=1e9, per_decade=40):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    """Crossover and phase margin of a two-pole loop, solved in closed form."""
    a = 1 / ((2 * math.pi * pole1) ** 2 * (2 * math.pi * pole2) ** 2)
    b = 1 / (2 * math.pi * pole1) ** 2 + 1 / (2 * math.pi * pole2) ** 2
    c = 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / (2 * math.pi * pole1)) + math.atan(omega / (2 * math.pi * pole2)))
    return margin, omega / (2 * math.pi)


def injections(loop, frequency, resistance=20e6, capacitance=4e-12, load=10e-15):
    """What the two injection runs would measure on the cut of a loop.

    The driver has the output impedance of resistance parallel with
    capacitance, the load is a gate capacitance.
    """
    v_forward, v_return, i_return = [], [], []
    for f in frequency:
        s = 2j * math.pi * f
        source = resistance / (1 + s * resistance * capacitance)
        gate = 1 / (s * load)
        gain = loop(s) * (gate + source) / gate
        forward = 1 / (1 + gain + source / gate)
        v_forward.append(forward)
        v_return.append(forward - 1)
        node = 1 / (1 / gate + (1 + gain) / source)
        i_return.append(node * (1 + gain) / source)
    return v_forward, v_return, i_return


def test_combination_recovers_the_loop():
    frequency = frequencies()
    loop = two_pole(1000, 1e3, 2e6)
    measured = loop_gain(*injections(loop, frequency))
    for f, value in zip(frequency, measured):
        assert value == pytest.approx(loop(2j * math.pi * f), rel=1e-9)


# The last case has driver and load of equal impedance, so that both injections weigh in.
@pytest.mark.parametrize("gain, pole1, pole2, load", [
    (1000, 1e3, 2e6, 10e-15), (2000, 1e3, 2e6, 10e-15), (1500, 10, 50e3, 10e-15), (1000, 1e3, 2e6, 4e-12)])
def test_known_phase_margin(gain, pole1, pole2, load):
    frequency = frequencies()
    measured = injections(two_pole(gain, pole1, pole2), frequency, load=load)
    margin, crossing = phase_margin(frequency, loop_gain(*measured))
    expected_margin, expected_crossing = exact_margin(gain, pole1, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_twice_the_gain_is_told_apart():
    assert exact_margin(2000, 1e3, 2e6)[0] < exact_margin(1000, 1e3, 2e6)[0] - 5


def test_swapped_sides_are_not_the_loop():
    frequency = frequencies()
    v_forward, v_return, i_return = injections(two_pole(1000, 1e3, 2e6), frequency)
    swapped = loop_gain([-value for value in v_return], [-value for value in v_forward],
                        [1 - value for value in i_return])
    with pytest.raises(WaveformError):
        phase_margin(frequency, swapped)


def test_positive_feedback_fails():
    frequency = frequencies()
    loop = two_pole(-1000, 1e3, 2e6)
    with pytest.raises(WaveformError, match="negative feedback"):
        phase_margin(frequency, [loop(2j * math.pi * f) for f in frequency])


def test_no_crossing_fails():
    frequency = frequencies(high=1e5)
    loop = two_pole(1000, 1e3, 2e6)
    with pytest.raises(WaveformError, match="stays above one"):
        phase_margin(frequency, [loop(2j * math.pi * f) for f in frequency])


# CUTTING THE CONTROL WIRE
def test_cut_moves_only_the_gate():
    text, moved = cut_control((CASES / "bias_loop_netlist.spice").read_text())
    assert moved == ["xngain"]
    lines = text.splitlines()
    assert ".subckt bias_gen_cut refp refn ibias vcmi vcm thr_hi thr_lo vdd vss loop_forward control" in lines
    gain = next(line for line in lines if line.startswith("xngain"))
    assert gain.split()[1:5] == ["mirror", "loop_forward", "vss", "vss"]
    assert sum("loop_forward" in line.split() for line in lines) == 2
    reference = next(line for line in lines if line.startswith("xnreference"))
    assert reference.split()[1] == "control"
    assert "xn a control vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines
    assert ".ends bias_gen_cut" in lines and ".ends other" in lines


def test_cut_of_the_project_cell():
    text, moved = cut_control((ROOT / "cells" / "bias_gen.spice").read_text())
    assert moved == ["xngain"]


def test_unterminated_subcircuit_fails():
    with pytest.raises(CutError, match="no .ends"):
        cut_control((CASES / "bias_loop_unterminated.spice").read_text())


def test_missing_cell_or_net_fails():
    text = (CASES / "bias_loop_netlist.spice").read_text()
    with pytest.raises(CutError, match="no subcircuit"):
        cut_control(text, cell="bias_gen2")
    with pytest.raises(CutError, match="gate"):
        cut_control(text, net="kick")


def test_garbled_table_fails(tmp_path):
    current = tmp_path / "current.txt"
    current.write_text(" frequency       through_re      through_im\n"
                       " 1.00000000e+00  1.00000000e-03  0.00000000e+00\n"
                       " 1.77827941e+00  1.00000000e-03  0.00000000e+00\n")
    with pytest.raises(WaveformError):
        figures_from_tables(CASES / "bias_loop_voltage_garbled.txt", current)


@pytest.mark.parametrize("netlist", ["bias_loop_unterminated.spice", "no_such_netlist.spice"])
def test_command_fails_on_a_bad_netlist(tmp_path, netlist):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(CASES / netlist),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    result = subprocess.run([sys.executable, "-m", "silk_turn.bias_loop"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg = failed" in result.stdout.splitlines()


def test_simulator_errors_are_found():
    log = "No. of Data Rows : 1\nFatal error: detected during BSIM4v5.5.0 parameter checking\nop simulation(s) aborted\n"
    assert len(simulator_errors(log)) == 2
    assert simulator_errors("No. of Data Rows : 361\nNote: Simulation executed from .control section\n") == []

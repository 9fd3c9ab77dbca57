import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from silk_turn.inner_loop import CutError, crossings, cut_compensation, figures_from_table, inner_deck, margins
from silk_turn.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def frequencies(low=100.0, high=1e10, per_decade=40):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def sampled(loop, frequency):
    return [loop(2j * math.pi * f) for f in frequency]


# CUTTING BOTH CC
def test_cut_finds_both_cc():
    text, moved = cut_compensation((CASES / "inner_loop_netlist.spice").read_text())
    assert moved == {"outp": ["X6", "X9"], "outn": ["X7", "Cw0"]}
    lines = text.splitlines()
    assert ".subckt residue_amp_inner inp inn outp outn cmc vbcm ibias vdd vss foldp ccp foldn ccn" in lines
    assert "X6 OUTP ccp sky130_fd_pr__cap_mim_m3_1 l=13 w=13" in lines
    assert "X9 ccp outp sky130_fd_pr__cap_mim_m3_1 l=6 w=6" in lines
    assert "X7 ccn outn sky130_fd_pr__cap_mim_m3_1 l=13 w=13" in lines
    assert "Cw0 ccn outn 1.57e-14" in lines
    assert ".ends residue_amp_inner" in lines


def test_cut_leaves_other_capacitors():
    lines = cut_compensation((CASES / "inner_loop_netlist.spice").read_text())[0].splitlines()
    assert "X8 outp vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in lines
    assert "Cw1 foldp firstp 2.78e-15" in lines
    assert "Cw2 foldn outp 1.2e-16" in lines
    assert "X2 firstp vbnc foldp vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.7 as=1.8 ps=10.7 w=5 l=0.25" in lines
    assert "X0 outp foldp sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in lines


def test_cut_of_the_project_cell():
    _, moved = cut_compensation((ROOT / "cells" / "residue_amp.spice").read_text())
    assert moved["outp"] and moved["outn"]


def test_missing_cc_fails():
    with pytest.raises(CutError, match="between outn and foldn"):
        cut_compensation((CASES / "inner_loop_one_cc.spice").read_text())


def test_missing_subcircuit_fails():
    text = (CASES / "inner_loop_netlist.spice").read_text()
    with pytest.raises(CutError, match="no subcircuit residue_amp"):
        cut_compensation(text.replace("residue_amp", "residue_amp_old"))
    with pytest.raises(CutError, match="no .ends"):
        cut_compensation(text.split(".ends residue_amp")[0])


def test_taken_node_name_fails():
    text = (CASES / "inner_loop_netlist.spice").read_text()
    with pytest.raises(CutError, match="already has a net ccn"):
        cut_compensation(text.replace("Cw1 foldp firstp", "Cw1 ccn firstp"))


# THE DECK
def test_deck_keeps_amp_loop_connection():
    amp_loop = (ROOT / "benches" / "amp_loop.sp").read_text()
    deck = inner_deck(amp_loop)
    assert "xamp fwdp fwdn oa ob cmc vbcm ibias vdd 0 foldp ccp foldn ccn residue_amp_inner" in deck.splitlines()
    assert ".include $ROOT/benches/amplify_settle.inc" in deck
    assert deck.count(".control") == 1 and "phase_margin_deg" not in deck
    assert "vccp foldp ccp dc 0 ac 0" in deck


def test_deck_without_amplifier_fails():
    amp_loop = (ROOT / "benches" / "amp_loop.sp").read_text()
    with pytest.raises(CutError, match="0 instances"):
        inner_deck(amp_loop.replace("xamp ", "xother "))


# GAIN MARGIN
def test_three_pole_loop():
    # phase -180 deg at sqrt(3) times the pole, where the gain is a eighth of K
    pole = 1e6
    loop = lambda s: 4 / (1 + s / (2 * math.pi * pole)) ** 3
    frequency = frequencies()
    worst, rise, fall = margins(frequency, sampled(loop, frequency))
    assert fall is None and worst == rise
    assert rise[0] == pytest.approx(20 * math.log10(8 / 4), abs=0.05)
    assert rise[1] == pytest.approx(math.sqrt(3) * pole, rel=0.01)


def test_crossing_above_unity_counterclockwise():
    # gain falls through -180 deg at 2 (6 dB) on the way up, and again at 0.1 (20 dB) on the way down
    points = [(0.01, 90), (1.5, 150), (2.5, 210), (3, 220), (0.12, 185), (0.08, 175), (0.01, 100)]
    loop = [cmath.rect(size, math.radians(angle)) for size, angle in points]
    frequency = [10 ** index for index in range(len(points))]
    worst, rise, fall = margins(frequency, loop)
    gain_up = 20 * math.log10(1.5) + 0.5 * (20 * math.log10(2.5) - 20 * math.log10(1.5))
    assert fall[0] == pytest.approx(gain_up)
    assert fall[1] == pytest.approx(10 ** 1.5)
    gain_down = 20 * math.log10(0.12) + 0.5 * (20 * math.log10(0.08) - 20 * math.log10(0.12))
    assert rise[0] == pytest.approx(-gain_down)
    assert worst == fall


def test_three_pole_loop_above_unity_is_unstable():
    pole = 1e6
    loop = lambda s: 100 / (1 + s / (2 * math.pi * pole)) ** 3
    frequency = frequencies()
    with pytest.raises(WaveformError, match="unstable"):
        margins(frequency, sampled(loop, frequency))


def test_crossing_above_unity_clockwise_is_unstable():
    points = [(0.01, -90), (3, -150), (2.5, -210), (0.1, -200), (0.05, -170), (0.01, -150)]
    loop = [cmath.rect(size, math.radians(angle)) for size, angle in points]
    with pytest.raises(WaveformError, match="unstable"):
        margins([10 ** index for index in range(len(points))], loop)


def test_phase_that_never_crosses_fails():
    pole = 1e6
    loop = lambda s: 100 / (1 + s / (2 * math.pi * pole)) ** 2
    frequency = frequencies()
    assert crossings(frequency, sampled(loop, frequency)) == []
    with pytest.raises(WaveformError, match="never crosses"):
        margins(frequency, sampled(loop, frequency))


def test_wrapped_phase_is_followed():
    points = [(0.5, 170), (0.5, -175), (0.5, -160)]
    loop = [cmath.rect(size, math.radians(angle)) for size, angle in points]
    found = crossings([1, 10, 100], loop)
    assert len(found) == 1 and found[0][2] == 1


def test_truncated_table_fails():
    with pytest.raises(WaveformError):
        figures_from_table(CASES / "inner_loop_truncated.txt")


def test_table_without_loop_fails(tmp_path):
    table = tmp_path / "inner_loop.txt"
    table.write_text(" frequency       loop_db\n 1.00000000e+02  1.00000000e+00\n 1.00000000e+03  2.00000000e+00\n")
    with pytest.raises(WaveformError, match="no column loop_re"):
        figures_from_table(table)


# THE COMMAND
def command(tmp_path, netlist, header):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(header))
    return subprocess.run([sys.executable, "-m", "silk_turn.inner_loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("netlist", ["inner_loop_one_cc.spice", "no_such_netlist.spice"])
def test_command_fails_on_a_bad_netlist(tmp_path, netlist):
    result = command(tmp_path, CASES / netlist, tmp_path / "header.spice")
    assert result.returncode != 0
    assert "inner_gain_margin_db = failed" in result.stdout.splitlines()


def test_command_fails_when_the_simulation_fails(tmp_path):
    # a header that does not exist stops ngspice before any analysis
    result = command(tmp_path, CASES / "inner_loop_netlist.spice", tmp_path / "header.spice")
    assert result.returncode != 0
    assert "inner_gain_margin_db = failed" in result.stdout.splitlines()
    assert not (tmp_path / "inner_loop.txt").exists()

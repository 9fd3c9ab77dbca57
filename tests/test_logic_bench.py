import os
import subprocess
import sys
from pathlib import Path

import pytest

from silk_turn.logic_bench import BenchError, count_cells, parse_log

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# RESULT LINES
def test_two_failures_count_two():
    assert parse_log((CASES / "logic_two_failures.txt").read_text()) == (2, 0)


def test_truncated_log_fails():
    with pytest.raises(BenchError, match="did not finish"):
        parse_log((CASES / "logic_truncated.txt").read_text())


def test_garbled_result_fails():
    with pytest.raises(BenchError, match="garbled result line 'failures = O'"):
        parse_log((CASES / "logic_garbled.txt").read_text())


def test_fail_lines_must_match_the_count():
    text = (CASES / "logic_two_failures.txt").read_text().replace("failures = 2", "failures = 0")
    with pytest.raises(BenchError, match="2 FAIL lines but failures = 0"):
        parse_log(text)


def test_repeated_result_fails():
    text = (CASES / "logic_two_failures.txt").read_text() + "unknown_outputs = 0\n"
    with pytest.raises(BenchError, match="printed twice"):
        parse_log(text)


def test_unknown_outputs_are_read():
    text = "UNKNOWN: 10 outputs 00000xxxxxxxxxx after assertion at 280.0 ns\n" \
           "codes_checked = 211\nfailures = 0\nunknown_outputs = 10\n"
    assert parse_log(text) == (0, 10)


# NETLIST
def test_cells_are_counted():
    netlist = ("module adc_ctrl(clk, valid);\n  input clk;\n  output valid;\n  wire _0_;\n"
               "  sky130_fd_sc_hd__clkinv_1 _1_ (\n    .A(clk),\n    .Y(_0_)\n  );\n"
               "  sky130_fd_sc_hd__dfrtp_1 _2_ (\n    .CLK(clk),\n    .D(_0_),\n    .Q(valid),\n"
               "    .RESET_B(clk)\n  );\nendmodule\n")
    assert count_cells(netlist) == 2


# COMMAND
def test_missing_tools_fail(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "silk_turn.logic_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert "failures = failed" in lines and "unknown_outputs = failed" in lines
    assert "not installed" in result.stderr

import math
from pathlib import Path

import pytest

from silk_turn.metrics import integrated_noise
from silk_turn.spice_output import SpiceOutputError, read_figures, read_noise

CASES = Path(__file__).parent / "cases"
DONE = "Simulation executed from .control section"
FIGURES = ["crossover_mhz", "phase_margin_deg", "dc_gain_db", "settle", "ibias_ua"]


# FIGURES

def test_good_log_gives_its_numbers():
    figures = read_figures(CASES / "spice_output_good.log", FIGURES, final=DONE)
    assert figures == {"crossover_mhz": 18.4321, "phase_margin_deg": 63.16, "dc_gain_db": 83.10552,
                       "settle": 1.2e-7, "ibias_ua": 10.0213}
    assert list(figures) == FIGURES


def test_log_text_reads_like_its_file():
    text = (CASES / "spice_output_good.log").read_text()
    assert read_figures(text, ["phase_c"]) == {"phase_c": -116.84}
    assert read_figures(str(CASES / "spice_output_good.log"), "a0") == {"a0": 83.10552}


def test_figure_named_errors_is_no_simulator_error():
    assert read_figures(CASES / "spice_output_good.log", ["errors"]) == {"errors": 0.0}


@pytest.mark.parametrize("name, figures, message", [
    ("spice_output_truncated.log", ["crossover_mhz"], "cut short"),
    ("spice_output_failed.log", FIGURES, "crossover_mhz failed"),
    ("spice_output_garbled.log", FIGURES, "phase_margin_deg reads '63.1#6'"),
    ("spice_output_timestep.log", ["dc_gain_db"], "Timestep too small"),
    ("spice_output_meas_error.log", ["dc_gain_db"], "out of interval"),
    ("spice_output_absent.log", ["dc_gain_db"], "no such log"),
])
def test_broken_logs_fail(name, figures, message):
    with pytest.raises(SpiceOutputError, match=message):
        read_figures(CASES / name, figures, final=DONE)


def test_missing_figure_is_named():
    with pytest.raises(SpiceOutputError, match="phase_margin_deg is missing"):
        read_figures(CASES / "spice_output_truncated.log", ["crossover_mhz", "phase_margin_deg"])


@pytest.mark.parametrize("line, message", [
    ("gain_db = 83.1\ngain_db = 80.2\n", r"different values \(80.2, 83.1\)"),
    ("gain_db = nan\n", "gain_db is nan"),
    ("gain_db =\n", "not a number"),
    ("fatal error: no such subcircuit\ngain_db = 83.1\n", "no such subcircuit"),
])
def test_bad_figure_lines_fail(line, message):
    with pytest.raises(SpiceOutputError, match=message):
        read_figures(line, ["gain_db"])


# NOISE TABLES

def test_noise_table_integrates_to_its_closed_form():
    frequency, density = read_noise(CASES / "metrics_noise.txt")
    assert len(frequency) == len(density) == 41
    assert frequency[0] == 1.0 and frequency[-1] == pytest.approx(1e5)
    expected = 12e-9 * math.sqrt(1e5 - 1 + 1e3 * math.log(1e5))
    assert integrated_noise(frequency, density) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("metrics_noise_truncated.txt", "1 fields, header has 2"),
    ("metrics_noise_garbled.txt", "not a number"),
    ("metrics_noise_absent.txt", "no such table"),
])
def test_broken_noise_tables_fail(name, message):
    with pytest.raises(SpiceOutputError, match=message):
        read_noise(CASES / name)


def test_table_of_another_sweep_fails(tmp_path):
    table = tmp_path / "step.txt"
    table.write_text(" time vout\n 0.000000e+00 1.000000e-01\n 1.000000e-09 2.000000e-01\n")
    with pytest.raises(SpiceOutputError, match="time, not frequency"):
        read_noise(table)

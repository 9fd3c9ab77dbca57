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
    ("metrics_noise_truncated.txt", "no line break"),
    ("metrics_noise_garbled.txt", "not a number"),
    ("metrics_noise_absent.txt", "no such table"),
    ("amplify_noise_cut.txt", "'1.42824255e-0' is not a number"),
    ("amplify_noise_unterminated.txt", "no line break"),
])
def test_broken_noise_tables_fail(name, message):
    with pytest.raises(SpiceOutputError, match=message):
        read_noise(CASES / name)


def test_whole_noise_table_of_the_amplify_connection_reads():
    frequency, density = read_noise(CASES / "amplify_noise.txt")
    assert len(frequency) == len(density) == 141
    assert frequency[-1] == pytest.approx(1e10)
    assert density[-1] == pytest.approx(1.42824255e-09)


@pytest.mark.parametrize("name, cut, message", [
    ("metrics_noise_truncated.txt", "", "1 fields, header has 2"),
    ("amplify_noise.txt", "e-09 \n", "'1.42824255' is not a number"),
    ("amplify_noise.txt", "-09 \n", "'1.42824255e' is not a number"),
])
def test_cut_row_fails_even_with_a_line_break(tmp_path, name, cut, message):
    text = (CASES / name).read_text()
    assert text.endswith(cut)
    (tmp_path / "noise.txt").write_text(text[:len(text) - len(cut)] + "\n")
    with pytest.raises(SpiceOutputError, match=message):
        read_noise(tmp_path / "noise.txt")


@pytest.mark.parametrize("token", ["1.5e-9", "1.5e+1", "1.5", "15e-09", "1.5e09"])
def test_numbers_without_a_whole_exponent_fail(tmp_path, token):
    table = tmp_path / "noise.txt"
    table.write_text(f" frequency onoise_spectrum\n 1.000000e+03 2.000000e-06\n 1.000000e+04 {token}\n")
    with pytest.raises(SpiceOutputError, match="is not a number"):
        read_noise(table)


def test_table_of_another_sweep_fails(tmp_path):
    table = tmp_path / "step.txt"
    table.write_text(" time vout\n 0.000000e+00 1.000000e-01\n 1.000000e-09 2.000000e-01\n")
    with pytest.raises(SpiceOutputError, match="time, not frequency"):
        read_noise(table)

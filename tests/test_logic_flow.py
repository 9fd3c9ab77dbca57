import os
from pathlib import Path

import pytest

from silk_turn import logic_flow
from silk_turn.gate_dc import GateError, gate_config, gate_deck
from silk_turn.logic_flow import (FlowError, layout_figures, power_uw, route_violations,
                                  timing_figures, worst_slack)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# STA REPORTS
def test_known_slack_report():
    report = case("flow_sta_slow.txt")
    assert worst_slack(report, "max") == pytest.approx(186.211)
    assert worst_slack(report, "min") == pytest.approx(0.148)


def test_worst_of_two_corners():
    setup, hold = timing_figures({"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_fast.txt")})
    assert setup == pytest.approx(186.211)
    assert hold == pytest.approx(0.148)


@pytest.mark.parametrize("order", [("slow", "other"), ("other", "slow")])
def test_setup_and_hold_worst_from_different_corners_in_either_order(order):
    files = {"slow": "flow_sta_slow.txt", "other": "flow_sta_other.txt"}
    reports = {name: case(files[name]) for name in order}
    setup, hold = timing_figures(reports)
    assert setup == pytest.approx(185.902)
    assert hold == pytest.approx(0.148)


@pytest.mark.parametrize("names", [("slow", "fast"), ("fast", "slow")])
def test_corner_names_do_not_decide_the_worst(names):
    first, second = names
    reports = {first: case("flow_sta_other.txt"), second: case("flow_sta_slow.txt")}
    assert timing_figures(reports) == (pytest.approx(185.902), pytest.approx(0.148))


def test_truncated_slack_report_fails():
    with pytest.raises(FlowError, match="worst slack min"):
        timing_figures({"slow": case("flow_sta_truncated.txt")})


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        timing_figures({"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_garbled.txt")})


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no timing report"):
        timing_figures({})


# ROUTE LOG
def test_known_route_log_gives_the_last_iteration():
    assert route_violations(case("flow_route.txt")) == 0
    assert route_violations(case("flow_route_left.txt")) == 3


def test_route_log_cut_before_completion_fails():
    with pytest.raises(FlowError, match="before detailed routing completes"):
        route_violations(case("flow_route_truncated.txt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


# POWER AND AREA
def test_known_power_and_area_report():
    report = case("flow_typical.txt")
    assert power_uw(report) == pytest.approx(11.90207)
    assert layout_figures(report) == {"cells": 170, "area_um2": pytest.approx(2080.746),
                                      "die_area_um2": pytest.approx(6602.375)}


def test_garbled_power_fails():
    with pytest.raises(FlowError, match="not finite"):
        power_uw(case("flow_typical_garbled.txt"))


def test_truncated_power_and_area_report_fails():
    report = case("flow_typical_truncated.txt")
    with pytest.raises(FlowError, match="total power"):
        power_uw(report)
    with pytest.raises(FlowError, match="cell count"):
        layout_figures(report)


# FAILED RUNS
def test_missing_flow_prints_every_figure_as_failed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_flow.main(["--out", str(tmp_path / "run")]) == 1
    lines = capsys.readouterr().out.splitlines()
    for figure in logic_flow.FIGURES:
        assert f"{figure} = failed" in lines


def test_run_folder_inside_the_flow_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="inside FLOW_HOME"):
        logic_flow.output_folder(str(tmp_path / "run"))


def test_run_folder_in_the_repository_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="outside build"):
        logic_flow.output_folder(str(logic_flow.ROOT / "flow"))
    with pytest.raises(FlowError, match="give --out"):
        logic_flow.output_folder(None)


# GATE-LEVEL ADC_DC
def test_gate_deck_points_at_the_gate_image():
    deck = gate_deck('sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"]\n',
                     logic_flow.ROOT / "build" / "gate_dc" / "gates.vvp")
    assert deck == 'sim_args=["$ROOT/build/gate_dc/gates.vvp"]\n'


def test_deck_without_the_image_fails():
    with pytest.raises(GateError, match="0 times"):
        gate_deck(".end\n", Path(os.sep) / "tmp" / "gates.vvp")


def test_gate_config_keeps_library_cells_and_the_bench():
    config = {"include": "signoff/silk_turn.limits.toml",
              "library": {"cells": ["tgate"], "schematic": "cells/{cell}.spice"},
              "cell": [{"name": "cap_array", "layout": "build/layout/cap_array.gds"}],
              "bench": [{"name": "amp_loop", "deck": "benches/amp_loop.sp"},
                        {"name": "adc_dc", "deck": "benches/adc_dc.sp", "minutes": 45}],
              "spec": [{"name": "offset"}]}
    text = gate_config(config, logic_flow.ROOT / "build" / "gate_dc" / "adc_dc.sp")
    assert 'deck = "build/gate_dc/adc_dc.sp"' in text
    assert "minutes = 45" in text
    assert 'cells = ["tgate"]' in text
    assert "amp_loop" not in text and "[[spec]]" not in text

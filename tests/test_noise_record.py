import math
import re
from pathlib import Path

import pytest

from silk_turn.noise_record import (GROUPS, OTHER, NoiseRecordError, figures, first_stage, full_names, group_of,
                                    grouped, read_contributions, read_devices, read_record, read_spectrum,
                                    render)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TOTAL = math.sqrt(5425) * 1e-6      # the case's elements add to 5425 uV^2


def uv(power):
    return math.sqrt(power) * 1e6


def run_folder(tmp_path):
    """The three case tables as one run of the bench, with a log that reached its end."""
    for name in ("devices", "contributions", "spectrum"):
        (tmp_path / f"{name}.txt").write_text((CASES / f"noise_record_{name}.txt").read_text())
    (tmp_path / "run.log").write_text("operating point against the settled transient: 2E-05 V\nnoise record done\n")
    return tmp_path


# CONTRIBUTIONS

def test_contributions_give_the_total_and_each_element():
    total, elements = read_contributions(CASES / "noise_record_contributions.txt")
    assert total == pytest.approx(TOTAL, rel=1e-8)
    assert len(elements) == 17
    assert elements["m.xamp.xpin1.msky130_fd_pr__pfet_01v8"] == pytest.approx(30e-6)
    assert elements["r.xamp.xrsinkp.x0.rbody"] == pytest.approx(20e-6)
    assert elements["rsensecmp"] == pytest.approx(5e-6)
    assert not any(element.endswith(("1overf", ".id", "_thermal")) for element in elements)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("end of table\n", ""), "no 'end of table'"),
    (lambda text: text.replace("end of table\n", "end of table\nonoise_total_rextra = 1.00000000e-06\n"),
     "not the last line"),
    (lambda text: text.replace("onoise_total_rsensecmp = 5.00000000e-06", "onoise_total_rsensecmp 5.0e-06"),
     "is not a line 'name = value'"),
    (lambda text: text.replace("onoise_total_rsensecmp = 5.00000000e-06", "onoise_total_rsensecmp = 5.00000000e-0"),
     "is not a line 'name = value'"),
    (lambda text: text.replace("end of table", "Error: no such vector\nend of table"), "is not a line 'name = value'"),
    (lambda text: text.replace("onoise_total = ", "onoise_sum = "), "no onoise_total"),
    (lambda text: text.replace("onoise_total_rsensecmp_thermal = 5.00000000e-06",
                               "onoise_total_rsensecmp_thermal = 4.00000000e-06"), "parts of rsensecmp"),
    (lambda text: text.replace("onoise_total_rsensecmp = ", "onoise_totalrsensecmp = ")
     .replace("onoise_total_rsensecmp_", "onoise_totalrsensecmp_"), "names no noise element"),
])
def test_broken_contributions_fail(tmp_path, edit, message):
    table = tmp_path / "contributions.txt"
    table.write_text(edit((CASES / "noise_record_contributions.txt").read_text()))
    with pytest.raises(NoiseRecordError, match=message):
        read_contributions(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(NoiseRecordError, match="no such table"):
        read_contributions(tmp_path / "contributions.txt")


# GROUPING

def test_elements_fall_in_their_groups():
    total, elements = read_contributions(CASES / "noise_record_contributions.txt")
    groups, ratio = grouped(total, elements)
    assert ratio == pytest.approx(1, abs=1e-7)
    expected = {"input pair": (42.426, 2), "sinks": (45.826, 4), "loads": (20, 1), "nfet cascodes": (10, 1),
                "pfet cascodes": (10, 1), "common-mode control": (10, 1), "output stage": (10, 1),
                "chopper input nfets": (20, 1), "set A feedback, Cf to output": (10, 1),
                "set B top plates": (10, 1), "bias": (0, 1), OTHER: (11.180, 2)}
    for name, (power, count) in groups.items():
        value, members = expected.get(name, (0, 0))
        assert (round(uv(power), 3), count) == (pytest.approx(value, abs=1e-3), members), name
    assert groups["bias"][1] == 1 and uv(groups["bias"][0]) == pytest.approx(1e-7)


@pytest.mark.parametrize("element, group", [
    ("m.xamp.xncas.msky130_fd_pr__nfet_01v8", "bias"),
    ("m.xamp.xncasn.msky130_fd_pr__nfet_01v8", "nfet cascodes"),
    ("m.xamp.xpcas.msky130_fd_pr__pfet_01v8", "bias"),
    ("m.xamp.xpcasn.msky130_fd_pr__pfet_01v8", "pfet cascodes"),
    ("m.xamp.xptailc.msky130_fd_pr__pfet_01v8", "common-mode control"),
    ("m.xamp.xpcmbn.msky130_fd_pr__pfet_01v8", "common-mode control"),
    ("m.xamp.xpcmb4.msky130_fd_pr__pfet_01v8", "common-mode control"),
    ("m.xamp.xnbal.msky130_fd_pr__nfet_01v8", "common-mode control"),
    ("r.xamp.xrbal.x0.rhead", "common-mode control"),
    ("m.xamp.xnvbcm3.msky130_fd_pr__nfet_01v8", "common-mode control"),
    ("m.xamp.xnsinkn.msky130_fd_pr__nfet_01v8", "sinks"),
    ("r.xamp.xrloadn.x0.rhead", "loads"),
    ("m.xsw.xbcfzn.xpass.msky130_fd_pr__nfet_01v8", "set B DAC and clear"),
    ("m.xchop.xoxp.xkick.msky130_fd_pr__nfet_01v8", "chopper output switches"),
    ("m.xbias.xpout1.msky130_fd_pr__pfet_01v8", OTHER),
    ("rholdxosp", OTHER),
])
def test_group_of_each_stage_device(element, group):
    assert group_of(element) == group


def test_every_device_of_the_amplifier_cell_has_one_group():
    text = (ROOT / "cells" / "residue_amp.spice").read_text()
    instances = re.findall(r"^(x\w+) .*sky130_fd_pr__(?:[np]fet_01v8|res_\w+)", text, re.MULTILINE)
    assert len(instances) > 40
    for instance in instances:
        assert group_of(f"m.xamp.{instance}.msky130_fd_pr__nfet_01v8") != OTHER


@pytest.mark.parametrize("element, message", [
    ("m.xamp.xpcasq.msky130_fd_pr__pfet_01v8", "matches no group"),
    ("m.xsw.xzap.msky130_fd_pr__nfet_01v8", "matches no group"),
    ("rholdxosp.x0", "no instance path"),
])
def test_unmatched_device_fails(element, message):
    with pytest.raises(NoiseRecordError, match=message):
        group_of(element)


def test_device_in_two_groups_fails():
    overlapping = GROUPS + (("pair again", "xamp", r"xpin\d"),)
    with pytest.raises(NoiseRecordError, match="matches 2 groups"):
        group_of("m.xamp.xpin1.msky130_fd_pr__pfet_01v8", overlapping)


def test_groups_short_of_the_total_fail():
    total, elements = read_contributions(CASES / "noise_record_contributions.txt")
    del elements["r.xamp.xrsinkp.x0.rhead"]
    with pytest.raises(NoiseRecordError, match=r"-1\.84% in power"):
        grouped(total, elements)


def test_groups_within_a_percent_pass():
    total, elements = read_contributions(CASES / "noise_record_contributions.txt")
    _, ratio = grouped(total * 1.004, elements)
    assert ratio == pytest.approx(1 / 1.004**2)


# OPERATING POINT

def test_cut_names_find_their_elements():
    devices = read_devices(CASES / "noise_record_devices.txt")
    _, elements = read_contributions(CASES / "noise_record_contributions.txt")
    names = full_names(devices, elements)
    assert len(names) == 14
    assert names["m.xsw.xaofp.xpass.msk"] == "m.xsw.xaofp.xpass.msky130_fd_pr__nfet_01v8"
    assert names["m.xamp.xnsinkp1.msky1"] == "m.xamp.xnsinkp1.msky130_fd_pr__nfet_01v8"


def test_first_stage_adds_fingers_and_keeps_the_tightest():
    devices = read_devices(CASES / "noise_record_devices.txt")
    _, elements = read_contributions(CASES / "noise_record_contributions.txt")
    rows = {row["role"]: row for row in first_stage(devices, elements)}
    assert list(rows) == ["input pair", "sinks", "nfet cascode", "load", "pfet cascode"]
    sinks = rows["sinks"]
    assert sinks["fingers"] == 2
    assert (sinks["id"], sinks["gm"], sinks["gm_id"]) == pytest.approx((50e-6, 800e-6, 16))
    assert (sinks["vds"], sinks["vdsat"]) == pytest.approx((0.2, 0.1))
    assert rows["nfet cascode"]["gm_id"] == pytest.approx(22)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("m.xamp.xpcma1.msky130", "m.xamp.xpcmz1.msky130"), "start of 0 noise elements"),
    (lambda text: text.replace("m.xamp.xpcma1.msky130", "m.xamp.xnoutp.msky130"), "shown twice"),
])
def test_unmatched_shown_device_fails(tmp_path, edit, message):
    table = tmp_path / "devices.txt"
    table.write_text(edit((CASES / "noise_record_devices.txt").read_text()))
    _, elements = read_contributions(CASES / "noise_record_contributions.txt")
    with pytest.raises(NoiseRecordError, match=message):
        full_names(read_devices(table), elements)


def test_transistor_left_out_of_show_fails():
    devices = read_devices(CASES / "noise_record_devices.txt")
    _, elements = read_contributions(CASES / "noise_record_contributions.txt")
    with pytest.raises(NoiseRecordError, match="not shown, m.xamp.xextra"):
        full_names(devices, elements | {"m.xamp.xextra.msky130_fd_pr__nfet_01v8": 1e-9})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("end of table\n", ""), "no 'end of table'"),
    (lambda text: text.replace("      vdsat", "      vdsut", 1), "'vdsut .*' is no row of show m"),
    (lambda text: text.replace("0.0011", "0.00#1"), "gm holds a value that is not a number"),
    (lambda text: text.replace("                 1e-05\n", "\n", 1), "gm has 8 values for 9 devices"),
    (lambda text: text.replace("      vdsat", "      vth", 1), "vth appears twice"),
])
def test_broken_devices_fail(tmp_path, edit, message):
    table = tmp_path / "devices.txt"
    table.write_text(edit((CASES / "noise_record_devices.txt").read_text()))
    with pytest.raises(NoiseRecordError, match=message):
        read_devices(table)


def test_cut_devices_table_fails():
    with pytest.raises(NoiseRecordError, match="no 'end of table'"):
        read_devices(CASES / "noise_record_devices_cut.txt")


# SPECTRUM

def test_spectrum_gives_densities_and_bands():
    spectrum = read_spectrum(CASES / "noise_record_spectrum.txt", TOTAL)
    white = TOTAL / math.sqrt(1e10 - 1e3 + 1e5 * math.log(1e7))
    for point, excess in ((1e3, 100), (100e3, 1), (1e6, 0.1), (10e6, 0.01)):
        assert spectrum["density"][point] == pytest.approx(white * math.sqrt(1 + excess), rel=1e-6)
    assert spectrum["above"] == pytest.approx(white * math.sqrt(1e10 - 20e6), rel=1e-4)
    assert spectrum["below"] ** 2 + spectrum["above"] ** 2 == pytest.approx(TOTAL**2, rel=2e-4)


def test_spectrum_of_another_run_fails():
    with pytest.raises(NoiseRecordError, match="not the same run"):
        read_spectrum(CASES / "noise_record_spectrum.txt", TOTAL * 1.02)


def test_short_spectrum_fails(tmp_path):
    table = tmp_path / "spectrum.txt"
    lines = (CASES / "noise_record_spectrum.txt").read_text().splitlines()
    table.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(NoiseRecordError, match="not 1000 to 1e\\+10 Hz"):
        read_spectrum(table, TOTAL)


# RECORD

def test_record_of_a_run(tmp_path):
    record = read_record(run_folder(tmp_path))
    text = render({"tt": record, "fast_hot": record}, "Noise record")
    assert "| input pair | 2 | 42.4 | 42.4 |" in text
    assert "| other | 2 | 11.2 | 11.2 |" in text
    assert "| total | 17 | 73.7 | 73.7 |" in text
    assert "| sinks | 2 | 50.00 | 800 | 16.0 | 0.200 | 0.100 | 0.100 |" in text
    assert "- tt: m.xcmfb.xs1pv.xn.msky130_fd_pr__nfet_01v8 10.0, rsensecmp 5.0 uV" in text
    assert "noise_uv = 73.655" in figures(record)
    assert "noise_set_a_feedback_cf_to_output_uv = 10.000" in figures(record)


def test_run_that_stopped_early_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").write_text("operating point failed\n")
    with pytest.raises(NoiseRecordError, match="stopped early"):
        read_record(folder)


def test_run_without_one_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "devices.txt").unlink()
    with pytest.raises(NoiseRecordError, match="devices.txt: no such table"):
        read_record(folder)


# BENCH AND CONFIGURATION

def test_configuration_runs_the_bench_alone_with_its_post_step():
    text = (ROOT / "sweeps" / "noise_record.toml").read_text()
    assert re.findall(r'^name = "(\w+)"', text, re.MULTILINE) == ["tt", "slow_cold", "fast_hot", "amp_noise"]
    assert 'post = "python3 -m silk_turn.noise_record --post"' in text
    assert not re.search(r"^layout", text, re.MULTILINE)


def test_bench_ends_each_table():
    deck = (ROOT / "benches" / "amp_noise.sp").read_text()
    assert deck.count('echo "end of table" >>') == 2
    assert "noise record done" in deck
    assert ".options sparse" in deck


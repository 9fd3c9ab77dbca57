import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "adc_ctrl" / "config.mk"
SDC = ROOT / "flow" / "adc_ctrl" / "constraint.sdc"

FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "area_um2",
           "die_area_um2", "power_uw", "cells")
TIMING_CORNERS = ("slow", "fast")
DERATE = 0.05
CLOCK_MHZ = 2.4
DECISION_ACTIVITY = 0.5  # transitions of cmp_hi and cmp_lo per clock period
TOOLS = {"OPENROAD_EXE": "openroad", "OPENSTA_EXE": "sta", "YOSYS_EXE": "yosys"}

# hang guards only, far above the minute or two that a run takes
TIMEOUT = {"flow": 3600, "sta": 600, "query": 120}

# STA SESSIONS
# One Liberty a session, so that no corner's clock latency leaks into another.
LOAD = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_timing_derate -early {early}
set_timing_derate -late {late}
set_propagated_clock [all_clocks]
read_spef {spef}
"""

TIMING = LOAD + """\
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -group_path_count 3 -digits 3
"""

# Fill, well taps and decaps are left out of the cell count and area.
POWER_AND_AREA = LOAD + """\
set_power_activity -input -activity {activity}
set_power_activity -input_ports rst_n -activity 0
report_power -digits 6

set block [ord::get_db_block]
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {{
  set master [$instance getMaster]
  if {{[$master getType] ne "CORE" || [string match *decap* [$master getName]]}} {{
    continue
  }}
  incr count
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight]}}]
}}
set die [$block getDieArea]
puts "cells $count"
puts [format "cell area %.3f um^2" [expr {{$area / $microns / $microns}}]]
puts [format "die area %.3f um^2" [expr {{double([$die dx]) * [$die dy] / $microns / $microns}}]]
"""


class FlowError(Exception):
    pass


# REPORT PARSING
def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    return found[0]


def worst_slack(report, path_delay):
    value = _single(rf"^worst slack {path_delay} (\S+)\s*$", report, f"'worst slack {path_delay}'")
    return _number(value, f"worst slack {path_delay}")


def timing_figures(reports):
    """Worst setup and hold slack in ns over the corners' STA reports."""
    if not reports:
        raise FlowError("no timing report")
    setup = {corner: worst_slack(text, "max") for corner, text in reports.items()}
    hold = {corner: worst_slack(text, "min") for corner, text in reports.items()}
    return min(setup.values()), min(hold.values())


def route_violations(log):
    """Violations left by the last iteration of the detailed router."""
    done = log.rfind("[INFO DRT-0198] Complete detail routing")
    if done < 0:
        raise FlowError("the route log ends before detailed routing completes")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                        log[:done], re.MULTILINE)
    if not counts:
        raise FlowError("the route log gives no violation count")
    value = _number(counts[-1], "route violations")
    if value != int(value) or value < 0:
        raise FlowError(f"route violations: '{counts[-1]}' is not a count")
    return int(value)


def power_uw(report):
    """Total power in uW from OpenSTA's report_power."""
    _single(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", report, "power header")
    total = _single(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", report, "total power")
    return _number(total[3], "total power") * 1e6


def layout_figures(report):
    cells = _single(r"^cells (\S+)\s*$", report, "cell count")
    area = _single(r"^cell area (\S+) um\^2\s*$", report, "cell area")
    die = _single(r"^die area (\S+) um\^2\s*$", report, "die area")
    count = _number(cells, "cells")
    if count != int(count) or count <= 0:
        raise FlowError(f"cells: '{cells}' is not a count")
    return {"cells": int(count), "area_um2": _number(area, "cell area"),
            "die_area_um2": _number(die, "die area")}


# RUNNING THE TOOLS
def _run(command, log, cwd, timeout, what):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} ran past {timeout} s (log {log})") from None
    except OSError as error:
        raise FlowError(f"{what} did not start: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{what} exited with {result.returncode} (log {log})")
    return Path(log).read_text(errors="replace")


def _make(work, tools, cores):
    return ["make", "-f", str(Path(os.environ.get("FLOW_HOME", "")) / "Makefile"),
            f"DESIGN_CONFIG={DESIGN_CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
            *(f"{name}={path}" for name, path in tools.items())]


def flow_variables(work, tools, names):
    command = _make(work, tools, 1) + ["-s"] + [f"print-{name}" for name in names]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT["query"])
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"the flow's variables could not be read: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return {name: values[name].strip() for name in names}


def _existing(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path)


def sta(out, tools, name, template, liberty, results, **extra):
    script = out / f"sta_{name}.tcl"
    script.write_text(template.format(
        odb=_existing(Path(results) / "6_final.odb"), spef=_existing(Path(results) / "6_final.spef"),
        sdc=SDC, liberty=_existing(liberty), early=1 - DERATE, late=1 + DERATE, **extra))
    command = [tools["OPENROAD_EXE"], "-exit", "-no_init", "-threads", "1", str(script)]
    return _run(command, out / f"sta_{name}.log", out, TIMEOUT["sta"], f"STA at {name}")


def single_liberty(value, name):
    files = value.split()
    if len(files) != 1:
        raise FlowError(f"{name} lists {len(files)} files, and one is expected")
    return files[0]


def run(out, cores):
    tools = {}
    for name, program in TOOLS.items():
        path = shutil.which(program)
        if path is None:
            raise FlowError(f"{program} is not on the PATH")
        tools[name] = path
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")

    # A stale tree would let make skip steps.
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _run(_make(work, tools, cores) + ["finish"], out / "flow.log", work, TIMEOUT["flow"], "the flow")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow: {time.monotonic() - started:.0f} s wall, {cpu:.0f} s CPU")

    names = ("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES")
    variables = flow_variables(work, tools, names)
    results = variables["RESULTS_DIR"]
    route_log = _existing(Path(variables["LOG_DIR"]) / "5_2_route.log")

    figures, errors = {}, []

    try:
        reports = {corner: sta(out, tools, corner, TIMING,
                               single_liberty(variables[f"{corner.upper()}_LIB_FILES"],
                                              f"{corner.upper()}_LIB_FILES"), results)
                   for corner in TIMING_CORNERS}
        figures["setup_slack_ns"], figures["hold_slack_ns"] = timing_figures(reports)
    except FlowError as error:
        errors.append(error)

    try:
        figures["route_violations"] = route_violations(route_log.read_text(errors="replace"))
    except FlowError as error:
        errors.append(error)

    try:
        report = sta(out, tools, "typical", POWER_AND_AREA,
                     single_liberty(variables["LIB_FILES"], "LIB_FILES"), results,
                     activity=DECISION_ACTIVITY)
        figures["power_uw"] = power_uw(report)
        figures.update(layout_figures(report))
    except FlowError as error:
        errors.append(error)

    return figures, errors


def print_figures(figures):
    for name in FIGURES:
        value = figures.get(name)
        if value is None:
            print(f"{name} = failed")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")


def output_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give --out or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if flow_home and folder.is_relative_to(Path(flow_home).resolve()):
        raise FlowError(f"{folder} lies inside FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} lies in the repository outside build/")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="adc_ctrl through the stock OpenROAD flow for sky130hd, with its figures.")
    parser.add_argument("--out", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2, help="threads for the flow's tools")
    args = parser.parse_args(argv)

    try:
        figures, errors = run(output_folder(args.out), args.cores)
    except FlowError as error:
        figures, errors = {}, [error]

    print(f"timing: {', '.join(TIMING_CORNERS)} Liberty, {DERATE:.0%} derate early and late")
    print(f"power: typical Liberty at {CLOCK_MHZ} MHz, cmp_hi and cmp_lo at {DECISION_ACTIVITY} "
          "transitions a clock period, rst_n held, inner nets propagated by OpenSTA")
    print_figures(figures)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

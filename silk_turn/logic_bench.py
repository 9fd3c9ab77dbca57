"""Self-checking bench and reset test of adc_ctrl, on its RTL and on its sky130 netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import run_file

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "adc_ctrl.sv"
BENCH = ROOT / "benches" / "logic" / "adc_ctrl_check.sv"
SCRIPT = ROOT / "logic" / "synth.ys"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = "adc_ctrl_gates.v"
TOOLS = ("yosys", "iverilog", "vvp")

# The cell models switch off their timing checks under FUNCTIONAL, and
# UNIT_DELAY puts 1 ns on every flip-flop output.
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

# hang guards only, far above the few seconds that each step takes
TIMEOUT = {"yosys": 600, "iverilog": 300, "vvp": 1200}

RESULT = re.compile(r"^(failures|unknown_outputs|codes_checked) = (.*)$")
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", re.MULTILINE)


class BenchError(RuntimeError):
    """A tool that is missing or failed, or a log without its results."""


def parse_log(text, name="log"):
    """Failures and unknown outputs from one simulation's log.

    The bench prints one FAIL line per failure and then its result lines.
    A log that stops early, repeats a result or gives a count that is not a
    whole number, or whose failure count differs from its FAIL lines, is
    rejected.
    """
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match is None:
            if line.lstrip().startswith(("failures", "unknown_outputs", "codes_checked")):
                raise BenchError(f"{name}: garbled result line {line.strip()!r}")
            continue
        key, value = match.groups()
        if key in results:
            raise BenchError(f"{name}: {key} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name}: garbled result line {line.strip()!r}")
        results[key] = int(value)
    for key in ("codes_checked", "failures", "unknown_outputs"):
        if key not in results:
            raise BenchError(f"{name}: no {key} line, so the simulation did not finish")
    listed = sum(line.startswith("FAIL") for line in text.splitlines())
    if listed != results["failures"]:
        raise BenchError(f"{name}: {listed} FAIL lines but failures = {results['failures']}")
    return results["failures"], results["unknown_outputs"]


def count_cells(text):
    """Standard cells instantiated in a netlist written by Yosys."""
    return len(CELL.findall(text))


def run(command, folder, log, timeout):
    """Run one tool in folder, keep its output in log and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not end within {timeout} s") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def link(folder, name, target):
    path = folder / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)


def synthesize(folder, pdk_root):
    """Netlist of adc_ctrl in sky130_fd_sc_hd, and its cell count."""
    liberty = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"no Liberty file {liberty}")
    link(folder, "adc_ctrl.sv", RTL)
    link(folder, LIBERTY, liberty)
    (folder / NETLIST).unlink(missing_ok=True)
    run(["yosys", "-q", "-s", str(SCRIPT)], folder, "synth.log", TIMEOUT["yosys"])
    netlist = folder / NETLIST
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")
    cells = count_cells(netlist.read_text())
    if cells == 0:
        raise BenchError(f"{netlist} holds no sky130_fd_sc_hd cell")
    return netlist, cells


def simulate(folder, name, sources, defines=()):
    """Compile and run the bench on one view of the controller."""
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources), str(BENCH)], folder,
        f"{name}_compile.log", TIMEOUT["iverilog"])
    text = run(["vvp", "-n", str(image)], folder, f"{name}.log", TIMEOUT["vvp"])
    return parse_log(text, f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller's bench on its RTL and its netlist.")
    parser.parse_args(argv)
    folder = run_file("").resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not installed: {' '.join(missing)}")
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")
        pdk_root = Path(os.environ["PDK_ROOT"])
        models = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        primitives, cell_models = models / "primitives.v", models / "sky130_fd_sc_hd.v"
        for path in (primitives, cell_models):
            if not path.is_file():
                raise BenchError(f"no cell models {path}")
        folder.mkdir(parents=True, exist_ok=True)

        rtl = simulate(folder, "rtl", [RTL])
        netlist, cells = synthesize(folder, pdk_root)
        # the netlist has no timescale of its own and takes the cell models'
        gates = simulate(folder, "gates", [primitives, cell_models, netlist], CELL_DEFINES)
    except (BenchError, OSError) as error:
        print("failures = failed")
        print("unknown_outputs = failed")
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"rtl_failures = {rtl[0]}")
    print(f"gate_failures = {gates[0]}")
    print(f"rtl_unknown_outputs = {rtl[1]}")
    print(f"gate_unknown_outputs = {gates[1]}")
    print(f"cells = {cells}")
    print(f"failures = {rtl[0] + gates[0]}")
    print(f"unknown_outputs = {rtl[1] + gates[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

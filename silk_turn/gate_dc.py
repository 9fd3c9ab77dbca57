import argparse
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "silk_turn.toml"
DECK = ROOT / "benches" / "adc_dc.sp"
WRAPPER = ROOT / "benches" / "adc_ctrl_cosim.sv"
RTL_IMAGE = "$ROOT/build/rtl/adc_ctrl.vvp"
BENCH = "adc_dc"

# The cell models switch off their timing checks under FUNCTIONAL, and
# UNIT_DELAY puts 1 ns on every flip-flop output, so that a flip-flop behind
# a deeper branch of the clock tree never takes the new value of one ahead.
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


class GateError(Exception):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise GateError(f"{model} is missing")
    return models


def compile_image(netlist, image):
    if not Path(netlist).is_file():
        raise GateError(f"{netlist} is missing")
    command = ["iverilog", "-g2012", *CELL_DEFINES, "-s", "adc_ctrl_cosim", "-o", str(image),
               str(WRAPPER), str(netlist), *map(str, cell_models())]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GateError(f"iverilog failed: {error}") from None
    if result.returncode != 0:
        raise GateError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")


def project_path(path):
    """A path as the project's configurations and decks give it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def gate_deck(text, image):
    if text.count(RTL_IMAGE) != 1:
        raise GateError(f"{DECK.name} names {RTL_IMAGE} {text.count(RTL_IMAGE)} times, not once")
    location = project_path(image)
    if not Path(location).is_absolute():
        location = f"$ROOT/{location}"
    return text.replace(RTL_IMAGE, location)


def _value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise GateError(f"cannot write {value!r} into a configuration")


def _table(header, entries):
    return [header] + [f"{key} = {_value(value)}" for key, value in entries.items()] + [""]


def gate_config(config, deck):
    """The converter's library, drawn cells and adc_dc bench, with the bench on deck."""
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise GateError(f"expected one bench {BENCH}, found {len(benches)}")
    if "library" not in config or "include" not in config:
        raise GateError("the configuration has no include or no [library]")
    bench = dict(benches[0], deck=project_path(deck))
    lines = [f"include = {_value(config['include'])}", ""]
    lines += _table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += _table("[[cell]]", cell)
    lines += _table("[[bench]]", bench)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="adc_dc with a gate netlist of adc_ctrl in d_cosim, as a scratch configuration.")
    parser.add_argument("--netlist", required=True, help="gate netlist of adc_ctrl")
    parser.add_argument("--out", required=True, help="folder for the image, deck and configuration")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    image, deck, config = out / "adc_ctrl_gates.vvp", out / "adc_dc.sp", out / "gate.toml"
    try:
        compile_image(args.netlist, image)
        deck.write_text(gate_deck(DECK.read_text(), image))
        with open(CONFIG, "rb") as stream:
            config.write_text(gate_config(tomllib.load(stream), deck))
    except (GateError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"signoff sim {project_path(config)} {BENCH} --corner tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Device area of the hand-written blocks, and the area estimate of the undrawn ones."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# the drawn blocks and what their layouts measure (silk_turn_core's figures)
DRAWN = {"residue_amp": 10656.0, "cap_array": 9625.0}
UNDRAWN = {"bias_gen": 1, "cmfb": 1, "comparator": 2, "chopper": 1, "mdac_switches": 1, "phase_gen": 1}
PASSIVE_SPREAD = 1.5   # a lone MIM or a folded poly resistor with its spacing
TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po_0p35"
POLY_WIDTH = 0.35
DIFFUSION = 0.29   # source or drain length beyond the gate, when ad and as are not given
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that the area count cannot read."""


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def read_subcircuits(paths):
    """Name -> (default parameters, body statements) for every .subckt."""
    found, current = {}, None
    for path in paths:
        for line in statements(Path(path).read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
                current = fields[1].lower()
                found[current] = (defaults, [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(line)
    return found


def evaluate(text, parameters):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if NUMBER.match(text):
        return float(text)
    try:
        return float(eval(text, {"__builtins__": {}}, dict(parameters)))
    except Exception as error:
        raise NetlistError(f"cannot evaluate '{text}': {error}") from None


def instance(line):
    """Model or subcircuit name and the parameters of an x line."""
    fields = line.split()
    named = [field for field in fields[1:] if "=" in field]
    plain = [field for field in fields[1:] if "=" not in field]
    if not plain:
        raise NetlistError(f"no subcircuit on '{line}'")
    return plain[-1].lower(), dict(field.split("=", 1) for field in named)


def device_area(model, values):
    """Transistor and passive area of one kit device in um2: gate plus source
    and drain, a MIM plate, or a poly strip."""
    if model in TRANSISTORS:
        width, length = values["w"], values["l"]
        diffusion = values.get("ad", width * DIFFUSION) + values.get("as", width * DIFFUSION)
        return width * length + diffusion, 0.0
    if model == MIM:
        return 0.0, values["w"] * values["l"]
    if model == POLY:
        return 0.0, POLY_WIDTH * values["l"]
    raise NetlistError(f"no area rule for {model}")


def area(name, subcircuits, parameters=None):
    """Transistor and passive area of subcircuit name, in um2, over its whole hierarchy."""
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    defaults, body = subcircuits[name]
    scope = {key: evaluate(value, {}) for key, value in defaults.items()}
    scope.update(parameters or {})
    transistors = passives = 0.0
    for line in body:
        if line[0].lower() != "x":
            continue
        model, given = instance(line)
        values = {key.lower(): evaluate(value, scope) for key, value in given.items()}
        if model.startswith("sky130_fd_pr__"):
            found = device_area(model, values)
        else:
            found = area(model, subcircuits, values)
        transistors += found[0]
        passives += found[1]
    return transistors, passives


def estimate(subcircuits):
    """Device areas, and the layout areas of the undrawn blocks: transistors
    scaled by the drawn residue amplifier's ratio of layout to transistor
    area (its Cc plates taken out), passives by PASSIVE_SPREAD."""
    devices = {name: area(name, subcircuits) for name in (*DRAWN, *UNDRAWN)}
    transistors, passives = devices["residue_amp"]
    ratio = (DRAWN["residue_amp"] - passives) / transistors
    layout = {name: count * (devices[name][0] * ratio + devices[name][1] * PASSIVE_SPREAD)
              for name, count in UNDRAWN.items()}
    return devices, ratio, layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        devices, ratio, layout = estimate(read_subcircuits(sorted(CELLS.glob("*.spice"))))
    except (NetlistError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"layout_to_device_ratio = {ratio:.3g}")
    for name, (transistors, passives) in devices.items():
        print(f"{name}_transistor_um2 = {transistors:.0f}")
        print(f"{name}_passive_um2 = {passives:.0f}")
    for name, value in layout.items():
        print(f"{name}_estimate_um2 = {value:.0f}")
    print(f"undrawn_estimate_um2 = {sum(layout.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Output noise of the residue amplifier by device group, with its first stage's operating point."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .metrics import MetricsError, integrated_noise
from .spice_output import SpiceOutputError, read_noise
from .waveform import NUMBER

CONFIG = Path("sweeps/noise_record.toml")
BENCH = "amp_noise"
CORNERS = ("tt", "slow_cold", "fast_hot")
MARKER = "noise record done"
END = "end of table"
TABLES = ("devices.txt", "contributions.txt", "spectrum.txt")
RECORD = "noise_record.md"

BAND = (1e3, 10e9)
SPLIT = 20e6
DENSITY_AT = (1e3, 100e3, 1e6, 10e6)
POWER_AGREEMENT = 0.01          # groups against ngspice's total
SPECTRUM_AGREEMENT = 0.02       # the spectrum's integral against the same total, in power
PARTS_AGREEMENT = 1e-4          # an element against its own parts, in power
SHOWN_WIDTH = 21                # show cuts device names to this many characters

SHOWN = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.IGNORECASE)
QUANTITIES = ("id", "gm", "gds", "vds", "vgs", "vth", "vdsat")

# DEVICE GROUPS
# Instance names inside the three blocks of the amplify connection, for this
# stage and the first drawn one. Every device of these blocks must match
# exactly one pattern, and the rest of the deck is other.
BLOCKS = {"xamp": "amplifier", "xchop": "chopper", "xsw": "MDAC switches"}
GROUPS = (
    ("input pair", "xamp", r"xpin[12]"),
    ("tail", "xamp", r"xptail"),
    ("sinks", "xamp", r"xnsink[pn]\d*|xrsink[pn]"),
    ("loads", "xamp", r"xpload[pn]|xrload[pn]"),
    ("nfet cascodes", "xamp", r"xncas[pn]"),
    ("pfet cascodes", "xamp", r"xpcas[pn]"),
    ("common-mode control", "xamp", r"xptailc|xpcm[ab]\d*[pn]?|xnsref|xrsref|xnbal|xrbal|xpvbcm|xnvbcm\d*"),
    ("output stage", "xamp", r"xnout[pn]|xpout[pn]"),
    ("bias", "xamp", r"xnbias|xn?pref|xn?prefo|xnlref|xplref|xrlref|xpncas|xncas|xrnshift|xnpcas|xrpshift|xpcas"),
    ("chopper input nfets", "xchop", r"xi[sx][pn]"),
    ("chopper output switches", "xchop", r"xo[sx][pn]"),
    ("set A top plates", "xsw", r"xat[sv][pn]"),
    ("set A feedback, Cf to output", "xsw", r"xaof[pn]"),
    ("set A Cs to output", "xsw", r"xaos[pn]"),
    ("set A DAC", "xsw", r"xad[pnz][pn]"),
    ("set A input", "xsw", r"xav[sf][pn]"),
    ("set B top plates", "xsw", r"xbt[sv][pn]"),
    ("set B Cs to output", "xsw", r"xbos[pn]"),
    ("set B Cf to output", "xsw", r"xbof[pn]"),
    ("set B DAC and clear", "xsw", r"xbd[pnz][pn]|xbcfz[pn]"),
    ("comparator input mux", "xsw", r"xm[vo][pn]"),
)
OTHER = "other"
SUBTOTALS = tuple((f"{title}, every group", [name for name, owner, _ in GROUPS if owner == block])
                  for block, title in BLOCKS.items())
SUBTOTALS += (("cascodes, nfet and pfet", ["nfet cascodes", "pfet cascodes"]),)

# FIRST STAGE
# the half on foldp and firstp; the other half is its mirror
FIRST_STAGE = (
    ("input pair", r"xpin1"),
    ("sinks", r"xnsinkp\d*"),
    ("nfet cascode", r"xncasp"),
    ("load", r"xploadp"),
    ("pfet cascode", r"xpcasp"),
)


class NoiseRecordError(ValueError):
    """A noise table that cannot be read, or figures that do not add up."""


# TABLES

def _body(path):
    """Numbered lines of a table up to its end marker, which must be its last line."""
    path = Path(path)
    if not path.is_file():
        raise NoiseRecordError(f"{path}: no such table")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    ends = [number for number, line in lines if line == END]
    if not ends:
        raise NoiseRecordError(f"{path}: no '{END}' line, so the table was cut short")
    if ends != [lines[-1][0]]:
        raise NoiseRecordError(f"{path}:{ends[0]}: '{END}' is not the last line")
    return path, lines[:-1]


def read_contributions(path):
    """ngspice's total output noise and each element's own, V rms, from print all of the
    integrated noise plot, checked against the parts of each element."""
    path, lines = _body(path)
    printed = {}
    for number, line in lines:
        name, equals, field = (text.strip() for text in line.partition("="))
        if not equals or not name or " " in name or not NUMBER.match(field):
            raise NoiseRecordError(f"{path}:{number}: '{line}' is not a line 'name = value'")
        if name in printed:
            raise NoiseRecordError(f"{path}:{number}: {name} is printed twice")
        printed[name] = float(field)

    output = {name[len("onoise_total"):]: value for name, value in printed.items()
              if name.startswith("onoise_total")}
    if "" not in output:
        raise NoiseRecordError(f"{path}: no onoise_total")
    total = output.pop("")

    # An element's parts carry its name and one more field (.id, .1overf, _thermal).
    elements, parts = {}, {}
    for key, value in output.items():
        stems = [key[:index] for index in (key.rfind("."), key.rfind("_")) if index > 0 and key[:index] in output]
        if stems:
            parts.setdefault(stems[0], []).append(value)
        elif key[:1] in "._" and len(key) > 1:
            elements[key[1:]] = value
        else:
            raise NoiseRecordError(f"{path}: onoise_total{key} names no noise element")
    for key, values in parts.items():
        own, summed = output[key] ** 2, sum(value**2 for value in values)
        if abs(summed - own) > PARTS_AGREEMENT * max(own, summed) + 1e-30:
            raise NoiseRecordError(f"{path}: the parts of {key[1:]} sum to {math.sqrt(summed):.6g} V, "
                                   f"not its {output[key]:.6g} V")
    if not elements:
        raise NoiseRecordError(f"{path}: no noise element")
    return total, elements


def read_devices(path):
    """The quantities of show m, by the names it shows, cut to SHOWN_WIDTH characters."""
    path, lines = _body(path)
    blocks = []
    for number, line in lines:
        fields = line.split()
        if fields[0].endswith(":"):
            blocks.append({"line": number, "names": None, "rows": {}})
        elif not blocks:
            raise NoiseRecordError(f"{path}:{number}: '{line}' comes before any model's heading")
        elif fields[0] == "device":
            if blocks[-1]["names"] is not None:
                raise NoiseRecordError(f"{path}:{number}: a second device row under one heading")
            blocks[-1]["names"] = fields[1:]
        elif fields[0] in ("model",) + QUANTITIES:
            names = blocks[-1]["names"]
            if names is None or len(fields) - 1 != len(names):
                raise NoiseRecordError(f"{path}:{number}: {fields[0]} has {len(fields) - 1} values "
                                       f"for {len(names or [])} devices")
            if fields[0] in blocks[-1]["rows"]:
                raise NoiseRecordError(f"{path}:{number}: {fields[0]} appears twice under one heading")
            if fields[0] != "model" and not all(SHOWN.match(field) for field in fields[1:]):
                raise NoiseRecordError(f"{path}:{number}: {fields[0]} holds a value that is not a number")
            blocks[-1]["rows"][fields[0]] = fields[1:]
        else:
            raise NoiseRecordError(f"{path}:{number}: '{line}' is no row of show m")

    devices = {}
    for block in blocks:
        missing = [quantity for quantity in QUANTITIES if quantity not in block["rows"]]
        if block["names"] is None or missing:
            raise NoiseRecordError(f"{path}:{block['line']}: the block lacks {', '.join(missing) or 'devices'}")
        for index, name in enumerate(block["names"]):
            if name in devices:
                raise NoiseRecordError(f"{path}: device {name} is shown twice")
            devices[name] = {quantity: float(block["rows"][quantity][index]) for quantity in QUANTITIES}
    if not devices:
        raise NoiseRecordError(f"{path}: no device")
    return devices


def read_spectrum(path, total):
    """Output noise density and bands from the spectrum of the same .noise run."""
    try:
        frequency, density = read_noise(path)
        if frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6):
            raise NoiseRecordError(f"{path}: the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                                   f"not {BAND[0]:g} to {BAND[1]:g} Hz")
        low, high = max(BAND[0], frequency[0]), min(BAND[1], frequency[-1])
        whole = integrated_noise(frequency, density, low, high)
        below = integrated_noise(frequency, density, low, SPLIT)
        above = integrated_noise(frequency, density, SPLIT, high)
    except (SpiceOutputError, MetricsError) as error:
        raise NoiseRecordError(str(error)) from None
    if abs(whole**2 / total**2 - 1) > SPECTRUM_AGREEMENT:
        raise NoiseRecordError(f"{path}: the spectrum integrates to {whole * 1e6:.1f} uV against "
                               f"ngspice's {total * 1e6:.1f} uV, so it is not the same run")
    points = np.exp(np.interp(np.log(DENSITY_AT), np.log(frequency), np.log(density)))
    return {"density": dict(zip(DENSITY_AT, points)), "below": below, "above": above}


# GROUPING

def element_path(element):
    """Instance path of an ngspice element: m.xamp.xpin1.msky130_fd_pr__pfet_01v8 is
    xamp, xpin1 and the kit's own device; a top-level element is its own path."""
    fields = element.split(".")
    if len(fields) == 1:
        return fields
    if len(fields[0]) != 1 or not fields[0].isalpha() or not all(fields[1:]):
        raise NoiseRecordError(f"noise element {element} has no instance path")
    return fields[1:]


def group_of(element, groups=GROUPS):
    """The one group of an element of the amplify connection's blocks, or other."""
    path = element_path(element)
    if path[0] not in {block for _, block, _ in groups}:
        return OTHER
    if len(path) < 2:
        raise NoiseRecordError(f"{element} lies directly in {path[0]}, in no instance")
    found = [name for name, block, pattern in groups if block == path[0] and re.fullmatch(pattern, path[1])]
    if len(found) != 1:
        which = "no group" if not found else f"{len(found)} groups ({', '.join(found)})"
        raise NoiseRecordError(f"{element} matches {which}")
    return found[0]


def grouped(total, elements, groups=GROUPS):
    """Power and element count of every group and other; the groups must add up to the total."""
    powers = {name: [0.0, 0] for name, _, _ in groups}
    powers[OTHER] = [0.0, 0]
    for element, value in elements.items():
        entry = powers[group_of(element, groups)]
        entry[0] += value**2
        entry[1] += 1
    summed = sum(power for power, _ in powers.values())
    ratio = summed / total**2
    if abs(ratio - 1) > POWER_AGREEMENT:
        raise NoiseRecordError(f"the groups sum to {math.sqrt(summed) * 1e6:.2f} uV in power against "
                               f"a total of {total * 1e6:.2f} uV ({100 * (ratio - 1):+.2f}% in power)")
    return {name: tuple(entry) for name, entry in powers.items()}, ratio


def largest_other(elements, count=3):
    others = [(value, element) for element, value in elements.items() if group_of(element) == OTHER]
    return [(element, value) for value, element in sorted(others, reverse=True)[:count]]


# OPERATING POINT

def full_names(devices, elements):
    """Each shown device's element name. A cut name must begin exactly one element's."""
    transistors = [element for element in elements if element.startswith("m.")]
    names, taken = {}, {}
    for shown in devices:
        found = [element for element in transistors
                 if element == shown or len(shown) == SHOWN_WIDTH and element.startswith(shown)]
        if len(found) != 1:
            raise NoiseRecordError(f"shown device {shown} is the start of {len(found)} noise elements, not one")
        if found[0] in taken:
            raise NoiseRecordError(f"shown devices {taken[found[0]]} and {shown} are both {found[0]}")
        names[shown], taken[found[0]] = found[0], shown
    missing = [element for element in transistors if element not in taken]
    if missing:
        raise NoiseRecordError(f"{len(missing)} transistors make noise but are not shown, {missing[0]} first")
    return names


def first_stage(devices, elements):
    """Id, gm, gm/Id, and Vds and Vdsat of the finger nearest the edge of saturation, by role."""
    names = full_names(devices, elements)
    rows = []
    for role, pattern in FIRST_STAGE:
        fingers = [devices[shown] for shown, element in names.items()
                   if element_path(element)[0] == "xamp" and re.fullmatch(pattern, element_path(element)[1])]
        if not fingers:
            raise NoiseRecordError(f"no amplifier device for the {role} ({pattern})")
        current = sum(abs(finger["id"]) for finger in fingers)
        gm = sum(abs(finger["gm"]) for finger in fingers)
        tightest = min(fingers, key=lambda finger: abs(finger["vds"]) - abs(finger["vdsat"]))
        rows.append({"role": role, "fingers": len(fingers), "id": current, "gm": gm,
                     "gm_id": gm / current, "vds": abs(tightest["vds"]), "vdsat": abs(tightest["vdsat"])})
    return rows


# RECORD

def check_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise NoiseRecordError(f"{log}: no such log")
    if MARKER not in log.read_text(errors="replace"):
        raise NoiseRecordError(f"{log}: no '{MARKER}' line, so the bench stopped early")


def read_record(folder):
    """Every figure of one run of the bench, from the tables in its folder."""
    folder = Path(folder)
    check_log(folder)
    total, elements = read_contributions(folder / "contributions.txt")
    groups, ratio = grouped(total, elements)
    return {"total": total, "groups": groups, "ratio": ratio, "other": largest_other(elements),
            "spectrum": read_spectrum(folder / "spectrum.txt", total),
            "first_stage": first_stage(read_devices(folder / "devices.txt"), elements)}


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def render(records, title):
    """Markdown tables of the records, one column or block per corner."""
    corners = list(records)
    lines = [f"# {title}", "",
             "## Output noise by device group", "",
             f"Integrated from {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e9:g} GHz at outp - outn in the amplify "
             "connection, uV rms. The groups add in power.", ""]

    def uv(power):
        return f"{math.sqrt(power) * 1e6:.1f}"

    first = records[corners[0]]["groups"]
    rows = [[name, str(first[name][1])] + [uv(records[corner]["groups"][name][0]) for corner in corners]
            for name in first]
    rows.append(["total", str(sum(count for _, count in first.values()))]
                + [f"{records[corner]['total'] * 1e6:.1f}" for corner in corners])
    rows.append(["groups over total, power", ""] + [f"{records[corner]['ratio']:.5f}" for corner in corners])
    lines += _table(["group", "elements"] + corners, rows) + [""]

    rows = [[name] + [uv(sum(records[corner]["groups"][member][0] for member in members)) for corner in corners]
            for name, members in SUBTOTALS]
    lines += _table(["subtotal"] + corners, rows) + [""]

    lines += ["Largest elements in other:", ""]
    for corner in corners:
        listed = ", ".join(f"{element} {value * 1e6:.1f}" for element, value in records[corner]["other"])
        lines.append(f"- {corner}: {listed} uV")
    lines.append("")

    lines += ["## Spectrum", ""]
    rows = [[f"density at {_hertz(point)}, nV/rtHz"]
            + [f"{records[corner]['spectrum']['density'][point] * 1e9:.1f}" for corner in corners]
            for point in DENSITY_AT]
    rows.append([f"{_hertz(BAND[0])} to {_hertz(SPLIT)}, uV rms"]
                + [f"{records[corner]['spectrum']['below'] * 1e6:.1f}" for corner in corners])
    rows.append([f"{_hertz(SPLIT)} to {_hertz(BAND[1])}, uV rms"]
                + [f"{records[corner]['spectrum']['above'] * 1e6:.1f}" for corner in corners])
    lines += _table(["figure"] + corners, rows) + [""]

    lines += ["## First stage operating point", "",
              "The half on foldp and firstp. Id and gm add over the fingers, and Vds and Vdsat are "
              "those of the finger with the least margin.", ""]
    for corner in corners:
        rows = [[row["role"], str(row["fingers"]), f"{row['id'] * 1e6:.2f}", f"{row['gm'] * 1e6:.0f}",
                 f"{row['gm_id']:.1f}", f"{row['vds']:.3f}", f"{row['vdsat']:.3f}",
                 f"{row['vds'] - row['vdsat']:.3f}"]
                for row in records[corner]["first_stage"]]
        lines += [f"### {corner}", ""]
        lines += _table(["role", "fingers", "Id (uA)", "gm (uS)", "gm/Id (1/V)", "Vds (V)", "Vdsat (V)",
                         "Vds - Vdsat (V)"], rows) + [""]
    return "\n".join(lines)


def _hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def figures(record):
    """Lines 'name = value' for signoff's table."""
    printed = {"noise_uv": record["total"] * 1e6,
               "noise_below_20mhz_uv": record["spectrum"]["below"] * 1e6,
               "noise_above_20mhz_uv": record["spectrum"]["above"] * 1e6}
    for name, (power, _) in record["groups"].items():
        printed[f"noise_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_uv"] = math.sqrt(power) * 1e6
    return [f"{name} = {value:.3f}" for name, value in printed.items()]


# RUNS

def run_folder(out, corner):
    return Path(out) / corner / "spec" / BENCH / corner


def simulate(config, corner, out):
    """One run of the bench through signoff, on the schematic."""
    folder = run_folder(out, corner)
    for name in TABLES + ("run.log",):
        (folder / name).unlink(missing_ok=True)
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--schematic", "--out",
               str(Path(out) / corner)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise NoiseRecordError(f"signoff sim exited with {result.returncode} at {corner}")
    return folder


def post():
    """After each run of the deck: the run's own record and its figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", folder.name)
    try:
        record = read_record(folder)
    except NoiseRecordError as error:
        print("noise_uv = failed")
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / RECORD).write_text(render({corner: record}, f"Residue amplifier noise at {corner}") + "\n")
    print("\n".join(figures(record)))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--post", action="store_true", help="read the run in $SIGNOFF_DIR, as the bench's post step")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("build/noise_record"))
    parser.add_argument("--title", default="Residue amplifier noise record")
    parser.add_argument("--no-simulation", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args(argv)
    if arguments.post:
        return post()

    records = {}
    try:
        for corner in arguments.corner:
            folder = (run_folder(arguments.out, corner) if arguments.no_simulation
                      else simulate(arguments.config, corner, arguments.out))
            records[corner] = read_record(folder)
    except (NoiseRecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = render(records, arguments.title)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / RECORD).write_text(text + "\n")
    print(text)
    print(f"written to {arguments.out / RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures and noise tables from ngspice runs."""

import math
import os
import re
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_table

# ngspice can print these and still exit with 0; a figure named error is not one of them
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error"
                   r"|timestep too small|transient op failed",
                   re.IGNORECASE | re.MULTILINE)


class SpiceOutputError(ValueError):
    """An ngspice log or table that does not give the figures asked for."""


def _log_text(text_or_path):
    # a string holding a line break is the log itself, anything else names a file
    if isinstance(text_or_path, str) and "\n" in text_or_path:
        return "log", text_or_path
    path = Path(text_or_path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such log")
    return str(path), path.read_text(errors="replace")


def read_figures(text_or_path, names, final=None):
    """The figures printed as 'name = number' in a log, as a dict in the order of names."""
    if isinstance(names, str):
        names = [names]
    if not names:
        raise SpiceOutputError("no figures asked for")
    source, text = _log_text(text_or_path)

    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SpiceOutputError(f"{source}: ngspice reported '{errors[0]}'")
    if final is not None and final not in text:
        raise SpiceOutputError(f"{source}: no '{final}' line, so the run was cut short")

    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", re.IGNORECASE | re.MULTILINE)
        printed = pattern.findall(text)
        if not printed:
            raise SpiceOutputError(f"{source}: figure {name} is missing")
        values = {_figure_value(source, name, field) for field in printed}
        if len(values) > 1:
            listed = ", ".join(f"{value:g}" for value in sorted(values))
            raise SpiceOutputError(f"{source}: figure {name} is printed with different values ({listed})")
        figures[name] = values.pop()
    return figures


def _figure_value(source, name, field):
    if field.lower() == "failed":
        raise SpiceOutputError(f"{source}: figure {name} failed")
    try:
        value = float(field)
    except ValueError:
        raise SpiceOutputError(f"{source}: figure {name} reads '{field}', not a number") from None
    if not math.isfinite(value):
        raise SpiceOutputError(f"{source}: figure {name} is {field}")
    return value


def read_noise(path):
    """Frequency in Hz and output noise density in V/sqrt(Hz) from a wrdata table."""
    try:
        table = read_table(path)
    except WaveformError as error:
        raise SpiceOutputError(str(error)) from None
    names = list(table)
    if names[0] != "frequency":
        raise SpiceOutputError(f"{os.fspath(path)}: first column is {names[0]}, not frequency")
    if "onoise_spectrum" in table:
        column = "onoise_spectrum"
    elif len(names) == 2:
        column = names[1]
    else:
        raise SpiceOutputError(f"{os.fspath(path)}: no onoise_spectrum among {', '.join(names[1:])}")
    return np.array(table["frequency"]), np.array(table[column])

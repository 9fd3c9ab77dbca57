"""Statements and subcircuits of a SPICE netlist, as text."""


def statements(text):
    """Join continuation lines, keeping comments and blank lines as they are."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(lines, cell, error=ValueError):
    """Indices of the .subckt and .ends lines of cell, or error raised."""
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if start is None and keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            start = index
        elif start is not None and keyword == ".ends":
            return start, index
    if start is None:
        raise error(f"no subcircuit {cell}")
    raise error(f"subcircuit {cell} has no .ends")

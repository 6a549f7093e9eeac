# ============================================================================
# netlist.py          SPICE netlist lines with continuations folded
# ============================================================================


def joined_lines(text):
    """The lines of a netlist, each '+' continuation added to the line
    before it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines

#!/usr/bin/env python3
# ============================================================================
# wiring.py           integrator wiring and p-n coupling of the extracted biquad
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import joined_lines  # noqa: E402

CELL = "amrx_biquad"
INTEGRATOR_NODES = ("v1p", "v1n", "outp", "outn")
P_NETS = re.compile(r"^(inp|v1p|outp|b[12]p[123])$")
N_NETS = re.compile(r"^(inn|v1n|outn|b[12]n[123])$")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$", re.I)


class WiringError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise WiringError(f"capacitance {text!r} is no number")
    unit = (match.group(2) or "").lower()
    if unit == "meg":
        raise WiringError(f"capacitance {text!r} is no capacitance")
    return float(match.group(1)) * SCALE.get(unit, 1.0)


def cell_body(text, cell=CELL):
    """Lines of the cell's subcircuit, continuation lines joined."""
    body = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif words[0].lower().startswith(".ends") and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise WiringError(f"no complete subcircuit {cell}")


def capacitors(body):
    """(node, node, farads) of every capacitor element; a capacitor without
    two nodes and a value fails."""
    found = []
    for line in body:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise WiringError(f"capacitor line without two nodes and a value: {line.strip()}")
        value = words[3]
        if "=" in value:
            raise WiringError(f"capacitor value given as a parameter: {line.strip()}")
        found.append((words[1], words[2], farads(value)))
    return found


def figures(caps):
    """Worst wiring on the integrator nodes and worst p-to-n coupling, in fF."""
    total = {}
    between = {}
    for a, b, value in caps:
        if a == b:
            continue
        total[a] = total.get(a, 0.0) + value
        total[b] = total.get(b, 0.0) + value
        pair = tuple(sorted((a, b)))
        between[pair] = between.get(pair, 0.0) + value
    missing = [node for node in INTEGRATOR_NODES if total.get(node, 0.0) <= 0.0]
    if missing:
        raise WiringError(f"no extracted wiring on {', '.join(missing)}: a schematic netlist?")

    wiring = {node: total[node] * 1e15 for node in INTEGRATOR_NODES}
    worst_pair = None
    worst = 0.0
    for (a, b), value in between.items():
        if (P_NETS.match(a) and N_NETS.match(b)) or (N_NETS.match(a) and P_NETS.match(b)):
            if value * 1e15 > worst:
                worst = value * 1e15
                worst_pair = (a, b) if P_NETS.match(a) else (b, a)
    return wiring, worst, worst_pair


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("usage: wiring.py NETLIST (or SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            text = handle.read()
        wiring, worst, pair = figures(capacitors(cell_body(text)))
    except (OSError, WiringError) as error:
        print(f"wiring.py: {path}: {error}", file=sys.stderr)
        return 1

    for node in INTEGRATOR_NODES:
        print(f"wiring_{node}_ff = {wiring[node]:.2f}")
    print(f"integrator_wiring_ff = {max(wiring.values()):.2f}")
    if pair:
        print(f"* worst p-n pair: {pair[0]} {pair[1]}")
    print(f"pn_coupling_ff = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

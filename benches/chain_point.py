#!/usr/bin/env python3
# ============================================================================
# chain_point.py      chain's DC point at the PA current, by continuation
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck import BenchError, figures, run_in, supplied  # noqa: E402
from loops import with_parameters  # noqa: E402

POINT_DECK = "benches/chain_point.sp"
ROOT = os.getcwd()


def last_point_nodeset(path):
    """.nodeset lines for every circuit node at the last row of a wrdata dump
    of a dc sweep, whose sweep column comes first and again among the nodes."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"no point dump: {error}")
    if len(rows) < 2 or len(rows[-1]) != len(rows[0]):
        raise BenchError(f"{path}: expected a header and rows of its length")
    lines = []
    for name, value in list(zip(rows[0], rows[-1]))[1:]:
        if "#" in name or "(" in name or name.startswith("n.") or name.endswith("-sweep"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{path}: {name} = {value} is no number")
        if number != number:
            raise BenchError(f"{path}: {name} is not a number")
        lines.append(f".nodeset v({name})={number:.9g}")
    if not lines:
        raise BenchError(f"{path}: no circuit node")
    return "\n".join(lines) + "\n"


def temp_factor(header):
    """The rsil ammeter's resistance at the header's temperature over that at
    27 C, from the kit's tc1 and tc2."""
    match = re.search(r"(?m)^\.temp\s+(\S+)", header)
    if not match:
        raise BenchError("no .temp in the header")
    rise = float(match.group(1)) - 27
    return 1 + 3100e-6 * rise + 0.3e-6 * rise * rise


def deck(name, header):
    with open(os.path.join(ROOT, name)) as handle:
        text = with_parameters(handle.read().replace("$ROOT", ROOT), os.environ)
    return re.sub(r"(?m)^\.param temp_factor\s*=.*$", f".param temp_factor = {temp_factor(header):.6f}", text)


def swept_start(directory, files, header):
    """Every node's value at the bench's PA current and gain code, solved at
    25 mA in a folder of its own and swept from there, as .nodeset lines."""
    point = os.path.join(directory, "point")
    run_in(point, dict(files, **{"run.sp": deck(POINT_DECK, header)}))
    return last_point_nodeset(os.path.join(point, "point_nodes.txt"))


def swept_bench(name, names):
    """Runs the chain deck `name` in the run folder from the swept point and
    prints its named figures."""
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = supplied()
    files = {"header.spice": header, "cells.spice": cells + "\n"}
    nodeset = swept_start(directory, files, header)
    output = run_in(directory, dict(files, **{"nodeset.inc": nodeset, "run.sp": deck(name, header)}))
    for figure, value in figures(output, names).items():
        print(f"{figure} = {value:.6g}")

#!/usr/bin/env python3
# ============================================================================
# loops.py            chain loop margins on the supplied netlists
# ============================================================================

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from deck import BenchError, figures, run_in, supplied  # noqa: E402

DECK = "benches/loops.sp"
OPENER = "tools/open_cmfb.sed"
ROOT = os.getcwd()

# gm load gates on each CMFB output: seven units on cm1, one on cm2
CMFB_LOADS = {1: 14, 2: 2}


def opened_schematic(biquad):
    """The schematic amrx_biquad with each amrx_cmfb instance driving a_cmfbN
    and every other pin of cmN, the gm units' load gates, on b_cmfbN."""
    text = re.sub(r"(?m)^\.subckt amrx_biquad (.*)$",
                  r".subckt amrx_biquad_open \1 a_cmfb1 b_cmfb1 a_cmfb2 b_cmfb2", biquad)
    text = re.sub(r"(?m)^\.ends amrx_biquad\b", ".ends amrx_biquad_open", text)
    for loop in CMFB_LOADS:
        text = re.sub(rf"(?m)^(Xcm{loop} .*) cm{loop} ", rf"\1 a_cmfb{loop} ", text)
        text = re.sub(rf"\bcm{loop}\b", f"b_cmfb{loop}", text)
        if len(re.findall(rf"(?m)^Xcm{loop} .* a_cmfb{loop} +amrx_cmfb$", text)) != 1:
            raise BenchError(f"CMFB output cm{loop} not found in the schematic biquad")
    return text


def opened_biquad(cells):
    """The supplied amrx_biquad with both CMFB outputs broken: the schematic
    at its amrx_cmfb instances, the extracted netlist by the sed that opens it
    for the cmfb bench."""
    match = re.search(r"(?ms)^\.subckt amrx_biquad .*?^\.ends amrx_biquad\b[^\n]*\n?", cells)
    if not match:
        raise BenchError("no amrx_biquad in the netlist")
    if re.search(r"(?m) amrx_cmfb\s*$", match.group(0)):
        return opened_schematic(match.group(0))
    result = subprocess.run(["sed", "-f", OPENER], input=match.group(0), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{OPENER}: {result.stderr.strip()}")
    text = result.stdout
    for loop, want in CMFB_LOADS.items():
        found = len(re.findall(rf"(?m)^[^.*].* b_cmfb{loop} ", text))
        if found != want:
            raise BenchError(f"{found} gm loads on b_cmfb{loop}, expected {want}")
    return text


def with_parameters(deck, environment):
    """The deck with each of its .param defaults replaced by the value that
    signoff sets for this run, where it sets one."""
    def replace(match):
        value = environment.get(f"SIGNOFF_{match.group(1).upper()}")
        return match.group(0) if value is None else f".param {match.group(1)} = {value}"
    return re.sub(r"(?m)^\.param\s+([a-z_][a-z0-9_]*)\s*=.*$", replace, deck)


def loop_names(all_loops):
    if all_loops > 0:
        return ["sense", "servo", "cmfb=cmfb1", "cmfb=cmfb2"]
    return ["sense"]


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = supplied()
    with open(os.path.join(ROOT, DECK)) as handle:
        deck = with_parameters(handle.read().replace("$ROOT", ROOT), os.environ)

    output = run_in(directory, {"header.spice": header, "cells.spice": cells + "\n",
                                "biquad_open.inc": opened_biquad(cells), "run.sp": deck})
    drift = figures(output, ("op_drift_mv", "all_loops"))
    print(f"op_drift_mv = {drift['op_drift_mv']:.6g}")

    margins = subprocess.run(["sh", "benches/loops_post.sh"] + loop_names(drift["all_loops"]),
                             capture_output=True, text=True)
    if margins.returncode != 0:
        raise BenchError(f"loops_post.sh: {(margins.stdout + margins.stderr).strip()}")
    print(margins.stdout, end="")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"loops.py: {error}", file=sys.stderr)
        sys.exit(1)

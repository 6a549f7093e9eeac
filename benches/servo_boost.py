#!/usr/bin/env python3
# ============================================================================
# servo_boost.py      slew-boost onset of the servo alone
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from deck import BenchError, run_in, servo_with_integrator, supplied  # noqa: E402
from mismatch import nodeset  # noqa: E402
import fit  # noqa: E402

DECK = "benches/servo_boost.sp"
ROOT = os.getcwd()
SHARE = 0.01

# boost switch: (port it drives instead of its integrator node, that node)
SWITCHES = {"XMSP1": ("push1", "a2"), "XMSN1": ("pull1", "a1"),
            "XMSP2": ("push2", "a1"), "XMSN2": ("pull2", "a2")}

# paths that a positive and a negative V_bq turn on
SIDES = {"pos": ("push1", "pull1"), "neg": ("push2", "pull2")}

# an idle side may carry at most this share of the working side's current
IDLE_SHARE = 0.01


def probed_servo(cells):
    """amrx_servo with its integrator nodes and the drains of its four boost
    switches brought out as ports."""
    servo_ports, body = servo_with_integrator(cells)
    for name, (port, node) in SWITCHES.items():
        body, count = re.subn(rf"(?m)^({name}) {node} ", rf"\1 {port} ", body)
        if count != 1:
            raise BenchError(f"amrx_servo has no switch {name} with its drain on {node}")
    ports = " ".join(port for port, _ in SWITCHES.values())
    return f".subckt amrx_servo_boost {servo_ports} a1 a2 {ports}{body}.ends amrx_servo_boost\n"


def path_current(record, port, path):
    name = f"i(v{port})"
    return fit.column(record, name, path)


def side_onsets(record, side, path):
    """Onset and largest current of each path on one side; the other side's
    paths must stay idle."""
    v_bq = fit.scale(record)
    working = {port: path_current(record, port, path) for port in SIDES[side]}
    idle = [port for other, ports in SIDES.items() if other != side for port in ports]
    ceiling = min(max(current) for current in working.values())
    for port in idle:
        if max(abs(value) for value in path_current(record, port, path)) > IDLE_SHARE * ceiling:
            raise BenchError(f"{path}: boost path {port} conducts on the {side} side")
    return {port: (fit.boost_onset(v_bq, current, SHARE), max(current)) for port, current in working.items()}


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = supplied()
    with open(os.path.join(ROOT, DECK)) as handle:
        deck = handle.read()

    files = {"header.spice": header, "cells.spice": cells + "\n", "servo_boost.inc": probed_servo(cells),
             "run.sp": deck}

    # the point first, then the sweeps from it
    point = os.path.join(directory, "op")
    run_in(point, dict(files, **{"mode.inc": ".param sweep = 0\n", "nodeset.inc": ""}))
    start = nodeset(os.path.join(point, "op_nodes.txt"))
    run_in(directory, dict(files, **{"mode.inc": ".param sweep = 1\n", "nodeset.inc": start}))

    paths = {}
    for side, name in (("pos", "boost_up.txt"), ("neg", "boost_down.txt")):
        path = os.path.join(directory, name)
        try:
            record = fit.columns(path, least_rows=100)
            paths.update(side_onsets(record, side, path))
        except fit.FitError as error:
            raise BenchError(str(error))

    for side, ports in SIDES.items():
        onset = min(paths[port][0] for port in ports)
        print(f"boost_onset_{side}_mv = {onset * 1e3:.4g}")
    print(f"boost_max_ua = {min(ceiling for _, ceiling in paths.values()) * 1e6:.4g}")
    print(f"boost_onset_mv = {min(onset for onset, _ in paths.values()) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"servo_boost.py: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# test_slicer_figures.py   slicer bench figures on known output records
# ============================================================================

import os
import re
import subprocess
import tempfile
import unittest

from common import ROOT

DECK = os.path.join(ROOT, "benches", "slicer.sp")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")
EDGE = 0.1e-9


def output_record(edges):
    """PWL of out (1.2 V logic) from (time, level) changes."""
    points = [(0.0, 0.0)]
    for time, level in edges:
        points.append((time - EDGE / 2, points[-1][1]))
        points.append((time + EDGE / 2, 1.2 * level))
    points.append((48e-6, points[-1][1]))
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def figures(edges):
    """Runs the bench's own stimulus and figures with the slicer, its bias and
    the source capacitance replaced by a 0.6 V vcm, a 12 kohm load on the
    slicer supply and a PWL output, through a 1 ohm source."""
    with open(DECK) as handle:
        deck = handle.read()
    lines = []
    for line in deck.splitlines():
        if re.match(r"^(xbias|xload\d|xcbq_\w|xdut)\s", line):
            continue
        lines.append(re.sub(r"^\.param rsource\s*=.*$", ".param rsource = 1", line))
    lines[1:1] = [".param vdd = 1.2", "vcmsource vcm 0 0.6", "rslicer vdd_s 0 12k",
                  f"vrecord out 0 pwl({output_record(edges)})"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in text:
        raise RuntimeError(text[-2000:])
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def ramp_up(volts):
    return 1e-6 + (volts + 16e-3) / 2e3


def ramp_down(volts):
    return 17e-6 + (16e-3 - volts) / 2e3


class SlicerFigures(unittest.TestCase):

    def check(self, found, expected):
        for name, (value, tolerance) in expected.items():
            self.assertAlmostEqual(found[name], value, delta=tolerance, msg=name)

    def test_fall_slower_and_up_wider(self):
        # trips at +1.5 and -0.5 mV, rise 10 ns and fall 20 ns after the input
        found = figures([(ramp_up(1.5e-3), 1), (ramp_down(-0.5e-3), 0),
                         (35.001e-6 + 10e-9, 1), (37.001e-6 + 20e-9, 0),
                         (42e-6, 1), (46e-6, 0)])
        self.check(found, {"trip_up_mv": (1.5, 0.01), "trip_down_mv": (-0.5, 0.01),
                           "hysteresis_mv": (2.0, 0.02), "offset_mv": (0.5, 0.01),
                           "trip_mv": (1.5, 0.01), "delay_ns": (20.0, 0.1),
                           "idd_ua": (100.0, 0.1), "edges_ramp": (2, 0), "edges_ripple": (2, 0)})

    def test_rise_slower_and_down_wider(self):
        # trips at +0.4 and -2.2 mV, rise 25 ns and fall 5 ns after the input
        found = figures([(ramp_up(0.4e-3), 1), (ramp_down(-2.2e-3), 0),
                         (35.001e-6 + 25e-9, 1), (37.001e-6 + 5e-9, 0),
                         (42e-6, 1), (46e-6, 0)])
        self.check(found, {"trip_up_mv": (0.4, 0.01), "trip_down_mv": (-2.2, 0.01),
                           "hysteresis_mv": (2.6, 0.02), "offset_mv": (-0.9, 0.01),
                           "trip_mv": (2.2, 0.01), "delay_ns": (25.0, 0.1)})

    def test_chatter_is_counted(self):
        found = figures([(ramp_up(1e-3), 1), (ramp_down(-1e-3), 0),
                         (35.001e-6 + 10e-9, 1), (37.001e-6 + 10e-9, 0),
                         (42e-6, 1), (42.1e-6, 0), (42.2e-6, 1), (46e-6, 0)])
        self.assertEqual(found["edges_ripple"], 4)
        self.assertEqual(found["edges_ramp"], 2)

    def test_stuck_output_fails_its_rows(self):
        # an output that never switches must give figures that fail the rows
        found = figures([])
        self.assertEqual(found["edges_ramp"], 0)
        self.assertGreater(found["trip_mv"], 15)
        self.assertLess(found["hysteresis_mv"], 1)
        self.assertGreater(found["delay_ns"], 1000)


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_loopgain.py    phase margin on loops of known margin
# ============================================================================

import cmath
import math
import os
import tempfile
import unittest

from common import CASES, load_module, run

loopgain = load_module("loopgain", "tools/loopgain.py")


def two_pole(dc_gain, pole_1, pole_2):
    return lambda f: dc_gain / ((1 + 1j * f / pole_1) * (1 + 1j * f / pole_2))


def integrator(unity, pole_2):
    return lambda f: unity / (1j * f) / (1 + 1j * f / pole_2)


def write(path, loop, start=1e2, stop=1e9, per_decade=50, impedance_ratio=0.3):
    """Records of a driver with gain A and output impedance r times the load's,
    so that T = A / (1 + r). Voltage run: v(b) = 1/(1 + A + r), v(a) = v(b) - 1.
    Current run: i = (1 + A)/(1 + A + r)."""
    count = int(math.log10(stop / start) * per_decade)
    ratio = impedance_ratio
    with open(path + ".v", "w") as voltage, open(path + ".i", "w") as current:
        for index in range(count + 1):
            f = start * 10 ** (index / per_decade)
            gain = loop(f) * (1 + ratio)
            v_b = 1 / (1 + gain + ratio)
            v_a = v_b - 1
            i = (1 + gain) / (1 + gain + ratio)
            voltage.write(f" {f:.8e}  {v_a.real:.8e} {v_a.imag:.8e}  {f:.8e}  {v_b.real:.8e} {v_b.imag:.8e}\n")
            current.write(f" {f:.8e}  {i.real:.8e} {i.imag:.8e}\n")
    return f"{path}.v:{path}.i"


def exact_margin(loop, low=1e2, high=1e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


class LoopGain(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="loop_")

    def points_of(self, loop, **options):
        voltage, current = write(os.path.join(self.folder, "loop"), loop, **options).split(":")
        return loopgain.combined(loopgain.read_record(voltage, 2), loopgain.read_record(current, 1))

    def margin_of(self, loop):
        return loopgain.phase_margin(self.points_of(loop))

    def test_two_pole_margin(self):
        loop = two_pole(1000, 1e3, 1e6)
        expected = exact_margin(loop)
        self.assertAlmostEqual(expected, 51.8, delta=0.5)
        self.assertAlmostEqual(self.margin_of(loop), expected, delta=0.3)

    def test_low_margin(self):
        loop = two_pole(1000, 1e3, 1e5)
        self.assertAlmostEqual(self.margin_of(loop), exact_margin(loop), delta=0.3)
        self.assertLess(self.margin_of(loop), 25)

    def test_integrator_loop(self):
        # margin 90 - atan(fc / pole)
        loop = integrator(1e5, 1e6)
        self.assertAlmostEqual(self.margin_of(loop), 90 - math.degrees(math.atan(0.1)), delta=0.3)

    def test_positive_feedback_has_no_margin(self):
        loop = two_pole(1000, 1e3, 1e6)
        self.assertLess(self.margin_of(lambda f: -loop(f)), 0)

    def test_low_frequency_gain(self):
        points = self.points_of(two_pole(1000, 1e4, 1e7))
        self.assertAlmostEqual(loopgain.low_frequency_gain_db(points), 60.0, delta=0.01)

    def test_impedance_ratio_drops_out(self):
        loop = two_pole(1000, 1e3, 1e6)
        for ratio in (0.01, 1.0, 10.0, 1e6):
            points = self.points_of(loop, impedance_ratio=ratio)
            self.assertAlmostEqual(loopgain.phase_margin(points), exact_margin(loop), delta=0.3)

    def test_worse_of_two_loops_either_order(self):
        good = write(os.path.join(self.folder, "good"), two_pole(1000, 1e3, 1e7))
        poor = write(os.path.join(self.folder, "poor"), two_pole(1000, 1e3, 1e5))
        poor_margin = self.margin_of(two_pole(1000, 1e3, 1e5))
        for order in ((good, poor), (poor, good)):
            result = run(["python3", "tools/loopgain.py"] + [f"cmfb={path}" for path in order])
            self.assertEqual(result.returncode, 0, result.stderr)
            line = [l for l in result.stdout.splitlines() if l.startswith("pm_cmfb_deg")][0]
            self.assertAlmostEqual(float(line.split("=")[1]), poor_margin, delta=0.02)

    def test_bare_name_prints_bare_figures_either_order(self):
        good = write(os.path.join(self.folder, "good"), two_pole(1000, 1e3, 1e7))
        poor = write(os.path.join(self.folder, "poor"), two_pole(1000, 1e3, 1e5))
        poor_margin = self.margin_of(two_pole(1000, 1e3, 1e5))
        for order in ((good, poor), (poor, good)):
            result = run(["python3", "tools/loopgain.py"] + [f"={path}" for path in order])
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = dict(l.split(" = ") for l in result.stdout.splitlines())
            self.assertEqual(sorted(lines), ["lf_gain_db", "pm_deg"])
            self.assertAlmostEqual(float(lines["pm_deg"]), poor_margin, delta=0.02)
            self.assertAlmostEqual(float(lines["lf_gain_db"]), 60.0, delta=0.1)

    def test_no_crossing_fails(self):
        pair = write(os.path.join(self.folder, "loop"), two_pole(1000, 1e3, 1e6), stop=1e4)
        result = run(["python3", "tools/loopgain.py", f"sense={pair}"])
        self.assertNotEqual(result.returncode, 0)

    def test_missing_record_fails(self):
        result = run(["python3", "tools/loopgain.py", "sense=/nonexistent/loop.v:/nonexistent/loop.i"])
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_record_fails(self):
        pair = write(os.path.join(self.folder, "loop"), two_pole(1000, 1e3, 1e6))
        result = run(["python3", "tools/loopgain.py", f"sense={CASES}/loop_garbled.txt:{pair.split(':')[1]}"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unparsed", result.stderr)


class Arguments(unittest.TestCase):

    def test_single_record_is_refused(self):
        result = run(["python3", "tools/loopgain.py", f"sense={CASES}/loop_garbled.txt"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("VOLTAGE_RECORD:CURRENT_RECORD", result.stderr)


if __name__ == "__main__":
    unittest.main()

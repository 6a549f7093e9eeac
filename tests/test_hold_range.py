# ============================================================================
# test_hold_range.py  held drop range on known sweeps
# ============================================================================

import os
import tempfile
import unittest

from common import CASES, load_module, run

hold = load_module("hold_range", "tools/hold_range.py")


def sweep(start_mv, stop_mv, v_bq, step_mv=0.2):
    """(drop, V_bq) in volts from start to stop, V_bq as a function of drop in mV."""
    count = int(round(abs(stop_mv - start_mv) / step_mv))
    sign = 1 if stop_mv > start_mv else -1
    drops = [start_mv + sign * step_mv * index for index in range(count + 1)]
    return [(drop * 1e-3, v_bq(drop)) for drop in drops]


def clipped(low_mv, high_mv):
    """V_bq held at 1 mV inside the range, rising 1 V/V of drop outside."""
    def v_bq(drop_mv):
        if drop_mv < low_mv:
            return 1e-3 - (low_mv - drop_mv) * 1e-3 * 2
        if drop_mv > high_mv:
            return 1e-3 + (drop_mv - high_mv) * 1e-3 * 2
        return 1e-3
    return v_bq


class HoldRange(unittest.TestCase):

    def test_known_range(self):
        # held from 14 to 30 mV; 5 mV of V_bq is 2.5 mV of drop beyond either end
        v_bq = clipped(14, 30)
        low, high = hold.hold_range(sweep(25, 8, v_bq), sweep(25, 52, v_bq))
        self.assertAlmostEqual(low, 11.6, delta=0.25)
        self.assertAlmostEqual(high, 32.4, delta=0.25)

    def test_ends_are_not_swapped(self):
        v_bq = clipped(20, 40)
        low, high = hold.hold_range(sweep(25, 8, v_bq), sweep(25, 52, v_bq))
        self.assertAlmostEqual(low, 17.6, delta=0.25)
        self.assertAlmostEqual(high, 42.4, delta=0.25)

    def test_held_to_the_sweep_ends(self):
        v_bq = clipped(0, 100)
        low, high = hold.hold_range(sweep(25, 8, v_bq), sweep(25, 52, v_bq))
        self.assertAlmostEqual(low, 8.0, delta=0.01)
        self.assertAlmostEqual(high, 52.0, delta=0.01)

    def test_negative_excursion_counts(self):
        # V_bq falls 6 mV below its reference past 40 mV
        v_bq = lambda drop: 1e-3 if drop <= 40 else -5e-3
        _, high = hold.hold_range(sweep(25, 8, v_bq), sweep(25, 52, v_bq))
        self.assertAlmostEqual(high, 40.0, delta=0.25)

    def test_first_leave_ends_the_range(self):
        # a point outside the band ends the range even where V_bq comes back
        v_bq = lambda drop: 8e-3 if 34 < drop < 35 else 1e-3
        _, high = hold.hold_range(sweep(25, 8, v_bq), sweep(25, 52, v_bq))
        self.assertAlmostEqual(high, 34.0, delta=0.25)

    def test_reference_is_the_start_point(self):
        # V_bq 4 mV off at every point but the start stays within the band
        v_bq = lambda drop: 0.0 if abs(drop - 25) < 0.01 else 4e-3
        low, high = hold.hold_range(sweep(25, 8, v_bq), sweep(25, 52, v_bq))
        self.assertEqual((round(low, 3), round(high, 3)), (8.0, 52.0))

    def test_different_starts_fail(self):
        with self.assertRaises(hold.RecordError):
            hold.hold_range(sweep(25, 8, lambda drop: 0.0), sweep(25, 52, lambda drop: 3e-3))

    def test_swapped_records_fail(self):
        v_bq = clipped(14, 30)
        with self.assertRaises(hold.RecordError):
            hold.hold_range(sweep(25, 52, v_bq), sweep(25, 8, v_bq))

    def test_command_prints_both_figures(self):
        v_bq = clipped(14, 30)
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, points in (("down", sweep(25, 8, v_bq)), ("up", sweep(25, 52, v_bq))):
                path = os.path.join(folder, f"range_{name}.txt")
                with open(path, "w") as handle:
                    for drop, value in points:
                        handle.write(f" {drop:.8e}  {drop:.8e}  {value:.8e}\n")
                paths.append(path)
            result = run(["python3", "tools/hold_range.py"] + paths)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["drop_min_mv"]), 11.6, delta=0.25)
        self.assertAlmostEqual(float(figures["drop_max_mv"]), 32.4, delta=0.25)

    def test_missing_record_fails(self):
        result = run(["python3", "tools/hold_range.py", "/nonexistent/range_down.txt", "/nonexistent/range_up.txt"])
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_record_fails(self):
        garbled = f"{CASES}/hold_range_garbled.txt"
        result = run(["python3", "tools/hold_range.py", garbled, garbled])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unparsed", result.stderr)


if __name__ == "__main__":
    unittest.main()

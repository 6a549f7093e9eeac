# ============================================================================
# test_margin.py      decision margin and op hand-over of the mismatch bench
# ============================================================================

import os
import unittest

from common import CASES, load_module

mismatch = load_module("mismatch", "benches/mismatch.py")

HALF = 250e-9


def synthetic(levels, sides, v_bq=-0.4e-3, lead_ns=3000.0, polarity=1.0, step=10e-9):
    """A slicer-input record whose half bit k holds v_bq + polarity*side*level
    over its whole length, with the pattern at 1 where side is +1."""
    times, level, pattern = [], [], []
    end = lead_ns * 1e-9 + len(levels) * HALF + 1e-6
    time = 0.0
    while time <= end:
        half = int((time - lead_ns * 1e-9) // HALF)
        if 0 <= half < len(levels):
            amplitude, side = levels[half], sides[half]
        else:
            amplitude, side = 20e-3, 1.0
        times.append(time)
        level.append(v_bq + polarity * side * amplitude)
        pattern.append(1.0 if side > 0 else 0.0)
        time += step
    return times, level, pattern


def instants(bits):
    return mismatch.sampling_instants(3000.0, bits)


class Margin(unittest.TestCase):

    sides = [1.0, -1.0, -1.0, 1.0, 1.0, 1.0, -1.0, 1.0]

    def test_smallest_level_less_distance(self):
        levels = [20e-3] * 8
        levels[5] = 12e-3
        times, level, pattern = synthetic(levels, self.sides)
        margin = mismatch.decision_margin(times, level, pattern, -0.4e-3, 5e-3, instants(4))
        self.assertAlmostEqual(margin, 7e-3, delta=1e-6)

    def test_smallest_level_first_or_last(self):
        for small, other in ((0, 7), (7, 0)):
            levels = [20e-3] * 8
            levels[small] = 9e-3
            levels[other] = 11e-3
            times, level, pattern = synthetic(levels, self.sides)
            margin = mismatch.decision_margin(times, level, pattern, -0.4e-3, 5e-3, instants(4))
            self.assertAlmostEqual(margin, 4e-3, delta=1e-6)

    def test_inverted_chain_has_the_same_margin(self):
        levels = [20e-3] * 8
        levels[2] = 15e-3
        times, level, pattern = synthetic(levels, self.sides, polarity=-1.0)
        margin = mismatch.decision_margin(times, level, pattern, -0.4e-3, 5e-3, instants(4))
        self.assertAlmostEqual(margin, 10e-3, delta=1e-6)

    def test_level_on_the_wrong_side_is_negative(self):
        levels = [20e-3] * 8
        levels[3] = -3e-3
        times, level, pattern = synthetic(levels, self.sides)
        margin = mismatch.decision_margin(times, level, pattern, -0.4e-3, 5e-3, instants(4))
        self.assertAlmostEqual(margin, -8e-3, delta=1e-6)

    def test_levels_taken_from_v_bq(self):
        levels = [20e-3] * 8
        times, level, pattern = synthetic(levels, self.sides, v_bq=3e-3)
        margin = mismatch.decision_margin(times, level, pattern, 3e-3, 5e-3, instants(4))
        self.assertAlmostEqual(margin, 15e-3, delta=1e-6)

    def test_instants_of_the_decoder(self):
        times = instants(127)
        self.assertEqual(len(times), 254)
        self.assertAlmostEqual(times[0], 3225e-9)
        self.assertAlmostEqual(times[1], 3475e-9)
        self.assertAlmostEqual(times[-1], (3000 + 253 * 250 + 225) * 1e-9)

    def test_short_record_fails(self):
        times, level, pattern = synthetic([20e-3] * 8, self.sides)
        with self.assertRaises(mismatch.BenchError):
            mismatch.decision_margin(times, level, pattern, 0.0, 5e-3, instants(8))

    def test_garbled_record_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.record(os.path.join(CASES, "slicer_in_garbled.txt"))

    def test_missing_record_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.record(os.path.join(CASES, "no_such_record.txt"))


class Nodeset(unittest.TestCase):

    def test_circuit_nodes_only(self):
        lines = mismatch.nodeset(os.path.join(CASES, "op_nodes.txt")).splitlines()
        self.assertEqual(lines, [".nodeset v(vdd)=1.2", ".nodeset v(amm_p)=0.024975",
                                 ".nodeset v(xdut.tap)=0.3796455"])

    def test_garbled_dump_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.nodeset(os.path.join(CASES, "op_nodes_garbled.txt"))

    def test_missing_dump_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.nodeset(os.path.join(CASES, "no_such_dump.txt"))


if __name__ == "__main__":
    unittest.main()

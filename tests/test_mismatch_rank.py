# ============================================================================
# test_mismatch_rank.py   seed ranking and header handling of the mismatch bench
# ============================================================================

import unittest

from common import load_module

mismatch = load_module("mismatch", "benches/mismatch.py")

HEADER = (".lib models.lib mos_tt_mismatch\n"
          ".option seed=1 method=gear reltol=1e-4\n"
          ".temp 27\n")


class Ranking(unittest.TestCase):

    def test_offsets_that_cancel_rank_below_offsets_that_add(self):
        # servo +3 mV with slicer +3 mV sees 6 mV each way; with slicer -3 mV, 12 mV one way
        cancel = (3e-3, 6e-3, -6e-3)
        add = (3e-3, 0.0, -12e-3)
        self.assertAlmostEqual(mismatch.trip_distance(*cancel), 6e-3)
        self.assertAlmostEqual(mismatch.trip_distance(*add), 12e-3)
        self.assertEqual(mismatch.worst_seed({1: cancel, 2: add}), 2)
        self.assertEqual(mismatch.worst_seed({1: add, 2: cancel}), 1)

    def test_upper_and_lower_trip_both_count(self):
        upper = (0.0, 10e-3, -6e-3)
        lower = (0.0, 6e-3, -8e-3)
        self.assertEqual(mismatch.worst_seed({5: upper, 9: lower}), 5)
        self.assertEqual(mismatch.worst_seed({5: lower, 9: upper}), 9)

    def test_no_result_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.worst_seed({})

    def test_seeds_of_each_sample(self):
        self.assertEqual(mismatch.seeds_for(1), list(range(1, 21)))
        self.assertEqual(mismatch.seeds_for(2), list(range(21, 41)))

    def test_only_the_seed_changes(self):
        text = mismatch.reseeded(HEADER, 37)
        self.assertEqual(text, HEADER.replace("seed=1 ", "seed=37 "))

    def test_header_without_seed_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.reseeded(".temp 27\n", 3)

    def test_points_agree_within_one_percent(self):
        mismatch.agree(1, 2.0e-3, 2.015e-3, "in the sweep")
        mismatch.agree(1, 2.015e-3, 2.0e-3, "in the sweep")
        with self.assertRaises(mismatch.BenchError):
            mismatch.agree(1, 2.0e-3, 2.03e-3, "in the sweep")
        with self.assertRaises(mismatch.BenchError):
            mismatch.agree(1, 2.0e-3, -2.0e-3, "in the sweep")

    def test_points_near_zero_agree_within_the_floor(self):
        mismatch.agree(13, 4.58e-7, 4.51e-7, "in the sweep")
        mismatch.agree(13, 0.0, 9e-6, "in the transient")
        with self.assertRaises(mismatch.BenchError):
            mismatch.agree(13, 4.58e-7, 20e-6, "in the sweep")
        with self.assertRaises(mismatch.BenchError):
            mismatch.agree(13, 20e-6, 4.58e-7, "in the sweep")

    def test_missing_figure_fails(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.figures("v_bq = 1e-3\nprobe_up = 5e-3\n", ("v_bq", "probe_up", "probe_down"))

    def test_garbled_figure_is_not_read(self):
        with self.assertRaises(mismatch.BenchError):
            mismatch.figures("v_bq = 1e-3\nprobe_up = five\nprobe_down = -5e-3\n",
                             ("v_bq", "probe_up", "probe_down"))


if __name__ == "__main__":
    unittest.main()

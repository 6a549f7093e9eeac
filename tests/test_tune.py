# ============================================================================
# test_tune.py        fc code choice and typical header of the tune bench
# ============================================================================

import os
import unittest

from common import ROOT, load_module

tune = load_module("tune", "benches/tune.py")

HEADER = ("* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs\n"
          ".lib /models/cornerMOSlv.lib mos_ss\n"
          ".lib /models/cornerMOShv.lib mos_ss\n"
          ".lib /models/cornerRES.lib res_wcs\n"
          ".lib /models/cornerCAP.lib cap_wcs\n"
          ".lib /models/cornerHBT.lib hbt_wcs\n"
          ".lib /models/cornerDIO.lib dio_ss\n"
          ".option seed=1 method=gear reltol=1e-4\n"
          ".temp -20\n"
          ".param vdd=1.08\n"
          ".param ipa_ma=25\n")

TYPICAL = {"mos": "tt", "dio": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 1.2, "temp": 27.0}


class Choice(unittest.TestCase):

    def test_known_answer(self):
        # slow corner: every code low, code 11 nearest the typical 6.1766 MHz
        f0 = {0: 4.7588, 1: 5.1932, 2: 5.6922, 3: 6.0404}
        self.assertEqual(tune.nearest_code(f0, 6.1766), 3)
        self.assertAlmostEqual(tune.error_pct(f0[3], 6.1766), -2.205, places=3)

    def test_unequal_values_in_both_orders(self):
        self.assertEqual(tune.nearest_code({0: 7.0, 1: 9.0, 2: 8.1, 3: 10.0}, 8.0), 2)
        self.assertEqual(tune.nearest_code({0: 8.1, 1: 9.0, 2: 7.0, 3: 10.0}, 8.0), 0)

    def test_sign_of_the_error(self):
        self.assertAlmostEqual(tune.error_pct(7.2, 8.0), -10.0)
        self.assertAlmostEqual(tune.error_pct(8.8, 8.0), 10.0)

    def test_tie_goes_to_the_default_code(self):
        self.assertEqual(tune.nearest_code({0: 7.0, 1: 8.5, 2: 7.5, 3: 9.5}, 8.0), 1)
        self.assertEqual(tune.nearest_code({0: 7.5, 1: 8.5, 2: 7.0, 3: 9.5}, 8.0), 1)

    def test_tie_away_from_the_default_goes_to_the_nearer_code(self):
        self.assertEqual(tune.nearest_code({0: 8.5, 1: 9.0, 2: 6.0, 3: 7.5}, 8.0), 0)
        self.assertEqual(tune.nearest_code({0: 7.5, 1: 9.0, 2: 6.0, 3: 8.5}, 8.0), 0)
        self.assertEqual(tune.nearest_code({0: 5.0, 1: 6.0, 2: 8.5, 3: 7.5}, 8.0), 2)
        self.assertEqual(tune.nearest_code({0: 5.0, 1: 6.0, 2: 7.5, 3: 8.5}, 8.0), 2)

    def test_tie_at_equal_distance_from_the_default_goes_to_the_lower_code(self):
        self.assertEqual(tune.nearest_code({0: 7.5, 1: 9.0, 2: 8.5, 3: 10.0}, 8.0), 0)
        self.assertEqual(tune.nearest_code({0: 8.5, 1: 9.0, 2: 7.5, 3: 10.0}, 8.0), 0)

    def test_missing_code_fails(self):
        with self.assertRaises(tune.BenchError):
            tune.nearest_code({0: 7.0, 1: 8.0, 3: 9.0}, 8.0)

    def test_garbled_figure_fails(self):
        for bad in (float("nan"), float("inf"), -8.0, 0.0, "8.0", None):
            with self.subTest(bad=bad), self.assertRaises(tune.BenchError):
                tune.nearest_code({0: 7.0, 1: bad, 2: 9.0, 3: 10.0}, 8.0)
            with self.subTest(target=bad), self.assertRaises(tune.BenchError):
                tune.nearest_code({0: 7.0, 1: 8.0, 2: 9.0, 3: 10.0}, bad)


class Figures(unittest.TestCase):

    def test_figure_is_read(self):
        self.assertEqual(tune.figures("f0_mhz = 6.1766e+00\ngain_db = 14\n", ("f0_mhz",)), {"f0_mhz": 6.1766})

    def test_missing_figure_fails(self):
        with self.assertRaises(tune.BenchError):
            tune.figures("gain_db = 14\n", ("f0_mhz",))

    def test_garbled_figure_fails(self):
        with self.assertRaises(tune.BenchError):
            tune.figures("f0_mhz = 6.17.66\n", ("f0_mhz",))


class Header(unittest.TestCase):

    def test_corner_becomes_typical(self):
        text = tune.typical_header(HEADER, TYPICAL)
        self.assertIn("cornerMOSlv.lib mos_tt\n", text)
        self.assertIn("cornerMOShv.lib mos_tt\n", text)
        self.assertIn("cornerRES.lib res_typ\n", text)
        self.assertIn("cornerCAP.lib cap_typ\n", text)
        self.assertIn("cornerHBT.lib hbt_typ\n", text)
        self.assertIn("cornerDIO.lib dio_tt\n", text)
        self.assertIn("\n.temp 27\n", text)
        self.assertIn("\n.param vdd=1.2\n", text)
        self.assertIn("seed=1 ", text)
        self.assertIn(".param ipa_ma=25\n", text)
        self.assertNotIn("_ss", text)
        self.assertNotIn("_wcs", text)

    def test_mismatch_sections_keep_their_suffix(self):
        text = tune.typical_header(HEADER.replace("mos_ss\n", "mos_ss_mismatch\n"), TYPICAL)
        self.assertIn("mos_tt_mismatch\n", text)

    def test_nothing_to_replace_fails(self):
        for line in (".temp -20\n", ".param vdd=1.08\n", ".lib /models/cornerCAP.lib cap_wcs\n"):
            with self.subTest(line=line), self.assertRaises(tune.BenchError):
                tune.typical_header(HEADER.replace(line, ""), TYPICAL)

    def test_limits_corner_is_read(self):
        corner = tune.typical_corner(os.path.join(ROOT, "signoff", "amrx.limits.toml"))
        self.assertEqual(corner, TYPICAL)

    def test_missing_limits_fails(self):
        with self.assertRaises(tune.BenchError):
            tune.typical_corner(os.path.join(ROOT, "signoff", "none.limits.toml"))


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_loops_open.py  CMFB loop breaks and run parameters of the loops bench
# ============================================================================

import os
import re
import unittest

from common import CASES, ROOT, load_module

loops = load_module("loops", "benches/loops.py")

SCHEMATIC = os.path.join(ROOT, "spice", "amrx_biquad.spice")
EXTRACTED = os.path.join(CASES, "biquad_extracted_loads.spice")


def read(path):
    with open(path) as handle:
        return handle.read()


def pins_of(text, net):
    return len(re.findall(rf"(?m)^[^.*].*\b{net}\b", text))


class Opening(unittest.TestCase):

    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)

    def tearDown(self):
        os.chdir(self.cwd)

    def test_extracted_load_gates_move_to_the_load_side(self):
        text = loops.opened_biquad("* cells\n" + read(EXTRACTED))
        self.assertIn(".subckt amrx_biquad_open ", text)
        self.assertEqual(pins_of(text, "b_cmfb1"), 14)
        self.assertEqual(pins_of(text, "b_cmfb2"), 2)
        # output diodes, the pair's drain and the wiring stay on the driver side
        self.assertEqual(pins_of(text, "a_cmfb1"), 3)
        self.assertEqual(pins_of(text, "a_cmfb2"), 2)
        self.assertNotRegex(text, r"\bcm[12]\b")

    def test_schematic_cmfb_instances_drive_the_driver_side(self):
        text = loops.opened_biquad(read(SCHEMATIC))
        self.assertRegex(text, r"(?m)^Xcm1 .* a_cmfb1 +amrx_cmfb$")
        self.assertRegex(text, r"(?m)^Xcm2 .* a_cmfb2 +amrx_cmfb$")
        self.assertEqual(pins_of(text, "b_cmfb1"), 7)
        self.assertEqual(pins_of(text, "b_cmfb2"), 1)
        self.assertNotRegex(text, r"\bcm[12]\b")

    def test_missing_load_fails(self):
        text = read(EXTRACTED)
        cut = text.replace("X0 v1n cm1 vdd", "X0 v1n net_9 vdd", 1)
        with self.assertRaises(loops.BenchError):
            loops.opened_biquad(cut)

    def test_netlist_without_biquad_fails(self):
        with self.assertRaises(loops.BenchError):
            loops.opened_biquad(".subckt amrx_servo vdd vss\n.ends amrx_servo\n")


class Parameters(unittest.TestCase):

    DECK = ".param ipa_ma = 25\n.param gain_code = 1\n.param all_loops = 1\nvdd vdd 0 {vdd}\n"

    def test_set_values_replace_defaults(self):
        text = loops.with_parameters(self.DECK, {"SIGNOFF_GAIN_CODE": "3", "SIGNOFF_ALL_LOOPS": "0"})
        self.assertIn(".param gain_code = 3\n", text)
        self.assertIn(".param all_loops = 0\n", text)
        self.assertIn(".param ipa_ma = 25\n", text)

    def test_unset_values_keep_defaults(self):
        self.assertEqual(loops.with_parameters(self.DECK, {"SIGNOFF_CORNER": "tt"}), self.DECK)

    def test_loops_read_by_the_post(self):
        self.assertEqual(loops.loop_names(1), ["sense", "servo", "cmfb=cmfb1", "cmfb=cmfb2"])
        self.assertEqual(loops.loop_names(0), ["sense"])


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_wiring.py      integrator wiring and p-n coupling against hand sums
# ============================================================================

import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import wiring  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def read(name):
    with open(case(name)) as handle:
        return wiring.figures(wiring.capacitors(wiring.cell_body(handle.read())))


class Wiring(unittest.TestCase):

    def test_known_answer(self):
        # v1p: 60 + 4 + 20 + 4.5 fF, v1n: 4 + 50 + 3 + 2.5 fF, inp to v1n 3 + 2.5 fF
        nodes, worst, pair = read("wiring_extracted.spice")
        self.assertAlmostEqual(nodes["v1p"], 88.5, places=6)
        self.assertAlmostEqual(nodes["v1n"], 59.5, places=6)
        self.assertAlmostEqual(max(nodes.values()), 88.5, places=6)
        self.assertAlmostEqual(worst, 5.5, places=6)
        self.assertEqual(pair, ("inp", "v1n"))

    def test_worst_in_both_orders(self):
        nodes, worst, pair = read("wiring_swapped.spice")
        self.assertAlmostEqual(max(nodes.values()), 88.5, places=6)
        self.assertAlmostEqual(nodes["v1n"], 88.5, places=6)
        self.assertAlmostEqual(worst, 5.5, places=6)
        self.assertEqual(pair, ("v1p", "inn"))

    def test_printed_figures(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(wiring.main(["wiring.py", case("wiring_extracted.spice")]), 0)
        self.assertIn("integrator_wiring_ff = 88.50", printed.getvalue())
        self.assertIn("pn_coupling_ff = 5.500", printed.getvalue())

    def test_garbled_value_fails(self):
        with self.assertRaises(wiring.WiringError):
            read("wiring_garbled.spice")

    def test_schematic_fails(self):
        with self.assertRaises(wiring.WiringError):
            read("wiring_schematic.spice")
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(wiring.main(["wiring.py", case("wiring_schematic.spice")]), 1)

    def test_missing_file_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(wiring.main(["wiring.py", case("no_such.spice")]), 1)

    def test_other_cell_fails(self):
        with self.assertRaises(wiring.WiringError):
            wiring.cell_body(".subckt amrx_servo a b\nC1 a b 1f\n.ends\n")


if __name__ == "__main__":
    unittest.main()

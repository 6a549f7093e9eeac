# ============================================================================
# test_chain_point.py  start values that the swept benches hand their decks
# ============================================================================

import os
import tempfile
import unittest

from common import load_module

point = load_module("chain_point", "benches/chain_point.py")

DUMP = ("i-sweep amm_p i-sweep vdd#branch n.xdut.xammeter.nr1#flow(b_re1) xdut.tap\n"
        "2.5e-02 2.5e-02 2.5e-02 -1e-3 1e-9 0.34\n"
        "3.5e-02 3.5e-02 3.5e-02 -1e-3 1e-9 0.48\n")


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class LastPoint(unittest.TestCase):

    def test_last_row_of_the_sweep_gives_node_values_only(self):
        path = written(DUMP)
        try:
            lines = point.last_point_nodeset(path).splitlines()
        finally:
            os.unlink(path)
        self.assertEqual(lines, [".nodeset v(amm_p)=0.035", ".nodeset v(xdut.tap)=0.48"])

    def test_nan_at_the_last_point_fails(self):
        path = written(DUMP.replace("0.48", "nan"))
        try:
            with self.assertRaises(point.BenchError):
                point.last_point_nodeset(path)
        finally:
            os.unlink(path)

    def test_header_alone_fails(self):
        path = written(DUMP.splitlines()[0] + "\n")
        try:
            with self.assertRaises(point.BenchError):
                point.last_point_nodeset(path)
        finally:
            os.unlink(path)


class AmmeterTemperature(unittest.TestCase):

    def test_factor_follows_the_kit_coefficients(self):
        self.assertAlmostEqual(point.temp_factor(".option seed=1\n.temp 27\n"), 1.0)
        self.assertAlmostEqual(point.temp_factor(".temp 85.0\n"), 1 + 3100e-6 * 58 + 0.3e-6 * 58 * 58)
        self.assertAlmostEqual(point.temp_factor(".temp -20\n"), 1 - 3100e-6 * 47 + 0.3e-6 * 47 * 47)

    def test_header_without_temperature_fails(self):
        with self.assertRaises(point.BenchError):
            point.temp_factor(".option seed=1\n")


if __name__ == "__main__":
    unittest.main()

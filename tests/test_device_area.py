# ============================================================================
# test_device_area.py  device footprints against hand sums
# ============================================================================

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import device_area  # noqa: E402


def cells(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return device_area.read_netlist(handle.read())


class DeviceArea(unittest.TestCase):

    def test_unit_cell(self):
        # nmos 3 x (1 + 0.4) x (2 + 1.5) = 14.7, rppd 0.9 x 11 = 9.9, wire load 0
        self.assertAlmostEqual(device_area.cell_area_um2(cells("area_cells.spice"), "unit"), 24.6, places=6)

    def test_copies_and_hierarchy(self):
        # two units and two 10.6 x 10.6 capacitors
        self.assertAlmostEqual(device_area.cell_area_um2(cells("area_cells.spice"), "pair"),
                               2 * 24.6 + 2 * 10.6 * 10.6, places=6)

    def test_missing_length_fails(self):
        with self.assertRaises(device_area.AreaError):
            device_area.cell_area_um2(cells("area_garbled.spice"), "broken")

    def test_unknown_cell_fails(self):
        with self.assertRaises(device_area.AreaError):
            device_area.cell_area_um2(cells("area_cells.spice"), "nothere")

    def test_missing_file_fails(self):
        self.assertEqual(device_area.main(["device_area.py", os.path.join(HERE, "cases", "no_such.spice"), "unit"]), 1)


if __name__ == "__main__":
    unittest.main()

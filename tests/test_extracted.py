# ============================================================================
# test_extracted.py   the merged extraction's netlist writer on hand cases
# ============================================================================

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import extracted  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def write(raw_name):
    return extracted.netlist(case(raw_name), case("extracted_schematic.spice"), "cellx")


class Extracted(unittest.TestCase):

    def test_known_answer(self):
        text, count, farads = write("extracted_raw.spice")
        lines = text.splitlines()
        # schematic name and port order, not the extraction's
        self.assertIn(".subckt cellx in out vdd vss", lines)
        self.assertEqual(lines[-1], ".ends cellx")
        # two MOS, the MIM and the resistor; the shorted dummy X2 left out
        self.assertEqual(count, 4)
        self.assertFalse(any(line.startswith("X2 ") for line in lines))
        self.assertIn("X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u M=3 pre_layout=0", lines)
        self.assertIn("X3 probe out cap_cmim l=8u w=8u", lines)
        # 1.5 fF + 0.25 pF + 30 aF; the 0 F one and both on the floating
        # a_10_20# left out
        self.assertAlmostEqual(farads * 1e15, 251.53, places=6)
        kept = [line.split()[0] for line in lines if line.startswith("C")]
        self.assertEqual(kept, ["C0", "C1", "C5"])

    def test_values(self):
        self.assertAlmostEqual(extracted.value("0.25p"), 0.25e-12, places=20)
        self.assertAlmostEqual(extracted.value("30a"), 30e-18, places=25)
        self.assertAlmostEqual(extracted.value("2.5e-15"), 2.5e-15, places=25)
        self.assertEqual(extracted.value("0"), 0.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(extracted.ExtractError):
            write("extracted_garbled.spice")

    def test_port_without_device_fails(self):
        with self.assertRaises(extracted.ExtractError):
            write("extracted_no_port.spice")

    def test_two_subcircuits_fail(self):
        with self.assertRaises(extracted.ExtractError):
            write("extracted_two_cells.spice")

    def test_wrong_cell_fails(self):
        with self.assertRaises(extracted.ExtractError):
            extracted.netlist(case("extracted_raw.spice"), case("extracted_schematic.spice"), "celly")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out.spice")
            with contextlib.redirect_stderr(io.StringIO()):
                code = extracted.main(["extracted.py", os.path.join(folder, "none.spice"),
                                       os.path.join(HERE, "cases", "extracted_schematic.spice"), "cellx", out])
            self.assertEqual(code, 1)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()

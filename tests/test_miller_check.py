# ============================================================================
# test_miller_check.py   decoder and step windows on known records
# ============================================================================

import os
import tempfile
import unittest

from common import BUILD, CASES, level_at, pattern_changes, run, write_record

DECODER = os.path.join(BUILD, "sim", "miller_tb.vvp")
LEAD_S = 3e-6
BIT_S = 500e-9
HALF_S = 250e-9


def bit_start(index):
    return LEAD_S + index * BIT_S


class Decoder(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.ber = pattern_changes(os.path.join(BUILD, "stim", "ber.inc"))
        cls.step = pattern_changes(os.path.join(BUILD, "stim", "step.inc"))
        cls.folder = tempfile.mkdtemp(prefix="miller_")

    def decode(self, level, bits, end_s, *extra):
        record = os.path.join(self.folder, "rx_out.txt")
        write_record(record, level, end_s)
        result = run(["vvp", "-n", DECODER, f"+samples={record}", "+vth=0.6",
                      "+lead_ns=3000", f"+bits={bits}", *extra])
        self.assertEqual(result.returncode, 0, result.stderr + result.stdout)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name.strip()] = float(value)
        return figures

    def clean(self, changes):
        return lambda time: level_at(changes, time)

    def with_wrong_bits(self, changes, wrong):
        # inverting a second half changes that bit alone
        def level(time):
            value = level_at(changes, time)
            for index in wrong:
                if bit_start(index) + HALF_S <= time < bit_start(index) + BIT_S:
                    return 1 - value
            return value
        return level

    def test_clean_record_has_no_errors(self):
        figures = self.decode(self.clean(self.ber), 127, 66.8e-6)
        self.assertEqual(figures["bit_errors"], 0)
        self.assertEqual(figures["bits_checked"], 127)

    def test_inverted_line_decodes_the_same(self):
        clean = self.clean(self.ber)
        figures = self.decode(lambda time: 1 - clean(time), 127, 66.8e-6)
        self.assertEqual(figures["bit_errors"], 0)

    def test_each_wrong_bit_counts_once(self):
        figures = self.decode(self.with_wrong_bits(self.ber, [10, 11, 90]), 127, 66.8e-6)
        self.assertEqual(figures["bit_errors"], 3)

    def test_delay_within_allowance(self):
        clean = self.clean(self.ber)
        figures = self.decode(lambda time: clean(time - 150e-9), 127, 66.8e-6)
        self.assertEqual(figures["bit_errors"], 0)

    def test_delay_past_allowance_fails(self):
        clean = self.clean(self.ber)
        figures = self.decode(lambda time: clean(time - 240e-9), 127, 66.8e-6)
        self.assertGreater(figures["bit_errors"], 30)

    def test_half_bit_shift_fails(self):
        clean = self.clean(self.ber)
        figures = self.decode(lambda time: clean(time + HALF_S), 127, 66.8e-6)
        self.assertGreater(figures["bit_errors"], 30)

    def test_worse_window_first(self):
        wrong = list(range(0, 10)) + [35, 36, 37]
        figures = self.decode(self.with_wrong_bits(self.step, wrong), 70, 38.2e-6,
                              "+step_a=0", "+step_b=35")
        self.assertAlmostEqual(figures["first_bit_a_us"], 5.0)
        self.assertAlmostEqual(figures["first_bit_b_us"], 1.5)
        self.assertAlmostEqual(figures["first_bit_us"], 5.0)

    def test_worse_window_second(self):
        wrong = [0, 1, 2] + list(range(35, 45))
        figures = self.decode(self.with_wrong_bits(self.step, wrong), 70, 38.2e-6,
                              "+step_a=0", "+step_b=35")
        self.assertAlmostEqual(figures["first_bit_a_us"], 1.5)
        self.assertAlmostEqual(figures["first_bit_b_us"], 5.0)
        self.assertAlmostEqual(figures["first_bit_us"], 5.0)

    def test_later_error_restarts_the_window(self):
        # a lone error late in the window sets the figure, not the early burst
        wrong = [0, 1, 2, 30]
        figures = self.decode(self.with_wrong_bits(self.step, wrong), 70, 38.2e-6,
                              "+step_a=0", "+step_b=35")
        self.assertAlmostEqual(figures["first_bit_a_us"], 15.5)

    def test_no_correct_bit_scores_the_window(self):
        wrong = [34]
        figures = self.decode(self.with_wrong_bits(self.step, wrong), 70, 38.2e-6,
                              "+step_a=0", "+step_b=35")
        self.assertAlmostEqual(figures["first_bit_a_us"], 17.5)
        self.assertAlmostEqual(figures["first_bit_us"], 17.5)

    def test_missing_record_fails(self):
        result = run(["vvp", "-n", DECODER, "+samples=/nonexistent/rx_out.txt", "+vth=0.6",
                      "+lead_ns=3000", "+bits=127"])
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_record_fails(self):
        result = run(["vvp", "-n", DECODER, f"+samples={CASES}/rx_out_garbled.txt", "+vth=0.6",
                      "+lead_ns=3000", "+bits=127"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unparsed", result.stdout + result.stderr)

    def test_short_record_fails(self):
        result = run(["vvp", "-n", DECODER, f"+samples={CASES}/rx_out_short.txt", "+vth=0.6",
                      "+lead_ns=3000", "+bits=127"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ends at", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()

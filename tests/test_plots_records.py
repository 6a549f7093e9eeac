# ============================================================================
# test_plots_records.py   record readers of the datasheet plots
# ============================================================================

import os
import shutil
import tempfile
import unittest

from common import CASES, load_module

plots = load_module("plots", "tools/plots.py")


class Run(unittest.TestCase):
    """A run folder laid out as signoff lays it, spec/BENCH/CORNER/FILE."""

    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="plots_")

    def tearDown(self):
        shutil.rmtree(self.run)

    def place(self, case, bench, corner, name):
        folder = os.path.join(self.run, "spec", bench, corner)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))


class Gain(Run):

    def test_known_record(self):
        self.place("plot_gain.txt", "ac", "slow", "gain.txt")
        frequency, gain = plots.gain_record(self.run, "slow")
        self.assertEqual(frequency, [1e3, 1e6, 7.098747e6, 8e7])
        self.assertEqual(gain, [-1.5218964048, 39.93255, 36.93255, -23.43207])

    def test_garbled_record_fails(self):
        self.place("plot_gain_garbled.txt", "ac", "tt", "gain.txt")
        with self.assertRaisesRegex(plots.RecordError, "gain.txt: garbled line 3"):
            plots.gain_record(self.run, "tt")

    def test_missing_record_fails(self):
        self.place("plot_gain.txt", "ac", "tt", "gain.txt")
        with self.assertRaisesRegex(plots.RecordError, os.path.join("fast", "gain.txt") + ": missing"):
            plots.gain_record(self.run, "fast")

    def test_record_without_header_fails(self):
        self.place("plot_step_rx_out.txt", "ac", "tt", "gain.txt")
        with self.assertRaisesRegex(plots.RecordError, "header"):
            plots.gain_record(self.run, "tt")


class Step(Run):

    def test_known_records(self):
        self.place("plot_step_rx_out.txt", "step", "tt", "rx_out.txt")
        self.place("plot_step_v_bq.txt", "step", "tt", "v_bq.txt")
        (rx_time, rx_out), (bq_time, v_bq) = plots.step_records(self.run)
        self.assertEqual(rx_time, [0.0, 3e-6, 4.5e-6, 5e-6, 5.32e-5])
        self.assertEqual(rx_out, [1.2, 1.2, 0.0, 1.2, 0.0])
        self.assertEqual(bq_time, [0.0, 3e-6, 3.5e-6, 8e-6, 5.32e-5])
        self.assertEqual(v_bq, [-5e-4, -5e-4, 0.62, 0.021, -4e-4])

    def test_garbled_record_fails(self):
        self.place("rx_out_garbled.txt", "step", "tt", "rx_out.txt")
        self.place("plot_step_v_bq.txt", "step", "tt", "v_bq.txt")
        with self.assertRaisesRegex(plots.RecordError, "rx_out.txt: garbled line 3"):
            plots.step_records(self.run)

    def test_record_that_stops_before_the_second_step_window_fails(self):
        self.place("plot_step_rx_out.txt", "step", "tt", "rx_out.txt")
        self.place("plot_step_v_bq_short.txt", "step", "tt", "v_bq.txt")
        with self.assertRaisesRegex(plots.RecordError, "v_bq.txt: ends at 28 us"):
            plots.step_records(self.run)

    def test_missing_record_fails(self):
        self.place("plot_step_rx_out.txt", "step", "tt", "rx_out.txt")
        with self.assertRaisesRegex(plots.RecordError, "v_bq.txt: missing"):
            plots.step_records(self.run)


class Ber(Run):

    def test_known_record(self):
        self.place("plot_ber_sweep.csv", "model", "tt", "ber_sweep.csv")
        self.assertEqual(plots.ber_record(self.run),
                         [(0.2, 10000, 41), (0.25, 10000, 3), (0.3, 10000, 0), (0.4, 10000, 0), (0.5, 10000, 0)])

    def test_garbled_record_fails(self):
        self.place("plot_ber_sweep_garbled.csv", "model", "tt", "ber_sweep.csv")
        with self.assertRaisesRegex(plots.RecordError, "ber_sweep.csv: garbled line 3"):
            plots.ber_record(self.run)

    def test_more_errors_than_bits_fails(self):
        path = os.path.join(self.run, "spec", "model", "tt")
        os.makedirs(path)
        with open(os.path.join(path, "ber_sweep.csv"), "w") as handle:
            handle.write("step_mv,bits,bit_errors\n0.3,100,101\n")
        with self.assertRaisesRegex(plots.RecordError, "garbled line 2"):
            plots.ber_record(self.run)

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(plots.RecordError, os.path.join("model", "tt", "ber_sweep.csv") + ": missing"):
            plots.ber_record(self.run)


if __name__ == "__main__":
    unittest.main()

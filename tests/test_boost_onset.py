# ============================================================================
# test_boost_onset.py slew-boost onset from servo sweeps
# ============================================================================

import os
import unittest

from common import CASES, load_module

fit = load_module("fit", "tools/fit.py")
bench = load_module("servo_boost", "benches/servo_boost.py")


def sweep(stop, step):
    count = int(round(abs(stop / step)))
    return [index * step for index in range(count + 1)]


def dead_zone(threshold, strength, ceiling):
    return lambda v: min(ceiling, max(0.0, strength * (abs(v) - threshold)))


def record(v_bq, currents):
    """A sweep record as the bench reads it: scale first, then the probes."""
    columns = {"v-sweep": v_bq}
    for port in ("push1", "pull1", "push2", "pull2"):
        columns[f"i(v{port})"] = currents.get(port, [1e-12] * len(v_bq))
    return columns


# ----------------------------------------------------------------------------
# Onset
# ----------------------------------------------------------------------------

class Onset(unittest.TestCase):

    def test_known_onset(self):
        # 1 % of 4 uA at 11.4 uA/V lies 3.5 mV past the 150 mV corner
        v_bq = sweep(0.6, 0.001)
        current = [dead_zone(0.150, 11.4e-6, 4e-6)(v) for v in v_bq]
        self.assertAlmostEqual(fit.boost_onset(v_bq, current), 0.15351, delta=0.0001)

    def test_share_scales_the_onset(self):
        v_bq = sweep(0.6, 0.001)
        current = [dead_zone(0.100, 10e-6, 4e-6)(v) for v in v_bq]
        self.assertAlmostEqual(fit.boost_onset(v_bq, current, 0.01), 0.104, delta=0.0001)
        self.assertAlmostEqual(fit.boost_onset(v_bq, current, 0.02), 0.108, delta=0.0001)

    def test_negative_sweep_gives_a_magnitude(self):
        v_bq = sweep(-0.6, -0.001)
        current = [dead_zone(0.120, 10e-6, 4e-6)(v) for v in v_bq]
        self.assertAlmostEqual(fit.boost_onset(v_bq, current), 0.124, delta=0.0001)

    def test_conducting_at_zero_gives_zero(self):
        v_bq = sweep(0.6, 0.001)
        current = [1e-6 + dead_zone(0.150, 10e-6, 3e-6)(v) for v in v_bq]
        self.assertEqual(fit.boost_onset(v_bq, current), 0.0)

    def test_current_of_the_wrong_sign_fails(self):
        v_bq = sweep(0.6, 0.001)
        current = [-dead_zone(0.150, 10e-6, 4e-6)(v) for v in v_bq]
        with self.assertRaises(fit.FitError):
            fit.boost_onset(v_bq, current)

    def test_sweep_toward_zero_fails(self):
        v_bq = list(reversed(sweep(0.6, 0.001)))
        current = [dead_zone(0.150, 10e-6, 4e-6)(v) for v in v_bq]
        with self.assertRaises(fit.FitError):
            fit.boost_onset(v_bq, current)

    def test_short_or_unequal_records_fail(self):
        with self.assertRaises(fit.FitError):
            fit.boost_onset([0.0, 0.1], [0.0, 1e-6])
        with self.assertRaises(fit.FitError):
            fit.boost_onset(sweep(0.6, 0.001), [0.0] * 10)

    def test_nan_fails(self):
        v_bq = sweep(0.6, 0.001)
        current = [dead_zone(0.150, 10e-6, 4e-6)(v) for v in v_bq]
        current[300] = float("nan")
        with self.assertRaises(fit.FitError):
            fit.boost_onset(v_bq, current)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench(unittest.TestCase):

    def test_lower_path_sets_the_side_in_both_orders(self):
        v_bq = sweep(0.6, 0.001)
        early = [dead_zone(0.110, 10e-6, 4e-6)(v) for v in v_bq]
        late = [dead_zone(0.140, 10e-6, 4e-6)(v) for v in v_bq]
        for push, pull in ((early, late), (late, early)):
            paths = bench.side_onsets(record(v_bq, {"push1": push, "pull1": pull}), "pos", "case")
            self.assertAlmostEqual(min(onset for onset, _ in paths.values()), 0.114, delta=0.0001)
            self.assertAlmostEqual(max(onset for onset, _ in paths.values()), 0.144, delta=0.0001)

    def test_idle_side_that_conducts_fails(self):
        v_bq = sweep(0.6, 0.001)
        working = [dead_zone(0.150, 10e-6, 4e-6)(v) for v in v_bq]
        with self.assertRaises(bench.BenchError):
            bench.side_onsets(record(v_bq, {"push1": working, "pull1": working, "pull2": working}), "pos", "case")

    def test_record_from_file(self):
        data = fit.columns(os.path.join(CASES, "servo_boost_up.txt"), 100)
        paths = bench.side_onsets(data, "pos", "case")
        self.assertAlmostEqual(paths["push1"][0], 0.15351, delta=0.0001)
        self.assertAlmostEqual(paths["pull1"][0], 0.16351, delta=0.0001)
        self.assertAlmostEqual(paths["push1"][1], 4e-6, delta=1e-9)

    def test_garbled_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.columns(os.path.join(CASES, "servo_boost_garbled.txt"), 100)

    def test_missing_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.columns(os.path.join(CASES, "no_such_record.txt"), 100)

    def test_switch_drains_become_ports(self):
        with open(os.path.join(CASES, "servo_boost_cells.spice")) as handle:
            probed = bench.probed_servo(handle.read())
        self.assertIn(".subckt amrx_servo_boost vdd vss ib vcm inp inn out a1 a2 push1 pull1 push2 pull2", probed)
        for line in ("XMSP1 push1 gn1", "XMSN1 pull1 gp1", "XMSP2 push2 gn2", "XMSN2 pull2 gp2"):
            self.assertIn(line, probed)
        self.assertIn("XM4 a1 nl", probed)

    def test_switch_on_the_wrong_node_fails(self):
        with open(os.path.join(CASES, "servo_boost_swapped.spice")) as handle:
            cells = handle.read()
        with self.assertRaises(bench.BenchError):
            bench.probed_servo(cells)

    def test_netlist_without_servo_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.probed_servo(".subckt amrx_bias vdd vss\n.ends\n")


if __name__ == "__main__":
    unittest.main()

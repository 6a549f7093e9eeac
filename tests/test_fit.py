# ============================================================================
# test_fit.py         model parameter fits on responses with known answers
# ============================================================================

import math
import os
import unittest

from common import CASES, chain_like_density, load_module

fit = load_module("fit", "tools/fit.py")
model = load_module("model_bench", "benches/model.py")


def decades(start, stop, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def lowpass2(gain, f0, q):
    return lambda f: gain / (1 + 1j * f / (f0 * q) - (f / f0) ** 2)


def lowpass1(gain, pole):
    return lambda f: gain / (1 + 1j * f / pole)


def sweep(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


def integrator_current(gm, offset, threshold, strength, ceiling):
    """The model's own integrator current law."""
    def current(v_bq):
        v = v_bq + offset
        extra = 0.0
        if abs(v) > threshold:
            extra = math.copysign(min(ceiling, strength * (abs(v) - threshold)), v)
        return gm * v + extra
    return current


def hysteresis(up, down, vdd=1.2):
    """Output of an ideal comparator with trips up and down, swept up then down."""
    rising = sweep(-0.03, 0.03, 0.0001)
    falling = list(reversed(rising))
    return (rising, [vdd if v >= up else 0.0 for v in rising],
            falling, [0.0 if v <= down else vdd for v in falling])


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

class Responses(unittest.TestCase):

    def test_second_order_recovers_f0_and_q(self):
        for f0, q in ((6.2e6, 0.71), (9e6, 0.8), (11e6, 1.2), (4e6, 0.55)):
            freqs = decades(10e3, 200e6)
            gain, fitted_f0, fitted_q = fit.second_order(freqs, [lowpass2(4.6, f0, q)(f) for f in freqs])
            self.assertAlmostEqual(gain, 4.6, delta=0.046)
            self.assertAlmostEqual(fitted_f0 / f0, 1, delta=0.01)
            self.assertAlmostEqual(fitted_q / q, 1, delta=0.01)

    def test_second_order_keeps_an_inverting_sign(self):
        freqs = decades(10e3, 200e6)
        gain, f0, q = fit.second_order(freqs, [lowpass2(-5.0, 9e6, 0.8)(f) for f in freqs])
        self.assertAlmostEqual(gain, -5.0, delta=0.05)
        self.assertAlmostEqual(f0 / 9e6, 1, delta=0.01)
        self.assertAlmostEqual(q / 0.8, 1, delta=0.01)

    def test_second_order_refuses_a_first_order_response(self):
        freqs = decades(10e3, 200e6)
        with self.assertRaises(fit.FitError):
            fit.second_order(freqs, [lowpass1(5.0, 9e6)(f) for f in freqs])

    def test_single_pole(self):
        for pole in (15e6, 20e6, 25e6):
            freqs = decades(10e3, 500e6)
            gain, fitted = fit.single_pole(freqs, [lowpass1(20.0, pole)(f) for f in freqs])
            self.assertAlmostEqual(gain, 20.0, delta=0.01)
            self.assertAlmostEqual(fitted / pole, 1, delta=0.01)

    def test_single_pole_keeps_a_negative_gain(self):
        freqs = decades(10e3, 500e6)
        gain, pole = fit.single_pole(freqs, [lowpass1(-20.0, 20e6)(f) for f in freqs])
        self.assertAlmostEqual(gain, -20.0, delta=0.01)
        self.assertAlmostEqual(pole / 20e6, 1, delta=0.01)

    def test_lowest_frequency_must_be_flat(self):
        # a record that starts at the pole has no flat band to take a gain from
        freqs = decades(20e6, 500e6)
        with self.assertRaises(fit.FitError):
            fit.single_pole(freqs, [lowpass1(20.0, 20e6)(f) for f in freqs])


# ----------------------------------------------------------------------------
# Servo
# ----------------------------------------------------------------------------

class Servo(unittest.TestCase):

    def test_integrator_gm_and_offset(self):
        for gm, offset in ((1e-6, 0.5e-3), (-2e-6, -1e-3)):
            v_bq = sweep(-1, 1, 0.002)
            current = [integrator_current(gm, offset, 0.15, 10e-6, 5e-6)(v) for v in v_bq]
            fitted_gm, fitted_offset = fit.integrator(v_bq, current)
            self.assertAlmostEqual(fitted_gm / gm, 1, delta=0.01)
            self.assertAlmostEqual(fitted_offset, offset, delta=1e-5)

    def test_boost_threshold_strength_and_ceiling(self):
        v_bq = sweep(-1, 1, 0.002)
        current = [integrator_current(1e-6, 0.5e-3, 0.15, 10e-6, 5e-6)(v) for v in v_bq]
        for side in (1, -1):
            threshold, strength, ceiling = fit.boost_side(v_bq, current, 1e-6, 0.5e-3, side, 0.85)
            self.assertAlmostEqual(threshold, 0.15, delta=0.0015)
            self.assertAlmostEqual(strength / 10e-6, 1, delta=0.01)
            self.assertAlmostEqual(ceiling / 5e-6, 1, delta=0.01)

    def test_boost_ceiling_beyond_reach_is_the_current_at_reach(self):
        # the biquad clips at 0.4 V, before the boost reaches its 5 uA ceiling
        v_bq = sweep(-1, 1, 0.002)
        current = [integrator_current(1e-6, 0.0, 0.15, 10e-6, 5e-6)(v) for v in v_bq]
        threshold, strength, ceiling = fit.boost_side(v_bq, current, 1e-6, 0.0, 1, 0.4)
        self.assertAlmostEqual(ceiling, 2.5e-6, delta=0.03e-6)
        self.assertAlmostEqual(threshold, 0.15, delta=0.0015)

    def test_no_boost_fails(self):
        v_bq = sweep(-1, 1, 0.002)
        current = [1e-6 * v for v in v_bq]
        with self.assertRaises(fit.FitError):
            fit.boost_side(v_bq, current, 1e-6, 0.0, 1, 0.85)

    def test_weaker_side_either_order(self):
        strong = (0.12, 12e-6, 6e-6)
        weak = (0.16, 8e-6, 4e-6)
        self.assertEqual(fit.weakest_boost([strong, weak]), weak)
        self.assertEqual(fit.weakest_boost([weak, strong]), weak)

    def test_weaker_side_parameter_by_parameter(self):
        first = (0.16, 12e-6, 4e-6)
        second = (0.12, 8e-6, 6e-6)
        self.assertEqual(fit.weakest_boost([first, second]), (0.16, 8e-6, 4e-6))
        self.assertEqual(fit.weakest_boost([second, first]), (0.16, 8e-6, 4e-6))

    def test_integrating_capacitance(self):
        freqs = [50e3, 125e3, 200e3]
        record = {"frequency": freqs, "real(i(vint))": [-1e-9] * 3,
                  "imag(i(vint))": [-2 * math.pi * f * 15.5e-12 for f in freqs]}
        self.assertAlmostEqual(model.integrating_capacitance(record, "") / 15.5e-12, 1, delta=1e-6)

    def test_negative_capacitance_fails(self):
        freqs = [50e3, 125e3, 200e3]
        record = {"frequency": freqs, "real(i(vint))": [0.0] * 3,
                  "imag(i(vint))": [2 * math.pi * f * 15.5e-12 for f in freqs]}
        with self.assertRaises(model.BenchError):
            model.integrating_capacitance(record, "")


# ----------------------------------------------------------------------------
# Biquad, ammeter and slicer
# ----------------------------------------------------------------------------

class Levels(unittest.TestCase):

    def test_clip_is_the_smaller_swing_either_order(self):
        self.assertAlmostEqual(fit.clip_level([-1.07, -0.5, 0.0, 0.5, 0.85]), 0.85)
        self.assertAlmostEqual(fit.clip_level([-0.85, -0.5, 0.0, 0.5, 1.07]), 0.85)

    def test_clip_needs_both_signs(self):
        with self.assertRaises(fit.FitError):
            fit.clip_level([0.1, 0.5, 0.9])

    def test_ammeter_coefficient_at_the_run_temperature(self):
        r_27, tc1 = fit.ammeter(-20, 0.8535, 1.0, 1.18)
        self.assertAlmostEqual(r_27, 1.0)
        self.assertAlmostEqual(r_27 * (1 + tc1 * (-20 - 27)), 0.8535, places=9)

    def test_ammeter_coefficient_from_85_at_27(self):
        r_27, tc1 = fit.ammeter(27, 1.0, 1.0, 1.174)
        self.assertAlmostEqual(tc1, 0.174 / 58, places=9)

    def test_trip_points_and_hysteresis(self):
        up_sweep, up_out, down_sweep, down_out = hysteresis(0.0021, -0.0009)
        up, down = fit.trip_points(up_sweep, up_out, down_sweep, down_out, 0.6)
        self.assertAlmostEqual(up, 0.0021, delta=0.0001)
        self.assertAlmostEqual(down, -0.0009, delta=0.0001)

    def test_swapped_sweeps_fail(self):
        up_sweep, up_out, down_sweep, down_out = hysteresis(0.0021, -0.0009)
        with self.assertRaises(fit.FitError):
            fit.trip_points(down_sweep, down_out, up_sweep, up_out, 0.6)

    def test_slicer_that_never_switches_fails(self):
        rising = sweep(-0.03, 0.03, 0.0001)
        with self.assertRaises(fit.FitError):
            fit.trip_points(rising, [0.0] * len(rising), rising[::-1], [0.0] * len(rising), 0.6)

    def test_delay_is_the_worse_edge_either_order(self):
        for rise_delay, fall_delay in ((12e-9, 20e-9), (20e-9, 12e-9)):
            times = sweep(0, 1e-6, 0.1e-9)

            def v_in(t):
                if t < 200e-9:
                    return -0.025
                if t < 240e-9:
                    return -0.025 + 0.05 * (t - 200e-9) / 40e-9
                if t < 600e-9:
                    return 0.025
                if t < 640e-9:
                    return 0.025 - 0.05 * (t - 600e-9) / 40e-9
                return -0.025
            up_time = 200e-9 + 0.026 / 0.05 * 40e-9
            down_time = 600e-9 + 0.026 / 0.05 * 40e-9
            out = [1.2 if up_time + rise_delay <= t < down_time + fall_delay else 0.0 for t in times]
            delay = fit.slicer_delay(times, [v_in(t) for t in times], out, 0.001, -0.001, 0.6)
            self.assertAlmostEqual(delay, 20e-9, delta=0.2e-9)


# ----------------------------------------------------------------------------
# Slicer seeds
# ----------------------------------------------------------------------------

class SlicerSeeds(unittest.TestCase):

    def test_worst_seed_either_order(self):
        # seed 4 trips farther down than seed 9 trips up
        self.assertEqual(fit.worst_trips({4: (1.0e-3, -3.2e-3), 9: (2.9e-3, -0.4e-3)}), 4)
        self.assertEqual(fit.worst_trips({4: (2.9e-3, -0.4e-3), 9: (1.0e-3, -3.2e-3)}), 9)

    def test_offset_counts_against_the_wider_band(self):
        # a narrow band shifted up beats a wide centred one
        self.assertEqual(fit.worst_trips({1: (2.0e-3, -2.0e-3), 2: (2.6e-3, 1.0e-3)}), 2)
        self.assertEqual(fit.worst_trips({1: (2.6e-3, 1.0e-3), 2: (2.0e-3, -2.0e-3)}), 1)

    def test_tie_takes_the_lower_seed(self):
        self.assertEqual(fit.worst_trips({7: (2.0e-3, -1.0e-3), 3: (1.0e-3, -2.0e-3)}), 3)

    def test_no_seed_fails(self):
        with self.assertRaises(fit.FitError):
            fit.worst_trips({})

    def test_mismatch_header(self):
        library = os.path.join(CASES, "models_mismatch.lib")
        header = (f"* tt\n.lib {library} mos_tt\n.lib {library} dio_tt\n"
                  ".option seed=1 method=gear reltol=1e-4\n.temp 27\n")
        text = model.mismatch_header(header, 23)
        self.assertIn(f".lib {library} mos_tt_mismatch\n", text)
        self.assertIn(f".lib {library} dio_tt\n", text)
        self.assertIn(".option seed=23 method=gear", text)
        with self.assertRaises(model.BenchError):
            model.mismatch_header(header.replace("seed=1 ", ""), 23)
        with self.assertRaises(model.BenchError):
            model.mismatch_header(header.replace(" mos_tt\n", " mos_ss\n"), 23)


# ----------------------------------------------------------------------------
# Shaped noise
# ----------------------------------------------------------------------------

NOISE_FREQS = decades(1e3, 50e6, 20)[:-1]


def fitted_density(deviations, shape, f):
    return math.sqrt(sum(v * v * p for v, p in zip(deviations, fit.section_densities(f, shape))))


class ShapedNoise(unittest.TestCase):

    def test_flat_density(self):
        tail = (30e6, 0.7, 45e6)
        density = [100e-9] * len(NOISE_FREQS)
        deviations, worst = fit.shaped_noise(NOISE_FREQS, density, *tail)
        shape = fit.noise_shape(*tail)
        for f in decades(3e3, 10e6, 5):
            self.assertAlmostEqual(fitted_density(deviations, shape, f) / 100e-9, 1, delta=0.06)
        # 100 nV/rtHz to 10 MHz is 0.316 mVrms
        power = fit.band_power(lambda f: fitted_density(deviations, shape, f) ** 2, 1e3, 10e6)
        self.assertAlmostEqual(math.sqrt(power) / 0.316e-3, 1, delta=0.03)

    def test_peak_is_followed(self):
        # a resonance of Q = 1 at 200 kHz ten times above a 50 nV/rtHz floor
        tail = (30e6, 0.7, 45e6)
        density = [50e-9 * math.sqrt(1 + 99 / (1 + (f / 200e3 - 200e3 / f) ** 2)) for f in NOISE_FREQS]
        deviations, worst = fit.shaped_noise(NOISE_FREQS, density, *tail)
        shape = fit.noise_shape(*tail)
        self.assertAlmostEqual(fitted_density(deviations, shape, 200e3) / 500e-9, 1, delta=0.1)
        self.assertAlmostEqual(fitted_density(deviations, shape, 5e6) / 50e-9, 1, delta=0.15)
        peak = max(decades(1e3, 30e6, 40), key=lambda f: fitted_density(deviations, shape, f))
        self.assertAlmostEqual(math.log10(peak / 200e3), 0, delta=0.1)

    def test_chain_like_density(self):
        tail = (6.2e6, 0.71, 19e6)
        density = [chain_like_density(f) for f in NOISE_FREQS]
        deviations, worst = fit.shaped_noise(NOISE_FREQS, density, *tail)
        self.assertLess(abs(worst - 1), 0.1)
        self.assertEqual(len(fit.noise_parameters(deviations, *tail)), 5 + 2 * fit.NOISE_SECTIONS)

    def test_bad_records_fail(self):
        tail = (6.2e6, 0.71, 19e6)
        density = [chain_like_density(f) for f in NOISE_FREQS]
        cases = {
            "negative": (NOISE_FREQS, density[:10] + [-density[10]] + density[11:]),
            "nan": (NOISE_FREQS, density[:10] + [float("nan")] + density[11:]),
            "short": (NOISE_FREQS[:60], density[:60]),
            "late start": (NOISE_FREQS[20:], density[20:]),
            "unequal": (NOISE_FREQS, density[:-1]),
            "falling": (NOISE_FREQS[::-1], density[::-1]),
        }
        for case, (freqs, values) in cases.items():
            with self.subTest(case=case):
                with self.assertRaises(fit.FitError):
                    fit.shaped_noise(freqs, values, *tail)

    def test_record_rms(self):
        rms = fit.record_rms(os.path.join(CASES, "quiet_noise.txt"), os.path.join(CASES, "quiet_clean.txt"), least=8)
        self.assertAlmostEqual(rms, 2e-3, delta=1e-9)

    def test_bad_quiet_records_fail(self):
        clean = os.path.join(CASES, "quiet_clean.txt")
        for case in ("quiet_garbled.txt", "quiet_short.txt", "no_such_record.txt"):
            with self.subTest(case=case):
                with self.assertRaises(fit.FitError):
                    fit.record_rms(os.path.join(CASES, case), clean, least=8)
        with self.assertRaises(fit.FitError):
            fit.record_rms(clean, clean)


# ----------------------------------------------------------------------------
# Records and parameter file
# ----------------------------------------------------------------------------

class Records(unittest.TestCase):

    def test_garbled_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.columns(os.path.join(CASES, "fit_garbled.txt"))

    def test_headless_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.columns(os.path.join(CASES, "fit_headless.txt"))

    def test_missing_record_fails(self):
        with self.assertRaises(fit.FitError):
            fit.columns(os.path.join(CASES, "no_such_record.txt"))

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.figures("op1.r_27_ohm = 1.0\n", ("r_27_ohm", "r_85_ohm"))

    def test_figure_behind_a_plot_name(self):
        found = fit.figures("op1.op1.r_run_ohm = 9.98e-01\nr_85_ohm = 1.18\n", ("r_run_ohm", "r_85_ohm"))
        self.assertEqual(found, {"r_run_ohm": 0.998, "r_85_ohm": 1.18})

    def test_sweep_pieces_joined_in_order(self):
        up = {"v-sweep": [0.0, 0.1, 0.2], "i(vprobe)": [0.0, -1.0, -2.0]}
        down = {"v-sweep": [0.0, -0.1, -0.2], "i(vprobe)": [0.0, 1.0, 2.0]}
        whole = fit.joined(down, up)
        self.assertEqual(whole["v-sweep"], [-0.2, -0.1, 0.0, 0.1, 0.2])
        self.assertEqual(whole["i(vprobe)"], [2.0, 1.0, 0.0, -1.0, -2.0])
        with self.assertRaises(fit.FitError):
            fit.joined(up, {"v-sweep": [0.3], "v(tap)": [0.4]})

    def test_parameter_file_needs_every_name(self):
        values = {name: 1.0 for name in fit.NAMES}
        text = fit.parameter_text(values)
        self.assertEqual(len([line for line in text.splitlines() if line and not line.startswith("#")]),
                         len(fit.NAMES))
        del values["bq_q"]
        with self.assertRaises(fit.FitError):
            fit.parameter_text(values)

    def test_parameter_file_refuses_nan_and_unknown_names(self):
        values = {name: 1.0 for name in fit.NAMES}
        values["bq_q"] = float("nan")
        with self.assertRaises(fit.FitError):
            fit.parameter_text(values)
        values = {name: 1.0 for name in fit.NAMES}
        values["bq_gain_db"] = 13.0
        with self.assertRaises(fit.FitError):
            fit.parameter_text(values)

    def test_servo_ports_brought_out(self):
        cells = (".subckt amrx_servo vdd vss ib vcm inp inn out\n"
                 "XC1 a2 a1 cap_cmim w=49e-6 l=49e-6 m=4\n.ends\n")
        text = model.servo_open(cells)
        self.assertTrue(text.startswith(".subckt amrx_servo_open vdd vss ib vcm inp inn out a1 a2\n"))
        self.assertIn("XC1 a2 a1 cap_cmim", text)
        with self.assertRaises(model.BenchError):
            model.servo_open(cells.replace("a1", "b1"))


class ClampPoint(unittest.TestCase):

    class Decks:
        """Stands in for model.Decks: each option's outcome is given."""

        def __init__(self, outcomes):
            self.outcomes = outcomes
            self.tried = []

        def run(self, name, option=None, folder_name=None):
            self.tried.append((option, folder_name))
            outcome = self.outcomes[option]
            if isinstance(outcome, Exception):
                raise outcome
            return folder_name, outcome

    def fallback(self):
        return model.BenchError("ngspice failed in x (Note: Transient op started), see run.log")

    def test_first_clean_try_is_taken(self):
        decks = self.Decks({None: self.fallback(), "option gminsteps=0": "point 2",
                            "option gminfactor=2": "point 3"})
        self.assertEqual(model.clamp_point(decks), ("servo_limit_1", "point 2"))
        self.assertEqual(decks.tried, [(None, "servo_limit"), ("option gminsteps=0", "servo_limit_1")])

    def test_default_first(self):
        decks = self.Decks({None: "point 1", "option gminsteps=0": self.fallback(),
                            "option gminfactor=2": "point 3"})
        self.assertEqual(model.clamp_point(decks), ("servo_limit", "point 1"))
        self.assertEqual(len(decks.tried), 1)

    def test_every_fallback_fails(self):
        decks = self.Decks({option: self.fallback() for option in model.LIMIT_AIDS})
        with self.assertRaises(model.BenchError):
            model.clamp_point(decks)
        self.assertEqual(len(decks.tried), 3)

    def test_other_failure_is_not_retried(self):
        decks = self.Decks({None: model.BenchError("ngspice failed in x (exit 1), see run.log"),
                            "option gminsteps=0": "point 2", "option gminfactor=2": "point 3"})
        with self.assertRaises(model.BenchError):
            model.clamp_point(decks)
        self.assertEqual(len(decks.tried), 1)


if __name__ == "__main__":
    unittest.main()

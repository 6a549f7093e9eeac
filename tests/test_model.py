# ============================================================================
# test_model.py       chain model against known answers, runner failures
# ============================================================================

import math
import os
import tempfile
import unittest

from common import BUILD, CASES, chain_like_density, level_at, load_module, pattern_changes, run

fit = load_module("fit", "tools/fit.py")

MODEL = os.path.join(BUILD, "sim", "amrx_model.vvp")
PARAMS = os.path.join(CASES, "model_params.txt")


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if fields:
                values[fields[0]] = float(fields[1])
    return values


def chain_gain_db(p, frequency):
    """Ammeter drop to V_bq with the servo loop closed, from the model's
    equations in the s domain."""
    s = 2j * math.pi * frequency
    sense = 1 / (1 + s / (2 * math.pi * p["sense_pole_hz"]))
    w0 = 2 * math.pi * p["bq_f0_hz"]
    biquad = p["bq_gain"] * w0 ** 2 / (s * s + s * w0 / p["bq_q"] + w0 ** 2)
    servo = p["servo_gout_s"] * p["servo_gm_s"] / (p["servo_c_f"] * s)
    forward = p["sense_gain"] * sense * biquad
    loop = biquad * sense * p["sense_tap_ohm"] * servo
    return 20 * math.log10(abs(forward / (1 - loop)))


def figures(*options, params=PARAMS):
    result = run(["vvp", "-n", MODEL, f"+params={params}", *options])
    return result, {name.strip(): float(value) for name, _, value in
                    (line.partition(" = ") for line in result.stdout.splitlines()) if value}


class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        build = run(["make", "-s", "model"])
        if build.returncode != 0:
            raise RuntimeError(build.stdout + build.stderr)
        cls.params = read_params(PARAMS)

    def assert_ran(self, result):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_gain_matches_the_equations(self):
        # below the lower corner, in the passband and at f0
        for frequency in (100e3, 1e6, 6e6):
            with self.subTest(frequency=frequency):
                result, found = figures(f"+sine_hz={frequency:g}", "+sine_mv=0.1")
                self.assert_ran(result)
                self.assertAlmostEqual(found["gain_db"], chain_gain_db(self.params, frequency), delta=0.2)

    def test_no_errors_at_half_a_millivolt(self):
        result, found = figures("+bits=40", "+step_mv=0.5")
        self.assert_ran(result)
        self.assertEqual(found["bits_checked"], 40)
        self.assertEqual(found["bit_errors"], 0)
        self.assertNotIn("first_bit_us", found)

    def test_pattern_is_the_benches_own(self):
        # rx_out against the ber bench's PWL from the first preamble edge, with
        # the sampling instants and latency allowance of the decoder
        changes = pattern_changes(os.path.join(BUILD, "stim", "ber.inc"))
        record = os.path.join(tempfile.mkdtemp(prefix="model_"), "record.txt")
        result, found = figures("+bits=127", "+step_mv=0.5", f"+record={record}")
        self.assert_ran(result)
        with open(record) as handle:
            rows = [(float(time), int(rx)) for time, _, rx in (line.split() for line in handle)]
        self.assertLessEqual(len(rows), 20000)
        wrong = 0
        index = 0
        for half in range(-8, 254):
            time = 3e-6 + half * 250e-9 + 125e-9 + 100e-9
            while index + 1 < len(rows) and rows[index + 1][0] <= time:
                index += 1
            wrong += rows[index][1] != level_at(changes, time - 100e-9)
        self.assertEqual(wrong, 0)
        self.assertEqual(found["bit_errors"], 0)

    def test_recovery_after_pa_steps(self):
        result, found = figures("+bits=100", "+step_mv=0.5", "+step_ma=10", "+step_a=0", "+step_b=50")
        self.assert_ran(result)
        self.assertEqual(found["bits_checked"], 100)
        self.assertTrue(math.isfinite(found["first_bit_us"]))
        self.assertLess(found["first_bit_us"], 15.0)
        self.assertEqual(found["first_bit_us"], max(found["first_bit_a_us"], found["first_bit_b_us"]))

    def test_noise_is_seeded(self):
        runs = [figures("+bits=20", "+step_mv=0.05", "+noise=1", f"+seed={seed}")[1]["bit_errors"]
                for seed in (1, 1, 2)]
        self.assertEqual(runs[0], runs[1])
        self.assertGreater(runs[0] + runs[2], 0)

    def test_quiet_noise_follows_the_fitted_density(self):
        # the fit of a chain-like density, 2.06 mVrms from 1 kHz to 44.7 MHz
        freqs = [1e3 * 10 ** (index / 20) for index in range(94)]
        density = [chain_like_density(f) for f in freqs]
        tail = (6.2e6, 0.71, 19e6)
        deviations, _ = fit.shaped_noise(freqs, density, *tail)
        folder = tempfile.mkdtemp(prefix="model_")
        params = os.path.join(folder, "params.txt")
        with open(PARAMS) as source, open(params, "w") as handle:
            handle.writelines(line for line in source if not line.startswith("noise_"))
            for name, value in fit.noise_parameters(deviations, *tail).items():
                handle.write(f"{name} {value:.9e}\n")
        records = []
        for noise in (1, 0):
            record = os.path.join(folder, f"quiet_{noise}.txt")
            result, found = figures("+quiet_us=100", "+sample_ns=1", f"+record={record}", f"+noise={noise}",
                                    "+seed=3", params=params)
            self.assert_ran(result)
            self.assertEqual(found["samples"], 100000)
            records.append(record)
        total = math.sqrt(fit.band_power(lambda f: fit.log_interpolate(freqs, [d * d for d in density], f),
                                         freqs[0], freqs[-1]))
        self.assertAlmostEqual(total, 2.06e-3, delta=0.01e-3)
        self.assertAlmostEqual(fit.record_rms(*records) / total, 1, delta=0.05)

    def test_quiet_run_needs_a_record(self):
        result, found = figures("+quiet_us=10", "+sample_ns=1", "+noise=1")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("samples", found)

    def test_bad_parameter_files_fail(self):
        cases = {"missing": "bq_q missing", "unknown": "unknown name bq_zeta",
                 "garbled": "bq_f0_hz has no number", "repeated": "sense_gain given twice"}
        for case, message in cases.items():
            with self.subTest(case=case):
                result, found = figures("+bits=4", "+step_mv=0.5",
                                        params=os.path.join(CASES, f"model_params_{case}.txt"))
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(message, result.stdout + result.stderr)
                self.assertNotIn("bit_errors", found)

    def test_missing_file_fails(self):
        result, _ = figures("+bits=4", "+step_mv=0.5", params=os.path.join(CASES, "no_such_file.txt"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()

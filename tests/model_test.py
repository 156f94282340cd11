import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench
import spice
import study
from wurx import (Decision, Detector, ModelError, agreement_pct, bessel_i0, interpolate,
                  sensitivity, solve_power, source_amplitude, subthreshold_step,
                  thermal_voltage, threshold_split, wake_threshold)


def exponential_detector(slope_n=1.5, temp_c=27.0, swing_gain=3.0, top_dbm=-20.0):
    """A detector that is exactly subthreshold, with a unity-gain static curve."""
    vt = thermal_voltage(temp_c)
    gate = [-0.3 + 0.0005 * k for k in range(1601)]
    current = [1e-7 * math.exp(v / (slope_n * vt)) for v in gate]
    output = [0.9 - v for v in gate]
    return Detector(gate, output, current, 0.0, [-60.0, top_dbm], [swing_gain, swing_gain]), vt


class Equations(unittest.TestCase):
    def test_bessel_known_values(self):
        self.assertAlmostEqual(bessel_i0(0.0), 1.0, places=12)
        self.assertAlmostEqual(bessel_i0(1.0), 1.2660658777520082, places=12)
        self.assertAlmostEqual(bessel_i0(2.0), 2.2795853023360673, places=12)

    def test_source_amplitude(self):
        self.assertAlmostEqual(source_amplitude(-30.0), 0.02, places=12)
        self.assertAlmostEqual(source_amplitude(-40.0) * math.sqrt(10), 0.02, places=12)

    def test_thermal_voltage(self):
        self.assertAlmostEqual(thermal_voltage(27.0), 0.025865, places=5)


class DetectorLaw(unittest.TestCase):
    def test_cycle_mean_is_the_bessel_law(self):
        detector, vt = exponential_detector()
        for power in (-40.0, -30.0):
            expected = subthreshold_step(detector.gate_swing(power), 1.5, vt)
            self.assertAlmostEqual(detector.gate_step(power), expected, delta=2e-5)
            self.assertAlmostEqual(detector.output_drop(power), expected, delta=2e-5)

    def test_tail_below_the_curve(self):
        detector, vt = exponential_detector()
        start = detector.gate_v.index(min(detector.gate_v, key=lambda v: abs(v - 0.0)))
        cut = Detector(detector.gate_v[start:], detector.output_v[start:],
                       detector.current_a[start:], 0.05, [-60.0, 0.0], [3.0, 3.0])
        swing = 0.08
        expected = subthreshold_step(swing, 1.5, vt)
        power = 10 * math.log10((swing / 3.0 / 2) ** 2 / 100 / 1e-3)
        self.assertAlmostEqual(cut.gate_step(power), expected, delta=5e-5)

    def test_small_signal_square_law(self):
        detector, vt = exponential_detector()
        ratio = detector.output_drop(-40.0) / detector.output_drop(-50.0)
        self.assertAlmostEqual(ratio, 10.0, delta=0.2)

    def test_sign_follows_the_branch(self):
        detector, _ = exponential_detector()
        self.assertGreater(detector.difference(-30.0), 0.0)
        self.assertLess(detector.difference(None, -30.0), 0.0)
        self.assertAlmostEqual(detector.difference(-30.0, -30.0), 0.0, places=12)
        self.assertGreater(detector.difference(-30.0, -33.0), 0.0)
        self.assertLess(detector.difference(-33.0, -30.0), 0.0)

    def test_swing_off_the_curve_fails(self):
        detector, _ = exponential_detector(top_dbm=0.0)
        with self.assertRaises(ModelError):
            detector.output_drop(0.0)

    def test_gain_table_against_power(self):
        gate = [0.0, 0.1, 0.2]
        current = [1e-7, 2e-7, 4e-7]
        detector = Detector(gate, [1.0, 0.9, 0.8], current, 0.1, [-60.0, -30.0, -20.0],
                            [3.0, 4.0, 2.0])
        self.assertAlmostEqual(detector.gain(-45.0), 3.5, places=12)
        self.assertAlmostEqual(detector.gain(-25.0), 3.0, places=12)
        self.assertAlmostEqual(detector.gain(-70.0), 3.0, places=12)
        self.assertAlmostEqual(detector.gate_swing(-30.0), 0.08, places=12)
        with self.assertRaises(ModelError):
            detector.gain(-19.0)

    def test_bad_gain_table_fails(self):
        curve = ([0.0, 0.1, 0.2], [1.0, 0.9, 0.8], [1e-7, 2e-7, 4e-7], 0.1)
        for powers, gains in (([-60.0], [3.0]), ([-60.0, -30.0], [3.0]),
                              ([-30.0, -60.0], [3.0, 3.0]), ([-60.0, -30.0], [3.0, 0.0])):
            with self.subTest(powers=powers, gains=gains), self.assertRaises(ModelError):
                Detector(*curve, powers, gains)

    def test_falling_current_fails(self):
        with self.assertRaises(ModelError):
            Detector([0.0, 0.1, 0.2], [1.0, 0.9, 0.8], [3e-7, 2e-7, 1e-7], 0.1, [-60.0, 0.0], [3.0, 3.0])


class Decisions(unittest.TestCase):
    def test_rising_trip(self):
        decision = Decision(0.005, 0.0064)
        self.assertAlmostEqual(decision.rise_v, 0.0114, places=12)
        self.assertTrue(decision.sets(0.012))
        self.assertFalse(decision.sets(0.011))
        self.assertTrue(decision.clears(0.004))
        self.assertFalse(decision.clears(0.006))

    def test_negative_hysteresis_fails(self):
        with self.assertRaises(ModelError):
            Decision(0.005, -0.001)

    def test_solve_power_known_answer(self):
        self.assertAlmostEqual(solve_power(lambda power: power + 40.0, 5.0), -35.0, places=6)
        with self.assertRaises(ModelError):
            solve_power(lambda power: power + 40.0, 50.0)

    def test_threshold_and_sensitivity(self):
        detector, _ = exponential_detector()
        decision = Decision(0.005, 0.0064)
        threshold = wake_threshold(detector, decision)
        self.assertAlmostEqual(detector.difference(threshold), decision.rise_v, delta=1e-6)
        one_db = sensitivity(detector, decision, 1.0)
        ten_db = sensitivity(detector, decision, 10.0)
        self.assertGreater(one_db, ten_db)
        self.assertGreater(ten_db, threshold)
        with self.assertRaises(ModelError):
            sensitivity(detector, decision, 0.0)

    def test_search_ends_at_the_table_top(self):
        detector, _ = exponential_detector(top_dbm=-36.0)
        with self.assertRaises(ModelError):
            wake_threshold(detector, Decision(0.005, 0.0064))

    def test_threshold_split(self):
        detector, _ = exponential_detector()
        decision = Decision(0.005, 0.0064)
        nominal, split = threshold_split(detector, decision, {"none": 0.0, "offset": 0.00136})
        self.assertAlmostEqual(split["none"], 0.0, places=6)
        self.assertGreater(split["offset"], 0.0)
        self.assertGreater(split["hysteresis"], 0.0)
        with self.assertRaises(ModelError):
            threshold_split(detector, decision, {"offset": -0.001})


class Agreement(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(agreement_pct(0.011, 0.010), 10.0, places=9)
        self.assertAlmostEqual(agreement_pct(0.009, 0.010), 10.0, places=9)
        self.assertAlmostEqual(agreement_pct(0.020, 0.010), 100.0, places=9)

    def test_zero_transistor_figure_fails(self):
        with self.assertRaises(ModelError):
            agreement_pct(0.01, 0.0)

    def test_settling_both_orders(self):
        self.assertAlmostEqual(bench.settled(0.02390, 0.02394), 0.02394)
        with self.assertRaises(ModelError):
            bench.settled(0.020, 0.021)
        with self.assertRaises(ModelError):
            bench.settled(0.021, 0.020)
        with self.assertRaises(ModelError):
            bench.settled(-0.001, -0.001)


class Configuration(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(bench.trip_zero_s(), 19e-6)
        self.assertEqual(bench.compared_dbm(), -30.0)
        self.assertEqual(bench.solver(), (".option chgtol=1e-12 trtol=15 method=trap", "10p"))

    def test_solver_missing_or_doubled_fails(self):
        for name in ("model_solver_two_options.spice", "model_solver_no_step.spice"):
            with self.subTest(name=name), self.assertRaises(ModelError):
                bench.solver(os.path.join(CASES, name))

    def test_missing_or_garbled_fails(self):
        for name in ("model_trip_post_garbled.toml", "model_trip_post_missing.toml"):
            with self.assertRaises(ModelError):
                bench.trip_zero_s(os.path.join(CASES, name))
        for name in ("model_pbranch_twice.spice", "model_pbranch_garbled.spice"):
            with self.assertRaises(ModelError):
                bench.compared_dbm(os.path.join(CASES, name))


class Swing(unittest.TestCase):
    def log(self, amplitude_v, mean_v, carrier_c, carrier_s):
        """Meas lines for each window of a gate at mean_v plus a cosine of amplitude_v, with the
        carrier's own integrals as the quadrature left them."""
        lines = []
        for index, (start_s, end_s) in enumerate(bench.staircase()[1]):
            span_s = end_s - start_s
            lines += [f"mean_{index} = {mean_v:.9e} from= {start_s:.6e} to= {end_s:.6e}",
                      f"swing_c_{index} = {mean_v * carrier_c + amplitude_v * span_s / 2:.9e}",
                      f"swing_s_{index} = {mean_v * carrier_s:.9e}",
                      f"carrier_c_{index} = {carrier_c:.9e}",
                      f"carrier_s_{index} = {carrier_s:.9e}"]
        return "\n".join(lines)

    def test_fundamental_without_the_bias(self):
        windows = bench.staircase()[1]
        self.assertEqual(len(windows), len(bench.SWING_DBM))
        gains = bench.swing_gains(self.log(0.01, 0.15, 2e-12, -1e-12), windows, "case")
        for power, gain in zip(bench.SWING_DBM, gains):
            self.assertAlmostEqual(gain * source_amplitude(power), 0.01, places=9)

    def test_missing_window_fails(self):
        text = self.log(0.01, 0.15, 0.0, 0.0).replace("carrier_s_3", "carrier_x_3")
        with self.assertRaises(ModelError):
            bench.swing_gains(text, bench.staircase()[1], "case")

    def test_staircase_rises_in_time(self):
        envelope, windows, stop_s = bench.staircase()
        times = [float(point) for point in envelope.split()[0::2]]
        self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))
        self.assertAlmostEqual(stop_s, len(bench.SWING_DBM) * bench.SWING_STEP_S, places=15)
        self.assertTrue(all(end_s > start_s for start_s, end_s in windows))


class Study(unittest.TestCase):
    def test_worst_both_orders(self):
        self.assertEqual(study.worst({"typ": -31.0, "slow": -28.5}), ("slow", -28.5))
        self.assertEqual(study.worst({"slow": -28.5, "typ": -31.0}), ("slow", -28.5))
        with self.assertRaises(ModelError):
            study.worst({})

    def test_sample_sigma(self):
        self.assertAlmostEqual(study.sample_sigma([1.0, 2.0, 3.0, 4.0]), 1.2909944487, places=9)
        with self.assertRaises(ModelError):
            study.sample_sigma([1.0])

    def test_decision_sigma(self):
        self.assertAlmostEqual(study.decision_sigma(5.0, 3.0), 4.0, places=12)
        self.assertAlmostEqual(study.decision_sigma(5.0, 4.0), 3.0, places=12)
        with self.assertRaises(ModelError):
            study.decision_sigma(3.0, 5.0)

    def test_sample_figures(self):
        values = study.sample_figures(os.path.join(CASES, "model_figures.log"), "bias_v")
        self.assertEqual(values, [0.15])
        with self.assertRaises(ModelError):
            study.sample_figures(os.path.join(CASES, "no_such_*.log"), "bias_v")
        with self.assertRaises(ModelError):
            study.sample_figures(os.path.join(CASES, "model_figures_garbled.log"), "swing_gain")

    def test_missing_model_fails(self):
        with self.assertRaises(ModelError):
            study.load(os.path.join(CASES, "no_such_model.json"))
        with self.assertRaises(ModelError):
            study.load(os.path.join(CASES, "model_figures.log"))


class Reading(unittest.TestCase):
    def test_table(self):
        gate, output = spice.read_table(os.path.join(CASES, "model_curve_clean.txt"),
                                        ["v-sweep", "output_v"])
        self.assertEqual(gate, [0.0, 0.1, 0.2])
        self.assertEqual(output, [1.1, 1.0, 0.8])
        self.assertAlmostEqual(interpolate(gate, output, 0.15), 0.9, places=12)

    def test_bad_tables_fail(self):
        for name in ("model_curve_garbled.txt", "model_curve_short_row.txt",
                     "model_curve_falling.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(ModelError):
                spice.read_table(os.path.join(CASES, name), ["v-sweep", "output_v"])
        with self.assertRaises(ModelError):
            spice.read_table(os.path.join(CASES, "model_curve_clean.txt"), ["v-sweep", "load_a"])

    def test_figures(self):
        with open(os.path.join(CASES, "model_figures.log")) as stream:
            text = stream.read()
        self.assertEqual(spice.figure(text, "bias_v", "case"), 0.15)
        self.assertEqual(spice.figure(text, "swing_gain", "case"), 3.206464)
        with self.assertRaises(ModelError):
            spice.figure(text, "slope_n", "case")

    def test_garbled_figure_fails(self):
        with open(os.path.join(CASES, "model_figures_garbled.log")) as stream:
            text = stream.read()
        with self.assertRaises(ModelError):
            spice.figure(text, "swing_gain", "case")

    def test_log_failures(self):
        for text in ("Error: no such vector", "Warning: source stepping failed",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
            with self.subTest(text=text), self.assertRaises(ModelError):
                spice.check_log(text, "case")
        spice.check_log("Note: Dynamic gmin stepping completed", "case")

    def test_off_grid_interpolation_fails(self):
        with self.assertRaises(ModelError):
            interpolate([0.0, 0.1], [1.0, 2.0], 0.2)
        with self.assertRaises(ModelError):
            interpolate([0.1, 0.0], [1.0, 2.0], 0.05)


if __name__ == "__main__":
    unittest.main()

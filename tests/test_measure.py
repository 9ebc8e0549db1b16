import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
POLE_HZ = 1 / (2 * math.pi * 1e3 * 1e-9)  # R1 and C1 of rc_lowpass_ac.cir


def lowpass(freq):
    return 1 / (1 + 1j * freq / POLE_HZ)


class ReadWrdata(unittest.TestCase):
    def test_rc_lowpass(self):
        vectors = measure.read_wrdata(CASES / "rc_lowpass_ac_wrdata.txt",
                                      ["frequency", "v(in)", "V(OUT)", "gain_db"])
        freq = vectors["frequency"]
        self.assertEqual(len(freq), 31)
        self.assertFalse(np.iscomplexobj(freq))
        self.assertAlmostEqual(freq[-1], 1e6, delta=1)
        np.testing.assert_allclose(vectors["v(in)"], 1)
        np.testing.assert_allclose(vectors["V(OUT)"], lowpass(freq), rtol=1e-6)
        np.testing.assert_allclose(vectors["gain_db"], 20 * np.log10(np.abs(lowpass(freq))),
                                   atol=1e-6)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(CASES / "absent.txt", ["v(out)"])
        with self.assertRaises(ValueError):
            measure.read_wrdata(CASES / "rc_lowpass_ac_wrdata.txt", ["v(out)", "v(vdd)"])
        for name in ("broken_short_row.txt", "broken_text_field.txt", "broken_header_only.txt"):
            with self.subTest(name), self.assertRaises(ValueError):
                measure.read_wrdata(CASES / name, ["v(out)"])


class RejectionDb(unittest.TestCase):
    def test_one_pole(self):
        freq = np.array([1e3, POLE_HZ, 10 * POLE_HZ])
        rejection = measure.rejection_db(np.ones(3), lowpass(freq))
        np.testing.assert_allclose(rejection, 10 * np.log10(1 + (freq / POLE_HZ) ** 2), atol=1e-9)
        self.assertAlmostEqual(rejection[1], 3.0103, places=4)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.rejection_db(np.ones(3), np.ones(2))


class LeastInBand(unittest.TestCase):
    freq = np.array([1e2, 1e3, 1e4, 1e5, 1e6])

    def test_both_orders(self):
        self.assertEqual(measure.least_in_band(self.freq, [5, 40, 30, 20, 1], 1e3, 1e5), (20, 1e5))
        self.assertEqual(measure.least_in_band(self.freq, [5, 20, 30, 40, 1], 1e3, 1e5), (20, 1e3))

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.least_in_band(self.freq, [1, 2, 3, 4, 5], 2e3, 5e3)
        with self.assertRaises(ValueError):
            measure.least_in_band(self.freq, [1, 2, 3], 1e3, 1e5)


class ValueAt(unittest.TestCase):
    def test_line(self):
        self.assertAlmostEqual(measure.value_at([0, 1, 3], [2, 4, 0], 2.5), 1.0)
        self.assertAlmostEqual(measure.value_at([0, 1, 3], [2, 4, 0], 0.25), 2.5)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.value_at([0, 1, 3], [2, 4, 0], 3.5)
        with self.assertRaises(ValueError):
            measure.value_at([0, 1, 3], [2, 4], 0.5)


class PhaseMargin(unittest.TestCase):
    freq = np.logspace(0, 9, 901)

    def test_two_poles(self):
        gain, pole1, pole2 = 1000, 1e3, 1e6
        loop_gain = gain / ((1 + 1j * self.freq / pole1) * (1 + 1j * self.freq / pole2))

        # |T| = 1 is a quadratic in f squared
        a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
        crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
        margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))

        measured_margin, measured_crossover = measure.phase_margin(self.freq, loop_gain)
        self.assertAlmostEqual(measured_margin, margin, delta=0.2)
        self.assertAlmostEqual(measured_crossover / crossover, 1, delta=0.005)

    def test_three_poles_unstable(self):
        loop_gain = 100 / (1 + 1j * self.freq / 1e3) ** 3
        crossover = 1e3 * math.sqrt(100 ** (2 / 3) - 1)
        margin = 180 - 3 * math.degrees(math.atan(crossover / 1e3))
        measured_margin, measured_crossover = measure.phase_margin(self.freq, loop_gain)
        self.assertLess(margin, -50)
        self.assertAlmostEqual(measured_margin, margin, delta=0.2)
        self.assertAlmostEqual(measured_crossover / crossover, 1, delta=0.005)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.phase_margin(self.freq, 0.5 / (1 + 1j * self.freq / 1e3))
        with self.assertRaises(ValueError):
            measure.phase_margin(self.freq[:-1], 1000 / (1 + 1j * self.freq / 1e3))


class StepExcursion(unittest.TestCase):
    t = np.arange(0, 3001) * 1e-9
    v = np.interp(t, [0, 1e-6, 1.2e-6, 1.6e-6, 2e-6, 3e-6], [1.2, 1.2, 1.17, 1.21, 1.2, 1.2])

    def test_dip_and_ring(self):
        undershoot, overshoot = measure.step_excursion(self.t, self.v, 1e-6)
        self.assertAlmostEqual(undershoot, 0.03, places=9)
        self.assertAlmostEqual(overshoot, 0.01, places=9)
        undershoot, overshoot = measure.step_excursion(self.t, self.v, 1e-6, v_before=1.18)
        self.assertAlmostEqual(undershoot, 0.01, places=9)
        self.assertAlmostEqual(overshoot, 0.03, places=9)

    def test_no_overshoot(self):
        v = np.minimum(self.v, 1.2)
        self.assertEqual(measure.step_excursion(self.t, v, 1e-6)[1], 0)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.step_excursion(self.t, self.v, -1e-6)
        with self.assertRaises(ValueError):
            measure.step_excursion(self.t, self.v, 4e-6)
        with self.assertRaises(ValueError):
            measure.step_excursion(self.t, self.v[:-1], 1e-6)


class TrainExcursions(unittest.TestCase):
    def train(self, depths):
        t = np.linspace(0, 10e-6 * len(depths) + 5e-6, 20001)
        v = np.full_like(t, 1.2)
        starts = 2e-6 + 10e-6 * np.arange(len(depths))
        for start, depth in zip(starts, depths):
            bump = (t >= start) & (t < start + 4e-6)
            v[bump] -= depth * np.sin(np.pi * (t[bump] - start) / 4e-6)
        return t, v, starts

    def test_known_dips_in_both_orders(self):
        depths = [3e-3, -1e-3, 8e-3, -5e-3]
        for ordered in (depths, depths[::-1]):
            t, v, starts = self.train(ordered)
            under, over, before = measure.train_excursions(t, v, starts, 10e-6)
            for depth, low, high in zip(ordered, under, over):
                self.assertAlmostEqual(low, max(depth, 0.0), delta=2e-5)
                self.assertAlmostEqual(high, max(-depth, 0.0), delta=2e-5)
            self.assertEqual(int(np.argmax(under)), ordered.index(8e-3))
            self.assertEqual(int(np.argmax(over)), ordered.index(-5e-3))
            self.assertTrue(np.allclose(before, 1.2))

    def test_train_past_record(self):
        t, v, starts = self.train([1e-3, 2e-3])
        with self.assertRaises(ValueError):
            measure.train_excursions(t, v, starts + 20e-6, 10e-6)

    def test_no_steps(self):
        t, v, _ = self.train([1e-3])
        with self.assertRaises(ValueError):
            measure.train_excursions(t, v, [], 10e-6)


class SettlingTime(unittest.TestCase):
    tau = 1e-6
    t = np.linspace(0, 20e-6, 2001)
    v = np.where(t < 5e-6, 0.0, 1 - np.exp(-(t - 5e-6) / tau))

    def test_first_order(self):
        settle = measure.settling_time(self.t, self.v, 5e-6, 1.0, 0.01)
        self.assertAlmostEqual(settle / (self.tau * math.log(100)), 1, delta=0.002)

    def test_settled_already(self):
        self.assertEqual(measure.settling_time(self.t, self.v, 19e-6, 1.0, 0.01), 0)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.settling_time(self.t, self.v, 5e-6, 1.1, 0.01)
        with self.assertRaises(ValueError):
            measure.settling_time(self.t, self.v, 21e-6, 1.0, 0.01)


class ToneAmplitude(unittest.TestCase):
    def test_jittered_grid(self):
        # crowded steps at the start of every period, as ngspice places them near edges
        generator = np.random.default_rng(7)
        period = 1e-4
        t = np.sort(np.concatenate((np.linspace(0, 5 * period, 400),
                                    generator.uniform(0, 5 * period, 300),
                                    (np.arange(5)[:, None] + generator.uniform(0, 0.1, (5, 300))).ravel()
                                    * period)))
        v = (1.2 + 3e-3 * np.sin(2 * np.pi * t / period + 0.4)
             + 1e-3 * np.sin(4 * np.pi * t / period))
        self.assertAlmostEqual(measure.tone_amplitude(t, v, 1 / period, 0.5 * period) / 3e-3, 1,
                               delta=0.01)

    def test_bad_inputs(self):
        t = np.linspace(0, 1e-3, 1001)
        v = np.sin(2 * np.pi * 1e4 * t)
        with self.assertRaises(ValueError):
            measure.tone_amplitude(t, v, 1e4, 0.85e-3)
        with self.assertRaises(ValueError):
            measure.tone_amplitude(t, v[:-1], 1e4, 0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        low = {"load": 1e-3, "psrr_db": 42.0}
        high = {"load": 10e-3, "psrr_db": 55.0}
        for records in ([low, high], [high, low]):
            self.assertIs(measure.worst(records, "psrr_db", "min"), low)
            self.assertIs(measure.worst(records, "psrr_db", "max"), high)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.worst([], "psrr_db", "min")
        with self.assertRaises(ValueError):
            measure.worst([{"psrr_db": 1.0}], "psrr_db", "median")
        with self.assertRaises(ValueError):
            measure.worst([{"psrr_db": 1.0}, {"load": 1e-3}], "psrr_db", "max")


if __name__ == "__main__":
    unittest.main()

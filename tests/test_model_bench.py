import cmath
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_bench  # noqa: E402

W1 = 2 * math.pi * 1e6


class EkvFit(unittest.TestCase):
    def test_current_and_slope_at_the_point(self):
        ut = model_bench.thermal_voltage(27)
        for i0, gm0 in ((20e-3, 0.167), (52e-6, 4.4e-4)):
            i_spec, v_t = model_bench.ekv_fit(0.8, i0, gm0, 1.3, ut)
            law = lambda v: model_bench.ekv(v, i_spec, v_t, 1.3, ut)  # noqa: E731
            self.assertAlmostEqual(law(0.8) / i0, 1.0, places=9)
            self.assertAlmostEqual(model_bench.derivative(law, 0.8) / gm0, 1.0, places=5)
            self.assertAlmostEqual(model_bench.ekv_inverse(i0, i_spec, v_t, 1.3, ut), 0.8, places=9)

    def test_slope_beyond_weak_inversion(self):
        ut = model_bench.thermal_voltage(27)
        with self.assertRaises(ValueError):
            model_bench.ekv_fit(0.8, 1e-6, 1e-6 / ut, 1.3, ut)


class RemainderFits(unittest.TestCase):
    def test_admittance_exact_at_both_points(self):
        for y0, y1 in ((2e-6 + 0j, 5e-6 + 7e-5j), (-1e-5 + 0j, -3e-6 - 4e-5j)):
            g, c, k = model_bench.admittance_fit(y0, y1, W1)
            s = 1j * W1
            self.assertAlmostEqual(abs(g + c * s + k * s / (s + 3 * W1) - y1), 0, places=12)
            self.assertEqual(g, y0.real)

    def test_transfer_exact_at_both_points(self):
        for h0, h1 in ((0.02 + 0j, 0.03 - 0.01j), (-0.5 + 0j, 0.2 + 0.3j)):
            h, ka, kb = model_bench.transfer_fit(h0, h1)
            s = 1j * W1
            fitted = h + ka * s / (s + W1 / 3) + kb * s / (s + 3 * W1)
            self.assertAlmostEqual(abs(fitted - h1), 0, places=12)
            self.assertEqual(h, h0.real)


class CornerFrequency(unittest.TestCase):
    def test_one_pole(self):
        freq = np.logspace(1, 7, 31)
        for corner in (3e4, 1e6):
            response = -27 / (1 + 1j * freq / corner)
            self.assertAlmostEqual(model_bench.corner_frequency(freq, response) / corner, 1, delta=0.05)

    def test_no_corner(self):
        freq = np.logspace(1, 3, 11)
        with self.assertRaises(ValueError):
            model_bench.corner_frequency(freq, 27 / (1 + 1j * freq / 1e6))


class At(unittest.TestCase):
    def test_point_and_missing_point(self):
        freq = np.array([10.0, 100.0, 1e6])
        entry = (freq, np.array([1, 2, 3], dtype=complex))
        self.assertEqual(model_bench.at(entry, 1e6), 3)
        with self.assertRaises(ValueError):
            model_bench.at(entry, 1e3)


class BoardAdmittance(unittest.TestCase):
    def test_series_resonance(self):
        resonance = 1 / (2 * math.pi * math.sqrt(1.5e-9 * 1e-6))
        self.assertAlmostEqual(abs(model_bench.board_admittance(resonance)), 100, delta=0.5)
        self.assertLess(abs(cmath.phase(model_bench.board_admittance(resonance))), 0.01)


if __name__ == "__main__":
    unittest.main()


class DriverDevices(unittest.TestCase):
    NETLIST = """.subckt ldo_pass VIN VINF G VOUT VX XD GND
xmr XD VX VIN VIN sg13_hv_pmos w=1u l=1u
.ends
.subckt ldo_driver VIN VINF GND EAO GATE VX IBN IBP RH RHB
X0 g GATE VIN VIN sg13_hv_pmos w=7u l=0.4u
X1 VIN GATE g VIN sg13_hv_pmos w=7u l=0.4u
X2 nj VXL VINF VIN sg13_hv_pmos w=7u l=0.4u
X3 mid VX VINF VIN sg13_hv_pmos w=7u l=0.4u
X4 GND EAO n1 GND sg13_hv_nmos w=5u l=1u
X5 nj vcn net_1 GND sg13_hv_nmos w=10u l=0.45u
X6 net_2 vcn nj GND sg13_hv_nmos w=10u l=0.45u
X7 na vcn nb GND sg13_hv_nmos w=10u l=0.45u
.ends
"""

    def test_fingers_in_either_direction(self):
        found = model_bench.driver_devices(self.NETLIST)
        self.assertEqual(found["md"], ["xdriver.x0.nsg13_hv_pmos", "xdriver.x1.nsg13_hv_pmos"])
        self.assertEqual(found["mn1"], ["xdriver.x4.nsg13_hv_nmos"])
        self.assertEqual(found["mo"], ["xdriver.x5.nsg13_hv_nmos", "xdriver.x6.nsg13_hv_nmos"])

    def test_missing_device_fails(self):
        with self.assertRaises(ValueError):
            model_bench.driver_devices(self.NETLIST.replace("X3 mid", "X3 other"))

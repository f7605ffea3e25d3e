"""Fine-mode range map tests"""

import math
import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
import range_map  # noqa: E402


def sensor_at(position, rref):
    """Sensor whose divider sits exactly at position segments of the fine-mode string."""
    ratio = position / range_map.FINE_SEGMENTS
    return rref * ratio / (1.0 - ratio)


class FineCodes(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(range_map.fine_divider_codes(1e6, 1e6), (128, 7))
        # The standard string gives 170 here, so a code on 256 segments fails
        self.assertEqual(range_map.fine_divider_codes(2e6, 1e6), (171, 4))
        self.assertEqual(range_map.fine_divider_codes(0.0, 1e6), (0, 0))
        self.assertEqual(range_map.fine_divider_codes(math.inf, 1e6), (255, 15))

    def test_fine_step_edge(self):
        edge = sensor_at(128.5, 1e6)
        self.assertEqual(range_map.fine_divider_codes(edge * (1 - 1e-6), 1e6), (128, 7))
        self.assertEqual(range_map.fine_divider_codes(edge * (1 + 1e-6), 1e6), (128, 8))

    def test_code_edge(self):
        edge = sensor_at(100.0, 1e6)
        self.assertEqual(range_map.fine_divider_codes(edge * (1 - 1e-6), 1e6), (99, 15))
        self.assertEqual(range_map.fine_divider_codes(edge * (1 + 1e-6), 1e6), (100, 0))

    def test_negative_sensor_fails(self):
        with self.assertRaises(ValueError):
            range_map.fine_divider_codes(-1.0, 1e6)


class FineIdeal(unittest.TestCase):
    def test_steps(self):
        self.assertEqual(range_map.fine_ideal(0.0), (7, 0, 0))
        self.assertEqual(range_map.fine_ideal(20.0), (7, 0, 8))
        self.assertEqual(range_map.fine_ideal(range_map.RM_OHM), (4, 128, 7))
        self.assertEqual(range_map.fine_ideal(1e12), (6, 255, 15))

    def test_top_step_from_coarse_241(self):
        edge = sensor_at(241.0, range_map.RM_OHM)
        self.assertEqual(range_map.fine_ideal(edge * 0.999), (4, 240, 15))
        self.assertEqual(range_map.fine_ideal(edge * 1.001),
                         (6,) + range_map.fine_divider_codes(edge * 1.001, range_map.RPT_OHM))
        # The standard mode reads the same sensor in the coarse step
        self.assertEqual(range_map.ideal(edge * 1.001)[0], 4)

    def test_low_step_below_coarse_24(self):
        edge = sensor_at(24.0, range_map.RM_OHM)
        self.assertEqual(range_map.fine_ideal(edge * 0.999),
                         (2,) + range_map.fine_divider_codes(edge * 0.999, range_map.RL_OHM))
        self.assertEqual(range_map.fine_ideal(edge * 1.001), (3, 24, 0))

    def test_no_high_step(self):
        for value in (16e6, 31.6e6, 50e6):
            self.assertEqual(range_map.fine_ideal(value)[0], range_map.FLAG_TOP)


class FineEstimate(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(range_map.fine_estimate(3, 100, 0, rm=1e6) / 637522.40589524, 1.0, places=10)
        self.assertEqual(range_map.fine_estimate(4, 128, 7, rm=1e6), 1e6)
        self.assertAlmostEqual(range_map.fine_estimate(0, 10, 0, rl=1e4) / 406.27768637, 1.0, places=8)
        self.assertAlmostEqual(range_map.fine_estimate(6, 200, 8, rpt=1e7) / 35551246.537396, 1.0, places=10)

    def test_gain(self):
        plain = range_map.fine_estimate(3, 100, 5)
        self.assertAlmostEqual(range_map.fine_estimate(3, 100, 5, gain=1.02) / plain, 1.02, places=12)

    def test_open_sensor(self):
        self.assertEqual(range_map.fine_estimate(6, 255, 15), math.inf)
        self.assertTrue(math.isfinite(range_map.fine_estimate(6, 255, 14)))

    def test_round_trip(self):
        references = {3: range_map.RM_OHM, 4: range_map.RM_OHM, 6: range_map.RPT_OHM}
        for exponent in range(71):
            value = 10 ** (2 + exponent / 10)
            flag, code, fine = range_map.fine_ideal(value)
            estimate = range_map.fine_estimate(flag, code, fine)
            if math.isinf(estimate):
                continue
            rref = references.get(flag, range_map.RL_OHM)
            self.assertEqual(range_map.fine_divider_codes(estimate, rref), (code, fine), msg=f"{value:.4g} ohm")
            self.assertLess(abs(estimate / value - 1), 0.05, msg=f"{value:.4g} ohm")

    def test_garbled_input_fails(self):
        for flag, code, fine in ((5, 14, 0), (4, 241, 0), (3, 100, 16), (3, 100, -1), (9, 100, 0), (7, 1, 0)):
            with self.assertRaises(ValueError, msg=f"flag {flag} code {code} fine {fine}"):
                range_map.fine_estimate(flag, code, fine)


if __name__ == "__main__":
    unittest.main()

"""Fine-mode bench tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
import fine  # noqa: E402
import range_map  # noqa: E402
from channel import BenchError  # noqa: E402


def result_figures(flag, code, fine_code):
    """Sampled result bits of one conversion, at full swing."""
    figures = {}
    for index, name in enumerate(["flag2", "flag1", "flag0"]):
        figures[name] = float((flag >> (2 - index)) & 1)
    for bit in range(8):
        figures[f"code{bit}"] = float((code >> bit) & 1)
    for bit in range(4):
        figures[f"fcode{bit}"] = float((fine_code >> bit) & 1)
    return figures


class Decode(unittest.TestCase):
    def test_known_result(self):
        self.assertEqual(fine.decode_fine(result_figures(3, 100, 9)), (3, 100, 9))

    def test_fine_bit_order(self):
        # FCODE3 is the most significant bit: 8, not 1
        self.assertEqual(fine.decode_fine(result_figures(6, 200, 8))[2], 8)
        self.assertEqual(fine.decode_fine(result_figures(6, 200, 1))[2], 1)

    def test_missing_fine_bit_fails(self):
        figures = result_figures(3, 100, 9)
        del figures["fcode2"]
        with self.assertRaises(BenchError):
            fine.decode_fine(figures)


class VernierDecisions(unittest.TestCase):
    def test_last_four_of_twelve(self):
        inputs = [float(index) for index in range(12)]
        self.assertEqual(fine.vernier_inputs(inputs, 12.01), [8.0, 9.0, 10.0, 11.0])

    def test_last_four_of_twenty(self):
        inputs = [float(index) for index in range(20)]
        self.assertEqual(fine.vernier_inputs(inputs, 20.0), [16.0, 17.0, 18.0, 19.0])

    def test_unfinished_fails(self):
        with self.assertRaises(BenchError):
            fine.vernier_inputs([0.0] * 12, float("inf"))

    def test_short_conversion_fails(self):
        with self.assertRaises(BenchError):
            fine.vernier_inputs([0.0] * 8, 8.0)


class Spread(unittest.TestCase):
    def test_worst_decision_in_either_order(self):
        first = [1e-3, 2e-3, 3e-3, 4e-3]
        second = [1e-3, 2.2e-3, 3e-3, 4e-3]
        self.assertAlmostEqual(fine.repeat_spread([first, second, first]), 0.2e-3)
        self.assertAlmostEqual(fine.repeat_spread([second, first, first]), 0.2e-3)

    def test_unequal_repeats_fail(self):
        with self.assertRaises(BenchError):
            fine.repeat_spread([[0.0] * 4, [0.0] * 3])


class Gain(unittest.TestCase):
    def test_nominal_trim_gives_unit_gain(self):
        flag, code, fine_code = range_map.fine_ideal(1.0e6)
        gain = fine.fine_gain(flag, code, fine_code)
        self.assertAlmostEqual(gain, 1.0, delta=0.004)

    def test_high_reading_gives_low_gain(self):
        flag, code, fine_code = range_map.fine_ideal(1.1e6)
        self.assertLess(fine.fine_gain(flag, code, fine_code), 0.93)

    def test_low_step_trim_fails(self):
        with self.assertRaises(BenchError):
            fine.fine_gain(1, 60, 3)

    def test_fine_step_at_1v8(self):
        # 1.8 V over 256 15/16 segments of 16 steps
        self.assertAlmostEqual(fine.fine_step_volts(1.8) * 1e3, 0.4378, places=3)


if __name__ == "__main__":
    unittest.main()

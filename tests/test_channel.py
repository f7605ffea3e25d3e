"""Channel bench measurement tests"""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import channel  # noqa: E402
import range_map  # noqa: E402


def bits(flag, code, suffix=""):
    """Figures as the deck prints them for one result."""
    figures = {}
    for i, name in enumerate(["flag2", "flag1", "flag0"]):
        figures[name + suffix] = float((flag >> (2 - i)) & 1)
    for i in range(8):
        figures[f"code{i}{suffix}"] = float((code >> i) & 1)
    return figures


class ParseValue(unittest.TestCase):
    def test_suffixes(self):
        self.assertEqual(channel.parse_value("3.16k"), 3160.0)
        self.assertEqual(channel.parse_value("31.6Meg"), 31.6e6)
        self.assertEqual(channel.parse_value("316"), 316.0)
        self.assertAlmostEqual(channel.parse_value("2p"), 2e-12)

    def test_milli_is_not_mega(self):
        self.assertAlmostEqual(channel.parse_value("10m"), 0.01)
        self.assertEqual(channel.parse_value("10meg"), 1e7)

    def test_garbled_fails(self):
        for text in ("", "abc", "10Mohm", "1..2k", "k"):
            with self.assertRaises(channel.BenchError, msg=text):
                channel.parse_value(text)


class ParseFigures(unittest.TestCase):
    def test_reads_bench_lines_only(self):
        text = "flag = 3\nbench_code7 = 1.000000e+00\nbench_done = 9.9e-01\nnoise line\n"
        self.assertEqual(channel.parse_figures(text), {"code7": 1.0, "done": 0.99})

    def test_decode_known_result(self):
        self.assertEqual(channel.decode(bits(5, 0b10010110)), (5, 150))
        self.assertEqual(channel.decode(bits(3, 61, "_a"), "_a"), (3, 61))

    def test_decode_threshold_is_mid_rail(self):
        figures = bits(0, 0)
        figures["code0"] = 0.6
        figures["code1"] = 0.4
        self.assertEqual(channel.decode(figures), (0, 1))

    def test_missing_bit_fails(self):
        figures = bits(4, 200)
        del figures["code3"]
        with self.assertRaises(channel.BenchError):
            channel.decode(figures)

    def test_garbled_line_is_missing(self):
        text = "\n".join(f"bench_{k} = {v}" for k, v in bits(4, 200).items())
        text = text.replace("bench_flag1 = 0.0", "bench_flag1 = low")
        with self.assertRaises(channel.BenchError):
            channel.decode(channel.parse_figures(text))


class Measures(unittest.TestCase):
    def test_code_error_both_orders(self):
        self.assertEqual(channel.code_error(3, 61, 3, 63), 2)
        self.assertEqual(channel.code_error(3, 63, 3, 61), 2)

    def test_wrong_flag_is_full_scale(self):
        self.assertEqual(channel.code_error(4, 128, 3, 127), 256)

    def test_error_percent_sign(self):
        self.assertAlmostEqual(channel.error_percent(1.05e6, 1e6), 5.0)
        self.assertAlmostEqual(channel.error_percent(0.95e6, 1e6), -5.0)
        self.assertEqual(channel.error_percent(math.inf, 1e6), 1e3)

    def test_supply_sign(self):
        # 20 uA delivered by the supply, 2 uA of it into the sensor
        self.assertAlmostEqual(channel.supply_current(-20e-6, 2e-6), 18e-6)


class RangeMap(unittest.TestCase):
    def test_coarse_code(self):
        # 316k against 1 Meg: 256 * 316 / 1316 = 61.47
        self.assertEqual(range_map.ideal(316e3), (3, 61))
        self.assertEqual(range_map.ideal(3.16e6), (4, 194))

    def test_low_code(self):
        # 3.16k against 10k: 256 * 3.16 / 13.16 = 61.47
        self.assertEqual(range_map.ideal(3.16e3), (1, 61))
        self.assertEqual(range_map.ideal(316.0), (0, 7))

    def test_high_code(self):
        # 0.9 V * (1/31.6M + 1/10.24M) / 8 nA = 14.55
        self.assertEqual(range_map.ideal(31.6e6), (5, 14))

    def test_open(self):
        self.assertEqual(range_map.ideal(1e12), (6, 255))

    def test_estimate_inverts_ideal(self):
        for rsense in (316.0, 3.16e3, 31.6e3, 316e3, 3.16e6):
            flag, code = range_map.ideal(rsense)
            estimate = range_map.estimate(flag, code)
            self.assertLess(abs(estimate / rsense - 1.0), 0.05, rsense)

    def test_estimate_known_values(self):
        arguments = {"rm": 1e6, "rl": 1e4, "rp": 10.24e6, "ilsb": 8e-9, "vcm": 0.9}
        self.assertAlmostEqual(range_map.estimate(3, 61, **arguments), 1e6 * 61.5 / 194.5)
        self.assertAlmostEqual(range_map.estimate(1, 61, **arguments), 1e4 * 61.5 / 194.5)
        self.assertAlmostEqual(range_map.estimate(3, 61, gain=2.0, **arguments), 2e6 * 61.5 / 194.5)
        high = 1.0 / (14.5 * 8e-9 / 0.9 - 1.0 / 10.24e6)
        self.assertAlmostEqual(range_map.estimate(5, 14, **arguments), high)
        # The gain scales RP, so a larger gain leaves more current to the sensor
        self.assertLess(range_map.estimate(5, 14, gain=1.1, **arguments), high)

    def test_estimate_rejects_bad_input(self):
        with self.assertRaises(ValueError):
            range_map.estimate(8, 10)
        with self.assertRaises(ValueError):
            range_map.estimate(3, 256)

    def test_windows(self):
        self.assertTrue(range_map.in_window(3, 24))
        self.assertFalse(range_map.in_window(3, 23))
        self.assertFalse(range_map.in_window(4, 241))
        self.assertTrue(range_map.in_window(6, 255))
        self.assertFalse(range_map.in_window(9, 0))


class CornerEnvironment(unittest.TestCase):
    def test_missing_header_fails(self):
        with self.assertRaises(channel.BenchError):
            channel.Corner({"SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "1.8"})

    def test_main_fails_without_sensor(self):
        saved = dict(os.environ)
        try:
            os.environ.update({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                               "SIGNOFF_DIR": "/nonexistent", "SIGNOFF_VDD": "1.8"})
            os.environ.pop("SIGNOFF_RSENSE", None)
            self.assertEqual(channel.main(["channel.py", "convert"]), 1)
            self.assertEqual(channel.main(["channel.py", "nomode"]), 2)
        finally:
            os.environ.clear()
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()

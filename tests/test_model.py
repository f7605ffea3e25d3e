"""Model bench measurement tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
import channel  # noqa: E402
import model  # noqa: E402
import range_map  # noqa: E402


class Codes(unittest.TestCase):
    def test_worst_code_error_both_orders(self):
        transistor = [(3, 40), (3, 61), (4, 200)]
        model_codes = [(3, 41), (3, 58), (4, 200)]
        self.assertEqual(model.worst_code_error(transistor, model_codes), 3)
        self.assertEqual(model.worst_code_error(transistor[::-1], model_codes[::-1]), 3)

    def test_wrong_flag_counts_as_range(self):
        self.assertEqual(model.worst_code_error([(3, 127), (3, 50)], [(4, 128), (3, 50)]), 256)

    def test_unequal_lists_fail(self):
        with self.assertRaises(channel.BenchError):
            model.worst_code_error([(3, 40)], [])

    def test_trim_gain(self):
        self.assertAlmostEqual(model.trim_gain(3, 127), 1e6 / range_map.estimate(3, 127))
        self.assertGreater(model.trim_gain(3, 120), 1.0)
        with self.assertRaises(channel.BenchError):
            model.trim_gain(2, 127)

    def test_main_fails_without_temperature(self):
        saved = dict(os.environ)
        try:
            os.environ.update({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                               "SIGNOFF_DIR": "/nonexistent", "SIGNOFF_VDD": "1.8"})
            os.environ.pop("SIGNOFF_TEMP", None)
            self.assertEqual(model.main(["model.py", "spot"]), 1)
            self.assertEqual(model.main(["model.py", "nomode"]), 2)
        finally:
            os.environ.clear()
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()

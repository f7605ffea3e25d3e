"""Resistance error plot tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "doc"))
import plot_accuracy  # noqa: E402

CASES = os.path.join(here, "cases")


class ReadErrors(unittest.TestCase):
    def test_sorted_by_sensor(self):
        errors = plot_accuracy.read_errors(os.path.join(CASES, "values_sample.csv"))
        self.assertEqual(errors["tt"], [(316.0, 0.5), (1000.0, 2.5)])
        self.assertEqual(errors["fast"], [(10e6, 6.0)])
        self.assertEqual(errors["slow"], [])

    def test_other_row(self):
        errors = plot_accuracy.read_errors(os.path.join(CASES, "values_sample.csv"), "accuracy_mid")
        self.assertEqual(errors["slow"], [(20e3, 1.08)])

    def test_garbled_place_fails(self):
        with self.assertRaises(ValueError):
            plot_accuracy.read_errors(os.path.join(CASES, "values_garbled.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            plot_accuracy.read_errors(os.path.join(CASES, "no_such_values.csv"))

    def test_missing_row_fails(self):
        with self.assertRaises(ValueError):
            plot_accuracy.read_errors(os.path.join(CASES, "values_sample.csv"), "model")


if __name__ == "__main__":
    unittest.main()

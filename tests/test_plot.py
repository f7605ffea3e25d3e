"""Resistance error plot tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "doc"))
import plot_accuracy  # noqa: E402
import plot_offset  # noqa: E402
import range_spans  # noqa: E402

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


class SignedErrors(unittest.TestCase):
    def test_sign_from_the_run_log(self):
        errors = plot_accuracy.read_errors(os.path.join(CASES, "signed", "values.csv"), signed=True)
        self.assertEqual(errors["tt"], [(1000.0, -2.5)])
        self.assertEqual(errors["fast"], [(10e6, 6.0)])

    def test_log_that_disagrees_fails(self):
        with self.assertRaises(ValueError):
            plot_accuracy.read_errors(os.path.join(CASES, "signed_mismatch", "values.csv"), signed=True)

    def test_missing_log_fails(self):
        with self.assertRaises(OSError):
            plot_accuracy.read_errors(os.path.join(CASES, "values_sample.csv"), signed=True)


class ReadSweep(unittest.TestCase):
    def test_range_and_order(self):
        sweep = plot_accuracy.read_sweep(os.path.join(CASES, "sweep_plot.csv"))
        self.assertEqual(sweep["tt"], [(1000.0, 2.55), (3000.0, -1.6667)])
        self.assertEqual(sweep["slow"], [(1000.0, 3.79)])
        self.assertEqual(sweep["fast"], [(10e6, -4.0)])

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            plot_accuracy.read_sweep(os.path.join(CASES, "sweep_plot_garbled.csv"))

    def test_missing_corner_fails(self):
        with self.assertRaises(ValueError):
            plot_accuracy.read_sweep(os.path.join(CASES, "sweep_plot.csv"), low=1.0, high=500.0)


class RangeSpans(unittest.TestCase):
    def test_edges_of_one_megohm_and_ten_kilohm(self):
        spans = range_spans.spans(*range_spans.read_params(os.path.join(CASES, "params_spans.json")))
        self.assertAlmostEqual(spans[3][0], 1e6 * 24 / 232)
        self.assertAlmostEqual(spans[3][1], 1e6)
        self.assertAlmostEqual(spans[1][1], 1e4)
        self.assertAlmostEqual(spans[4][1], 1e6 * 241 / 15)
        self.assertAlmostEqual(spans[7][1], 1e4 / 255)
        self.assertAlmostEqual(spans[5][1], 1e6 * 252 / 4)
        self.assertAlmostEqual(spans["open"][0], 10.24e6 * 255)

    def test_spans_follow_each_other(self):
        spans = range_spans.spans(1.1e6, 1.1e4, 1.1e7)
        order = [spans[flag] for flag in range_spans.FLAG_ORDER]
        for lower, upper in zip(order, order[1:]):
            self.assertEqual(lower[1], upper[0])

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            range_spans.read_params(os.path.join(CASES, "params_garbled.json"))

    def test_missing_fails(self):
        with self.assertRaises(OSError):
            range_spans.read_params(os.path.join(CASES, "no_such_params.json"))

    def test_names(self):
        self.assertEqual(range_spans.ohms(39.5), "39.5 ohm")
        self.assertEqual(range_spans.ohms(1.61e7), "16.1 Mohm")
        self.assertEqual(range_spans.ohms(1040.0), "1.04 kohm")
        self.assertEqual(range_spans.ohms(2.61e9), "2.61 Gohm")


class ReadLevels(unittest.TestCase):
    def test_levels_sorted_with_sign(self):
        points = plot_offset.read_levels(os.path.join(CASES, "comp_sweep_levels.log"))
        self.assertEqual(points, [(0.0, 0.319772), (0.05, 1.12), (0.5, -0.12)])

    def test_no_decision_fails(self):
        with self.assertRaises(ValueError):
            plot_offset.read_levels(os.path.join(CASES, "comp_sweep_undecided.log"))

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            plot_offset.read_levels(os.path.join(CASES, "comp_sweep_garbled.log"))

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            plot_offset.read_levels(os.path.join(CASES, "params_spans.json"))


if __name__ == "__main__":
    unittest.main()

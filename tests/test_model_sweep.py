"""Model sweep tests"""

import csv
import math
import os
import shutil
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
sys.path.insert(0, here)
import channel  # noqa: E402
import model_sweep  # noqa: E402
import sweep_table  # noqa: E402
from model_cases import CASES  # noqa: E402


class Sweep(unittest.TestCase):
    def test_values(self):
        values = model_sweep.sweep_values()
        self.assertEqual(values[0], 100.0)
        self.assertAlmostEqual(values[50], 1000.0)
        self.assertAlmostEqual(values[-1], 1e9)
        self.assertAlmostEqual(values[1] / values[0], 10 ** 0.02)
        self.assertIn(112.5e6, values)
        self.assertEqual(values, sorted(values))
        self.assertEqual(len(values), 352)

    def test_decades(self):
        self.assertEqual(model_sweep.decade_of(1e9), 1e8)
        self.assertEqual(model_sweep.decade_of(999e6), 1e8)
        self.assertEqual(model_sweep.decade_of(112.5e6), 1e8)
        self.assertEqual(model_sweep.decade_of(1e8), 1e8)
        self.assertEqual(model_sweep.decade_of(1000.0), 1e3)
        self.assertEqual(model_sweep.decade_of(999.0), 1e2)

    def test_worst_both_orders(self):
        points = [(500, -9.0), (1e3, 2.0), (5e3, -3.0), (2e4, 2.5), (1e7, 1.0), (2e7, 50.0)]
        for order in (points, points[::-1]):
            (worst, at), decades = model_sweep.worst_errors(order)
            self.assertEqual((worst, at), (3.0, 5e3))
            self.assertEqual(decades[1000], (5e3, -3.0))
            self.assertEqual(decades[10000], (2e4, 2.5))
            self.assertEqual(decades[100], (500, -9.0))
            self.assertEqual(decades[1e7], (2e7, 50.0))

    def test_range_ends_included(self):
        (worst, at), _ = model_sweep.worst_errors([(1e3, -6.0), (5e3, 1.0), (1e7, 7.0), (1.0001e7, 40.0)])
        self.assertEqual((worst, at), (7.0, 1e7))
        (worst, at), _ = model_sweep.worst_errors([(999.9, 40.0), (1e3, -6.0), (5e3, 1.0)])
        self.assertEqual((worst, at), (6.0, 1e3))

    def test_empty_range_fails(self):
        with self.assertRaises(channel.BenchError):
            model_sweep.worst_errors([(500, 1.0), (2e7, 1.0)])

    def test_sweep_errors_known(self):
        # Code 127 against RM stands for 1.0011 Mohm x 127.5 / 128.5 = 0.99331 Mohm
        rows = model_sweep.sweep_errors([1e6, 0.9e6], [(3, 127, 8), (3, 127, 8)], 1.0)
        self.assertAlmostEqual(rows[0][3], 0.993310e6, delta=10)
        self.assertAlmostEqual(rows[0][4], -0.669, places=3)
        self.assertAlmostEqual(rows[1][4], 10.368, places=3)
        rows = model_sweep.sweep_errors([1e6], [(3, 127, 8)], 2.0)
        self.assertAlmostEqual(rows[0][4], 98.662, places=3)

    def test_sweep_error_outside_window(self):
        rows = model_sweep.sweep_errors([1e6], [(3, 200, 8)], 1.0)
        self.assertEqual(rows[0][3], math.inf)
        self.assertEqual(rows[0][4], 1e3)

    def test_tables_written(self):
        folder = tempfile.mkdtemp(prefix="model_sweep_test_")
        try:
            rows = [(1e3, 1, 23, 1.02e3, 2.0), (5e3, 1, 85, 4.85e3, -3.0)]
            model_sweep.write_tables(folder, rows, {1000: (5e3, -3.0)})
            with open(os.path.join(folder, "sweep.csv"), newline="") as handle:
                self.assertEqual(list(csv.reader(handle))[2], ["5000", "1", "85", "4850", "-3.0000"])
            with open(os.path.join(folder, "decades.csv"), newline="") as handle:
                self.assertEqual(list(csv.reader(handle)), [["decade_ohm", "worst_error_pct", "at_ohm"],
                                                            ["1000", "-3.0000", "5000"]])
        finally:
            shutil.rmtree(folder)


class SweepTable(unittest.TestCase):
    def decades(self):
        return {corner: sweep_table.read_rows(os.path.join(CASES, f"decades_{corner}.csv"), sweep_table.DECADE_FIELDS)
                for corner in ("tt", "fast")}

    def test_worst_corner_both_orders(self):
        decades = self.decades()
        for order in (decades, dict(reversed(list(decades.items())))):
            table = sweep_table.decade_table(order)
            worst = {row[0]: row[4] for row in table}
            self.assertEqual(worst, {"1000": "fast", "1e+06": "tt"})
            self.assertEqual(len(table), 4)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            sweep_table.read_rows(os.path.join(CASES, "decades_garbled.csv"), sweep_table.DECADE_FIELDS)

    def test_wrong_columns_fail(self):
        with self.assertRaises(ValueError):
            sweep_table.read_rows(os.path.join(CASES, "sweep_tt.csv"), sweep_table.DECADE_FIELDS)

    def test_stretch_rows(self):
        sweeps = {corner: sweep_table.read_rows(os.path.join(CASES, f"sweep_top_{corner}.csv"), sweep_table.SWEEP_FIELDS)
                  for corner in ("tt", "fast")}
        self.assertEqual(sweep_table.stretch_rows(sweeps), [["tt", 6, 234, 0.005], ["fast", 6, 236, -4.8889]])

    def test_missing_stretch_fails(self):
        sweeps = {"tt": sweep_table.read_rows(os.path.join(CASES, "sweep_tt.csv"), sweep_table.SWEEP_FIELDS)}
        with self.assertRaises(ValueError):
            sweep_table.stretch_rows(sweeps)

    def test_missing_corner_fails(self):
        folder = tempfile.mkdtemp(prefix="sweep_table_test_")
        try:
            place = os.path.join(folder, "tt", "spec", "model_sweep", "tt")
            os.makedirs(place)
            shutil.copy(os.path.join(CASES, "sweep_top_tt.csv"), os.path.join(place, "sweep.csv"))
            shutil.copy(os.path.join(CASES, "decades_tt.csv"), os.path.join(place, "decades.csv"))
            self.assertEqual(sweep_table.main(["sweep_table.py", folder, "tt"]), 0)
            with open(os.path.join(folder, "sweep.csv"), newline="") as handle:
                rows = list(csv.reader(handle))
            self.assertEqual(rows[1][:4], ["tt", "1000", "1", "23"])
            self.assertEqual(sweep_table.main(["sweep_table.py", folder, "tt", "slow"]), 1)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()

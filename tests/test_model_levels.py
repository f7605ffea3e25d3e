"""Model level search tests"""

import math
import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
sys.path.insert(0, here)
import channel  # noqa: E402
import model_levels  # noqa: E402
from model_cases import CASES, nominal_parameters  # noqa: E402


def search(levels, offsets, hysteresis, bound=model_levels.SEARCH_BOUND, trials=model_levels.SEARCH_TRIALS):
    """Decisions that the deck's search makes on a comparator with a given offset and hysteresis."""
    decisions = []
    for index, (offset, band) in enumerate(zip(offsets, hysteresis)):
        low, high = {False: -bound, True: -bound}, {False: bound, True: bound}
        counts = {False: 0, True: 0}
        state, difference, kind = False, -bound, "start"
        for _ in range(1 + model_levels.MOST_DECISIONS):
            decided = difference > (offset - band if state else offset + band)
            decisions.append((index, difference, decided))
            stuck = kind == "force" and decided == state
            if kind in (False, True):
                (high if decided else low)[kind] = difference
                counts[kind] += 1
            state = decided
            if stuck or (counts[False] >= trials and counts[True] >= trials):
                break
            if counts[state] < trials:
                kind, difference = state, (low[state] + high[state]) / 2
            else:
                kind, difference = "force", -bound if state else bound
    return decisions


class LevelSearch(unittest.TestCase):
    def test_bracket_known(self):
        samples = [(-1e-3, False), (0.2e-3, True), (0.1e-3, False), (0.6e-3, True)]
        for order in (samples, samples[::-1]):
            self.assertAlmostEqual(model_levels.bracket(order), 0.15e-3, places=12)

    def test_bracket_beyond(self):
        self.assertEqual(model_levels.bracket([(0.0, False), (0.01, False)]), math.inf)
        self.assertEqual(model_levels.bracket([(0.0, True), (-0.01, True)]), -math.inf)

    def test_bracket_not_monotonic_fails(self):
        with self.assertRaises(channel.BenchError):
            model_levels.bracket([(0.3e-3, False), (0.1e-3, True)])

    def test_offsets_and_signs(self):
        # Rising thresholds at offset + hysteresis, falling ones at offset - hysteresis
        offsets = [0.55e-3, -0.7e-3, 3e-3]
        hysteresis = [0.3e-3, 0.0, -0.1e-3]
        found = model_levels.level_thresholds(search([0.0, 0.9, 1.8], offsets, hysteresis), 3)
        resolution = 2 * model_levels.SEARCH_BOUND / 2 ** model_levels.SEARCH_TRIALS
        for (rising, falling), offset, band in zip(found, offsets, hysteresis):
            self.assertAlmostEqual(rising, offset + band, delta=resolution)
            self.assertAlmostEqual(falling, offset - band, delta=resolution)
        row = model_levels.offset_row(0.0, *found[0])
        self.assertAlmostEqual(row[1], 0.55e-3, delta=resolution)
        self.assertAlmostEqual(row[2], 0.3e-3, delta=resolution)

    def test_dozen_decisions_each(self):
        decisions = search([0.9], [0.2e-3], [0.05e-3])
        self.assertLessEqual(len(decisions), 2 * model_levels.SEARCH_TRIALS + 6)

    def test_stuck_level(self):
        for offset, sign in ((0.5, 1), (-0.5, -1)):
            found = model_levels.level_thresholds(search([1.8], [offset], [0.0]), 1)
            self.assertEqual(found[0], (sign * math.inf, sign * math.inf))
            self.assertEqual(model_levels.offset_row(1.8, *found[0]), [1.8, sign * model_levels.STUCK_V, 0.0])

    def test_order_of_levels(self):
        decisions = search([0.0, 0.9], [0.4e-3, -0.4e-3], [0.0, 0.0])
        found = model_levels.level_thresholds([item for item in decisions if item[0] == 1]
                                       + [item for item in decisions if item[0] == 0], 2)
        self.assertGreater(found[0][0], 0.3e-3)
        self.assertLess(found[1][0], -0.3e-3)

    def test_recorded_search(self):
        # Levels 0.81, 0.9 and 0.99 V at tt; 0.99 V reads +0.020 mV rising and -0.137 mV falling
        decisions = model_levels.read_decisions(os.path.join(CASES, "levels_search_tt.data"))
        self.assertEqual(len(decisions), 58)
        self.assertEqual(decisions[0], (0, -model_levels.SEARCH_BOUND, False))
        found = model_levels.level_thresholds(decisions, 3)
        self.assertAlmostEqual(found[1][0], 0.0977e-3, delta=0.001e-3)
        self.assertAlmostEqual(found[1][1], -0.0977e-3, delta=0.001e-3)
        self.assertAlmostEqual(found[2][0], 0.0195e-3, delta=0.001e-3)
        self.assertAlmostEqual(found[2][1], -0.1367e-3, delta=0.001e-3)
        counts = [sum(1 for level, _, _ in decisions if level == index) for index in range(3)]
        self.assertLessEqual(max(counts), 1 + model_levels.MOST_DECISIONS)
        self.assertLessEqual(sum(counts) / 3, 2 * model_levels.SEARCH_TRIALS + 7)

    def test_missing_level_fails(self):
        with self.assertRaises(channel.BenchError):
            model_levels.level_thresholds(search([0.9], [0.0], [0.0]), 2)

    def test_garbled_decisions_fail(self):
        for name in ("levels_garbled.data", "levels_search_garbled.data", "levels_search_stalled.data",
                     "no_such.data"):
            with self.assertRaises(channel.BenchError, msg=name):
                model_levels.read_decisions(os.path.join(CASES, name))


class OffsetRow(unittest.TestCase):
    def test_offset_and_hysteresis(self):
        for rising, falling, hysteresis in ((0.5e-3, -0.1e-3, 0.3e-3), (-0.1e-3, 0.5e-3, -0.3e-3)):
            level, offset, found = model_levels.offset_row(0.9, rising, falling)
            self.assertEqual(level, 0.9)
            self.assertAlmostEqual(offset, 0.2e-3, places=12)
            self.assertAlmostEqual(found, hysteresis, places=12)

    def test_stuck(self):
        self.assertEqual(model_levels.offset_row(0.8, math.inf, math.inf), [0.8, model_levels.STUCK_V, 0.0])
        self.assertEqual(model_levels.offset_row(0.8, -math.inf, -math.inf), [0.8, -model_levels.STUCK_V, 0.0])

    def test_one_sided_fails(self):
        with self.assertRaises(channel.BenchError):
            model_levels.offset_row(0.8, math.inf, 0.1e-3)


class Levels(unittest.TestCase):
    def test_all_levels(self):
        levels = model_levels.sweep_levels(nominal_parameters())
        self.assertEqual(len(levels), 21)
        self.assertAlmostEqual(levels[-1], 1.8)

    def test_levels_by_step(self):
        parameters = nominal_parameters()
        # 1 Mohm against RM, 100 kohm against RL, 31.6 Mohm against VCM, 100 ohm at the bottom,
        # 112.5 Mohm against RP from VT
        for value, centre in ((1e6, 0.9), (100e3, 1.62), (31.6e6, 0.9), (1e3, 0.18), (112.5e6, 1.62)):
            levels = model_levels.sweep_levels(parameters, [value])
            self.assertEqual(len(levels), 3, msg=value)
            self.assertAlmostEqual(levels[1], centre, msg=value)
        self.assertEqual(len(model_levels.sweep_levels(parameters, [100.0])), 2)
        self.assertEqual(len(model_levels.sweep_levels(parameters, [1e6, 1.05e6])), 3)

    def test_sense_known(self):
        self.assertAlmostEqual(model_levels.expected_sense(1e6, nominal_parameters()), 1.8 * 1e6 / 2.0011e6)

    def test_sense_in_top_step(self):
        parameters = nominal_parameters()
        parameters["rpt_ohm"] = 12e6
        self.assertAlmostEqual(model_levels.expected_sense(300e6, parameters), 1.8 * 300 / 312)
        self.assertAlmostEqual(model_levels.expected_sense(40e6, parameters), 0.9)
        levels = model_levels.sweep_levels(parameters, [1e9])
        self.assertEqual(len(levels), 2)
        self.assertAlmostEqual(levels[0], 1.71)
        self.assertAlmostEqual(levels[1], 1.8)


if __name__ == "__main__":
    unittest.main()

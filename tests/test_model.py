"""Model bench measurement tests"""

import csv
import math
import os
import shutil
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
import channel  # noqa: E402
import model  # noqa: E402
import range_map  # noqa: E402
import sweep_table  # noqa: E402

CASES = os.path.join(here, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def nominal_parameters(offset_v=0.0, hysteresis_v=0.0):
    """Parameters of the nominal range map, with one comparator offset and hysteresis at every level."""
    return {
        "corner": "nominal", "vdd_v": 1.8, "rtop_ohm": 0.0, "rstring_ohm": 1.0e6,
        "rm_ohm": range_map.RM_OHM, "rl_ohm": range_map.RL_OHM, "rp_ohm": range_map.RP_OHM,
        "rpt_ohm": range_map.RPT_OHM, "ilsb_a": range_map.ILSB_A, "vcm_v": range_map.VCM_V,
        "leak_a": 0.0, "leak_top_a": 0.0,
        "offset_table": [[0.0, offset_v, hysteresis_v], [1.8, offset_v, hysteresis_v]], "inl_lsb": [0.0] * 256,
    }


class BlockParameters(unittest.TestCase):
    def test_sample_log(self):
        parameters = model.block_parameters(channel.parse_figures(read_case("model_blocks_tt.log")), 1.8)
        self.assertAlmostEqual(parameters["rm_ohm"], 1.0010443148e6, places=3)
        self.assertAlmostEqual(parameters["rl_ohm"], 1.0078373500e4, places=6)
        self.assertAlmostEqual(parameters["rp_ohm"], 1.0242921338e7, places=2)
        self.assertAlmostEqual(parameters["rpt_ohm"], 1.0245392192e7, places=2)
        self.assertAlmostEqual(parameters["ilsb_a"] * 1e9, 7.9991014792, places=8)
        self.assertAlmostEqual(parameters["leak_a"] * 1e12, -1.774668549, places=6)
        self.assertAlmostEqual(parameters["leak_top_a"] * 1e12, 0.038685850972, places=9)
        self.assertAlmostEqual(parameters["rtop_ohm"], 163.46489197, places=6)
        self.assertEqual(len(parameters["inl_lsb"]), 256)
        self.assertEqual(parameters["inl_lsb"][0], 0.0)
        self.assertAlmostEqual(parameters["inl_lsb"][255], 7.2222046867e-06, places=12)

    def test_garbled_line_fails(self):
        with self.assertRaises(channel.BenchError):
            model.block_parameters(channel.parse_figures(read_case("model_blocks_garbled.log")), 1.8)

    def test_line_split_by_a_note_fails(self):
        with self.assertRaises(channel.BenchError):
            model.block_parameters(channel.parse_figures(read_case("model_blocks_split.log")), 1.8)

    def test_wrong_supply_fails(self):
        with self.assertRaises(channel.BenchError):
            model.block_parameters(channel.parse_figures(read_case("model_blocks_tt.log")), 1.62)

    def test_missing_tap_fails(self):
        figures = channel.parse_figures(read_case("model_blocks_tt.log"))
        del figures["inl_200"]
        with self.assertRaises(channel.BenchError):
            model.block_parameters(figures, 1.8)

    def test_negative_resistance_fails(self):
        for key in ("rl", "rpt"):
            figures = channel.parse_figures(read_case("model_blocks_tt.log"))
            figures[key] = -figures[key]
            with self.assertRaises(channel.BenchError, msg=key):
                model.block_parameters(figures, 1.8)

    def test_missing_top_step_fails(self):
        for key in ("rpt", "leak_top"):
            figures = channel.parse_figures(read_case("model_blocks_tt.log"))
            del figures[key]
            with self.assertRaises(channel.BenchError, msg=key):
                model.block_parameters(figures, 1.8)

    def test_top_step_in_deck(self):
        corner = channel.Corner({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                                 "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.8"})
        deck = model.operating_point_deck(corner, False, 1.8)
        self.assertIn("alter vent dc = 1.8", deck)
        self.assertIn("alter rsensor resistance = 1e+08", deck)
        self.assertIn("alter rsensor resistance = 1.5e+08", deck)
        self.assertLess(deck.index("alter vsell dc = 0"), deck.index("alter vent dc = 1.8"))


def search(levels, offsets, hysteresis, bound=model.SEARCH_BOUND, trials=model.SEARCH_TRIALS):
    """Decisions that the deck's search makes on a comparator with a given offset and hysteresis."""
    decisions = []
    for index, (offset, band) in enumerate(zip(offsets, hysteresis)):
        low, high = {False: -bound, True: -bound}, {False: bound, True: bound}
        counts = {False: 0, True: 0}
        state, difference, kind = False, -bound, "start"
        for _ in range(1 + model.MOST_DECISIONS):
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
            self.assertAlmostEqual(model.bracket(order), 0.15e-3, places=12)

    def test_bracket_beyond(self):
        self.assertEqual(model.bracket([(0.0, False), (0.01, False)]), math.inf)
        self.assertEqual(model.bracket([(0.0, True), (-0.01, True)]), -math.inf)

    def test_bracket_not_monotonic_fails(self):
        with self.assertRaises(channel.BenchError):
            model.bracket([(0.3e-3, False), (0.1e-3, True)])

    def test_offsets_and_signs(self):
        # Rising thresholds at offset + hysteresis, falling ones at offset - hysteresis
        offsets = [0.55e-3, -0.7e-3, 3e-3]
        hysteresis = [0.3e-3, 0.0, -0.1e-3]
        found = model.level_thresholds(search([0.0, 0.9, 1.8], offsets, hysteresis), 3)
        resolution = 2 * model.SEARCH_BOUND / 2 ** model.SEARCH_TRIALS
        for (rising, falling), offset, band in zip(found, offsets, hysteresis):
            self.assertAlmostEqual(rising, offset + band, delta=resolution)
            self.assertAlmostEqual(falling, offset - band, delta=resolution)
        row = model.offset_row(0.0, *found[0])
        self.assertAlmostEqual(row[1], 0.55e-3, delta=resolution)
        self.assertAlmostEqual(row[2], 0.3e-3, delta=resolution)

    def test_dozen_decisions_each(self):
        decisions = search([0.9], [0.2e-3], [0.05e-3])
        self.assertLessEqual(len(decisions), 2 * model.SEARCH_TRIALS + 6)

    def test_stuck_level(self):
        for offset, sign in ((0.5, 1), (-0.5, -1)):
            found = model.level_thresholds(search([1.8], [offset], [0.0]), 1)
            self.assertEqual(found[0], (sign * math.inf, sign * math.inf))
            self.assertEqual(model.offset_row(1.8, *found[0]), [1.8, sign * model.STUCK_V, 0.0])

    def test_order_of_levels(self):
        decisions = search([0.0, 0.9], [0.4e-3, -0.4e-3], [0.0, 0.0])
        found = model.level_thresholds([item for item in decisions if item[0] == 1]
                                       + [item for item in decisions if item[0] == 0], 2)
        self.assertGreater(found[0][0], 0.3e-3)
        self.assertLess(found[1][0], -0.3e-3)

    def test_recorded_search(self):
        # Levels 0.81, 0.9 and 0.99 V at tt; 0.99 V reads +0.020 mV rising and -0.137 mV falling
        decisions = model.read_decisions(os.path.join(CASES, "levels_search_tt.data"))
        self.assertEqual(len(decisions), 58)
        self.assertEqual(decisions[0], (0, -model.SEARCH_BOUND, False))
        found = model.level_thresholds(decisions, 3)
        self.assertAlmostEqual(found[1][0], 0.0977e-3, delta=0.001e-3)
        self.assertAlmostEqual(found[1][1], -0.0977e-3, delta=0.001e-3)
        self.assertAlmostEqual(found[2][0], 0.0195e-3, delta=0.001e-3)
        self.assertAlmostEqual(found[2][1], -0.1367e-3, delta=0.001e-3)
        counts = [sum(1 for level, _, _ in decisions if level == index) for index in range(3)]
        self.assertLessEqual(max(counts), 1 + model.MOST_DECISIONS)
        self.assertLessEqual(sum(counts) / 3, 2 * model.SEARCH_TRIALS + 7)

    def test_missing_level_fails(self):
        with self.assertRaises(channel.BenchError):
            model.level_thresholds(search([0.9], [0.0], [0.0]), 2)

    def test_garbled_decisions_fail(self):
        for name in ("levels_garbled.data", "levels_search_garbled.data", "levels_search_stalled.data",
                     "no_such.data"):
            with self.assertRaises(channel.BenchError, msg=name):
                model.read_decisions(os.path.join(CASES, name))


class OffsetRow(unittest.TestCase):
    def test_offset_and_hysteresis(self):
        for rising, falling, hysteresis in ((0.5e-3, -0.1e-3, 0.3e-3), (-0.1e-3, 0.5e-3, -0.3e-3)):
            level, offset, found = model.offset_row(0.9, rising, falling)
            self.assertEqual(level, 0.9)
            self.assertAlmostEqual(offset, 0.2e-3, places=12)
            self.assertAlmostEqual(found, hysteresis, places=12)

    def test_stuck(self):
        self.assertEqual(model.offset_row(0.8, math.inf, math.inf), [0.8, model.STUCK_V, 0.0])
        self.assertEqual(model.offset_row(0.8, -math.inf, -math.inf), [0.8, -model.STUCK_V, 0.0])

    def test_one_sided_fails(self):
        with self.assertRaises(channel.BenchError):
            model.offset_row(0.8, math.inf, 0.1e-3)


class Levels(unittest.TestCase):
    def test_all_levels(self):
        levels = model.sweep_levels(nominal_parameters())
        self.assertEqual(len(levels), 21)
        self.assertAlmostEqual(levels[-1], 1.8)

    def test_levels_by_step(self):
        parameters = nominal_parameters()
        # 1 Mohm against RM, 100 kohm against RL, 31.6 Mohm against VCM, 100 ohm at the bottom,
        # 112.5 Mohm against RP from VT
        for value, centre in ((1e6, 0.9), (100e3, 1.62), (31.6e6, 0.9), (1e3, 0.18), (112.5e6, 1.62)):
            levels = model.sweep_levels(parameters, [value])
            self.assertEqual(len(levels), 3, msg=value)
            self.assertAlmostEqual(levels[1], centre, msg=value)
        self.assertEqual(len(model.sweep_levels(parameters, [100.0])), 2)
        self.assertEqual(len(model.sweep_levels(parameters, [1e6, 1.05e6])), 3)

    def test_sense_known(self):
        self.assertAlmostEqual(model.expected_sense(1e6, nominal_parameters()), 1.8 * 1e6 / 2.0011e6)

    def test_sense_in_top_step(self):
        parameters = nominal_parameters()
        parameters["rpt_ohm"] = 12e6
        self.assertAlmostEqual(model.expected_sense(300e6, parameters), 1.8 * 300 / 312)
        self.assertAlmostEqual(model.expected_sense(40e6, parameters), 0.9)
        levels = model.sweep_levels(parameters, [1e9])
        self.assertEqual(len(levels), 2)
        self.assertAlmostEqual(levels[0], 1.71)
        self.assertAlmostEqual(levels[1], 1.8)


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

    def test_results_read(self):
        text = "result 1.000000e+05 2 232 16\nnoise\nresult 3.000000e+05 3 58 8\n"
        self.assertEqual(model.read_results(text), [(1e5, 2, 232, 16), (3e5, 3, 58, 8)])

    def test_garbled_result_fails(self):
        with self.assertRaises(channel.BenchError):
            model.read_results("result 1.000000e+05 2 two 16\n")


class Sweep(unittest.TestCase):
    def test_values(self):
        values = model.sweep_values()
        self.assertEqual(values[0], 100.0)
        self.assertAlmostEqual(values[50], 1000.0)
        self.assertAlmostEqual(values[-1], 1e9)
        self.assertAlmostEqual(values[1] / values[0], 10 ** 0.02)
        self.assertIn(112.5e6, values)
        self.assertEqual(values, sorted(values))
        self.assertEqual(len(values), 352)

    def test_decades(self):
        self.assertEqual(model.decade_of(1e9), 1e8)
        self.assertEqual(model.decade_of(999e6), 1e8)
        self.assertEqual(model.decade_of(112.5e6), 1e8)
        self.assertEqual(model.decade_of(1e8), 1e8)
        self.assertEqual(model.decade_of(1000.0), 1e3)
        self.assertEqual(model.decade_of(999.0), 1e2)

    def test_worst_both_orders(self):
        points = [(500, -9.0), (1e3, 2.0), (5e3, -3.0), (2e4, 2.5), (1e7, 1.0), (2e7, 50.0)]
        for order in (points, points[::-1]):
            (worst, at), decades = model.worst_errors(order)
            self.assertEqual((worst, at), (3.0, 5e3))
            self.assertEqual(decades[1000], (5e3, -3.0))
            self.assertEqual(decades[10000], (2e4, 2.5))
            self.assertEqual(decades[100], (500, -9.0))
            self.assertEqual(decades[1e7], (2e7, 50.0))

    def test_range_ends_included(self):
        (worst, at), _ = model.worst_errors([(1e3, -6.0), (5e3, 1.0), (1e7, 7.0), (1.0001e7, 40.0)])
        self.assertEqual((worst, at), (7.0, 1e7))
        (worst, at), _ = model.worst_errors([(999.9, 40.0), (1e3, -6.0), (5e3, 1.0)])
        self.assertEqual((worst, at), (6.0, 1e3))

    def test_empty_range_fails(self):
        with self.assertRaises(channel.BenchError):
            model.worst_errors([(500, 1.0), (2e7, 1.0)])

    def test_trim_gain(self):
        self.assertAlmostEqual(model.trim_gain(3, 127), 1e6 / range_map.estimate(3, 127))
        self.assertGreater(model.trim_gain(3, 120), 1.0)
        with self.assertRaises(channel.BenchError):
            model.trim_gain(2, 127)

    def test_sweep_errors_known(self):
        # Code 127 against RM stands for 1.0011 Mohm x 127.5 / 128.5 = 0.99331 Mohm
        rows = model.sweep_errors([1e6, 0.9e6], [(3, 127, 8), (3, 127, 8)], 1.0)
        self.assertAlmostEqual(rows[0][3], 0.993310e6, delta=10)
        self.assertAlmostEqual(rows[0][4], -0.669, places=3)
        self.assertAlmostEqual(rows[1][4], 10.368, places=3)
        rows = model.sweep_errors([1e6], [(3, 127, 8)], 2.0)
        self.assertAlmostEqual(rows[0][4], 98.662, places=3)

    def test_sweep_error_outside_window(self):
        rows = model.sweep_errors([1e6], [(3, 200, 8)], 1.0)
        self.assertEqual(rows[0][3], math.inf)
        self.assertEqual(rows[0][4], 1e3)


class ModelRun(unittest.TestCase):
    """The model in Icarus against the nominal range map."""

    values = [3.16e3, 100e3, 316e3, 3.16e6, 31.6e6]

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_test_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_nominal_codes(self):
        model.write_model_inputs(self.folder, nominal_parameters())
        results = model.run_model(self.folder, self.values)
        self.assertEqual([result[:2] for result in results], [range_map.ideal(value) for value in self.values])
        self.assertEqual([result[2] for result in results], [16, 16, 8, 8, 16])

    def test_top_step_codes(self):
        values = [70e6, 112.5e6, 1e9]
        model.write_model_inputs(self.folder, nominal_parameters())
        results = model.run_model(self.folder, values)
        self.assertEqual([result[:2] for result in results], [range_map.ideal(value) for value in values])
        self.assertEqual([result[0] for result in results], [6, 6, 6])
        self.assertLess(results[2][1], 255)

    def test_short_and_open(self):
        model.write_model_inputs(self.folder, nominal_parameters())
        self.assertEqual([result[:2] for result in model.run_model(self.folder, [0.0, 1e12])], [(7, 0), (6, 255)])

    def test_top_step_leak(self):
        # 1 nA out of SENSE costs an open sensor 10 mV behind RP and 1 mV behind RM, where one code is 7 mV
        parameters = nominal_parameters()
        parameters["leak_top_a"] = -1e-9
        model.write_model_inputs(self.folder, parameters)
        self.assertEqual(model.run_model(self.folder, [1e12])[0][:2], (6, 254))
        parameters = nominal_parameters()
        parameters["leak_a"] = -1e-9
        model.write_model_inputs(self.folder, parameters)
        self.assertEqual(model.run_model(self.folder, [1e12])[0][:2], (6, 255))

    def test_rpt_sets_top_codes(self):
        # 112.5 Mohm reads code 234 against 10.24 Mohm and 231 against 12 Mohm
        parameters = nominal_parameters()
        parameters["rpt_ohm"] = 12e6
        model.write_model_inputs(self.folder, parameters)
        self.assertEqual(model.run_model(self.folder, [112.5e6])[0][:2], (6, range_map.divider_code(112.5e6, 12e6)))
        self.assertNotEqual(range_map.divider_code(112.5e6, 12e6), range_map.ideal(112.5e6)[1])

    def test_offset_sign(self):
        # 316 kohm sits 0.42 LSB (2.9 mV) above the tap of code 61
        model.write_model_inputs(self.folder, nominal_parameters(4e-3))
        self.assertEqual(model.run_model(self.folder, [316e3])[0][:2], (3, 60))
        model.write_model_inputs(self.folder, nominal_parameters(-5e-3))
        self.assertEqual(model.run_model(self.folder, [316e3])[0][:2], (3, 62))

    def test_hysteresis_follows_last_decision(self):
        # The last trial of 316 kohm (code 61) follows a low decision at 62, whose tap is 4.1 mV above SENSE
        for hysteresis, code in ((2.5e-3, 61), (3.5e-3, 60), (4.5e-3, 62)):
            model.write_model_inputs(self.folder, nominal_parameters(0.0, hysteresis))
            self.assertEqual(model.run_model(self.folder, [316e3])[0][:2], (3, code), msg=hysteresis)

    def test_inl_sign(self):
        for inl, code in ((0.5, 60), (-0.7, 62), (0.3, 61)):
            parameters = nominal_parameters()
            parameters["inl_lsb"] = [inl] * 256
            model.write_model_inputs(self.folder, parameters)
            self.assertEqual(model.run_model(self.folder, [316e3])[0][:2], (3, code), msg=inl)

    def test_short_table_line_fails(self):
        model.write_model_inputs(self.folder, nominal_parameters())
        with open(os.path.join(self.folder, "model_offset.txt"), "w") as handle:
            handle.write("0.0 1e-4 1e-4\n0.9 1e-4\n1.8 1e-4 1e-4\n")
        with self.assertRaises(channel.BenchError):
            model.run_model(self.folder, [316e3])

    def test_missing_parameter_fails(self):
        parameters = nominal_parameters()
        del parameters["rl_ohm"]
        with self.assertRaises(channel.BenchError):
            model.write_model_inputs(self.folder, parameters)

    def test_short_inl_fails(self):
        parameters = nominal_parameters()
        parameters["inl_lsb"] = parameters["inl_lsb"][:255]
        with self.assertRaises(channel.BenchError):
            model.write_model_inputs(self.folder, parameters)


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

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
        "ilsb_a": range_map.ILSB_A, "vcm_v": range_map.VCM_V, "leak_a": 0.0,
        "offset_table": [[0.0, offset_v, hysteresis_v], [1.8, offset_v, hysteresis_v]], "inl_lsb": [0.0] * 256,
    }


class BlockParameters(unittest.TestCase):
    def test_sample_log(self):
        parameters = model.block_parameters(channel.parse_figures(read_case("model_blocks_tt.log")), 1.8)
        self.assertAlmostEqual(parameters["rm_ohm"], 1.0010453168e6, places=3)
        self.assertAlmostEqual(parameters["rl_ohm"], 1.0078373601e4, places=6)
        self.assertAlmostEqual(parameters["rp_ohm"], 1.0242921292e7, places=2)
        self.assertAlmostEqual(parameters["ilsb_a"] * 1e9, 7.9991014780, places=8)
        self.assertAlmostEqual(parameters["leak_a"] * 1e12, -1.777913269, places=6)
        self.assertAlmostEqual(parameters["rtop_ohm"], 163.46488882, places=6)
        self.assertEqual(len(parameters["inl_lsb"]), 256)
        self.assertEqual(parameters["inl_lsb"][0], 0.0)
        self.assertAlmostEqual(parameters["inl_lsb"][255], 7.2230960484e-06, places=12)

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
        figures = channel.parse_figures(read_case("model_blocks_tt.log"))
        figures["rl"] = -figures["rl"]
        with self.assertRaises(channel.BenchError):
            model.block_parameters(figures, 1.8)


class Threshold(unittest.TestCase):
    inputs = [(-2.0 + 0.2 * k) * 1e-3 for k in range(21)]

    def test_known_threshold(self):
        decisions = [value > 0.05e-3 for value in self.inputs]
        self.assertAlmostEqual(model.threshold(self.inputs, decisions), 0.1e-3, places=9)

    def test_negative_threshold(self):
        decisions = [value > -0.75e-3 for value in self.inputs]
        self.assertAlmostEqual(model.threshold(self.inputs, decisions), -0.7e-3, places=9)

    def test_falling_ramp(self):
        inputs = self.inputs[::-1]
        decisions = [value > -0.35e-3 for value in inputs]
        self.assertAlmostEqual(model.threshold(inputs, decisions), -0.3e-3, places=9)

    def test_beyond_the_ramp(self):
        self.assertEqual(model.threshold(self.inputs, [False] * 21), math.inf)
        self.assertEqual(model.threshold(self.inputs, [True] * 21), -math.inf)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(channel.BenchError):
            model.threshold(self.inputs, [True] * 20)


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
        # 1 Mohm against RM, 100 kohm against RL, 31.6 Mohm against VCM, 100 ohm at the bottom
        for value, centre in ((1e6, 0.9), (100e3, 1.62), (31.6e6, 0.9), (1e3, 0.18)):
            levels = model.sweep_levels(parameters, [value])
            self.assertEqual(len(levels), 3, msg=value)
            self.assertAlmostEqual(levels[1], centre, msg=value)
        self.assertEqual(len(model.sweep_levels(parameters, [100.0])), 2)
        self.assertEqual(len(model.sweep_levels(parameters, [1e6, 1.05e6])), 3)

    def test_sense_known(self):
        self.assertAlmostEqual(model.expected_sense(1e6, nominal_parameters()), 1.8 * 1e6 / 2.0011e6)


class LevelSweep(unittest.TestCase):
    def fake_waveforms(self, levels, offsets, hysteresis, vdd=1.8):
        """What a comparator with a given offset and hysteresis at each level would write."""
        reference, signal, decisions, stop = model.level_schedule(levels, model.SPANS[0])

        def source(points, when):
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= when <= t1:
                    return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
            return points[-1][1]

        edges = sorted((edge, index) for index, _, edge in decisions)
        outputs, last = [], False
        for edge, index in edges:
            limit = offsets[index] - hysteresis[index] if last else offsets[index] + hysteresis[index]
            last = source(signal, edge) - source(reference, edge) > limit
            outputs.append((edge, last))
        columns = {"time": [], "v(out)": [], "v(inp)": [], "v(vdac)": []}
        steps = int(stop / 0.25e-6)
        for k in range(steps + 1):
            when = k * 0.25e-6
            out = 0.0
            for edge, decision in outputs:
                if edge >= when:
                    break
                out = vdd if decision else 0.0
            columns["time"].append(when)
            columns["v(out)"].append(out)
            columns["v(inp)"].append(source(signal, when))
            columns["v(vdac)"].append(source(reference, when))
        return columns

    def test_offsets_and_signs(self):
        levels = [0.0, 0.9, 1.8]
        offsets = [0.55e-3, -0.7e-3, 3e-3]
        hysteresis = [0.3e-3, 0.0, 0.0]
        columns = self.fake_waveforms(levels, offsets, hysteresis)
        found = model.level_thresholds(columns, 1.8, levels, model.SPANS[0])
        self.assertAlmostEqual(found[0][0], 0.85e-3, delta=0.1e-3)
        self.assertAlmostEqual(found[0][1], 0.25e-3, delta=0.1e-3)
        self.assertAlmostEqual(found[1][0], -0.7e-3, delta=0.1e-3)
        self.assertAlmostEqual(found[1][1], -0.7e-3, delta=0.1e-3)
        self.assertEqual(found[2], (math.inf, math.inf))
        row = model.offset_row(levels[0], *found[0])
        self.assertAlmostEqual(row[1], 0.55e-3, delta=0.1e-3)
        self.assertAlmostEqual(row[2], 0.3e-3, delta=0.1e-3)

    def test_missing_column_fails(self):
        columns = self.fake_waveforms([0.9], [0.0], [0.0])
        del columns["v(vdac)"]
        with self.assertRaises(channel.BenchError):
            model.level_thresholds(columns, 1.8, [0.9], model.SPANS[0])

    def test_garbled_waveform_fails(self):
        with self.assertRaises(channel.BenchError):
            model.read_waveforms(os.path.join(CASES, "levels_garbled.data"))

    def test_missing_waveform_fails(self):
        with self.assertRaises(channel.BenchError):
            model.read_waveforms(os.path.join(CASES, "no_such.data"))

    def test_short_waveform_fails(self):
        columns = self.fake_waveforms([0.9], [0.0], [0.0])
        with self.assertRaises(channel.BenchError):
            model.level_thresholds(columns, 1.8, [0.9, 1.0], model.SPANS[0])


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
        self.assertAlmostEqual(values[-1], 112.5e6)
        self.assertAlmostEqual(values[1] / values[0], 10 ** 0.02)
        self.assertEqual(len(values), 304)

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

    def test_missing_corner_fails(self):
        folder = tempfile.mkdtemp(prefix="sweep_table_test_")
        try:
            place = os.path.join(folder, "tt", "spec", "model_sweep", "tt")
            os.makedirs(place)
            shutil.copy(os.path.join(CASES, "sweep_tt.csv"), os.path.join(place, "sweep.csv"))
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

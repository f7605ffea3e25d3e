"""Channel bench measurement tests"""

import contextlib
import io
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


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class ComparatorAtEdges(unittest.TestCase):
    def test_interpolates_at_mid_rail(self):
        # CLK rises 0 to 1.8 V from 1 to 2 s, so it crosses 0.9 V at 1.5 s, where CMP reads 0.45 V
        rows = [(0.0, 0.0, 0.0), (1.0, 0.0, 0.0), (2.0, 1.8, 0.9), (3.0, 1.8, 0.9)]
        self.assertEqual(channel.cmp_at_rising_edges(rows, 1.8), [(1.5, 0.45)])

    def test_falling_edges_are_ignored(self):
        rows = [(0.0, 1.8, 0.9), (1.0, 0.0, 0.9), (2.0, 0.0, 0.9)]
        self.assertEqual(channel.cmp_at_rising_edges(rows, 1.8), [])

    def test_band_edges(self):
        # 0.2 and 0.8 of 1.8 V are 0.36 and 1.44 V
        samples = [(1.0, 0.35), (2.0, 0.37), (3.0, 1.43), (4.0, 1.45)]
        self.assertEqual(sorted(channel.undecided(samples, 1.8)), [(2.0, 0.37), (3.0, 1.43)])

    def test_nearest_mid_rail_first_in_both_orders(self):
        samples = [(1.0, 0.5), (2.0, 0.85)]
        self.assertEqual(channel.undecided(samples, 1.8)[0], (2.0, 0.85))
        self.assertEqual(channel.undecided(list(reversed(samples)), 1.8)[0], (2.0, 0.85))

    def test_decided_file_passes(self):
        rows = channel.read_edges(os.path.join(CASES, "edges_decided.data"))
        samples = channel.cmp_at_rising_edges(rows, 1.8)
        self.assertEqual([round(level, 3) for _, level in samples], [1.8, 0.1])
        self.assertAlmostEqual(samples[1][0], 1.500005e-3)
        channel.check_edges(os.path.join(CASES, "edges_decided.data"), 1.8)

    def test_undecided_file_fails(self):
        with self.assertRaises(channel.BenchError) as caught:
            channel.check_edges(os.path.join(CASES, "edges_undecided.data"), 1.8)
        self.assertIn("1 of 2", str(caught.exception))

    def test_file_without_edges_fails(self):
        with self.assertRaises(channel.BenchError):
            channel.check_edges(os.path.join(CASES, "edges_no_edge.data"), 1.8)

    def test_garbled_and_missing_files_fail(self):
        for name in ("edges_garbled.data", "no_such_file.data", "decades_tt.csv"):
            with self.assertRaises(channel.BenchError, msg=name):
                channel.read_edges(os.path.join(CASES, name))


class TopStep(unittest.TestCase):
    def test_trials_of_a_known_code(self):
        # 232 is 11101000
        self.assertEqual(channel.sar_trials(232), [(128, True), (192, True), (224, True), (240, False),
                                                   (232, True), (236, False), (234, False), (233, False)])

    def test_trials_at_the_ends(self):
        self.assertTrue(all(keep for _, keep in channel.sar_trials(255)))
        self.assertEqual([trial for trial, _ in channel.sar_trials(0)], [128, 64, 32, 16, 8, 4, 2, 1])

    def test_worst_difference_either_sign_and_order(self):
        self.assertEqual(channel.worst_difference([-2e-3, 1e-3]), 2e-3)
        self.assertEqual(channel.worst_difference([1e-3, -2e-3]), 2e-3)
        self.assertEqual(channel.worst_difference([1e-3, 3e-3]), 3e-3)
        with self.assertRaises(channel.BenchError):
            channel.worst_difference([])

    def test_control_change_follows_its_edge(self):
        lines = channel.control_sources({"ent": (0, [(0, 1), (2, 1), (3, 0)])}, 1e-3)
        self.assertEqual(lines[0], "Vent drive_ent 0 pwl(0 0 0.00050001 0 0.000500011 {vdd} "
                                   "0.00350001 {vdd} 0.003500011 0)")
        self.assertEqual(lines[1], "XBent drive_ent ent vdd 0 logic_buffer")

    def test_changed_step_counts_as_changed_code(self):
        # a settle conversion that moved from the high step to the top step with the same code
        self.assertEqual(channel.code_error(6, 14, 5, 14), 256)
        self.assertEqual(channel.code_error(5, 14, 6, 14), 256)

    def test_top_step_estimate(self):
        arguments = {"rpt": 10.24e6}
        self.assertAlmostEqual(range_map.estimate(6, 232, **arguments), 10.24e6 * 232.5 / 23.5)
        self.assertEqual(range_map.estimate(6, 255, **arguments), math.inf)
        self.assertEqual(range_map.ideal(112.5e6, rpt=10.24e6), (6, 234))


class SettledTap(unittest.TestCase):
    def test_divider_passes(self):
        self.assertEqual(channel.settled_tap(1.4714, 1.6197, 1.62), 1.4714)

    def test_sense_above_vt_fails(self):
        with self.assertRaises(channel.BenchError):
            channel.settled_tap(1.4339, 1.1671, 1.62)

    def test_vt_far_below_supply_fails(self):
        with self.assertRaises(channel.BenchError):
            channel.settled_tap(0.5, 0.81, 1.62)

    def test_not_finite_fails(self):
        with self.assertRaises(channel.BenchError):
            channel.settled_tap(float("nan"), 1.62, 1.62)


class TopStepJudgement(unittest.TestCase):
    # Code 232 keeps its first three trials, as 112.5 Mohm does at every corner
    TRIALS = channel.sar_trials(232)
    KEPT = [keep for _, keep in channel.sar_trials(232)]

    def figures(self, senses, decisions, vdd=1.62):
        printed = {}
        for clock, (sense, decided) in enumerate(zip(senses, decisions), 1):
            printed[f"sense_{clock}"] = sense
            printed[f"cmp_{clock}"] = vdd if decided else 0.0
        return printed

    def test_known_answer(self):
        # Early decisions 1.4 and 1.5 mV off, the later ones at most 0.3 mV
        offsets = [1.4e-3, -1.5e-3, 0.3e-3, -0.2e-3, 0.1e-3, 0.0, -0.1e-3, 0.05e-3]
        senses = [1.2 + offset for offset in offsets]
        late, worst = channel.judge_top_step(self.TRIALS, senses, self.KEPT, 1.2)
        self.assertAlmostEqual(late, 0.3e-3, delta=1e-9)
        self.assertAlmostEqual(worst, 1.5e-3, delta=1e-9)

    def test_late_worst_in_both_orders(self):
        for offsets in ([0.0, 0.0, -0.6e-3, 0.4e-3, 0.0, 0.0, 0.0, 0.0],
                        [0.0, 0.0, 0.4e-3, -0.6e-3, 0.0, 0.0, 0.0, 0.0],
                        [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.4e-3, 0.6e-3]):
            senses = [1.2 + offset for offset in offsets]
            late, worst = channel.judge_top_step(self.TRIALS, senses, self.KEPT, 1.2)
            self.assertAlmostEqual(late, 0.6e-3, delta=1e-9, msg=offsets)
            self.assertAlmostEqual(worst, 0.6e-3, delta=1e-9, msg=offsets)

    def test_first_or_second_decision_not_kept_fails(self):
        for clock in (0, 1):
            decisions = list(self.KEPT)
            decisions[clock] = False
            with self.assertRaises(channel.BenchError) as caught:
                channel.judge_top_step(self.TRIALS, [1.2] * 8, decisions, 1.2)
            self.assertIn(f"decision {clock + 1} ", str(caught.exception))

    def test_settled_value_below_the_top_step_fails(self):
        # Code 150 does not keep trial 192, whatever the comparator decided
        with self.assertRaises(channel.BenchError):
            channel.judge_top_step(channel.sar_trials(150), [1.2] * 8, [True] * 8, 1.2)

    def test_late_decision_not_kept_is_only_reported(self):
        decisions = list(self.KEPT)
        decisions[3] = not decisions[3]
        late, _ = channel.judge_top_step(self.TRIALS, [1.2] * 8, decisions, 1.2)
        self.assertEqual(late, 0.0)

    def test_decisions_read_from_figures(self):
        senses = [1.2 + 1e-4 * clock for clock in range(8)]
        read, decided = channel.read_decisions(self.figures(senses, self.KEPT), 8, 0.81)
        self.assertEqual(read, senses)
        self.assertEqual(decided, self.KEPT)

    def test_missing_or_garbled_decision_fails(self):
        printed = self.figures([1.2] * 8, self.KEPT)
        del printed["sense_5"]
        with self.assertRaises(channel.BenchError):
            channel.read_decisions(printed, 8, 0.81)
        text = "\n".join(f"bench_{key} = {value}" for key, value in self.figures([1.2] * 8, self.KEPT).items())
        text = text.replace("bench_cmp_2 = 1.62", "bench_cmp_2 = high")
        with self.assertRaises(channel.BenchError):
            channel.read_decisions(channel.parse_figures(text), 8, 0.81)
        printed = self.figures([1.2] * 8, self.KEPT)
        printed["sense_3"] = math.nan
        with self.assertRaises(channel.BenchError):
            channel.read_decisions(printed, 8, 0.81)

    def test_short_input_fails(self):
        with self.assertRaises(channel.BenchError):
            channel.judge_top_step(self.TRIALS, [1.2] * 7, self.KEPT[:7], 1.2)


class SettleComparison(unittest.TestCase):
    def settle_output(self, first, second):
        """What the settle mode prints for two given results, with the deck stubbed out."""
        figures = bits(*first, "_a")
        figures.update(bits(*second, "_b"))
        figures.update({"done_a": 1.0, "done_b": 1.0})
        corner = channel.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                                 "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "1.98"})
        saved = channel.run_deck
        channel.run_deck = lambda *arguments, **options: figures
        try:
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                channel.mode_settle(corner, "logic.vvp")
        finally:
            channel.run_deck = saved
        return channel.parse_figures("\n".join("bench_" + line for line in printed.getvalue().splitlines()))

    def test_changed_step_fails_as_changed_code(self):
        # 50 Mohm that moved from the high step to the top step keeps no code in common
        printed = self.settle_output((5, 14), (6, 14))
        self.assertEqual(printed["code_diff_lsb"], 256)
        self.assertEqual((printed["flag_bare"], printed["flag_loaded"]), (5, 6))
        printed = self.settle_output((6, 14), (5, 14))
        self.assertEqual(printed["code_diff_lsb"], 256)

    def test_same_step_counts_codes(self):
        self.assertEqual(self.settle_output((5, 14), (5, 15))["code_diff_lsb"], 1)
        self.assertEqual(self.settle_output((5, 15), (5, 14))["code_diff_lsb"], 1)


if __name__ == "__main__":
    unittest.main()

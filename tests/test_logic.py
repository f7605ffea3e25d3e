"""Logic testbench parsing tests"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import logic  # noqa: E402


def case_text(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ParseBench(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(logic.parse_bench(case_text("logic_bench_pass.log")), 0)

    def test_known_failure_count(self):
        self.assertEqual(logic.parse_bench(case_text("logic_bench_fails.log")), 3)

    def test_garbled_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(case_text("logic_bench_garbled.log"))

    def test_garbled_fine_case_fails(self):
        text = case_text("logic_bench_pass.log").replace("expected flag 3 code 100 fine 9", "expected flag 3 code 100 fine")
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(text)

    def test_truncated_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(case_text("logic_bench_truncated.log"))

    def test_missing_output_fails(self):
        for text in ("", "\n"):
            with self.assertRaises(logic.LogicError):
                logic.parse_bench(text)

    def test_summary_without_failure_lines_fails(self):
        text = case_text("logic_bench_fails.log").replace("3 failures", "6 failures")
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(text)

    def test_dropped_failure_line_fails(self):
        lines = case_text("logic_bench_fails.log").splitlines()
        with self.assertRaises(logic.LogicError):
            logic.parse_bench("\n".join(lines[1:]))

    def test_unreadable_summary_fails(self):
        text = case_text("logic_bench_pass.log").replace("0 failures", "x failures")
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(text)

    def test_line_after_summary_fails(self):
        text = case_text("logic_bench_pass.log") + "case extra: late\n"
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(text)

    def test_no_case_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_bench("summary: 0 cases, 0 checks, 0 failures, 0 clocks\n")


class ParseReset(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(logic.parse_reset(case_text("logic_reset_pass.log")), 0)

    def test_known_unknown_count(self):
        self.assertEqual(logic.parse_reset(case_text("logic_reset_unknown.log")), 11)

    def test_truncated_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_reset(case_text("logic_reset_truncated.log"))

    def test_missing_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_reset("")

    def test_garbled_line_fails(self):
        text = case_text("logic_reset_pass.log").replace("sample 2 reset released: 0 unknown bits",
                                                          "sample 2 reset released: none")
        with self.assertRaises(logic.LogicError):
            logic.parse_reset(text)

    def test_summary_against_samples_fails(self):
        text = case_text("logic_reset_unknown.log").replace("11 unknown", "22 unknown")
        with self.assertRaises(logic.LogicError):
            logic.parse_reset(text)

    def test_missing_conversion_fails(self):
        text = case_text("logic_reset_pass.log").replace("result: flag 5 code 14\n", "")
        with self.assertRaises(logic.LogicError):
            logic.parse_reset(text)

    def test_short_sample_fails(self):
        text = case_text("logic_reset_pass.log").replace("132 bits", "129 bits")
        with self.assertRaises(logic.LogicError):
            logic.parse_reset(text)


class Runner(unittest.TestCase):
    def test_missing_folder_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True), redirect_stderr(io.StringIO()):
            self.assertEqual(logic.main(["logic.py", "bench"]), 1)

    def test_unknown_mode_fails(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(logic.main(["logic.py", "flow"]), 2)

    def run_case(self, top):
        bench = dict(logic.BENCHES["reset"], top=top, sources=[f"tests/cases/{top}.sv"])
        with mock.patch.dict(logic.BENCHES, {"reset": bench}), tempfile.TemporaryDirectory() as folder, \
                redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            return logic.run("reset", folder)

    def test_missing_source_fails(self):
        with self.assertRaises(logic.LogicError):
            self.run_case("nothing_here")

    def test_compile_error_fails(self):
        with self.assertRaisesRegex(logic.LogicError, "iverilog"):
            self.run_case("logic_broken")

    def test_timeout_fails(self):
        with self.assertRaisesRegex(logic.LogicError, "out of clocks"):
            self.run_case("logic_timeout")


if __name__ == "__main__":
    unittest.main()

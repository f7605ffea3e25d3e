"""Model run tests"""

import os
import shutil
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
sys.path.insert(0, here)
import channel  # noqa: E402
import model_run  # noqa: E402
import range_map  # noqa: E402
from model_cases import nominal_parameters  # noqa: E402


class Results(unittest.TestCase):
    def test_results_read(self):
        text = "result 1.000000e+05 2 232 16\nnoise\nresult 3.000000e+05 3 58 8\n"
        self.assertEqual(model_run.read_results(text), [(1e5, 2, 232, 16), (3e5, 3, 58, 8)])

    def test_garbled_result_fails(self):
        with self.assertRaises(channel.BenchError):
            model_run.read_results("result 1.000000e+05 2 two 16\n")


class ModelRun(unittest.TestCase):
    """The model in Icarus against the nominal range map."""

    values = [3.16e3, 100e3, 316e3, 3.16e6, 31.6e6]

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_test_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_nominal_codes(self):
        model_run.write_model_inputs(self.folder, nominal_parameters())
        results = model_run.run_model(self.folder, self.values)
        self.assertEqual([result[:2] for result in results], [range_map.ideal(value) for value in self.values])
        self.assertEqual([result[2] for result in results], [16, 16, 8, 8, 16])

    def test_top_step_codes(self):
        values = [70e6, 112.5e6, 1e9]
        model_run.write_model_inputs(self.folder, nominal_parameters())
        results = model_run.run_model(self.folder, values)
        self.assertEqual([result[:2] for result in results], [range_map.ideal(value) for value in values])
        self.assertEqual([result[0] for result in results], [6, 6, 6])
        self.assertLess(results[2][1], 255)

    def test_short_and_open(self):
        model_run.write_model_inputs(self.folder, nominal_parameters())
        self.assertEqual([result[:2] for result in model_run.run_model(self.folder, [0.0, 1e12])], [(7, 0), (6, 255)])

    def test_top_step_leak(self):
        # 1 nA out of SENSE costs an open sensor 10 mV behind RP and 1 mV behind RM, where one code is 7 mV
        parameters = nominal_parameters()
        parameters["leak_top_a"] = -1e-9
        model_run.write_model_inputs(self.folder, parameters)
        self.assertEqual(model_run.run_model(self.folder, [1e12])[0][:2], (6, 254))
        parameters = nominal_parameters()
        parameters["leak_a"] = -1e-9
        model_run.write_model_inputs(self.folder, parameters)
        self.assertEqual(model_run.run_model(self.folder, [1e12])[0][:2], (6, 255))

    def test_rpt_sets_top_codes(self):
        # 112.5 Mohm reads code 234 against 10.24 Mohm and 231 against 12 Mohm
        parameters = nominal_parameters()
        parameters["rpt_ohm"] = 12e6
        model_run.write_model_inputs(self.folder, parameters)
        self.assertEqual(model_run.run_model(self.folder, [112.5e6])[0][:2], (6, range_map.divider_code(112.5e6, 12e6)))
        self.assertNotEqual(range_map.divider_code(112.5e6, 12e6), range_map.ideal(112.5e6)[1])

    def test_offset_sign(self):
        # 316 kohm sits 0.42 LSB (2.9 mV) above the tap of code 61
        model_run.write_model_inputs(self.folder, nominal_parameters(4e-3))
        self.assertEqual(model_run.run_model(self.folder, [316e3])[0][:2], (3, 60))
        model_run.write_model_inputs(self.folder, nominal_parameters(-5e-3))
        self.assertEqual(model_run.run_model(self.folder, [316e3])[0][:2], (3, 62))

    def test_hysteresis_follows_last_decision(self):
        # The last trial of 316 kohm (code 61) follows a low decision at 62, whose tap is 4.1 mV above SENSE
        for hysteresis, code in ((2.5e-3, 61), (3.5e-3, 60), (4.5e-3, 62)):
            model_run.write_model_inputs(self.folder, nominal_parameters(0.0, hysteresis))
            self.assertEqual(model_run.run_model(self.folder, [316e3])[0][:2], (3, code), msg=hysteresis)

    def test_inl_sign(self):
        for inl, code in ((0.5, 60), (-0.7, 62), (0.3, 61)):
            parameters = nominal_parameters()
            parameters["inl_lsb"] = [inl] * 256
            model_run.write_model_inputs(self.folder, parameters)
            self.assertEqual(model_run.run_model(self.folder, [316e3])[0][:2], (3, code), msg=inl)

    def test_short_table_line_fails(self):
        model_run.write_model_inputs(self.folder, nominal_parameters())
        with open(os.path.join(self.folder, "model_offset.txt"), "w") as handle:
            handle.write("0.0 1e-4 1e-4\n0.9 1e-4\n1.8 1e-4 1e-4\n")
        with self.assertRaises(channel.BenchError):
            model_run.run_model(self.folder, [316e3])

    def test_missing_parameter_fails(self):
        parameters = nominal_parameters()
        del parameters["rl_ohm"]
        with self.assertRaises(channel.BenchError):
            model_run.write_model_inputs(self.folder, parameters)

    def test_short_inl_fails(self):
        parameters = nominal_parameters()
        parameters["inl_lsb"] = parameters["inl_lsb"][:255]
        with self.assertRaises(channel.BenchError):
            model_run.write_model_inputs(self.folder, parameters)


if __name__ == "__main__":
    unittest.main()

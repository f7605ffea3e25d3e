"""Model block run tests"""

import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
sys.path.insert(0, here)
import channel  # noqa: E402
import model_blocks  # noqa: E402
from model_cases import read_case  # noqa: E402


class BlockParameters(unittest.TestCase):
    def test_sample_log(self):
        parameters = model_blocks.block_parameters(channel.parse_figures(read_case("model_blocks_tt.log")), 1.8)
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
            model_blocks.block_parameters(channel.parse_figures(read_case("model_blocks_garbled.log")), 1.8)

    def test_line_split_by_a_note_fails(self):
        with self.assertRaises(channel.BenchError):
            model_blocks.block_parameters(channel.parse_figures(read_case("model_blocks_split.log")), 1.8)

    def test_wrong_supply_fails(self):
        with self.assertRaises(channel.BenchError):
            model_blocks.block_parameters(channel.parse_figures(read_case("model_blocks_tt.log")), 1.62)

    def test_missing_tap_fails(self):
        figures = channel.parse_figures(read_case("model_blocks_tt.log"))
        del figures["inl_200"]
        with self.assertRaises(channel.BenchError):
            model_blocks.block_parameters(figures, 1.8)

    def test_negative_resistance_fails(self):
        for key in ("rl", "rpt"):
            figures = channel.parse_figures(read_case("model_blocks_tt.log"))
            figures[key] = -figures[key]
            with self.assertRaises(channel.BenchError, msg=key):
                model_blocks.block_parameters(figures, 1.8)

    def test_missing_top_step_fails(self):
        for key in ("rpt", "leak_top"):
            figures = channel.parse_figures(read_case("model_blocks_tt.log"))
            del figures[key]
            with self.assertRaises(channel.BenchError, msg=key):
                model_blocks.block_parameters(figures, 1.8)

    def test_top_step_in_deck(self):
        corner = channel.Corner({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                                 "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.8"})
        deck = model_blocks.operating_point_deck(corner, False, 1.8)
        self.assertIn("alter vent dc = 1.8", deck)
        self.assertIn("alter rsensor resistance = 1e+08", deck)
        self.assertIn("alter rsensor resistance = 1.5e+08", deck)
        self.assertLess(deck.index("alter vsell dc = 0"), deck.index("alter vent dc = 1.8"))

    def test_reference_instances_in_one_place(self):
        corner = channel.Corner({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                                 "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.8"})
        deck = model_blocks.operating_point_deck(corner, False, 1.8).splitlines()
        listed = [line for lines in model_blocks.REFERENCES.values() for line in lines]
        cells = {line.split()[-1] for line in listed}
        instances = [line for line in deck if line.startswith("X") and line.split()[-1] in cells]
        self.assertEqual(sorted(instances), sorted(listed))


if __name__ == "__main__":
    unittest.main()

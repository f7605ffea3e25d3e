"""Merged netlist tests"""

import os
import re
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "layout"))
import merged_netlist  # noqa: E402

CASES = os.path.join(here, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def shares(text):
    """Sidewall share of each capacitor, by name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(Csw\S+) (\S+) (\S+) ([0-9.e+-]+)f$", line)
        if match:
            share = float(match.group(4)) / merged_netlist.SIDEWALL_UNIT_FF
            found[match.group(1)] = (match.group(2), match.group(3), share)
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        self.text = merged_netlist.merge("pair", read("merge_schematic.sp"), read("merge_flat.spice"))

    def test_header_in_schematic_order(self):
        self.assertIn("\n.subckt pair A B VSS\n", self.text)
        self.assertTrue(self.text.rstrip().endswith(".ends pair"))

    def test_merged_count_sets_mult(self):
        self.assertIn(" w=1 l=0.15 mult=4 m=4\n", self.text)
        self.assertNotIn(" M=", self.text)

    def test_half_a_unit_at_each_end(self):
        found = shares(self.text)
        self.assertEqual(found["CswX0a"], ("A", "VSS", 0.5))
        self.assertEqual(found["CswX0b"], ("a_10_20#", "VSS", 0.5))

    def test_sidewall_follows_edge_and_count(self):
        # Twice the width and length nearly doubles the edge, and two merged units double it again
        found = shares(self.text)
        expected = 2 * (1.38 + 167.64) / merged_netlist.SIDEWALL_EDGE_UM * 2 / 2
        self.assertAlmostEqual(found["CswX1a"][2], expected, places=5)
        self.assertGreater(found["CswX1a"][2], 1.9)

    def test_shorted_dummy_has_none(self):
        self.assertNotIn("CswX2a", shares(self.text))

    def test_tied_dummy_left_out_and_counted(self):
        self.assertNotIn("\nX2 ", self.text)
        self.assertIn("* 1 devices with every terminal on one net", self.text)

    def test_device_on_two_nets_kept(self):
        # The NMOS has its gate and source on A and its drain on B: it stays
        self.assertIn("\nX3 B A VSS VSS sky130_fd_pr__nfet_01v8", self.text)
        kept, tied = merged_netlist.drop_tied_devices(["X9 A A A B sky130_fd_pr__nfet_01v8 w=1 l=1",
                                                       "X8 B B B B sky130_fd_pr__nfet_01v8 w=1 l=1"])
        self.assertEqual((len(kept), tied), (1, 1))
        self.assertTrue(kept[0].startswith("X9 "))

    def test_width_from_model_suffix(self):
        found = shares(merged_netlist.merge("pair", read("merge_schematic.sp"), read("merge_flat_suffix.spice")))
        self.assertAlmostEqual(found["CswX0a"][2], 0.5, places=5)
        self.assertAlmostEqual(found["CswX1b"][2], 2 * (1.41 + 41.91) / merged_netlist.SIDEWALL_EDGE_UM / 2, places=5)

    def test_unit_value(self):
        # Half of 10 fF at each end of one 0.69 by 83.82 um unit
        self.assertIn("CswX0a A VSS 5f\n", self.text)


class MergeFails(unittest.TestCase):
    def test_unlabelled_port_fails(self):
        with self.assertRaises(merged_netlist.NetlistError):
            merged_netlist.merge("pair", read("merge_schematic.sp"), read("merge_flat_unlabelled.spice"))

    def test_resistor_without_length_fails(self):
        with self.assertRaises(merged_netlist.NetlistError):
            merged_netlist.merge("pair", read("merge_schematic.sp"), read("merge_flat_garbled.spice"))

    def test_unknown_poly_model_fails(self):
        with self.assertRaises(merged_netlist.NetlistError):
            merged_netlist.merge("pair", read("merge_schematic.sp"), read("merge_flat_unknown.spice"))

    def test_wrong_cell_fails(self):
        with self.assertRaises(merged_netlist.NetlistError):
            merged_netlist.merge("other", read("merge_schematic.sp"), read("merge_flat.spice"))

    def test_device_without_model_fails(self):
        with self.assertRaises(merged_netlist.NetlistError):
            merged_netlist.drop_tied_devices(["X4 A B w=1 l=1"])

    def test_empty_extraction_fails(self):
        with self.assertRaises(merged_netlist.NetlistError):
            merged_netlist.merge("pair", read("merge_schematic.sp"), ".subckt pair_flat\n.ends\n")


if __name__ == "__main__":
    unittest.main()

"""Shared inputs of the model tests"""

import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(here), "benches"))
import range_map  # noqa: E402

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

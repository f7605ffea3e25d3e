#!/usr/bin/env python3
"""Flag spans at each corner"""

import glob
import json
import os
import sys

CORNERS = ("tt", "slow", "fast")
CODES = 256
FLAG_ORDER = (7, 0, 1, 2, 3, 4, 5, 6, "open")


def divider_edge(rref, code):
    """Smallest sensor that a divider step reads as this code or above."""
    return rref * code / (CODES - code)


def spans(rm, rl, rpt):
    """Lower and upper sensor edge of every flag, from the window edges of the logic.

    Flag 6 is the top step, whose code 255 marks an open sensor under the key "open".
    """
    return {
        7: (0.0, divider_edge(rl, 1)),
        0: (divider_edge(rl, 1), divider_edge(rl, 23)),
        1: (divider_edge(rl, 23), divider_edge(rl, 128)),
        2: (divider_edge(rl, 128), divider_edge(rm, 24)),
        3: (divider_edge(rm, 24), divider_edge(rm, 128)),
        4: (divider_edge(rm, 128), divider_edge(rm, 241)),
        5: (divider_edge(rm, 241), divider_edge(rm, 252)),
        6: (divider_edge(rm, 252), divider_edge(rpt, 255)),
        "open": (divider_edge(rpt, 255), float("inf")),
    }


def read_params(path):
    """RM, RL and RP with its VT switch at one corner, from the model bench's parameter file."""
    with open(path) as handle:
        params = json.load(handle)
    try:
        values = tuple(float(params[key]) for key in ("rm_ohm", "rl_ohm", "rpt_ohm"))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path} holds no usable rm_ohm, rl_ohm and rpt_ohm") from error
    if not all(value > 0 for value in values):
        raise ValueError(f"{path} holds a resistance that is not positive")
    return values


def corner_file(sweep, corner):
    """The parameters at the corner itself, not those of its trim."""
    found = glob.glob(os.path.join(sweep, corner, "spec", "model_sweep", corner, "model_params.json"))
    if len(found) != 1:
        raise FileNotFoundError(f"no single model_params.json for {corner} under {sweep}")
    return found[0]


def ohms(value):
    if value == 0:
        return "0"
    if value == float("inf"):
        return "open"
    for scale, unit in ((1e9, " Gohm"), (1e6, " Mohm"), (1e3, " kohm"), (1.0, " ohm")):
        if value >= scale:
            return f"{value / scale:.3g}{unit}"
    return f"{value:.3g} ohm"


def table(sweep):
    per_corner = {corner: spans(*read_params(corner_file(sweep, corner))) for corner in CORNERS}
    lines = ["| flag | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for flag in FLAG_ORDER:
        cells = [f"{ohms(per_corner[c][flag][0])} to {ohms(per_corner[c][flag][1])}" for c in CORNERS]
        label = "6, code 255" if flag == "open" else flag
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: range_spans.py SWEEP_FOLDER", file=sys.stderr)
        sys.exit(2)
    print(table(sys.argv[1]))

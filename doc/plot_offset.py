#!/usr/bin/env python3
"""Comparator decision error against input level"""

import os
import re
import sys

CORNER_VDD = {"tt": 1.8, "slow": 1.62, "fast": 1.98}
LEVEL = re.compile(r"^level\s+([-+0-9.eE]+)\s+VDD:\s+error\s+([-+0-9.eE]+)\s+mV\s*$")
NO_DECISION_MV = 1000.0


def read_levels(log):
    """Input level as a fraction of VDD and decision error in mV, from one comp_sweep run log."""
    points = []
    with open(log) as handle:
        for line in handle:
            if not line.startswith("level"):
                continue
            match = LEVEL.match(line.strip())
            if not match:
                raise ValueError(f"cannot read the line {line.strip()!r} in {log}")
            fraction, error = float(match.group(1)), float(match.group(2))
            if error >= NO_DECISION_MV:
                raise ValueError(f"{log} found no decision at {fraction} VDD")
            points.append((fraction, error))
    if not points:
        raise ValueError(f"{log} holds no level")
    return sorted(points)


def read_corners(spec):
    """Levels in volts at every corner, from signoff's spec folder."""
    curves = {}
    for corner, vdd in CORNER_VDD.items():
        log = os.path.join(spec, "comp_sweep", corner, "run.log")
        curves[corner] = [(fraction * vdd, error) for fraction, error in read_levels(log)]
    return curves


def main(spec, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = read_corners(spec)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for (corner, points), marker in zip(curves.items(), "osd"):
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=marker, label=corner)
    for limit in (1, -1):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("decision error (mV)")
    axes.set_title("Comparator decision error, no mismatch (comp_sweep)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_offset.py SPEC_FOLDER OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])

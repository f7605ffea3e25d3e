#!/usr/bin/env python3
"""Resistance error plot"""

import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from channel import parse_value  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def read_errors(path, row="accuracy"):
    """Error of each sensor value at each corner, from signoff's values.csv."""
    errors = {corner: [] for corner in CORNERS}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            corner, _, sensor = record["where"].partition(" rsense=")
            if corner not in errors or not sensor:
                raise ValueError(f"cannot read the place {record['where']!r}")
            errors[corner].append((parse_value(sensor), float(record["value"])))
    for corner in errors:
        errors[corner].sort()
    if not any(errors.values()):
        raise ValueError(f"no {row} row in {path}")
    return errors


def main(values, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = read_errors(values)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, marker in zip(CORNERS, "osd"):
        points = errors[corner]
        axes.semilogx([p[0] for p in points], [p[1] for p in points], marker=marker, label=corner)
    axes.axhline(8, color="red", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("sensor resistance (ohm)")
    axes.set_ylabel("error after trim (%)")
    axes.set_title("Resistance error, extracted IDAC, signoff run")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_accuracy.py VALUES_CSV OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
"""Resistance error plot"""

import csv
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from channel import parse_value  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LOW_OHM = 1e3
HIGH_OHM = 10e6
SIGNED = re.compile(r"^error_signed_pct\s*=\s*([-+0-9.eE]+)\s*$")


def read_errors(path, row="accuracy", signed=False):
    """Error of each sensor value at each corner, from signoff's values.csv.

    signoff holds the row's figure, the size of the error. Its sign is read from the bench's
    error_signed_pct, which the run's own log gives beside it, so a signed plot needs the
    runs' folders next to values.csv.
    """
    errors = {corner: [] for corner in CORNERS}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            corner, _, sensor = record["where"].partition(" rsense=")
            if corner not in errors or not sensor:
                raise ValueError(f"cannot read the place {record['where']!r}")
            value = float(record["value"])
            if signed:
                value = signed_error(os.path.dirname(path), row, corner, sensor, value)
            errors[corner].append((parse_value(sensor), value))
    for corner in errors:
        errors[corner].sort()
    if not any(errors.values()):
        raise ValueError(f"no {row} row in {path}")
    return errors


def signed_error(folder, row, corner, sensor, size):
    """The bench's signed error of one run, which must agree with the size in values.csv."""
    log = os.path.join(folder, row, f"{corner}_rsense_{sensor}", "command.log")
    with open(log) as handle:
        found = [float(m.group(1)) for m in map(SIGNED.match, handle.read().splitlines()) if m]
    if len(found) != 1:
        raise ValueError(f"{log} gives {len(found)} signed errors, not one")
    if abs(abs(found[0]) - size) > 0.01:
        raise ValueError(f"{log} gives {found[0]}%, which does not match {size}% in values.csv")
    return found[0]


def read_sweep(path, low=LOW_OHM, high=HIGH_OHM):
    """Signed model error of each sensor value at each corner, from make sweep's sweep.csv."""
    sweep = {corner: [] for corner in CORNERS}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                corner = record["corner"]
                rsense, error = float(record["rsense_ohm"]), float(record["error_pct"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"cannot read the sweep line {record}")
            if corner not in sweep:
                raise ValueError(f"unknown corner {corner!r} in {path}")
            if low <= rsense <= high:
                sweep[corner].append((rsense, error))
    for corner in sweep:
        if not sweep[corner]:
            raise ValueError(f"no {corner} values between {low:g} and {high:g} ohm in {path}")
        sweep[corner].sort()
    return sweep


def main(values, sweep_csv, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = read_errors(values, signed=True)
    sweep = read_sweep(sweep_csv)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, marker, colour in zip(CORNERS, "osd", ("tab:blue", "tab:orange", "tab:green")):
        line = sweep[corner]
        axes.semilogx([p[0] for p in line], [p[1] for p in line], color=colour, linewidth=1,
                      label=f"{corner}, model")
        points = errors[corner]
        axes.semilogx([p[0] for p in points], [p[1] for p in points], linestyle="none", marker=marker,
                      color=colour, markeredgecolor="black", label=f"{corner}, transistors")
    for limit in (8, -8):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_xlabel("sensor resistance (ohm)")
    axes.set_ylabel("error after trim (%)")
    axes.set_title("Resistance error after one gain trim")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_accuracy.py VALUES_CSV SWEEP_CSV OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2], sys.argv[3])

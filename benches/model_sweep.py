"""Model sweep over the whole range"""

import bisect
import csv
import math
import os

import channel
import range_map
from channel import BenchError

SWEEP_FIRST, SWEEP_LAST, SWEEP_PER_DECADE = 100.0, 1e9, 50
STRETCH_OHM = 112.5e6
SPEC_LOW, SPEC_HIGH = 1e3, 10e6


def sweep_values():
    """50 sensors a decade over the sweep, with the stretch row's sensor among them."""
    count = int(math.floor(SWEEP_PER_DECADE * math.log10(SWEEP_LAST / SWEEP_FIRST) + 1e-9))
    values = [SWEEP_FIRST * 10 ** (k / SWEEP_PER_DECADE) for k in range(count + 1)]
    if values[-1] < SWEEP_LAST * (1 - 1e-9):
        values.append(SWEEP_LAST)
    if not any(abs(value / STRETCH_OHM - 1) < 1e-9 for value in values):
        bisect.insort(values, STRETCH_OHM)
    return values


def decade_of(value, last=SWEEP_LAST):
    """Lower edge of the decade that holds a value; the sweep's end stays in the last decade."""
    exponent = math.floor(math.log10(value) + 1e-9)
    if abs(value / last - 1) < 1e-9 and abs(value / 10 ** exponent - 1) < 1e-9:
        exponent -= 1
    return 10 ** exponent


def worst_errors(points, low=SPEC_LOW, high=SPEC_HIGH):
    """Worst |error| inside [low, high] and per decade, from (rsense, error_pct) pairs."""
    inside = [(abs(error), rsense) for rsense, error in points if low * (1 - 1e-9) <= rsense <= high * (1 + 1e-9)]
    if not inside:
        raise BenchError(f"no sweep value from {low:g} to {high:g} ohm")
    decades = {}
    for rsense, error in points:
        edge = decade_of(rsense)
        if edge not in decades or abs(error) > abs(decades[edge][1]):
            decades[edge] = (rsense, error)
    return max(inside), decades


def sweep_errors(values, results, gain):
    rows = []
    for value, (flag, code, _) in zip(values, results):
        estimate = range_map.estimate(flag, code, gain) if range_map.in_window(flag, code) else math.inf
        rows.append((value, flag, code, estimate, channel.error_percent(estimate, value)))
    return rows


def write_tables(folder, rows, decades):
    """sweep.csv with every sensor and decades.csv with the worst of each decade."""
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rsense_ohm", "flag", "code", "estimate_ohm", "error_pct"])
        for value, flag, code, estimate, error in rows:
            writer.writerow([f"{value:.6g}", flag, code, f"{estimate:.6g}", f"{error:.4f}"])
    with open(os.path.join(folder, "decades.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["decade_ohm", "worst_error_pct", "at_ohm"])
        for edge in sorted(decades):
            writer.writerow([f"{edge:.6g}", f"{decades[edge][1]:.4f}", f"{decades[edge][0]:.6g}"])

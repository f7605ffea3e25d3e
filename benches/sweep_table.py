#!/usr/bin/env python3
"""Model sweep tables over corners"""

import csv
import glob
import os
import sys

SWEEP_FIELDS = ["rsense_ohm", "flag", "code", "estimate_ohm", "error_pct"]
DECADE_FIELDS = ["decade_ohm", "worst_error_pct", "at_ohm"]
STRETCH_OHM = 112.5e6


def corner_file(folder, corner, name):
    """The one file that signoff sim --out FOLDER/CORNER left for the model_sweep bench."""
    matches = glob.glob(os.path.join(folder, corner, "spec", "model_sweep", "*", name))
    if len(matches) != 1:
        raise ValueError(f"expected one {name} for {corner} under {folder}, found {len(matches)}")
    return matches[0]


def read_rows(path, fields):
    """Rows of a CSV file with exactly the given columns, every value a number."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise ValueError(f"{path} has columns {reader.fieldnames}, not {fields}")
        rows = []
        for record in reader:
            try:
                rows.append({key: float(record[key]) for key in fields})
            except (TypeError, ValueError):
                raise ValueError(f"{path} has an unreadable line: {record}")
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def decade_table(decades):
    """Rows of decade, corner, worst error and the corner with the largest |error| in that decade."""
    edges = sorted({row["decade_ohm"] for rows in decades.values() for row in rows})
    table = []
    for edge in edges:
        found = {}
        for corner, rows in decades.items():
            match = [row for row in rows if row["decade_ohm"] == edge]
            if len(match) != 1:
                raise ValueError(f"corner {corner} has {len(match)} rows for the decade from {edge:g} ohm")
            found[corner] = match[0]
        worst = max(found, key=lambda corner: abs(found[corner]["worst_error_pct"]))
        for corner, row in found.items():
            table.append([f"{edge:g}", corner, f"{row['worst_error_pct']:.4f}", f"{row['at_ohm']:g}", worst])
    return table


def stretch_rows(sweeps):
    """Flag, code and error of the stretch row's sensor at each corner."""
    rows = []
    for corner, sweep in sweeps.items():
        match = [row for row in sweep if abs(row["rsense_ohm"] / STRETCH_OHM - 1) < 1e-5]
        if len(match) != 1:
            raise ValueError(f"corner {corner} has {len(match)} rows for {STRETCH_OHM:g} ohm")
        rows.append([corner, int(match[0]["flag"]), int(match[0]["code"]), match[0]["error_pct"]])
    return rows


def main(argv):
    if len(argv) < 3:
        print("usage: sweep_table.py FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = argv[1], argv[2:]
    try:
        sweeps = {corner: read_rows(corner_file(folder, corner, "sweep.csv"), SWEEP_FIELDS) for corner in corners}
        decades = {corner: read_rows(corner_file(folder, corner, "decades.csv"), DECADE_FIELDS) for corner in corners}
        table = decade_table(decades)
        stretch = stretch_rows(sweeps)
    except (OSError, ValueError) as error:
        print(f"sweep_table.py: {error}", file=sys.stderr)
        return 1

    # Write the joined sweep and the decade table
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + SWEEP_FIELDS)
        for corner in corners:
            for row in sweeps[corner]:
                writer.writerow([corner, f"{row['rsense_ohm']:g}", int(row["flag"]), int(row["code"]),
                                 f"{row['estimate_ohm']:g}", f"{row['error_pct']:.4f}"])
    with open(os.path.join(folder, "decades.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["decade_ohm", "corner", "worst_error_pct", "at_ohm", "worst_corner"])
        writer.writerows(table)

    print(f"{'decade from':>12} {'corner':>6} {'worst %':>9} {'at ohm':>10}  worst corner")
    for edge, corner, error, at, worst in table:
        print(f"{edge:>12} {corner:>6} {error:>9} {at:>10}  {worst}")
    print(f"{STRETCH_OHM / 1e6:g} Mohm, against 10% of the stretch row:")
    for corner, flag, code, error in stretch:
        print(f"{corner:>6} flag {flag} code {code:>3} {error:9.3f} %")
    print(f"wrote {os.path.join(folder, 'sweep.csv')} and {os.path.join(folder, 'decades.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

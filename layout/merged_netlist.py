#!/usr/bin/env python3
"""Merged netlist of a drawn block for the channel benches"""

import re
import sys

USAGE = "usage: merged_netlist.py CELL SCHEMATIC FLAT OUT"

# Sidewall of the kit's high poly, which neither its model nor Magic's extraction carries:
# 9 fF for a 0.69 by 83.82 um unit (169.02 um of edge), 10 fF at the high-capacitance corner.
# signoff's capacitance check reads plain numbers only, so every corner takes the 10 fF,
# which is exact at slow, where the top step settles slowest, and 1 fF high elsewhere.
SIDEWALL_EDGE_UM = 2 * (0.69 + 83.82)
SIDEWALL_UNIT_FF = 10.0
POLY_MODEL = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d)p(\d\d))?$")


class NetlistError(Exception):
    pass


def join_continuations(text):
    """Lines with their '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(lines, cell):
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise NetlistError(f"no .subckt {cell} line")


def parameters(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def sidewall_lines(device_lines):
    """Half a unit's estimated sidewall at each end of every high-poly device."""
    out = []
    for line in device_lines:
        if "res_high_po" not in line:
            continue
        words = line.split()
        model = POLY_MODEL.match(words[4]) if len(words) > 4 else None
        if not model:
            raise NetlistError(f"unexpected high-poly line: {line}")
        name, plus, minus, body = words[:4]
        if plus == minus:
            continue
        values = parameters(words[5:])

        # The generator's fixed widths come as a model suffix with no w
        if model.group(1):
            values.setdefault("w", f"{model.group(1)}.{model.group(2)}")
        try:
            w, l = float(values["w"]), float(values["l"])
            count = int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise NetlistError(f"resistor without a readable w, l or m: {line}")
        share = 2 * (w + l) / SIDEWALL_EDGE_UM * count / 2
        for end, node in (("a", plus), ("b", minus)):
            out.append(f"Csw{name}{end} {node} {body} {SIDEWALL_UNIT_FF * share:.6g}f")
    return out


def drop_tied_devices(body):
    """The body without devices whose every terminal is one net (the dummies on VSS), and
    their count. Such a device carries no current and no charge that changes, so the
    channel's result is the same without it, and each one costs ngspice about 13 ms of
    set-up per run."""
    kept, tied = [], 0
    for line in body:
        words = line.split()
        if line[:1] == "X":
            model = next((i for i, word in enumerate(words) if word.startswith("sky130_")), None)
            if model is None or model < 3:
                raise NetlistError(f"unreadable device line: {line}")
            if len(set(words[1:model])) == 1:
                tied += 1
                continue
        kept.append(line)
    return kept, tied


def merge(cell, schematic_text, flat_text):
    schematic = join_continuations(schematic_text)
    flat = join_continuations(flat_text)
    ports = subckt_ports(schematic, cell)
    flat_ports = subckt_ports(flat, f"{cell}_flat")
    if flat_ports and sorted(ports) != sorted(flat_ports):
        raise NetlistError(f"ports differ: schematic {ports}, layout {flat_ports}")

    body = []
    inside = False
    for line in flat:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(re.sub(r" M=(\d+)$", r" mult=\1 m=\1", line))
    body, tied = drop_tied_devices(body)
    if not any(line.startswith("X") for line in body):
        raise NetlistError("the extraction holds no device")

    # Flattening drops the port list, so each port must be a labelled net of the layout
    nodes = {word for line in body if line[:1] in "XC" for word in line.split()[1:] if "=" not in word}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise NetlistError(f"ports with no labelled net in the layout: {missing}")

    sidewall = sidewall_lines(body)
    header = [f"* {cell}, merged extraction of build/layout/{cell}.gds, written by layout/merged_netlist.py",
              "* Equal parallel devices are merged with mult equal to m, so that a mismatch sample",
              "* still draws each as that many units.",
              f"* {tied} devices with every terminal on one net (dummies) are left out: they carry no",
              "* current and no changing charge, and each costs set-up time in every run.", "",
              f".subckt {cell} " + " ".join(ports)]
    out = header + body
    if sidewall:
        out += ["", "* Estimated high-poly sidewall, which Magic does not extract, half at each end,",
                f"* {SIDEWALL_UNIT_FF:g} fF for a 0.69 by 83.82 um unit"] + sidewall
    return "\n".join(out + [f".ends {cell}", ""])


def main(argv):
    if len(argv) != 5:
        sys.exit(USAGE)
    cell, schematic, flat, out = argv[1:]
    try:
        with open(schematic) as handle:
            schematic_text = handle.read()
        with open(flat) as handle:
            flat_text = handle.read()
        text = merge(cell, schematic_text, flat_text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merged_netlist.py: {error}")
    with open(out, "w") as handle:
        handle.write(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)

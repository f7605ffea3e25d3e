#!/usr/bin/env python3
"""Fine-mode channel benches"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel  # noqa: E402
import range_map  # noqa: E402
from channel import BenchError  # noqa: E402

FINE_BITS = [f"fcode{i}" for i in range(3, -1, -1)]
DIVIDER_TRIALS = 8
VERNIER_TRIALS = 4

# The fine-mode runs keep the standard conversion's tolerances, and make fine-repeat checks the
# vernier decisions against runs at reltol 1e-4 and 1e-5 (design notes, section Fine-mode tolerances).
FINE_OPTIONS = channel.STANDARD_OPTIONS

# Tighten the tolerances twice, to check that the decisions have converged
REPEAT_OPTIONS = (
    channel.STANDARD_OPTIONS,
    "klu xtrtol=7 method=gear reltol=1e-4 vntol=1e-7",
    "klu xtrtol=7 method=gear reltol=1e-5 vntol=1e-8",
)


def decode_fine(figures):
    """Flag, code and fine code from the sampled result bits."""
    flag, code = channel.decode(figures)
    fine = 0
    for name in FINE_BITS:
        if name not in figures:
            raise BenchError(f"the deck printed no {name}")
        fine = 2 * fine + (1 if figures[name] > 0.5 else 0)
    return flag, code, fine


def decision_lines(vdd, count):
    """Control lines that print SENSE less VDAC at each falling clock edge, where the comparator decides."""
    lines = ["let input = v(sense) - v(xchan.vdac)"]
    for edge in range(1, count + 1):
        lines += [
            f"meas tran bench_input_{edge} find input when v(clk)={0.5 * vdd:.4g} fall={edge}",
            f"print bench_input_{edge}",
        ]
    return lines


def fine_convert(corner, logic, rsense, name, temp=None, vdd=None, options=FINE_OPTIONS,
                 max_step=channel.MAX_STEP):
    """One fine-mode conversion; returns flag, code, fine code, clocks to done and the comparator
    input at each decision."""
    vdd_value = corner.vdd if vdd is None else vdd
    start = channel.PERIOD / 2
    tstop = start + channel.MAX_CLOCKS * channel.PERIOD + 0.2 * channel.PERIOD
    extra = [
        f"let vdd_level = {vdd_value:.4g}",
        "let last = length(time) - 1",
        "let bench_tend = time[last]",
        "print bench_tend",
    ]
    extra += [f"let bench_{bit} = v({bit})[last] / vdd_level\nprint bench_{bit}"
              for bit in channel.RESULT_BITS + FINE_BITS + ["done"]]
    extra += decision_lines(vdd_value, channel.MAX_CLOCKS)
    deck = channel.conversion_deck(corner, logic, rsense, [start], tstop, True, "\n".join(extra), temp, vdd,
                                   edges=name + "_edges.data", fine=True, options=options,
                                   max_step=max_step, saves=FINE_BITS + ["xchan.vdac"])
    figures = channel.run_deck(corner.folder, name, deck, vdd_value)
    flag, code, fine = decode_fine(figures)
    if figures.get("done", 0) < 0.5 or "tend" not in figures:
        return flag, code, fine, math.inf, []
    clocks = (figures["tend"] - start) / channel.PERIOD
    inputs = []
    for edge in range(1, channel.MAX_CLOCKS + 1):
        if f"input_{edge}" not in figures:
            break
        inputs.append(figures[f"input_{edge}"])
    return flag, code, fine, clocks, inputs


def fine_gain(flag, code, fine):
    """Gain trim from the fine-mode conversion of the trim resistor."""
    if flag not in range_map.COARSE_FLAGS:
        raise BenchError(f"the fine trim gave flag {flag}, not a coarse code")
    return channel.TRIM_OHM / range_map.fine_estimate(flag, code, fine)


def vernier_inputs(inputs, clocks):
    """Comparator inputs at the four vernier decisions, the last four before DONE."""
    if not math.isfinite(clocks):
        raise BenchError("the conversion did not finish")
    count = int(round(clocks))
    if count < DIVIDER_TRIALS + VERNIER_TRIALS or len(inputs) < count:
        raise BenchError(f"a conversion of {clocks:.2f} clocks with {len(inputs)} decisions has no vernier search")
    return inputs[count - VERNIER_TRIALS:count]


def repeat_spread(runs):
    """Largest spread over the repeats of the comparator input at each vernier decision."""
    if len(runs) < 2 or any(len(run) != len(runs[0]) for run in runs) or not runs[0]:
        raise BenchError("the repeats do not hold the same decisions")
    return max(max(values) - min(values) for values in zip(*runs))


def fine_step_volts(vdd):
    """One fine step at the taps, VT taken as the supply."""
    return vdd / (range_map.FINE_SEGMENTS * range_map.FINE_STEPS)


def mode_accuracy(corner, logic):
    trim_flag, trim_code, trim_fine, _, _ = fine_convert(corner, logic, channel.TRIM_OHM, "trim", temp=27, vdd=1.8)
    gain = fine_gain(trim_flag, trim_code, trim_fine)
    flag, code, fine, clocks, _ = fine_convert(corner, logic, corner.rsense, "convert")
    ideal = range_map.fine_ideal(corner.rsense)
    estimate = range_map.fine_estimate(flag, code, fine, gain)
    error = channel.error_percent(estimate, corner.rsense)
    print(f"trim_code = {trim_code}")
    print(f"trim_fine = {trim_fine}")
    print(f"gain = {gain:.5f}")
    print(f"flag = {flag}")
    print(f"code = {code}")
    print(f"fine = {fine}")
    print(f"ideal = {ideal[0]} {ideal[1]} {ideal[2]}")
    channel.print_clocks(clocks)
    if math.isfinite(estimate):
        print(f"estimate_ohm = {estimate:.6g}")
    print(f"error_signed_pct = {error:.3f}")
    print(f"error_pct = {abs(error):.3f}")


def mode_repeat(corner, logic):
    """The same fine conversion at three tolerances, and the comparator input at each vernier decision."""
    runs, results = [], []
    for index, options in enumerate(REPEAT_OPTIONS):
        flag, code, fine, clocks, inputs = fine_convert(corner, logic, corner.rsense, f"repeat_{index}",
                                                        options=options)
        results.append((flag, code, fine))
        runs.append(vernier_inputs(inputs, clocks))
        print(f"repeat {index}: flag {flag} code {code} fine {fine}, vernier inputs "
              + " ".join(f"{value * 1e3:+.4f}" for value in runs[-1]) + " mV", flush=True)
    spread = repeat_spread(runs)
    print(f"spread_mv = {spread * 1e3:.4f}")
    print(f"spread_steps = {spread / fine_step_volts(corner.vdd):.4f}")
    print(f"same_result = {int(len(set(results)) == 1)}")


MODES = {"accuracy": mode_accuracy, "repeat": mode_repeat}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: fine.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        corner = channel.Corner(os.environ)
        if not corner.rsense_text:
            raise BenchError("SIGNOFF_RSENSE is not set")
        corner.rsense = channel.parse_value(corner.rsense_text)
        logic = channel.build_logic(corner.folder)
        MODES[argv[1]](corner, logic)
    except (BenchError, ValueError) as error:
        print(f"fine.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

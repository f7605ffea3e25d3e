#!/usr/bin/env python3
"""Logic testbenches in Icarus"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT_BITS = 44


class LogicError(Exception):
    pass


CASE = re.compile(r"case [^:]+: rsense \S+ ohm, expected flag \d+ code \d+( fine \d+)?, "
                  r"seen flag \S+ code \S+( fine \S+)?, done after \d+ clocks")
FAIL = re.compile(r"FAIL [^:]+: .+, expected .*, seen .*")
BENCH_SUMMARY = re.compile(r"summary: (\d+) cases, (\d+) checks, (\d+) failures, (\d+) clocks")
SAMPLE = re.compile(r"sample (\d+) [^:]+: (\d+) unknown bits")
UNKNOWN = re.compile(r"UNKNOWN \w+: ([01xz]+)")
RESULT = re.compile(r"result: flag \S+ code \S+")
RESET_SUMMARY = re.compile(r"summary: (\d+) samples, (\d+) bits, (\d+) unknown")


def summary_line(lines, pattern):
    """The one summary line, which must close the output."""
    if not lines:
        raise LogicError("the testbench printed nothing")
    found = [index for index, line in enumerate(lines) if line.startswith("summary:")]
    if not found:
        raise LogicError("the testbench printed no summary line")
    if len(found) > 1:
        raise LogicError("the testbench printed more than one summary line")
    if found[0] != len(lines) - 1:
        raise LogicError("output follows the summary line")
    match = pattern.fullmatch(lines[-1])
    if not match:
        raise LogicError(f"unreadable summary line {lines[-1]!r}")
    return [int(group) for group in match.groups()]


def parse_bench(text):
    """Failure count of the self-checking bench."""
    lines = text.splitlines()
    cases, checks, failures, _ = summary_line(lines, BENCH_SUMMARY)
    case_lines = fail_lines = 0
    for line in lines[:-1]:
        if CASE.fullmatch(line):
            case_lines += 1
        elif FAIL.fullmatch(line):
            fail_lines += 1
        else:
            raise LogicError(f"unparsed line {line!r}")
    if cases == 0 or checks == 0:
        raise LogicError("the testbench ran no check")
    if case_lines != cases:
        raise LogicError(f"the summary counts {cases} cases, but {case_lines} were printed")
    if fail_lines != failures:
        raise LogicError(f"the summary counts {failures} failures, but {fail_lines} were printed")
    if failures > checks:
        raise LogicError(f"{failures} failures in {checks} checks")
    return failures


def parse_reset(text):
    """Count of unknown output bits in the reset test."""
    lines = text.splitlines()
    samples, bits, unknowns = summary_line(lines, RESET_SUMMARY)
    sample_lines = results = 0
    counted = listed = 0
    for line in lines[:-1]:
        sample = SAMPLE.fullmatch(line)
        unknown = UNKNOWN.fullmatch(line)
        if sample:
            sample_lines += 1
            if int(sample.group(1)) != sample_lines:
                raise LogicError(f"sample {sample.group(1)} is out of order")
            counted += int(sample.group(2))
        elif unknown:
            listed += sum(1 for bit in unknown.group(1) if bit in "xz")
        elif RESULT.fullmatch(line):
            results += 1
        else:
            raise LogicError(f"unparsed line {line!r}")
    if samples == 0:
        raise LogicError("the reset test took no sample")
    if sample_lines != samples:
        raise LogicError(f"the summary counts {samples} samples, but {sample_lines} were printed")
    if bits != samples * OUTPUT_BITS:
        raise LogicError(f"{bits} bits in {samples} samples, not {OUTPUT_BITS} a sample")
    if results != 1:
        raise LogicError("the reset test did not finish its conversion")
    if counted != unknowns or listed != unknowns:
        raise LogicError(f"the summary counts {unknowns} unknown bits, but the samples hold {counted}"
                         f" and the listed outputs {listed}")
    return unknowns


BENCHES = {
    "bench": {
        "top": "logic_bench",
        "sources": ["benches/logic_bench.sv", "model/oshen_ladder_model.sv", "rtl/ladder_sar.sv"],
        "figure": "failures",
        "parse": parse_bench,
        "echo": ("FAIL", "summary:"),
    },
    "reset": {
        "top": "logic_reset",
        "sources": ["benches/logic_reset.sv", "rtl/ladder_sar.sv"],
        "figure": "unknowns",
        "parse": parse_reset,
        "echo": ("UNKNOWN", "result:", "summary:"),
    },
}


def run_tool(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed")


def run(mode, folder):
    """Compile and run one testbench and return its figure."""
    bench = BENCHES[mode]
    sources = [os.path.join(ROOT, source) for source in bench["sources"]]
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"{source} is missing")
    target = os.path.join(folder, bench["top"] + ".vvp")
    log = os.path.join(folder, bench["top"] + ".log")

    # Compile
    print(f"compiling {bench['top']} in {folder}", flush=True)
    result = run_tool(["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", target] + sources, folder)
    if result.stderr.strip():
        print(result.stderr.rstrip(), file=sys.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog exited with {result.returncode}")

    # Simulate
    print(f"running {bench['top']}", flush=True)
    result = run_tool(["vvp", "-n", target], folder)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if "TIMEOUT" in result.stdout + result.stderr:
        raise LogicError(f"{bench['top']} ran out of clocks; see {log}")
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode}; see {log}")
    if result.stderr.strip():
        raise LogicError(f"vvp wrote to its error output; see {log}")

    # Report the misses and the count
    for line in result.stdout.splitlines():
        if line.startswith(bench["echo"]):
            print(line)
    try:
        return bench["parse"](result.stdout)
    except LogicError as error:
        raise LogicError(f"{error}; see {log}")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: logic.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise LogicError("SIGNOFF_DIR is not set")
        os.makedirs(folder, exist_ok=True)
        value = run(argv[1], os.path.abspath(folder))
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"{BENCHES[argv[1]]['figure']} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

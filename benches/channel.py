#!/usr/bin/env python3
"""Channel benches"""

import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import range_map  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 1e-3
FIRST_EDGE = 0.5e-3
MAX_CLOCKS = 20
MAX_STEP = "25u"
# KLU halves the solve time of this matrix against the default sparse solver. XSPICE cuts trtol
# to 1 whenever a code model is present, which doubles the time points, and the logic's bridges
# need no such accuracy, so the default 7 stands. Gear integration, because trapezoidal ringing
# flipped the comparator's SR latch. Bypass reuses the last evaluation of a device whose terminals
# moved less than its Newton tolerance, which cuts the CPU time of a conversion by about a third.
STANDARD_OPTIONS = "klu xtrtol=7 method=gear bypass=1"
TRIM_OHM = 1.0e6
OPEN_OHM = 1.0e12
SETTLE_OHM = 50.0e6
SETTLE_FARAD = 2e-12
SUPPLY_OHM = 1.0e6
GIGA_OHM = 1.0e9
SLOW_CLOCK_FACTOR = 4
EARLY_TRIALS = 2
CMP_BAND = (0.2, 0.8)
RESULT_BITS = ["flag2", "flag1", "flag0"] + [f"code{i}" for i in range(7, -1, -1)]
# Log lines that void a run even when ngspice exits cleanly
FATAL_MARKERS = (
    "Timestep too small",
    "simulation(s) aborted",
    "mismatched XSPICE/co-simulator",
    "could not find a valid modelname",
    "Transient op failed",
)
FIGURE = re.compile(r"^(bench_\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


def parse_value(text):
    """Turn an SI-suffixed SPICE number into a float."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt]?)", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def parse_figures(text):
    """Collect the bench_ lines that the deck printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)[len("bench_"):]] = float(match.group(2))
    return figures


def decode(figures, suffix=""):
    """Flag and code from the sampled result bits."""
    bits = []
    for name in RESULT_BITS:
        key = name + suffix
        if key not in figures:
            raise BenchError(f"the deck printed no {key}")
        bits.append(1 if figures[key] > 0.5 else 0)
    flag = bits[0] * 4 + bits[1] * 2 + bits[2]
    code = sum(bit << (7 - i) for i, bit in enumerate(bits[3:]))
    return flag, code


def code_error(flag, code, ideal_flag, ideal_code):
    """Distance from the ideal code in LSB; a wrong flag counts as the whole range."""
    return abs(code - ideal_code) if flag == ideal_flag else 256


def error_percent(estimate, rsense):
    """Signed resistance error of an estimate."""
    if not math.isfinite(estimate):
        return 1e3
    return 100.0 * (estimate / rsense - 1.0)


def read_edges(path):
    """Time, CLK and CMP rows that a deck wrote with wrdata."""
    if not os.path.exists(path):
        raise BenchError(f"the deck wrote no {path}")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", "v(clk)", "v(cmp)"]:
            raise BenchError(f"unexpected columns {header} in {path}")
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            try:
                row = tuple(float(field) for field in fields)
            except ValueError:
                raise BenchError(f"cannot read line {number} of {path}") from None
            if len(row) != 3 or not all(math.isfinite(value) for value in row):
                raise BenchError(f"cannot read line {number} of {path}")
            rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    return rows


def cmp_at_rising_edges(rows, vdd):
    """CMP where CLK rises through VDD/2, interpolated between time points."""
    threshold = 0.5 * vdd
    samples = []
    for (time0, clk0, cmp0), (time1, clk1, cmp1) in zip(rows, rows[1:]):
        if clk0 < threshold <= clk1:
            fraction = (threshold - clk0) / (clk1 - clk0)
            samples.append((time0 + fraction * (time1 - time0), cmp0 + fraction * (cmp1 - cmp0)))
    return samples


def undecided(samples, vdd, band=CMP_BAND):
    """Edges at which CMP sat inside the band, nearest mid-rail first."""
    low, high = band[0] * vdd, band[1] * vdd
    inside = [(time, level) for time, level in samples if low < level < high]
    return sorted(inside, key=lambda sample: abs(sample[1] - 0.5 * vdd))


def check_edges(path, vdd):
    """Fail a run whose comparator output was undecided at a rising clock edge.

    The logic samples CMP through one threshold at VDD/2, so an undecided
    level would still read as a clean bit.
    """
    samples = cmp_at_rising_edges(read_edges(path), vdd)
    if not samples:
        raise BenchError(f"no rising clock edge in {path}")
    bad = undecided(samples, vdd)
    if bad:
        time, level = bad[0]
        raise BenchError(f"CMP was undecided at {len(bad)} of {len(samples)} rising clock edges, "
                         f"worst {level:.3f} V at {time * 1e3:.4f} ms")
    nearest = max(min(level, vdd - level) for _, level in samples)
    print(f"CMP decided at all {len(samples)} rising clock edges, at most {nearest * 1e3:.1f} mV from a rail",
          flush=True)


def supply_current(source_current, sense_current):
    """Supply current less the sensor's excitation.

    A SPICE voltage source's current flows into its positive node, so a
    supply that delivers current reads negative.
    """
    return -source_current - sense_current


class Corner:
    """What signoff hands a command bench."""

    def __init__(self, environ):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not environ.get(key):
                raise BenchError(f"{key} is not set")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = environ["SIGNOFF_DIR"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.rsense_text = environ.get("SIGNOFF_RSENSE", "")
        self.rsense = None
        self.name = environ.get("SIGNOFF_CORNER", "unknown")


def build_logic(folder):
    """Compile the range-select logic for d_cosim."""
    target = os.path.join(folder, "ladder_sar.vvp")
    sources = [os.path.join(ROOT, "rtl", "ladder_sar.sv"),
               os.path.join(ROOT, "benches", "lib", "ladder_sar_cosim.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "ladder_sar_cosim", "-o", target] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stderr)
    return target


def channel_sources(vdd, clock=()):
    """Source lines and the latch start line that every channel deck holds.

    The clock lines, if any, go between the supply and the common mode.
    """
    sources = [
        "VSUP vdd_source 0 {vdd}",
        "RSUP vdd_source vdd 0.5",
        *clock,
        "VVCM vcm_source 0 0.9",
        "RVCM vcm_source vcm 1k",
        "IREF iref 0 1.024u",
        "RIREF iref 0 1G",
    ]
    latch = f".ic v(xchan.xcmp.la)={vdd:.4g} v(xchan.xcmp.lb)=0 v(xchan.xcmp.q)=0 v(xchan.xcmp.qb)={vdd:.4g}"
    return sources, latch


def conversion_deck(corner, logic, rsense, starts, tstop, stop_on_done, extra="",
                    temp=None, vdd=None, csense_switch=None, period=PERIOD, *, edges,
                    fine=False, options=STANDARD_OPTIONS, max_step=MAX_STEP, saves=()):
    """A transient of the whole channel with the logic in the loop."""
    vdd_value = corner.vdd if vdd is None else vdd
    clock = [f"VCLK clk_source 0 pulse(0 {{vdd}} {period / 2:.6g} 10n 10n {period / 2 - 10e-9:.6g} {period:.6g})",
             "RCLK clk_source clk 1k"]
    sources, latch = channel_sources(vdd_value, clock)
    lines = [
        "* oshen-ladder conversion",
        f".include {corner.header}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [
        f".include {corner.netlist}",
        f".include {os.path.join(ROOT, 'circuits', 'oshen_ladder.sp')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'logic_io.sp')}",
        # ivlng cuts a path at its first dot, so the logic is named relative to the run folder
        f'.model ladder_sar_model d_cosim simulation="ivlng" sim_args=["{os.path.basename(logic)}"]',
        "",
        "* Supply, clock, common mode and reference current through real impedances",
    ]
    lines += sources + [
        "",
        "* Reset and start pulses",
        "VRST rst_source 0 pwl(0 0 0.2m 0 0.21m {vdd})",
        "RRST rst_source rst_n 1k",
    ]
    pwl = ["0 0"]
    for edge in starts:
        rise, fall = edge - 0.3 * period, edge + 0.3 * period
        pwl += [f"{rise:.6g} 0", f"{rise + 10e-9:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + 10e-9:.6g} 0"]
    lines += [
        f"VSTART start_source 0 pwl({' '.join(pwl)})",
        "RSTART start_source start 1k",
        "",
        "* Fine mode" if fine else "* Standard mode",
        f"VMODE fine 0 {'{vdd}' if fine else 0}",
        "",
        "* Sensor with the pin capacitance",
        "VSENSE sense sensor 0",
        f"RSENSOR sensor 0 {rsense:.6g}",
        "CPIN sensor 0 5p",
    ]
    if csense_switch is not None:
        farad, close_at = csense_switch
        lines += [
            "* Sensor capacitance switched in for the second conversion",
            f"VCAP cap_control 0 pwl(0 0 {close_at:.6g} 0 {close_at + 1e-6:.6g} 1)",
            "SCAP sensor cap_node cap_control 0 cap_switch",
            ".model cap_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)",
            f"CSENSOR cap_node 0 {farad:.6g}",
        ]
    lines += [
        "",
        "* Channel and logic",
        "XCHAN vdd 0 sense vcm iref clk cmp d7 d6 d5 d4 d3 d2 d1 d0 b7 b6 b5 b4 b3 b2 b1 b0",
        "+ enr eni selm sell enp ent selv v3 v2 v1 v0 vfine oshen_ladder",
        "XLOGIC clk rst_n start fine cmp d7 d6 d5 d4 d3 d2 d1 d0 b7 b6 b5 b4 b3 b2 b1 b0",
        "+ enr eni selm sell enp ent selv v3 v2 v1 v0 vfine",
        "+ flag2 flag1 flag0 code7 code6 code5 code4 code3 code2 code1 code0 fcode3 fcode2 fcode1 fcode0",
        "+ done vdd 0 sar_logic",
        "",
        "* Start the comparator's latches in one consistent state. With equal inputs at the",
        "* operating point the StrongARM latch sits balanced, and without noise it stays so",
        "* until the first reset, holding the set-reset latch's inputs at mid-rail.",
        latch,
        "",
        f".options {options}",
        f".tran 1u {tstop:.6g} 0 {max_step}",
        ".control",
        "set num_threads=1",
        "save v(clk) v(cmp) v(done) v(sense) v(flag2) v(flag1) v(flag0) v(code7) v(code6) v(code5) v(code4)"
        " v(code3) v(code2) v(code1) v(code0) i(vsup) i(vsense)" + "".join(f" v({node})" for node in saves),
    ]
    if stop_on_done:
        lines.append(f"stop when v(done) > {0.8 * vdd_value:.4g}")
    lines += ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {edges} v(clk) v(cmp)",
              extra, ".endc", ".end", ""]
    return "\n".join(lines)


def sample_lines(at, suffix=""):
    """Control lines that print the result bits at one time."""
    lines = []
    for name in RESULT_BITS + ["done"]:
        lines.append(f"meas tran bench_{name}{suffix}_v find v({name}) at={at:.6g}")
        lines.append(f"let bench_{name}{suffix} = bench_{name}{suffix}_v / vdd_level")
        lines.append(f"print bench_{name}{suffix}")
    return lines


def run_deck(folder, name, deck, edges_vdd=None):
    """Run one ngspice deck in the corner's folder and return its figures."""
    path = os.path.join(folder, name + ".sp")
    edges = os.path.join(folder, name + "_edges.data")
    if os.path.exists(edges):
        os.remove(edges)
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    print(f"running {name} in {folder}", flush=True)

    # Time the run in CPU seconds, because ngspice's rusage prints only elapsed time
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name} took {cpu:.1f} s of CPU", flush=True)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}; see {log}")
    for marker in FATAL_MARKERS:
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' on {name}; see {log}")
    if edges_vdd is not None:
        check_edges(edges, edges_vdd)
    return parse_figures(text)


def convert(corner, logic, rsense, name, temp=None, vdd=None, period=PERIOD):
    """One whole conversion; returns flag, code, clocks to done and SENSE at the last decision."""
    vdd_value = corner.vdd if vdd is None else vdd
    start = period / 2
    tstop = start + MAX_CLOCKS * period + 0.2 * period
    extra = "\n".join([
        f"let vdd_level = {vdd_value:.4g}",
        "let last = length(time) - 1",
        "let bench_tend = time[last]",
        "print bench_tend",
        f"meas tran bench_sense_last find v(sense) when v(clk)={0.5 * vdd_value:.4g} fall=LAST",
        "print bench_sense_last",
    ] + [f"let bench_{bit} = v({bit})[last] / vdd_level\nprint bench_{bit}" for bit in RESULT_BITS + ["done"]])
    deck = conversion_deck(corner, logic, rsense, [start], tstop, True, extra, temp, vdd,
                           period=period, edges=name + "_edges.data")
    figures = run_deck(corner.folder, name, deck, vdd_value)
    flag, code = decode(figures)
    if "sense_last" not in figures:
        raise BenchError(f"the conversion {name} printed no SENSE at its last decision")
    if figures.get("done", 0) < 0.5:
        return flag, code, math.inf, figures["sense_last"]
    clocks = (figures["tend"] - start) / period
    return flag, code, clocks, figures["sense_last"]


def print_clocks(clocks):
    """Clocks to DONE, with 99 for a conversion that never finished."""
    print(f"clocks = {clocks:.2f}" if math.isfinite(clocks) else "clocks = 99")


def mode_convert(corner, logic):
    flag, code, clocks, _ = convert(corner, logic, corner.rsense, "convert")
    ideal_flag, ideal_code = range_map.ideal(corner.rsense)
    error = code_error(flag, code, ideal_flag, ideal_code)
    ok = int(clocks <= MAX_CLOCKS and range_map.in_window(flag, code))
    print(f"flag = {flag}")
    print(f"code = {code}")
    print(f"ideal_flag = {ideal_flag}")
    print(f"ideal_code = {ideal_code}")
    print_clocks(clocks)
    estimate = range_map.estimate(flag, code) if range_map.in_window(flag, code) else math.inf
    if math.isfinite(estimate):
        print(f"estimate_ohm = {estimate:.4g}")
    print(f"code_error_lsb = {error}")
    print(f"ok = {ok}")


def mode_accuracy(corner, logic):
    trim_flag, trim_code, _, _ = convert(corner, logic, TRIM_OHM, "trim", temp=27, vdd=1.8)
    if trim_flag not in range_map.COARSE_FLAGS or trim_flag == range_map.FLAG_OPEN:
        raise BenchError(f"the trim conversion gave flag {trim_flag}, not a coarse code")
    gain = TRIM_OHM / range_map.estimate(trim_flag, trim_code)
    flag, code, _, sense = convert(corner, logic, corner.rsense, "convert")
    estimate = range_map.estimate(flag, code, gain)
    error = error_percent(estimate, corner.rsense)
    print(f"trim_code = {trim_code}")
    print(f"gain = {gain:.5f}")
    print(f"flag = {flag}")
    print(f"code = {code}")
    if math.isfinite(estimate):
        print(f"estimate_ohm = {estimate:.6g}")
    print(f"error_signed_pct = {error:.3f}")
    print(f"error_pct = {abs(error):.3f}")

    # Print an analog quantity beside the codes, because a mismatch draw that moves no code still moves SENSE
    print(f"sense_last_mv = {sense * 1e3:.4f}")


def mode_range(corner, logic):
    flag, code, _, _ = convert(corner, logic, corner.rsense, "convert")
    expected = range_map.expected_flag(corner.rsense)
    print(f"flag = {flag}")
    print(f"code = {code}")
    print(f"expected_flag = {expected}")
    print(f"flag_ok = {int(flag == expected)}")


def mode_open(corner, logic):
    flag, code, clocks, _ = convert(corner, logic, OPEN_OHM, "convert")
    print(f"flag = {flag}")
    print(f"code = {code}")
    print_clocks(clocks)


def mode_gigaohm(corner, logic):
    flag, code, clocks, _ = convert(corner, logic, GIGA_OHM, "convert")
    print(f"flag = {flag}")
    print(f"code = {code}")
    print_clocks(clocks)
    print(f"below_open = {int(flag == range_map.FLAG_TOP and code < range_map.OPEN_CODE)}")


def sar_trials(code):
    """Trial codes of an 8-bit search that ends at code, and whether each is kept."""
    trials, result = [], 0
    for bit in range(7, -1, -1):
        trial = result | (1 << bit)
        keep = trial <= code
        trials.append((trial, keep))
        if keep:
            result = trial
    return trials


def control_sources(levels, period):
    """Control pins driven through the logic's own output buffers.

    levels maps a pin to its level before the first rising edge and a list
    of (clock, level) changes, clock 0 being the first rising edge; a change
    follows its edge by 10 ns, as the logic's does.
    """
    volts = ("0", "{vdd}")
    lines = []
    for pin, (first, changes) in levels.items():
        points = [f"0 {volts[first]}"]
        level = first
        for clock, value in changes:
            if value == level:
                continue
            time = (clock + 0.5) * period + 10e-9
            points += [f"{time:.9g} {volts[level]}", f"{time + 1e-9:.9g} {volts[value]}"]
            level = value
        lines.append(f"V{pin} drive_{pin} 0 pwl({' '.join(points)})")
        lines.append(f"XB{pin} drive_{pin} {pin} vdd 0 logic_buffer")
    return lines


def top_step_deck(corner, rsense, levels, analysis, extra):
    """The channel with its control pins driven by sources instead of the logic."""
    sources, latch = channel_sources(corner.vdd)
    lines = [
        "* oshen-ladder top step",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {os.path.join(ROOT, 'circuits', 'oshen_ladder.sp')}",
        f".include {os.path.join(ROOT, 'benches', 'lib', 'logic_io.sp')}",
        "",
        "* Supply, common mode and reference current through real impedances",
    ] + sources + [
        "",
        "* Sensor with the pin capacitance",
        f"RSENSOR sense 0 {rsense:.6g}",
        "CPIN sense 0 5p",
        "",
        "* Control pins",
    ] + control_sources(levels, PERIOD) + [
        "",
        "* Channel",
        "XCHAN vdd 0 sense vcm iref clk cmp d7 d6 d5 d4 d3 d2 d1 d0 b7 b6 b5 b4 b3 b2 b1 b0",
        "+ enr eni selm sell enp ent selv 0 0 0 0 0 oshen_ladder",
        "",
        "* Start the comparator's latches in one consistent state",
        latch,
        "",
        "* Start the operating point near the divider, because gmin stepping through the RDAC",
        "* otherwise finds a false solution with SENSE above VT",
        ".nodeset v(xchan.vt)={vdd} v(sense)={0.92*vdd}",
        "",
        ".options klu method=gear bypass=1",
    ] + analysis + [".control", "set num_threads=1", extra, ".endc", ".end", ""]
    return "\n".join(lines)


def code_levels(code):
    """Levels of D7 to D0 for one code."""
    return {f"d{bit}": (code >> bit) & 1 for bit in range(8)}


def mode_top_settle(corner, logic):
    """SENSE at each decision of the top step against its settled value.

    The bench starts from the operating point of the coarse step's last trial
    and runs only the eight clocks of the top step, with the trial codes that
    the settled value gives. The settled value is SENSE at the operating point
    of the top step's switch state, where no clock edge kicks it.
    """
    rsense = corner.rsense
    coarse = range_map.divider_code(rsense, range_map.RM_OHM)
    if coarse < range_map.TOP_START:
        raise BenchError(f"{rsense:.4g} ohm gives coarse code {coarse}, below the top step")
    fixed = {f"b{bit}": (0, []) for bit in range(8)}
    fixed.update({"enr": (1, []), "eni": (0, []), "sell": (0, []), "enp": (0, []), "selv": (0, [])})

    # Settle SENSE in the top step's switch state, with the clock held high
    levels = dict(fixed)
    levels.update({"selm": (0, []), "ent": (1, [])})
    levels.update({pin: (level, []) for pin, level in code_levels(128).items()})
    extra = "\n".join([
        "op",
        "let bench_settled_sense = v(sense)",
        "let bench_settled_vt = v(xchan.vt)",
        "print bench_settled_sense",
        "print bench_settled_vt",
    ])
    deck = top_step_deck(corner, rsense, levels, ["VCLK clk_source 0 {vdd}", "RCLK clk_source clk 1k"], extra)
    figures = run_deck(corner.folder, "top_settled", deck)
    for key in ("settled_sense", "settled_vt"):
        if key not in figures:
            raise BenchError(f"the settled deck printed no {key}")
    settled = settled_tap(figures["settled_sense"], figures["settled_vt"], corner.vdd)
    code = min(range_map.CODES - 1, int(range_map.CODES * settled / figures["settled_vt"]))
    trials = sar_trials(code)
    print(f"settled SENSE {settled:.6f} V, VT {figures['settled_vt']:.6f} V, top-step code {code}", flush=True)

    # Run the eight clocks from the coarse step's last trial
    last_coarse = coarse | 1
    levels = dict(fixed)
    levels.update({"selm": (1, [(0, 0)]), "ent": (0, [(0, 1)])})
    for bit in range(8):
        changes = [(clock, (trial >> bit) & 1) for clock, (trial, _) in enumerate(trials)]
        levels[f"d{bit}"] = ((last_coarse >> bit) & 1, changes)
    tstop = 8.45 * PERIOD
    half = 0.5 * corner.vdd
    lines = ["save v(clk) v(cmp) v(sense)", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata top_step_edges.data v(clk) v(cmp)"]
    for clock in range(1, 9):
        lines += [
            f"meas tran bench_sense_{clock} find v(sense) when v(clk)={half:.4g} fall={clock}",
            f"meas tran bench_cmp_{clock} find v(cmp) at={(clock + 0.4) * PERIOD:.6g}",
        ]
    for clock in range(1, 9):
        lines += [f"print bench_sense_{clock}", f"print bench_cmp_{clock}"]
    analysis = [
        f"VCLK clk_source 0 pulse(0 {{vdd}} {PERIOD / 2:.6g} 10n 10n {PERIOD / 2 - 10e-9:.6g} {PERIOD:.6g})",
        "RCLK clk_source clk 1k",
        f".tran 1u {tstop:.6g} 0 {MAX_STEP}",
    ]
    deck = top_step_deck(corner, rsense, levels, analysis, "\n".join(lines))
    figures = run_deck(corner.folder, "top_step", deck, corner.vdd)
    senses, decisions = read_decisions(figures, len(trials), half)
    for clock, ((trial, keep), sense, decided) in enumerate(zip(trials, senses, decisions), 1):
        note = "" if decided == keep else ", against the settled value's decision"
        print(f"decision {clock}: trial {trial}, SENSE {sense:.6f} V, "
              f"{(sense - settled) * 1e3:+.3f} mV from settled, kept {int(decided)}{note}", flush=True)
    late, worst = judge_top_step(trials, senses, decisions, settled)
    print(f"late_diff_mv = {late * 1e3:.4f}")
    print(f"worst_diff_mv = {worst * 1e3:.4f}")


def settled_tap(sense, vt, vdd):
    """SENSE of the settled operating point, refused where it cannot be the divider's.

    A gmin-stepped operating point can land on a false solution with SENSE above VT.
    """
    if not (math.isfinite(sense) and math.isfinite(vt)):
        raise BenchError(f"the settled operating point is not finite: SENSE {sense}, VT {vt}")
    if not 0.9 * vdd < vt <= vdd or not 0 < sense < vt:
        raise BenchError(f"the settled operating point is not the top step's divider: "
                         f"SENSE {sense:.4f} V, VT {vt:.4f} V at VDD {vdd:.4g} V")
    return sense


def read_decisions(figures, count, half):
    """SENSE and the comparator's decision at each top-step decision."""
    senses, decisions = [], []
    for clock in range(1, count + 1):
        for key in (f"sense_{clock}", f"cmp_{clock}"):
            if key not in figures:
                raise BenchError(f"the top-step deck printed no {key}")
            if not math.isfinite(figures[key]):
                raise BenchError(f"the top-step deck printed {key} = {figures[key]}")
        senses.append(figures[f"sense_{clock}"])
        decisions.append(figures[f"cmp_{clock}"] > half)
    return senses, decisions


def judge_top_step(trials, senses, decisions, settled):
    """Worst distance from the settled value from the third decision on, and of all decisions.

    Every sensor that reaches the top step lies above 3 RP, so its first two
    trials (VT/2 and 3/4 VT) must be kept; only the later ones can move a code.
    """
    if len(trials) <= EARLY_TRIALS or len(senses) != len(trials) or len(decisions) != len(trials):
        raise BenchError(f"{len(senses)} decisions and {len(decisions)} comparator levels "
                         f"against {len(trials)} trials")
    for clock, ((trial, keep), decided) in enumerate(zip(trials[:EARLY_TRIALS], decisions), 1):
        if not keep:
            raise BenchError(f"the settled value does not keep decision {clock} (trial {trial}), "
                             "so the sensor is not one that the top step reads")
        if not decided:
            raise BenchError(f"decision {clock} (trial {trial}) was not kept, "
                             "though the settled value keeps it")
    differences = [sense - settled for sense in senses]
    return worst_difference(differences[EARLY_TRIALS:]), worst_difference(differences)


def worst_difference(differences):
    """Largest distance from the settled value, whatever its sign."""
    if not differences:
        raise BenchError("no decision to compare")
    return max(abs(difference) for difference in differences)


def mode_slow_clock(corner, logic):
    """The same sensor with the normal clock and with a settled reference."""
    flag, code, clocks, _ = convert(corner, logic, corner.rsense, "convert")
    slow = PERIOD * SLOW_CLOCK_FACTOR
    flag_slow, code_slow, clocks_slow, _ = convert(corner, logic, corner.rsense, "convert_slow", period=slow)
    if not (math.isfinite(clocks) and math.isfinite(clocks_slow)):
        raise BenchError("a conversion did not finish")
    print(f"flag = {flag}")
    print(f"code = {code}")
    print(f"flag_slow = {flag_slow}")
    print(f"code_slow = {code_slow}")
    print(f"code_diff_lsb = {code_error(flag, code, flag_slow, code_slow)}")


def mode_settle(corner, logic):
    first = FIRST_EDGE
    second = first + 17 * PERIOD
    tstop = second + 17 * PERIOD
    sample_first = first + 16.8 * PERIOD
    sample_second = second + 16.8 * PERIOD
    extra = "\n".join([f"let vdd_level = {corner.vdd:.4g}"]
                      + sample_lines(sample_first, "_a") + sample_lines(sample_second, "_b"))
    deck = conversion_deck(corner, logic, SETTLE_OHM, [first, second], tstop, False, extra,
                           csense_switch=(SETTLE_FARAD, first + 16.9 * PERIOD), edges="settle_edges.data")
    figures = run_deck(corner.folder, "settle", deck, corner.vdd)
    flag_a, code_a = decode(figures, "_a")
    flag_b, code_b = decode(figures, "_b")
    if figures.get("done_a", 0) < 0.5 or figures.get("done_b", 0) < 0.5:
        raise BenchError("a settle conversion did not finish")
    diff = code_error(flag_b, code_b, flag_a, code_a)
    print(f"flag_bare = {flag_a}")
    print(f"code_bare = {code_a}")
    print(f"flag_loaded = {flag_b}")
    print(f"code_loaded = {code_b}")
    print(f"code_diff_lsb = {diff}")


def mode_supply(corner, logic):
    start = FIRST_EDGE
    extra = "\n".join([
        f"meas tran bench_tdone when v(done)={0.5 * corner.vdd:.4g} rise=1",
        "print bench_tdone",
        f"meas tran bench_isup avg i(vsup) from={start:.6g} to=bench_tdone",
        "print bench_isup",
        f"meas tran bench_isense avg i(vsense) from={start:.6g} to=bench_tdone",
        "print bench_isense",
    ])
    deck = conversion_deck(corner, logic, SUPPLY_OHM, [start], start + 10 * PERIOD, False, extra,
                           edges="supply_edges.data")
    figures = run_deck(corner.folder, "supply", deck, corner.vdd)
    for key in ("tdone", "isup", "isense"):
        if key not in figures:
            raise BenchError(f"the supply deck printed no {key}")
    idd = supply_current(figures["isup"], figures["isense"])
    print(f"supply_ua = {-figures['isup'] * 1e6:.3f}")
    print(f"sense_ua = {figures['isense'] * 1e6:.3f}")
    print(f"idd_ua = {idd * 1e6:.3f}")


MODES = {
    "convert": mode_convert,
    "accuracy": mode_accuracy,
    "range": mode_range,
    "open": mode_open,
    "settle": mode_settle,
    "supply": mode_supply,
    "gigaohm": mode_gigaohm,
    "top_settle": mode_top_settle,
    "slow_clock": mode_slow_clock,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: channel.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        corner = Corner(os.environ)
        needs_sensor = argv[1] in ("convert", "accuracy", "range", "top_settle", "slow_clock")
        if needs_sensor:
            if not corner.rsense_text:
                raise BenchError("SIGNOFF_RSENSE is not set")
            corner.rsense = parse_value(corner.rsense_text)
        logic = build_logic(corner.folder)
        MODES[argv[1]](corner, logic)
    except BenchError as error:
        print(f"channel.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

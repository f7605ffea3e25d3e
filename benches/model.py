#!/usr/bin/env python3
"""Real-number model benches"""

import bisect
import csv
import json
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel  # noqa: E402
import range_map  # noqa: E402
from channel import BenchError  # noqa: E402

ROOT = channel.ROOT
MODEL_SOURCES = [os.path.join(ROOT, "model", "oshen_ladder_model.sv"),
                 os.path.join(ROOT, "model", "model_convert.sv"),
                 os.path.join(ROOT, "rtl", "ladder_sar.sv")]
TRIM_TEMP = 27
TRIM_VDD = 1.8
DECADE_VALUES = [1e5 * 10 ** (k / 5) for k in range(6)]
SWEEP_FIRST, SWEEP_LAST, SWEEP_PER_DECADE = 100.0, 1e9, 50
STRETCH_OHM = 112.5e6
SPOT_VALUES = [3.16e3, 31.6e3]
SPEC_LOW, SPEC_HIGH = 1e3, 10e6
TOP_SENSORS = (100e6, 150e6)

# Keys of model_params.json, with the model parameter each one sets; corner and temp_c name the
# condition of the block simulations
PARAMETERS = {
    "vdd_v": ("VDD_V", "supply, V"),
    "rtop_ohm": ("RTOP_OHM", "top switch, VDD to VT, from the RL operating point"),
    "rstring_ohm": ("RSTRING_OHM", "RDAC string, VT to ground"),
    "rm_ohm": ("RM_OHM", "RM with its select switch, from sensors of 1 and 10 Mohm"),
    "rl_ohm": ("RL_OHM", "RL with its select switch, SENSE near VDD/2"),
    "rp_ohm": ("RP_OHM", "RP with its ground switch, SENSE held at VCM"),
    "rpt_ohm": ("RPT_OHM", "RP with its VT switch, from sensors of 100 and 150 Mohm in the top step"),
    "ilsb_a": ("ILSB_A", "IDAC current at code 255 over 255, output held at VCM"),
    "vcm_v": ("VCM_V", "comparator reference of the high step, V"),
    "leak_a": ("LEAK_A", "current into SENSE beside RM's, from sensors of 1 and 10 Mohm"),
    "leak_top_a": ("LEAK_TOP_A", "current into SENSE beside RP's in the top step, from sensors of 100 and 150 Mohm"),
}
TABLES = {
    "offset_table": ("OFFSET_TABLE", "model_offset.txt",
                     "rows of reference level, comparator offset (SENSE minus reference) and hysteresis, V"),
    "inl_lsb": ("INL_TABLE", "model_inl.txt", "RDAC tap error in LSB for codes 0 to 255"),
}

# Comparator level search
LEVEL_STEPS = 20
CLOCK_PERIOD = 10e-6
START_PERIODS = 5
SETTLE_PERIODS = 0
READ_LEAD = 1.5e-6
RAMP_TIME = 100e-9
SEARCH_BOUND = 10e-3
SEARCH_TRIALS = 9
MOST_DECISIONS = 3 * SEARCH_TRIALS
STUCK_V = 1.0


def format_ohm(value):
    """Short label of a sensor value for figure names."""
    for scale, suffix in ((1e6, "Meg"), (1e3, "k"), (1.0, "")):
        if value >= scale:
            return f"{value / scale:.3g}{suffix}".replace(".", "p")
    return f"{value:.3g}"


def deck_head(title, corner, trim):
    """Title and includes, with the trim condition after the corner's header."""
    lines = [f"* {title}", f".include {corner.header}"]
    if trim:
        lines += [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    lines.append(f".include {corner.netlist}")
    return lines


def operating_point_deck(corner, trim, vdd):
    lines = deck_head("oshen-ladder model parameters from operating points", corner, trim) + [
        "",
        "* supply, logic levels and the hub's reference",
        "VSUP vdd 0 {vdd}",
        "VHIGH high 0 {vdd}",
        "VLOW low 0 0",
        "IREF iref 0 1.024u",
        "RIREF iref 0 1G",
        "",
        "* reference strings and RDAC, with ammeters on the top switch and the string",
        "VTOP vdd ref_supply 0",
        "XREF ref_supply vt sense enr selm sell 0 rref",
        "VSTRING vt string_top 0",
        "XDAC string_top vdac low low low low low low low low vdd 0 rdac",
        "RENR high enr 100",
        "VSELM selm_source 0 {vdd}",
        "RSELM selm_source selm 100",
        "VSELL sell_source 0 0",
        "RSELL sell_source sell 100",
        "",
        "* RP and the IDAC off on SENSE",
        "RENP low enp 100",
        "VENT ent_source 0 0",
        "RENT ent_source ent 100",
        "XPAR vdd vt sense enp ent 0 rpar",
        "XIDAC vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac",
        "XSTEER vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low sense 0 idac_steer",
        "",
        "* sensor with its ammeter",
        "RSENSOR sense sensor_low 1Meg",
        "VSENSOR sensor_low 0 0",
        "",
        "* RP on with its end held at VCM",
        "XPARON vdd low par_sense high low 0 rpar",
        "VPAR par_sense 0 0.9",
        "",
        "* IDAC at code 255 into VCM, with its own reference",
        "IREFON iref_on 0 1.024u",
        "XIDACON vdd vbp_on vbc_on y7 y6 y5 y4 y3 y2 y1 y0 0 idac",
        "XSTEERON vdd iref_on vbp_on vbc_on y7 y6 y5 y4 y3 y2 y1 y0 high high high high high high high high high"
        " idac_out 0 idac_steer",
        "VIDAC idac_out 0 0.9",
        "",
        "* Tight tolerances, because the leakage is a difference of two nearly equal currents.",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "op",
        "let vdd_level = v(vdd)",
        "let drop_a = v(vt) - v(sense)",
        "let current_a = i(vsensor)",
        "let rstring = v(string_top) / i(vstring)",
        "let rp = v(par_sense) / -i(vpar)",
        "let ilsb = i(vidac) / 255",
    ]
    lines += [f"let inl_{code} = 256 * v(xdac.tap{code}) / v(string_top) - {code}" for code in range(1, 256)]
    lines += [
        "",
        "* second sensor for RM and the leakage",
        "alter rsensor resistance = 10Meg",
        "op",
        "let rm = (op1.drop_a - (v(vt) - v(sense))) / (op1.current_a - i(vsensor))",
        "let leak = i(vsensor) - (v(vt) - v(sense)) / rm",
        "",
        "* RL selected",
        "alter vselm dc = 0",
        f"alter vsell dc = {vdd}",
        "alter rsensor resistance = 10k",
        "op",
        "let rl = (v(vt) - v(sense)) / i(vsensor)",
        "let rtop = (v(ref_supply) - v(vt)) / i(vtop)",
        "",
        "* top step, RP from VT through its own switch",
        "alter vsell dc = 0",
        f"alter vent dc = {vdd}",
        f"alter rsensor resistance = {TOP_SENSORS[0]:g}",
        "op",
        "let drop_a = v(vt) - v(sense)",
        "let current_a = i(vsensor)",
        f"alter rsensor resistance = {TOP_SENSORS[1]:g}",
        "op",
        "let rpt = (op4.drop_a - (v(vt) - v(sense))) / (op4.current_a - i(vsensor))",
        "let leak_top = i(vsensor) - (v(vt) - v(sense)) / rpt",
        "",
        "* Print only after the last analysis, because ngspice's notes on stderr can split a line in the log.",
    ]
    printed = [("vdd", "op1.vdd_level"), ("rstring", "op1.rstring"), ("rp", "op1.rp"), ("ilsb", "op1.ilsb"),
               ("rm", "op2.rm"), ("leak", "op2.leak"), ("rl", "op3.rl"), ("rtop", "op3.rtop"), ("rpt", "rpt"),
               ("leak_top", "leak_top")]
    printed += [(f"inl_{code}", f"op1.inl_{code}") for code in range(1, 256)]
    for figure, vector in printed:
        lines += [f"let bench_{figure} = {vector}", f"print bench_{figure}"]
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def block_parameters(figures, vdd):
    """Model parameters from the operating-point figures; every one must be there and physical."""
    needed = ["vdd", "rstring", "rp", "ilsb", "rm", "leak", "rl", "rtop", "rpt", "leak_top"]
    needed += [f"inl_{code}" for code in range(1, 256)]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BenchError(f"the operating points printed no {', '.join(missing[:5])}")
    for key in needed:
        if not math.isfinite(figures[key]):
            raise BenchError(f"the operating points gave {key} = {figures[key]}")
    for key in ("rstring", "rp", "ilsb", "rm", "rl", "rpt"):
        if figures[key] <= 0:
            raise BenchError(f"the operating points gave {key} = {figures[key]}, not positive")
    if figures["rtop"] < 0:
        raise BenchError(f"the operating points gave rtop = {figures['rtop']}")
    if abs(figures["vdd"] - vdd) > 1e-6:
        raise BenchError(f"the operating points ran at {figures['vdd']} V, not {vdd} V")
    return {
        "vdd_v": vdd,
        "rtop_ohm": figures["rtop"],
        "rstring_ohm": figures["rstring"],
        "rm_ohm": figures["rm"],
        "rl_ohm": figures["rl"],
        "rp_ohm": figures["rp"],
        "rpt_ohm": figures["rpt"],
        "ilsb_a": figures["ilsb"],
        "vcm_v": 0.9,
        "leak_a": figures["leak"],
        "leak_top_a": figures["leak_top"],
        "inl_lsb": [0.0] + [figures[f"inl_{code}"] for code in range(1, 256)],
    }


def search_deck(corner, trim, vdd, levels, data_file):
    """Comparator deck whose control script searches both thresholds at each level.

    Every decision serves the search that matches the latch's state before it: after a low
    decision the next input narrows the rising threshold, after a high one the falling
    threshold. When one search is done and the state calls for it, the input is forced to the
    edge of the bracket to flip the latch. The first decision at each level is forced low and
    only sets the latch, so that the latch's state after the operating point, which needs gmin
    stepping, never reaches the table. The script writes every decision to data_file.
    """
    per_level = 1 + MOST_DECISIONS
    records = len(levels) * per_level
    stop = (START_PERIODS + len(levels) * (SETTLE_PERIODS + per_level) + 2) * CLOCK_PERIOD
    first_read = (START_PERIODS + 1) * CLOCK_PERIOD - READ_LEAD
    lines = deck_head("oshen-ladder model, comparator thresholds against input level", corner, trim) + [
        "",
        "* supply and the bias chain from the hub's reference",
        "VSUP vdd 0 {vdd}",
        "IREF iref 0 1.024u",
        "VLOW low 0 0",
        "XIDAC vdd vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 0 idac",
        "XSTEER vdd iref vbp vbc x7 x6 x5 x4 x3 x2 x1 x0 low low low low low low low low low iout 0 idac_steer",
        "RIOUT iout 0 1Meg",
        "XBIAS vbp nbias vdd 0 bias",
        "",
        "* inputs through 1 kohm, the input set by the search below",
        "VCM cm_source 0 0.9",
        "RCM cm_source vcm 1k",
        f"VREFERENCE reference_source 0 pwl(0 {levels[0]:.9g} {2 * stop:.9g} {levels[0]:.9g})",
        "RREFERENCE reference_source vdac 1k",
        f"VLEVEL level_source 0 pwl(0 {levels[0]:.9g} {2 * stop:.9g} {levels[0]:.9g})",
        f"VDIFFERENCE input_source level_source pwl(0 {-SEARCH_BOUND:.9g} {2 * stop:.9g} {-SEARCH_BOUND:.9g})",
        "RINPUT input_source inp 1k",
        "VSEL sel_source 0 0",
        "RSEL sel_source selv 1k",
        "",
        "* Clock at 100 kHz instead of 1 kHz to shorten the run. The preamplifier settles in a few us.",
        f"VCLK clk_source 0 pulse(0 {{vdd}} 0 10n 10n {CLOCK_PERIOD / 2 - 10e-9:.9g} {CLOCK_PERIOD:.9g})",
        "RCLK clk_source clk 1k",
        "XDUT inp vdac vcm selv clk out nbias vdd 0 comparator",
        "CLOAD out 0 5f",
        "",
        "* Gear integration, because trapezoidal ringing flips the set-reset latch",
        ".options method=gear klu",
        ".control",
        "set num_threads=1",
        "save v(out)",
        "",
        "* The run stops after each decision, and the sources ramp to their next values before the",
        "* following rising clock edge. ngspice writes values into commands with six digits, so the",
        "* level and the small difference have sources of their own.",
        f"stop when time > {first_read:.9g}",
        f"tran 1u {stop:.9g}",
        f"let half = {vdd / 2:.9g}",
        f"let period = {CLOCK_PERIOD:.9g}",
        f"let lead = {READ_LEAD:.9g}",
        f"let ramp = {RAMP_TIME:.9g}",
        f"let far_end = {2 * stop:.9g}",
        f"let bound = {SEARCH_BOUND:.9g}",
        f"let trials = {SEARCH_TRIALS}",
        f"let most = {MOST_DECISIONS}",
        f"let level_count = {len(levels)}",
        f"let levels = vector({len(levels)})",
    ]
    lines += [f"let levels[{index}] = {level:.9g}" for index, level in enumerate(levels)]
    lines += [
        f"let trial = vector({records})",
        f"let level = vector({records}) * 0 - 1",
        f"let input = vector({records}) * 0",
        f"let outcome = vector({records}) * 0",
        f"let reached = vector({records}) * 0",
        "let count = 0",
        "let index = 0",
        f"let slot = {START_PERIODS}",
        "let difference = -bound",
        "let applied = -bound",
        "let applied_level = levels[0]",
        "let kind = 0",
        "let state = 0",
        "let steps = 0",
        "let rising = 0",
        "let falling = 0",
        "let rising_low = -bound",
        "let rising_high = bound",
        "let falling_low = -bound",
        "let falling_high = bound",
        "while index lt level_count",
        "  * record the decision",
        "  let decided = v(out)[length(v(out)) - 1] gt half",
        "  let level[count] = index",
        "  let input[count] = difference",
        "  let outcome[count] = decided",
        "  let reached[count] = time[length(time) - 1]",
        "  let count = count + 1",
        "",
        "  * narrow the bracket of the search that decided",
        "  let stuck = 0",
        "  if kind eq 1",
        "    if decided eq 1",
        "      let rising_high = difference",
        "    else",
        "      let rising_low = difference",
        "    end",
        "    let rising = rising + 1",
        "  end",
        "  if kind eq 2",
        "    if decided eq 1",
        "      let falling_high = difference",
        "    else",
        "      let falling_low = difference",
        "    end",
        "    let falling = falling + 1",
        "  end",
        "  if kind eq 3",
        "    if decided eq state",
        "      let stuck = 1",
        "    end",
        "  end",
        "  let state = decided",
        "  let steps = steps + 1",
        "",
        "  * choose the next input, or move to the next level",
        "  let finished = stuck",
        "  if rising ge trials",
        "    if falling ge trials",
        "      let finished = 1",
        "    end",
        "  end",
        "  if steps gt most",
        "    let finished = 1",
        "  end",
        "  let now = time[length(time) - 1] + 20n",
        "  let ramp_end = now + ramp",
        "  if finished eq 1",
        "    let index = index + 1",
        f"    let slot = slot + {SETTLE_PERIODS + 1}",
        "    let difference = -bound",
        "    let kind = 0",
        "    let steps = 0",
        "    let rising = 0",
        "    let falling = 0",
        "    let rising_low = -bound",
        "    let rising_high = bound",
        "    let falling_low = -bound",
        "    let falling_high = bound",
        "    if index lt level_count",
        "      let next_level = levels[index]",
        "      alter @vreference[pwl] = [ 0 $&applied_level $&now $&applied_level $&ramp_end $&next_level $&far_end $&next_level ]",
        "      alter @vlevel[pwl] = [ 0 $&applied_level $&now $&applied_level $&ramp_end $&next_level $&far_end $&next_level ]",
        "      let applied_level = next_level",
        "    end",
        "  else",
        "    let slot = slot + 1",
        "    let kind = 3",
        "    if state eq 0",
        "      let difference = bound",
        "      if rising lt trials",
        "        let kind = 1",
        "        let difference = (rising_low + rising_high) / 2",
        "      end",
        "    else",
        "      let difference = -bound",
        "      if falling lt trials",
        "        let kind = 2",
        "        let difference = (falling_low + falling_high) / 2",
        "      end",
        "    end",
        "  end",
        "",
        "  * run to just before the clock edge that follows the next decision",
        "  if index lt level_count",
        "    alter @vdifference[pwl] = [ 0 $&applied $&now $&applied $&ramp_end $&difference $&far_end $&difference ]",
        "    let applied = difference",
        "    let read_time = (slot + 1) * period - lead",
        "    delete all",
        "    stop when time > $&read_time",
        "    resume",
        "  end",
        "end",
        "",
        "* Write the decisions from a plot of their own, because the transient's time scale",
        "* has another length.",
        "setplot new",
        "let trial = tran1.trial",
        "let level = tran1.level",
        "let input = tran1.input",
        "let outcome = tran1.outcome",
        "let reached = tran1.reached",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} trial level input outcome reached",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_decisions(path):
    """Level index, input difference and outcome of each decision that the search wrote.

    Each decision must be read at least half a clock period after the one before, so that a
    transient that ended early cannot repeat its last decision.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if header != ["trial", "trial", "level", "input", "outcome", "reached"]:
        raise BenchError(f"{path} has the columns {header}, not those of the level search")
    decisions = []
    last = -math.inf
    for row in rows:
        if len(row) != len(header):
            raise BenchError(f"{path} has a line of {len(row)} fields, not {len(header)}")
        try:
            _, _, level, difference, outcome, reached = (float(field) for field in row)
        except ValueError:
            raise BenchError(f"{path} has an unreadable line: {' '.join(row)}")
        if level < 0:
            continue
        if not (level == int(level) and outcome in (0.0, 1.0) and math.isfinite(difference)):
            raise BenchError(f"{path} has an unphysical line: {' '.join(row)}")
        if reached < last + CLOCK_PERIOD / 2:
            raise BenchError(f"{path} has a decision read at {reached:.6g} s, too soon after {last:.6g} s")
        last = reached
        decisions.append((int(level), difference, outcome == 1.0))
    if not decisions:
        raise BenchError(f"{path} holds no decision")
    return decisions


def bracket(samples):
    """Threshold between the highest low and the lowest high decision.

    Returns +inf when every decision is low and -inf when every one is high, because the
    threshold then lies beyond the search's bracket.
    """
    lows = [difference for difference, high in samples if not high]
    highs = [difference for difference, high in samples if high]
    if not highs:
        return math.inf
    if not lows:
        return -math.inf
    low, high = max(lows), min(highs)
    if low >= high:
        raise BenchError(f"the comparator decided low at {low * 1e3:.4f} mV and high at {high * 1e3:.4f} mV")
    return (low + high) / 2


def level_thresholds(decisions, count):
    """Rising and falling threshold at each level from the decisions of the search.

    A decision belongs to the rising threshold when the one before it at the same level was
    low, and to the falling threshold when it was high. The first decision at each level only
    sets the latch. A level whose latch never left one state gives that state's threshold for
    both directions.
    """
    found = []
    for index in range(count):
        chain = [(difference, high) for level, difference, high in decisions if level == index]
        if len(chain) < 2:
            raise BenchError(f"the level search made {len(chain)} decisions at level {index}")
        rising = [sample for before, sample in zip(chain, chain[1:]) if not before[1]]
        falling = [sample for before, sample in zip(chain, chain[1:]) if before[1]]
        if not rising and not falling:
            raise BenchError(f"the level search left no decision at level {index}")
        rising_threshold = bracket(rising) if rising else -math.inf
        falling_threshold = bracket(falling) if falling else math.inf
        found.append((rising_threshold, falling_threshold))
    if any(level >= count for level, _, _ in decisions):
        raise BenchError(f"the level search wrote decisions beyond its {count} levels")
    return found


def offset_row(level, rising, falling):
    """Offset and hysteresis at one level from its two thresholds.

    A comparator that gives one answer over the whole bracket is modelled as stuck at that answer.
    """
    if math.isfinite(rising) and math.isfinite(falling):
        return [level, (rising + falling) / 2, (rising - falling) / 2]
    if rising == falling:
        return [level, math.copysign(STUCK_V, rising), 0.0]
    raise BenchError(f"the comparator at {level:.3f} V turned in one direction only ({rising}, {falling})")


def comparator_offsets(corner, trim, vdd, levels, tag):
    """Offset table over levels from one search run."""
    name = f"{tag}_levels"
    data_file = name + ".data"
    channel.run_deck(corner.folder, name, search_deck(corner, trim, vdd, levels, data_file))
    decisions = read_decisions(os.path.join(corner.folder, data_file))
    print(f"{name}: {len(decisions)} decisions at {len(levels)} levels", flush=True)
    table = [offset_row(level, *pair) for level, pair in zip(levels, level_thresholds(decisions, len(levels)))]
    for level, offset, _ in table:
        if abs(offset) == STUCK_V:
            print(f"the comparator gives one answer over the whole bracket at {level:.3f} V", flush=True)
    return table


def sweep_levels(parameters, values=None):
    """Comparator levels from 0 to VDD, or only those next to the SENSE of the given sensors.

    A sensor's last decisions are taken with the reference within a few LSB of SENSE, so the
    offset elsewhere does not move its code.
    """
    vdd = parameters["vdd_v"]
    pitch = vdd / LEVEL_STEPS
    if values is None:
        return [pitch * index for index in range(LEVEL_STEPS + 1)]
    indices = set()
    for value in values:
        centre = round(expected_sense(value, parameters) / pitch)
        indices.update(index for index in (centre - 1, centre, centre + 1) if 0 <= index <= LEVEL_STEPS)
    return [pitch * index for index in sorted(indices)]


def expected_sense(rsense, parameters):
    """SENSE in the step that decides a sensor's code, from the range map's step rule."""
    vdd = parameters["vdd_v"]
    coarse = range_map.divider_code(rsense, parameters["rm_ohm"])
    if coarse <= range_map.LOW_LIMIT:
        return vdd * rsense / (rsense + parameters["rl_ohm"])
    if coarse >= range_map.TOP_START:
        return vdd * rsense / (rsense + parameters["rpt_ohm"])
    if coarse >= range_map.HIGH_START:
        return parameters["vcm_v"]
    return vdd * rsense / (rsense + parameters["rm_ohm"])


def extract(corner, trim, values=None):
    """Block simulations at the corner, or at the trim condition on the corner's process."""
    tag = "trim" if trim else "corner"
    vdd = TRIM_VDD if trim else corner.vdd
    print(f"extracting the model parameters ({tag}, {corner.name})", flush=True)
    figures = channel.run_deck(corner.folder, f"{tag}_blocks", operating_point_deck(corner, trim, vdd))
    parameters = block_parameters(figures, vdd)
    parameters["offset_table"] = comparator_offsets(corner, trim, vdd, sweep_levels(parameters, values), tag)
    parameters["corner"] = corner.name
    parameters["temp_c"] = TRIM_TEMP if trim else corner.temp
    return parameters


def check_parameters(parameters):
    """Refuse a parameter set with a missing or unphysical entry."""
    for key in PARAMETERS:
        value = parameters.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"model parameter {key} is missing or not a number")
    inl = parameters.get("inl_lsb")
    if not isinstance(inl, list) or len(inl) != 256 or not all(math.isfinite(value) for value in inl):
        raise BenchError("model parameter inl_lsb needs 256 finite values")
    table = parameters.get("offset_table")
    if not isinstance(table, list) or len(table) < 2 or any(len(row) != 3 for row in table):
        raise BenchError("model parameter offset_table needs rows of three values at two levels or more")
    levels = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("the levels of offset_table do not rise")
    if not all(math.isfinite(value) for row in table for value in row):
        raise BenchError("offset_table holds a value that is not finite")


def write_model_inputs(folder, parameters):
    """The JSON record, the two tables and the defparam lines that the testbench includes."""
    check_parameters(parameters)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    lines = [f"// Written by benches/model.py for corner {parameters.get('corner', 'unknown')}"]
    for key, (name, _) in PARAMETERS.items():
        lines.append(f"defparam dut.{name} = {parameters[key]!r};")
    for key, (name, file_name, _) in TABLES.items():
        path = os.path.join(folder, file_name)
        with open(path, "w") as handle:
            for row in parameters[key]:
                handle.write(" ".join(f"{value:.9e}" for value in (row if isinstance(row, list) else [row])) + "\n")
        lines.append(f'defparam dut.{name} = "{path}";')
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_results(text):
    """Flag, code and clocks of each value from the testbench's result lines."""
    results = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 5:
            raise BenchError(f"unreadable model result: {line}")
        try:
            results.append((float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])))
        except ValueError:
            raise BenchError(f"unreadable model result: {line}")
    return results


def run_model(folder, values):
    """Convert a list of sensors with the model whose inputs are in folder."""
    target = os.path.join(folder, "model_convert.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-DMODEL_PARAMS", "-I", folder, "-s", "model_convert",
                            "-o", target] + MODEL_SOURCES, capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchError("iverilog failed on the model:\n" + build.stderr)
    values_path = os.path.join(folder, "values.txt")
    with open(values_path, "w") as handle:
        handle.write("".join(f"{value:.9e}\n" for value in values))
    run = subprocess.run(["vvp", "-n", target, f"+values={values_path}"], capture_output=True, text=True)
    with open(os.path.join(folder, "model_convert.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model run failed:\n{run.stdout}{run.stderr}")
    results = read_results(run.stdout)
    if len(results) != len(values):
        raise BenchError(f"the model gave {len(results)} results for {len(values)} sensors")
    for value, result in zip(values, results):
        if abs(result[0] - value) > 1e-6 * max(value, 1.0):
            raise BenchError(f"the model answered {result[0]} ohm for {value} ohm")
    return [result[1:] for result in results]


def worst_code_error(transistor, model):
    """Worst code difference over pairs of (flag, code); a wrong flag counts as the whole range."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError("the code lists are empty or of unequal length")
    return max(channel.code_error(flag, code, reference_flag, reference_code)
               for (reference_flag, reference_code), (flag, code) in zip(transistor, model))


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


def trim_gain(flag, code):
    """Gain trim from the coarse conversion of the trim resistor."""
    if flag not in range_map.COARSE_FLAGS or flag == range_map.FLAG_OPEN:
        raise BenchError(f"the trim conversion gave flag {flag}, not a coarse code")
    return channel.TRIM_OHM / range_map.estimate(flag, code)


def sweep_errors(values, results, gain):
    rows = []
    for value, (flag, code, _) in zip(values, results):
        estimate = range_map.estimate(flag, code, gain) if range_map.in_window(flag, code) else math.inf
        rows.append((value, flag, code, estimate, channel.error_percent(estimate, value)))
    return rows


def mode_model(corner, logic):
    parameters = extract(corner, trim=False, values=DECADE_VALUES)
    write_model_inputs(corner.folder, parameters)
    model_codes = [result[:2] for result in run_model(corner.folder, DECADE_VALUES)]
    transistor = []
    for value, (model_flag, model_code) in zip(DECADE_VALUES, model_codes):
        flag, code, _, _ = channel.convert(corner, logic, value, f"convert_{format_ohm(value)}")
        transistor.append((flag, code))
        print(f"{format_ohm(value)}: transistors flag {flag} code {code}, model flag {model_flag} code {model_code}",
              flush=True)
    for value, (flag, code), (model_flag, model_code) in zip(DECADE_VALUES, transistor, model_codes):
        label = format_ohm(value)
        print(f"transistor_flag_{label} = {flag}")
        print(f"transistor_code_{label} = {code}")
        print(f"model_flag_{label} = {model_flag}")
        print(f"model_code_{label} = {model_code}")
    print(f"rm_ohm = {parameters['rm_ohm']:.7g}")
    print(f"rl_ohm = {parameters['rl_ohm']:.7g}")
    print(f"rpt_ohm = {parameters['rpt_ohm']:.7g}")
    print(f"worst_offset_mv = {max(abs(row[1]) for row in parameters['offset_table']) * 1e3:.4g}")
    print(f"worst_hysteresis_mv = {max(abs(row[2]) for row in parameters['offset_table']) * 1e3:.4g}")
    print(f"code_error_lsb = {worst_code_error(transistor, model_codes)}")


def trimmed_model(corner, values=None):
    """Model inputs at the corner and at the trim condition; returns the trim code, the gain and
    the corner's parameters."""
    corner_parameters = extract(corner, trim=False, values=values)
    trim_parameters = extract(corner, trim=True, values=[channel.TRIM_OHM])
    trim_folder = os.path.join(corner.folder, "trim")
    write_model_inputs(corner.folder, corner_parameters)
    write_model_inputs(trim_folder, trim_parameters)
    trim_flag, trim_code, _ = run_model(trim_folder, [channel.TRIM_OHM])[0]
    return trim_code, trim_gain(trim_flag, trim_code), corner_parameters


def mode_spot(corner, logic):
    trim_code, gain, _ = trimmed_model(corner, SPOT_VALUES)
    rows = sweep_errors(SPOT_VALUES, run_model(corner.folder, SPOT_VALUES), gain)
    print(f"trim_code = {trim_code}")
    print(f"gain = {gain:.5f}")
    for value, flag, code, _, error in rows:
        print(f"{format_ohm(value)}: flag {flag} code {code}", flush=True)
        print(f"error_pct_{format_ohm(value)} = {error:.3f}")
    print(f"worst_error_pct = {max(abs(row[4]) for row in rows):.3f}")


def mode_sweep(corner, logic):
    # One trim, then the whole range at the corner
    trim_code, gain, parameters = trimmed_model(corner)
    values = sweep_values()
    rows = sweep_errors(values, run_model(corner.folder, values), gain)
    (short_flag, short_code, _), (open_flag, open_code, _) = run_model(corner.folder, [0.0, channel.OPEN_OHM])
    stretch = [row[4] for row in rows if abs(row[0] / STRETCH_OHM - 1) < 1e-9]

    with open(os.path.join(corner.folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rsense_ohm", "flag", "code", "estimate_ohm", "error_pct"])
        for value, flag, code, estimate, error in rows:
            writer.writerow([f"{value:.6g}", flag, code, f"{estimate:.6g}", f"{error:.4f}"])
    (worst, worst_at), decades = worst_errors([(row[0], row[4]) for row in rows])
    with open(os.path.join(corner.folder, "decades.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["decade_ohm", "worst_error_pct", "at_ohm"])
        for edge in sorted(decades):
            writer.writerow([f"{edge:.6g}", f"{decades[edge][1]:.4f}", f"{decades[edge][0]:.6g}"])

    print(f"trim_code = {trim_code}")
    print(f"gain = {gain:.5f}")
    print(f"rpt_ohm = {parameters['rpt_ohm']:.7g}")
    print(f"leak_top_na = {parameters['leak_top_a'] * 1e9:.4g}")
    for edge in sorted(decades):
        print(f"worst_pct_from_{format_ohm(edge)} = {abs(decades[edge][1]):.3f}")
    print(f"stretch_error_pct = {stretch[0]:.3f}")
    print(f"short_flag = {short_flag}")
    print(f"short_code = {short_code}")
    print(f"open_flag = {open_flag}")
    print(f"open_code = {open_code}")
    print(f"worst_at_ohm = {worst_at:.6g}")
    print(f"worst_error_pct = {worst:.3f}")


MODES = {"model": mode_model, "sweep": mode_sweep, "spot": mode_spot}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: model.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        corner = channel.Corner(os.environ)
        if not os.environ.get("SIGNOFF_TEMP"):
            raise BenchError("SIGNOFF_TEMP is not set")
        corner.temp = channel.parse_value(os.environ["SIGNOFF_TEMP"])
        logic = channel.build_logic(corner.folder) if argv[1] == "model" else None
        MODES[argv[1]](corner, logic)
    except BenchError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

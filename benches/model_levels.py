"""Comparator level search for the model"""

import math
import os

import channel
import range_map
from channel import BenchError
from model_blocks import deck_head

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
    lines = deck_head("oshen-ladder model, comparator thresholds against input level", corner, trim)
    lines += search_circuit(levels, stop)
    lines += search_setup(vdd, levels, records, stop, first_read)
    lines += ["while index lt level_count"] + record_decision() + choose_input() + run_to_decision() + ["end"]
    lines += search_output(data_file)
    return "\n".join(lines)


def search_circuit(levels, stop):
    """The comparator and its bias, with sources that the script moves."""
    return [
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
    ]


def search_setup(vdd, levels, records, stop, first_read):
    """Run to the first decision and set up the search's vectors."""
    lines = [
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
    ]
    return lines


def record_decision():
    """Loop lines that record a decision and narrow its search's bracket."""
    return [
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
    ]


def choose_input():
    """Loop lines that pick the next input, or the next level."""
    return [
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
    ]


def run_to_decision():
    """Loop lines that apply the input and resume to the next decision."""
    return [
        "  * run to just before the clock edge that follows the next decision",
        "  if index lt level_count",
        "    alter @vdifference[pwl] = [ 0 $&applied $&now $&applied $&ramp_end $&difference $&far_end $&difference ]",
        "    let applied = difference",
        "    let read_time = (slot + 1) * period - lead",
        "    delete all",
        "    stop when time > $&read_time",
        "    resume",
        "  end",
    ]


def search_output(data_file):
    """Write every decision to data_file."""
    return [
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

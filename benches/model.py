#!/usr/bin/env python3
"""Real-number model benches"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel  # noqa: E402
import model_sweep  # noqa: E402
import range_map  # noqa: E402
from channel import BenchError  # noqa: E402
from model_blocks import TRIM_TEMP, TRIM_VDD, block_parameters, operating_point_deck  # noqa: E402
from model_levels import comparator_offsets, sweep_levels  # noqa: E402
from model_run import run_model, write_model_inputs  # noqa: E402

DECADE_VALUES = [1e5 * 10 ** (k / 5) for k in range(6)]
SPOT_VALUES = [3.16e3, 31.6e3]


def format_ohm(value):
    """Short label of a sensor value for figure names."""
    for scale, suffix in ((1e6, "Meg"), (1e3, "k"), (1.0, "")):
        if value >= scale:
            return f"{value / scale:.3g}{suffix}".replace(".", "p")
    return f"{value:.3g}"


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


def trim_gain(flag, code):
    """Gain trim from the coarse conversion of the trim resistor."""
    if flag not in range_map.COARSE_FLAGS or flag == range_map.FLAG_OPEN:
        raise BenchError(f"the trim conversion gave flag {flag}, not a coarse code")
    return channel.TRIM_OHM / range_map.estimate(flag, code)


def worst_code_error(transistor, model):
    """Worst code difference over pairs of (flag, code); a wrong flag counts as the whole range."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError("the code lists are empty or of unequal length")
    return max(channel.code_error(flag, code, reference_flag, reference_code)
               for (reference_flag, reference_code), (flag, code) in zip(transistor, model))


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
    rows = model_sweep.sweep_errors(SPOT_VALUES, run_model(corner.folder, SPOT_VALUES), gain)
    print(f"trim_code = {trim_code}")
    print(f"gain = {gain:.5f}")
    for value, flag, code, _, error in rows:
        print(f"{format_ohm(value)}: flag {flag} code {code}", flush=True)
        print(f"error_pct_{format_ohm(value)} = {error:.3f}")
    print(f"worst_error_pct = {max(abs(row[4]) for row in rows):.3f}")


def mode_sweep(corner, logic):
    # One trim, then the whole range at the corner
    trim_code, gain, parameters = trimmed_model(corner)
    values = model_sweep.sweep_values()
    rows = model_sweep.sweep_errors(values, run_model(corner.folder, values), gain)
    (short_flag, short_code, _), (open_flag, open_code, _) = run_model(corner.folder, [0.0, channel.OPEN_OHM])
    stretch = [row[4] for row in rows if abs(row[0] / model_sweep.STRETCH_OHM - 1) < 1e-9]
    (worst, worst_at), decades = model_sweep.worst_errors([(row[0], row[4]) for row in rows])
    model_sweep.write_tables(corner.folder, rows, decades)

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

"""Model runs in Icarus"""

import json
import math
import os
import subprocess

from channel import ROOT, BenchError

MODEL_SOURCES = [os.path.join(ROOT, "model", "oshen_ladder_model.sv"),
                 os.path.join(ROOT, "model", "model_convert.sv"),
                 os.path.join(ROOT, "rtl", "ladder_sar.sv")]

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

#!/usr/bin/env python3
"""Range-select logic through the stock flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORES = 2
VARIANT = "base"

# Liberty views of each corner
# The kit has no ss view at 1.62 V and no ff view at 1.98 V, so the slow corner takes the ss views
# at 1.60 V and the fast corner the ff views at 1.95 V, whose 30 mV shortfall is well inside the 5%
# early derate. At 1.60 V the flops are slower at -40 C and the gates slower at 100 C, so neither
# view covers 0 to 70 C alone. Each corner is therefore timed with both temperature views, one at a
# time, and the worse slack is kept.
VIEWS = {
    "slow": ["ss_n40C_1v60", "ss_100C_1v60"],
    "fast": ["ff_n40C_1v95", "ff_100C_1v95"],
}

# Timing of one view
# Every view reads the flow's SPEF, which the platform extracts with one set of nominal rules, so
# wire RC is nominal at both corners. Fanout is not counted, because neither the kit's Liberty nor
# the SDC sets a limit, and OpenROAD crashes in sta::max_fanout_violation_count without one.
TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_units
puts "## setup"
report_checks -path_delay max -group_path_count 100000 -format end -digits 4
puts "## hold"
report_checks -path_delay min -group_path_count 100000 -format end -digits 4
puts "## electrical"
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "## end"
"""

ENDPOINT = re.compile(r"^\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
TIME_UNIT = {"ps": 1e-3, "ns": 1.0, "us": 1e3}


class FlowError(Exception):
    pass


# Report parsing

def time_scale(report):
    """Nanoseconds per reported time unit, from report_units."""
    match = re.search(r"^\s*time\s+(\d*)(ps|ns|us)\s*$", report, re.MULTILINE)
    if not match:
        raise FlowError("the timing report has no time unit")
    return int(match.group(1) or 1) * TIME_UNIT[match.group(2)]


def section(report, name):
    if not re.search(r"^## end$", report, re.MULTILINE):
        raise FlowError("the timing report is cut short")
    match = re.search(rf"^## {name}\n(.*?)^## ", report, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"the timing report has no {name} section")
    return match.group(1)


def worst_slack(report, name):
    """Worst endpoint slack of one section, in ns."""
    slacks = []
    for line in section(report, name).splitlines():
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise FlowError(f"unparsed endpoint line: {line.strip()}")
        slack = float(match.group(3))
        if (match.group(4) == "VIOLATED") != (slack < 0):
            raise FlowError(f"slack and status disagree: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"no {name} path in the timing report")
    return min(slacks) * time_scale(report)


def electrical_violations(report):
    body = section(report, "electrical")
    total = 0
    for limit in ("slew", "capacitance"):
        match = re.search(rf"^max {limit} violations (\d+)$", body, re.MULTILINE)
        if not match:
            raise FlowError(f"the timing report has no max {limit} count")
        total += int(match.group(1))
    return total


def route_violations(drc_report):
    """Markers that the detailed router left, from its DRC report."""
    markers = 0
    for line in drc_report.splitlines():
        if re.match(r"\s*violation type:", line):
            markers += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox =)", line):
            raise FlowError(f"unparsed routing DRC line: {line.strip()}")
    return markers


def antenna_violations(route_log):
    """Nets that break the antenna rule in the last check of the routing log."""
    counts = re.findall(r"Found (\d+) net violations", route_log)
    if not counts:
        raise FlowError("the routing log has no antenna check")
    return int(counts[-1])


def klayout_violations(lyrdb):
    if "<report-database>" not in lyrdb or "</report-database>" not in lyrdb:
        raise FlowError("the KLayout DRC report is not a report database")
    return lyrdb.count("<item>")


def design_area(final_log):
    match = re.search(r"^Design area ([\d.]+) um\^2 (\d+)% utilization", final_log, re.MULTILINE)
    if not match:
        raise FlowError("the final report has no design area")
    return float(match.group(1)), int(match.group(2))


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# Flow steps

def make(work, targets, log, extra=()):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               *extra, *targets]
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"make {' '.join(targets)} failed with status {status}, see {log}")


def single_thread_deck(work):
    """Run-time copy of the platform's KLayout deck, on one thread instead of its four."""
    deck = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", read(deck), flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{deck} does not set its threads once")
    copy = work / "sky130hd_one_thread.lydrc"
    copy.write_text(text)
    return copy


def time_view(work, results, view):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{view}.lib"
    if not liberty.is_file():
        raise FlowError(f"{liberty} is missing")
    script = work / "timing" / f"{view}.tcl"
    script.write_text(TIMING_TCL.format(odb=results / "6_final.odb", liberty=liberty, sdc=SDC,
                                        spef=results / "6_final.spef"))
    report = work / "timing" / f"{view}.rpt"
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=work,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"timing at {view} failed with status {status}, see {report}")
    return read(report)


def run(out):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    start = time.time()

    # Start from an empty work folder
    work = out.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    (work / "timing").mkdir(parents=True)
    results = work / "results" / "sky130hd" / "ladder_sar" / VARIANT
    reports = work / "reports" / "sky130hd" / "ladder_sar" / VARIANT
    logs = work / "logs" / "sky130hd" / "ladder_sar" / VARIANT

    # Run the stock flow to a routed GDS
    print(f"flow: synthesis to GDS in {work} on {CORES} cores", flush=True)
    make(work, ["finish"], work / "flow.log")

    # Check the GDS with the platform's deck
    print("flow: KLayout DRC of the final GDS", flush=True)
    deck = single_thread_deck(work)
    make(work, ["drc"], work / "drc.log", [f"KLAYOUT_DRC_FILE={deck}"])

    # Count routing markers, antenna nets and DRC items
    routing = route_violations(read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(read(logs / "5_2_route.log"))
    klayout = klayout_violations(read(reports / "6_drc.lyrdb"))
    area, utilization = design_area(read(logs / "6_report.log"))
    print(f"flow: {routing} routing, {antenna} antenna and {klayout} KLayout DRC violations, "
          f"design area {area:.0f} um2 at {utilization}%", flush=True)

    # Time each view alone and keep each corner's worst
    figures = {}
    electrical = 0
    for corner, views in VIEWS.items():
        setup, hold = [], []
        for view in views:
            report = time_view(work, results, view)
            setup.append(worst_slack(report, "setup"))
            hold.append(worst_slack(report, "hold"))
            electrical += electrical_violations(report)
            print(f"flow: {corner} view {view}, setup slack {setup[-1]:.3f} ns, hold slack {hold[-1]:.3f} ns",
                  flush=True)
        figures[f"setup_{corner}_ns"] = min(setup)
        figures[f"hold_{corner}_ns"] = min(hold)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {electrical} slew and capacitance violations; {time.time() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)

    # Print the figures
    print(f"violations = {routing + antenna + klayout + electrical}")
    for name in ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    try:
        run(out)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

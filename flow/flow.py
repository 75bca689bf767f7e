#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
NO_PATH = 1e29  # OpenSTA gives 1e30 where no path ends

TIMING_TCL = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

report_checks -path_delay min_max -group_path_count 3 > {report}
report_parasitic_annotation -report_unannotated

proc group_slack {{group delay}} {{
  set paths [find_timing_paths -path_group $group -path_delay $delay]
  if {{[llength $paths] == 0}} {{
    error "no $delay path in group $group"
  }}
  return [get_property [lindex $paths 0] slack]
}}

# An unconnected pin gives the net NULL.
foreach pin [get_pins -hierarchical * -filter "direction == output"] {{
  set net [get_nets -quiet -of_objects $pin]
  if {{$net eq "" || $net eq "NULL"
      || ([llength [get_pins -quiet -of_objects $net -filter "direction == input"]] == 0
          && [llength [get_ports -quiet -of_objects $net -filter "direction == output"]] == 0)}} {{
    puts "floating [get_full_name $pin]"
  }}
}}

set area 0.0
foreach cell [get_cells *] {{
  set area [expr {{$area + [get_property [get_lib_cells -of_objects $cell] area]}}]
}}

puts "figure check_setup [check_setup -verbose]"
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"
puts "figure recovery [group_slack asynchronous max]"
puts "figure removal [group_slack asynchronous min]"
puts "figure cells [llength [get_cells *]]"
puts "figure area [format %.3f $area]"
"""

TIMING_FIGURES = ("check_setup", "setup", "hold", "recovery", "removal", "cells", "area")


class FlowError(Exception):
    pass


# FLOW
def flow_command(*targets):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", *targets]


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc hangs when TMPDIR is a long path.
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    with open(log, "w") as out:
        result = subprocess.run(flow_command("finish"), cwd=WORK, env=flow_environment(),
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def flow_variables(names):
    result = subprocess.run(flow_command(*(f"print-{name}" for name in names)), cwd=WORK,
                            env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    return read_variables(result.stdout, names)


def read_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow did not give {', '.join(missing)}")
    return values


# ROUTING
def drc_count(report):
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if re.fullmatch(r"\s*violation type: \S.*", line):
            count += 1
        elif not re.fullmatch(r"\s*srcs: .*|\s*bbox = \(.*\) - \(.*\) on Layer \S+|\s*", line):
            raise FlowError(f"route report line {number} not understood: {line!r}")
    return count


def route_log_counts(log):
    marker = "[INFO DRT-0198] Complete detail routing."
    if marker not in log:
        raise FlowError("the route log does not say that detailed routing completed")
    before = log[:log.rindex(marker)]
    drc = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", before))
    if not drc or "[INFO DRT-0195]" in before[drc[-1].end():]:
        raise FlowError("the route log gives no violation count for the last iteration")
    after = log[log.rindex(marker):]
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", after)
    if not nets:
        raise FlowError("the route log gives no antenna check after detailed routing")
    return int(drc[-1].group(1)), int(nets[-1])


def route_violations(report, log):
    reported = drc_count(report)
    logged, antenna_nets = route_log_counts(log)
    if reported != logged:
        raise FlowError(f"the route report lists {reported} violations, its log {logged}")
    return {"route_violations": reported + antenna_nets, "drc_violations": reported,
            "antenna_nets": antenna_nets}


# TIMING
def read_timing(text):
    figures = {}
    floating = set()
    unannotated = set()
    listing = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("figure "):
            if len(words) != 3:
                raise FlowError(f"timing line not understood: {line!r}")
            try:
                value = float(words[2])
            except ValueError:
                raise FlowError(f"timing figure not a number: {line!r}") from None
            if not math.isfinite(value) or abs(value) >= NO_PATH:
                raise FlowError(f"timing figure {words[1]} has no path behind it: {words[2]}")
            figures[words[1]] = value
        elif line.startswith("floating "):
            floating.add(words[1])
        elif re.fullmatch(r"Found \d+ (partially )?unannotated drivers\.", line):
            listing = unannotated
        elif listing is not None and line.startswith(" ") and len(words) == 1:
            listing.add(words[0])
        else:
            listing = None
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing gave no {', '.join(missing)}")
    if figures["check_setup"] != 1:
        raise FlowError("check_setup found unconstrained or unclocked paths")
    loaded = sorted(unannotated - floating)
    if loaded:
        raise FlowError(f"loaded drivers without parasitics: {' '.join(loaded)}")
    return figures


def corner_figures(corner, timing):
    return {
        f"slack_{corner}_ns": min(timing["setup"], timing["hold"]),
        f"setup_{corner}_ns": timing["setup"],
        f"hold_{corner}_ns": timing["hold"],
        f"recovery_{corner}_ns": timing["recovery"],
        f"removal_{corner}_ns": timing["removal"],
    }


def time_corner(corner, liberty, variables):
    folder = WORK / "timing"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        liberty=liberty, results=variables["RESULTS_DIR"], design=variables["DESIGN_NAME"],
        sdc=variables["SDC_FILE"], report=folder / f"{corner}_paths.rpt"))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{corner}.log").write_text(output)
    # A warning here is most often a constraint that matched nothing.
    if result.returncode != 0 or re.search(r"^(Error|Warning)", output, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {folder / corner}.log")
    return read_timing(result.stdout)


def figures_of_run():
    names = ("DESIGN_NAME", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "CORNERS")
    variables = flow_variables(names)
    corners = variables["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow's corners are {corners}, not slow and fast")
    libraries = flow_variables([f"{corner.upper()}_LIB_FILES" for corner in corners])

    report = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
    log = Path(variables["LOG_DIR"]) / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    figures = route_violations(report.read_text(), log.read_text())

    for corner in corners:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"the {corner} corner needs one Liberty file, not {liberty}")
        timing = time_corner(corner, liberty[0], variables)
        figures.update(corner_figures(corner, timing))
        figures["cells"] = int(timing["cells"])
        figures["area_um2"] = timing["area"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-flow", action="store_true", help="time the last run again")
    parser.add_argument("--no-figures", action="store_true", help="run the flow only")
    arguments = parser.parse_args()
    try:
        if not arguments.no_flow:
            run_flow()
        if not arguments.no_figures:
            for name, value in figures_of_run().items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

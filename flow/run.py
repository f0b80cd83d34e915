#!/usr/bin/env python3
"""Stock OpenROAD flow and corner timing of the trim engine."""

import json
import os
import re
import shutil
import subprocess
import sys
import time

PLATFORM = "ihp-sg13g2"
DESIGN = "trim_search"
CORNERS = [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]
NUM_CORES = 2

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIG = os.path.join(HERE, DESIGN, "config.mk")
SDC = os.path.join(HERE, DESIGN, "constraint.sdc")

# flow hooks

MAKE_TRACKS = r"""
# tracks on the cell grid, from the first row
set block [ord::get_db_block]
set die [$block getDieArea]
set row [lindex [$block getRows] 0]
lassign [$row getOrigin] row_x row_y
set dbu [$block getDefUnits]
set pitch_x [expr {round(0.48 * $dbu)}]
set pitch_y [expr {round(0.42 * $dbu)}]
set offset_x [expr {double(($row_x - [$die xMin]) % $pitch_x) / $dbu}]
set offset_y [expr {double(($row_y - [$die yMin]) % $pitch_y) / $dbu}]
puts "trim_search tracks: offsets $offset_x $offset_y from the first row at $row_x $row_y"
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $offset_x -x_pitch 0.48 -y_offset $offset_y -y_pitch 0.42
}

# platform tracks on the top metals
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = r"""
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

POST_CTS = r"""
# the SDC is read again so that the port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

PRE_DETAIL_ROUTE = r"""
# fillers
filler_placement $::env(FILL_CELLS)
check_placement -verbose
"""

# timing at one corner
STA_CORNER = r"""
set corner $::env(TRIM_CORNER)
read_liberty $::env(TRIM_LIB)
read_db $::env(TRIM_ODB)
read_spef $::env(TRIM_SPEF)
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
# the SPEF is read again because the SDC's set_load came after it.
read_spef $::env(TRIM_SPEF)

# reports
set report $::env(TRIM_REPORT)
report_parasitic_annotation
puts "check_setup:"
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 >> $report
report_clock_skew -digits 3 >> $report
report_clock_latency -digits 3 >> $report

# figures
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set slew_violations [sta::max_slew_violation_count]
set capacitance_violations [sta::max_capacitance_violation_count]
set fanout_violations [sta::max_fanout_violation_count]
set endpoints [llength [sta::endpoints]]
set registers [llength [all_registers]]

# cells and die
set logic 0
set physical 0
foreach inst [[ord::get_db_block] getInsts] {
  set type [[$inst getMaster] getType]
  if {$type in {CORE_SPACER CORE_WELLTAP ENDCAP CORE_ANTENNACELL} || [[$inst getMaster] isFiller]} {
    incr physical
  } else {
    incr logic
  }
}
set die [[ord::get_db_block] getDieArea]
set dbu [[ord::get_db_block] getDefUnits]
set width [expr {double([$die dx]) / $dbu}]
set height [expr {double([$die dy]) / $dbu}]
puts [format "TRIM_RESULT %s setup %.6f hold %.6f endpoints %d registers %d slew %d cap %d fanout %d cells %d physical %d die %.2f %.2f" \
  $corner $setup $hold $endpoints $registers $slew_violations $capacitance_violations $fanout_violations \
  $logic $physical $width $height]
"""


def fail(message):
    print(f"flow/run.py: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=40):
    try:
        with open(path, errors="replace") as f:
            return "".join(f.readlines()[-lines:])
    except OSError:
        return ""


def main():
    start = time.time()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"FLOW_HOME ({flow_home!r}) holds no OpenROAD-flow-scripts Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for path in (CONFIG, SDC, os.path.join(ROOT, "rtl", f"{DESIGN}.sv")):
        if not os.path.isfile(path):
            fail(f"missing {path}")

    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    # clear the earlier run
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, kind, PLATFORM, DESIGN), ignore_errors=True)
    tcl = os.path.join(work, "tcl")
    os.makedirs(tcl, exist_ok=True)
    for name, text in (("make_tracks.tcl", MAKE_TRACKS), ("fastroute.tcl", FASTROUTE),
                       ("post_cts.tcl", POST_CTS), ("pre_detail_route.tcl", PRE_DETAIL_ROUTE),
                       ("sta_corner.tcl", STA_CORNER)):
        with open(os.path.join(tcl, name), "w") as f:
            f.write(text.lstrip())

    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")

    # stock flow
    make = ["make", "--no-print-directory", f"--file={flow_home}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"TRIM_TCL_DIR={tcl}",
            f"NUM_CORES={NUM_CORES}", f"FLOW_HOME={flow_home}", "finish"]
    flow_log = os.path.join(work, "flow.log")
    env = dict(os.environ, NUM_CORES=str(NUM_CORES))
    # the make command goes to the log only, to avoid its NAME=VALUE words being read as figures.
    print(f"flow: the stock flow on {DESIGN}, log in {flow_log}", flush=True)
    with open(flow_log, "w") as log:
        log.write(f"cd {work} && {' '.join(make)}\n")
        log.flush()
        code = subprocess.call(make, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env)
    flow_seconds = time.time() - start
    if code != 0:
        sys.stderr.write(tail(flow_log))
        fail(f"the flow failed (make exit {code}) after {flow_seconds:.0f} s; see {flow_log}")

    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, spef, os.path.join(results, "6_final.gds"), os.path.join(logs, "6_report.log")):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail(f"the flow left no {path}")

    # routing and antenna violations
    drc_report = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.isfile(drc_report):
        fail(f"missing detailed-routing DRC report {drc_report}")
    with open(drc_report, errors="replace") as f:
        drc = sum(1 for line in f if line.lstrip().startswith("violation type"))
    route_log = os.path.join(logs, "5_2_route.log")
    with open(route_log, errors="replace") as f:
        counts = re.findall(r"Number of violations\s*=\s*(\d+)", f.read())
    if not counts:
        fail(f"no 'Number of violations' in {route_log}")
    if int(counts[-1]) != drc:
        fail(f"{drc_report} lists {drc} violations, {route_log} ends on {counts[-1]}")
    metrics = os.path.join(logs, "5_2_route.json")
    if os.path.isfile(metrics):
        with open(metrics) as f:
            value = json.load(f).get("detailedroute__route__drc_errors")
        if value is not None and int(value) != drc:
            fail(f"{metrics} gives {value} DRC errors, {drc_report} lists {drc}")

    antenna_log = os.path.join(reports, "drt_antennas.log")
    if not os.path.isfile(antenna_log):
        fail(f"missing antenna report {antenna_log}")
    with open(route_log, errors="replace") as f:
        text = f.read()
    nets = re.findall(r"ANT-0002\]\s*Found\s+(\d+)\s+net violations", text)
    pins = re.findall(r"ANT-0001\]\s*Found\s+(\d+)\s+pin violations", text)
    if not nets or not pins:
        fail(f"no antenna summary (ANT-0001, ANT-0002) in {route_log}")
    antenna_nets, antenna_pins = int(nets[-1]), int(pins[-1])

    # timing at each corner
    sta = {}
    for corner, lib in CORNERS:
        lib_path = os.path.join(flow_home, "platforms", PLATFORM, "lib", lib)
        if not os.path.isfile(lib_path):
            fail(f"missing {lib_path}")
        report = os.path.join(work, f"sta_{corner}.rpt")
        log_path = os.path.join(work, f"sta_{corner}.log")
        env = dict(os.environ, TRIM_CORNER=corner, TRIM_LIB=lib_path, TRIM_ODB=odb, TRIM_SPEF=spef,
                   TRIM_SDC_FILE=SDC, TRIM_REPORT=report)
        with open(log_path, "w") as log:
            code = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit",
                                    os.path.join(tcl, "sta_corner.tcl")],
                                   cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env)
        with open(log_path, errors="replace") as f:
            text = f.read()
        match = re.search(r"^TRIM_RESULT (\S+) setup (\S+) hold (\S+) endpoints (\d+) registers (\d+) "
                          r"slew (\d+) cap (\d+) fanout (\d+) cells (\d+) physical (\d+) die (\S+) (\S+)$",
                          text, re.M)
        if code != 0 or not match:
            sys.stderr.write(tail(log_path))
            fail(f"timing at the {corner} corner failed (openroad exit {code}); see {log_path}")
        if re.search(r"^\[ERROR", text, re.M):
            fail(f"errors in {log_path}")
        annotation = re.findall(r"Found (\d+) (?:partially )?unannotated drivers", text)
        if len(annotation) != 2 or any(int(n) for n in annotation):
            fail(f"the SPEF leaves drivers unannotated at the {corner} corner; see {log_path}")
        setup, hold = float(match.group(2)), float(match.group(3))
        if not (abs(setup) < 1e6 and abs(hold) < 1e6) or int(match.group(4)) == 0:
            fail(f"no constrained path at the {corner} corner; see {log_path}")
        checks = text.split("check_setup:", 1)[-1].split("TRIM_RESULT", 1)[0]
        found = [line for line in checks.splitlines()
                 if re.search(r"(?i)warning|unconstrained|no clock|loop|error", line)]
        if found:
            fail(f"check_setup at the {corner} corner: {'; '.join(found[:5])}; see {log_path}")
        sta[corner] = dict(setup=setup, hold=hold, registers=int(match.group(5)),
                           slew=int(match.group(6)), cap=int(match.group(7)), fanout=int(match.group(8)),
                           cells=int(match.group(9)), physical=int(match.group(10)),
                           die=(float(match.group(11)), float(match.group(12))))

    area = re.findall(r"Design area\s+(\S+)\s+\S+\s+(\S+)%\s+utilization",
                      tail(os.path.join(logs, "6_report.log"), 10**6))
    seconds = time.time() - start
    first = sta[CORNERS[0][0]]

    # summary and figures
    for corner, lib in CORNERS:
        timing = sta[corner]
        print(f"corner {corner} ({lib}, derate 0.95/1.05, routed SPEF): setup slack {timing['setup']:.3f} ns, "
              f"hold slack {timing['hold']:.3f} ns; max slew/cap/fanout violations "
              f"{timing['slew']}/{timing['cap']}/{timing['fanout']}")
    print(f"design: {first['cells']} cells ({first['registers']} registers) and {first['physical']} fillers, "
          f"die {first['die'][0]:.2f} x {first['die'][1]:.2f} um"
          + (f", cell area {area[-1][0]} um^2 at {area[-1][1]} % of the core" if area else ""))
    print(f"routing: {drc} detailed-routing DRC violations, {antenna_nets} antenna net violations "
          f"({antenna_pins} pins); route_violations counts both")
    print(f"run time: {seconds:.0f} s ({flow_seconds:.0f} s in the flow)")
    print(f"setup_slack_ns = {min(timing['setup'] for timing in sta.values()):.3f}")
    print(f"hold_slack_ns = {min(timing['hold'] for timing in sta.values()):.3f}")
    print(f"route_violations = {drc + antenna_nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

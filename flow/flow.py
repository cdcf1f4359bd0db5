#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CORES = 2
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# the derate repeats the one in the constraints, so the figures keep it
# whatever the SDC holds
TIMING_TCL = """\
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

report_parasitic_annotation -report_unannotated
if { ![check_setup -verbose] } {
  error "unconstrained or unclocked logic"
}
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -group_path_count 5 \\
    -format full_clock_expanded > $::env(TIMING_DIR)/paths_$corner.rpt
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

check_antennas -report_file $::env(TIMING_DIR)/antennas.rpt
puts "timing complete"
"""


class FlowError(Exception):
    pass


def last_number(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} found")
    value = float(found[-1])
    if not math.isfinite(value):
        raise FlowError(f"{what} is not a finite number")
    return value


def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} exited with {status}, see {log}\n" + "\n".join(tail))


def route_violations(work):
    report = work / "reports/sky130hd/gemsig_ctrl/base/5_route_drc.rpt"
    log = work / "logs/sky130hd/gemsig_ctrl/base/5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"detailed route left no {report.name} or {log.name}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    text = log.read_text(errors="replace")
    if "Complete detail routing" not in text:
        raise FlowError(f"detailed route did not complete, see {log}")
    counted = int(last_number(r"Number of violations = (\d+)", text, "detailed-route violation count"))
    if counted != listed:
        raise FlowError(f"{log.name} counts {counted} violations and {report.name} lists {listed}")
    return counted


def main():
    parser = argparse.ArgumentParser(description="gemsig_ctrl from RTL to a routed and timed layout")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    parser.add_argument("work", nargs="?", type=Path, default=default)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    work = args.work.resolve()
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    timing = work / "timing"
    timing.mkdir(parents=True)

    # klayout and the flow's image step write under HOME, which CI may leave empty
    env = dict(os.environ)
    home = env.get("HOME")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = str(work / "home")
        Path(env["HOME"]).mkdir(exist_ok=True)

    def make(cores, *targets):
        return ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
                f"NUM_CORES={cores}", *targets]

    start = time.monotonic()
    run(make(CORES, "finish"), work / "flow.log", env)

    (timing / "timing.tcl").write_text(TIMING_TCL)
    env["TIMING_DIR"] = str(timing)
    run(make(1, "run", f"RUN_SCRIPT={timing / 'timing.tcl'}", "RUN_LOG_NAME_STEM=7_timing"), timing / "timing.log", env)

    text = (timing / "timing.log").read_text(errors="replace")
    if "timing complete" not in text:
        raise FlowError(f"the timing session stopped early, see {timing / 'timing.log'}")
    setup = last_number(r"worst slack max " + NUMBER, text, "worst setup slack")
    hold = last_number(r"worst slack min " + NUMBER, text, "worst hold slack")
    antennas = int(last_number(r"Found (\d+) net violations", text, "antenna check"))
    violations = route_violations(work) + antennas

    image = work / "reports/sky130hd/gemsig_ctrl/base/final_routing.webp.png"
    if image.is_file():
        shutil.copyfile(image, work / "layout.png")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - start:.0f} s, {used.ru_utime + used.ru_stime:.0f} s of CPU", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/python3
"""The correction stage through the stock OpenROAD flow, then timing of the routed block at each corner."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_CONFIG = Path(__file__).resolve().parent
PROJECT = FLOW_CONFIG.parent
DESIGN = "correction"
PLATFORM = "ihp-sg13g2"
CORES = 2
FLOW_MINUTES = 30
STA_MINUTES = 5

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner is loaded at a time. Parasitics come from the flow's own extraction of the
# routed block.
CORNER_TCL = """\
read_liberty {lib}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > {report}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> {report}
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"

if {{{antennas}}} {{
  check_antennas
  set cells 0
  set area 0
  set block [ord::get_db_block]
  foreach instance [$block getInsts] {{
    set master [$instance getMaster]
    if {{[$master isFiller]}} continue
    incr cells
    set area [expr {{$area + double([$master getWidth]) * [$master getHeight]}}]
  }}
  set micron [$block getDbUnitsPerMicron]
  puts "figure cells $cells"
  puts "figure area [expr {{$area / $micron / $micron}}]"
}}
"""


class FlowError(Exception):
    pass


def run(command, log, cwd, env, minutes):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}")
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        sys.stdout.write("".join(text.splitlines(keepends=True)[-30:]))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


def route_drc(reports, logs):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    router = int(number(r"Number of violations = (\d+)",
                        (logs / "5_2_route.log").read_text(), "final detailed-route count"))
    return max(listed, router)


def corner_timing(corner, out, results, env, antennas):
    kit = Path(os.environ["PDK_ROOT"]) / KIT_LIB
    script = out / f"timing_{corner}.tcl"
    script.write_text(CORNER_TCL.format(
        lib=kit / CORNER_LIBS[corner], odb=results / "6_final.odb",
        sdc=FLOW_CONFIG / "constraint.sdc", spef=results / "6_final.spef",
        report=out / f"timing_{corner}.rpt", antennas=int(antennas)))
    text = run(["openroad", "-no_init", "-exit", str(script)], out / f"timing_{corner}.log",
               out, env, STA_MINUTES)

    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end", text,
                            re.MULTILINE | re.DOTALL)
    if setup_check is None:
        raise FlowError(f"check_setup did not run at {corner}")
    if setup_check.group(1).strip():
        print(setup_check.group(1).strip())
        raise FlowError(f"check_setup is not clean at {corner}")

    figures = dict(re.findall(r"^figure (\w+) (\S+)$", text, re.MULTILINE))
    timing = {}
    for check in ("setup", "hold"):
        if check not in figures:
            raise FlowError(f"no {check} slack at {corner}")
        slack = float(figures[check])
        # an unconstrained design reports 1e30
        if not abs(slack) < 1e3:
            raise FlowError(f"{check} slack at {corner} reads {figures[check]}")
        timing[check] = slack
    if antennas:
        timing["antennas"] = int(number(r"Found (\d+) pin violations", text, "antenna count"))
        timing["cells"] = int(figures["cells"])
        timing["area"] = float(figures["area"])
    return timing


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if len(sys.argv) > 2:
        raise FlowError("usage: run.py [RUN_FOLDER]")
    if len(sys.argv) == 2:
        out = Path(sys.argv[1])
    else:
        out = Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "flow")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # every run starts from synthesis
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)

    env = dict(os.environ, NUM_CORES=str(CORES))
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG / 'config.mk'}",
         f"WORK_HOME={out}", f"NUM_CORES={CORES}", "finish"], out / "flow.log", out, env,
        FLOW_MINUTES)
    minutes = (time.monotonic() - start) / 60

    stage = Path(PLATFORM) / DESIGN / "base"
    results = out / "results" / stage
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    drc = route_drc(out / "reports" / stage, out / "logs" / stage)
    slow = corner_timing("slow", out, results, env, antennas=True)
    fast = corner_timing("fast", out, results, env, antennas=False)

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {slow['antennas']}")
    print(f"route_violations = {drc + slow['antennas']}")
    for corner, timing in (("slow", slow), ("fast", fast)):
        print(f"setup_slack_{corner}_ns = {timing['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {timing['hold']:.3f}")
        print(f"slack_{corner}_ns = {min(timing['setup'], timing['hold']):.3f}")
    print(f"cells = {slow['cells']}")
    print(f"cell_area_um2 = {slow['area']:.1f}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

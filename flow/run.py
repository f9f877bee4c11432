#!/usr/bin/env python3
"""Route the sequencer with the stock ORFS flow and print its slack, violations and power."""

import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
DESIGN = BUILD / "design"
WORK = BUILD / "work"
LOGS = WORK / "logs" / "sky130hd" / "kokiva_seq" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "kokiva_seq" / "base"
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "rtl/kokiva_seq.sv"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def metric(stage, key):
    path = LOGS / f"{stage}.json"
    if not path.is_file():
        fail(f"no {path.relative_to(ROOT)}")
    metrics = json.loads(path.read_text())
    if key not in metrics:
        fail(f"no {key} in {path.relative_to(ROOT)}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path.relative_to(ROOT)} reads {value!r}")
    return value


def corner_power():
    """Total power of each corner in the finish stage's report_power, in W."""
    path = REPORTS / "6_finish.rpt"
    if not path.is_file():
        fail(f"no {path.relative_to(ROOT)}")
    lines = path.read_text().splitlines()
    if "finish report_power" not in lines:
        fail(f"no report_power in {path.relative_to(ROOT)}")
    power = {}
    corner = None
    for line in lines[lines.index("finish report_power"):]:
        if line.startswith("Corner:"):
            corner = line.split()[1]
        elif line.startswith("Total") and corner:
            power[corner] = float(line.split()[4])
            corner = None
        elif line.startswith("=====") and power:
            break
    if sorted(power) != ["fast", "slow"]:
        fail(f"report_power gave corners {sorted(power)}")
    return power


# fresh copy of the design
for name in ("FLOW_HOME", "PDK_ROOT"):
    if not os.environ.get(name):
        fail(f"{name} is not set")
flow_home = Path(os.environ["FLOW_HOME"])

shutil.rmtree(BUILD, ignore_errors=True)
DESIGN.mkdir(parents=True)
for source in SOURCES:
    shutil.copy(ROOT / source, DESIGN)

# stock flow, two threads
command = [
    "make", "-C", str(flow_home),
    f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
    f"WORK_HOME={WORK}",
    "NUM_CORES=2",
    "finish",
]
start = time.monotonic()
with open(BUILD / "flow.log", "w") as log:
    result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s CPU, {wall:.0f} s wall, "
      f"log in build/flow/flow.log", file=sys.stderr)
if result.returncode != 0:
    fail(f"make finish exited with {result.returncode}")

# The flow rewrites the SDC at every stage, so the derate is looked for in the final one.
final_sdc = WORK / "results" / "sky130hd" / "kokiva_seq" / "base" / "6_final.sdc"
if not final_sdc.is_file():
    fail(f"no {final_sdc.relative_to(ROOT)}")
for derate in ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"):
    if derate not in final_sdc.read_text():
        fail(f"no '{derate}' in {final_sdc.relative_to(ROOT)}")

# figures of the routed block
setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
drc = metric("5_2_route", "detailedroute__route__drc_errors")
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")

# OpenSTA's default activity: 0.1 transitions a cycle on each input, propagated through the logic.
# The fast corner draws the most.
power = max(corner_power().values())

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {drc + antenna}")
print(f"power_uw = {power * 1e6:.1f}")

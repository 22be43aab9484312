#!/usr/bin/env python3
# SLATO qualifier flow

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
METRICS = Path("logs/sky130hd/slato_qual/base")
RESULTS = Path("results/sky130hd/slato_qual/base")


def fail(message):
    print(f"flow: error: {message}", flush=True)
    sys.exit(1)


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def read_metrics(work, name):
    path = work / METRICS / name
    try:
        return json.loads(read(path))
    except ValueError as error:
        fail(f"cannot parse {path}: {error}")


def metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"metric {key} is missing from the flow's reports")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at an OpenROAD-flow-scripts flow folder")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    # Start from an empty work area
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    log.unlink(missing_ok=True)
    print(f"flow: working in {work}", flush=True)

    # Keep an outer make's settings away from the flow's own make
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # Run the stages one by one
    for stage in STAGES:
        start = time.monotonic()
        print(f"flow: {stage} ...", flush=True)
        with log.open("a") as output:
            result = subprocess.run(command + [stage], cwd=work, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            tail = read(log).splitlines()[-20:]
            print("\n".join(tail), flush=True)
            fail(f"stage {stage} failed (exit {result.returncode}), see {log}")
        print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)

    # Check that the final timing loaded both corners and the derate
    report_log = read(work / METRICS / "6_report.log")
    for corner in ("slow", "fast"):
        if f"read_liberty -corner {corner} " not in report_log:
            fail(f"the final timing did not load the {corner} corner")
    final_sdc = read(work / RESULTS / "6_final.sdc")
    for derate in ("-early 0.9500", "-late 1.0500"):
        if f"set_timing_derate {derate}" not in final_sdc:
            fail(f"the final constraints lack set_timing_derate {derate}")

    # Read the figures from the flow's metrics
    route = read_metrics(work, "5_2_route.json")
    finish = read_metrics(work, "6_report.json")
    violations = sum(metric(route, key) for key in (
        "detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__route__net__unrouted"))
    setup = metric(finish, "finish__timing__setup__ws")
    hold = metric(finish, "finish__timing__hold__ws")
    # Report the cell area of the placed cells without fill (taps and buffers included)
    area = metric(finish, "finish__design__instance__area__stdcell")

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"area_um2 = {area}")


if __name__ == "__main__":
    main()

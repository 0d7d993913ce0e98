#!/usr/bin/env python3
# hostim controller through the stock OpenROAD flow
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.figures import MeasureError
from measure.flow import flow_figures

WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "hostim_ctrl", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "hostim_ctrl", "base")
CHECK = os.path.join(WORK, "check")


def pdk_file(*parts):
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", *parts)
    if not os.path.exists(path):
        raise MeasureError(f"the PDK has no {path}")
    return path


def flow_settings(make, names):
    """Ask the flow for its own value of each variable."""
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True, cwd=ROOT)
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.strip()
    for name in names:
        if result.returncode != 0 or not os.path.isfile(settings.get(name, "")):
            raise MeasureError(f"the flow gives no file for {name}: {result.stderr.strip()[-300:]}")
    return settings


def run(command, log_name, env=None):
    """Run a tool into its log, echoing the flow's stage names."""
    log_path = os.path.join(WORK, log_name)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=env, cwd=ROOT)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"ctrl_flow: {line.split('stage ')[-1].strip()}", flush=True)
        status = process.wait()
    if status != 0:
        with open(log_path) as log:
            print("".join(log.readlines()[-30:]))
        raise MeasureError(f"{' '.join(command[:2])} failed with status {status}, see {log_path}")


def main():
    start = time.time()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError("FLOW_HOME does not name the OpenROAD flow scripts")
    make = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
            f"WORK_HOME={WORK}", "NUM_CORES=1"]

    # Time the corners that the flow repaired
    settings = flow_settings(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE"])
    environment = dict(
        os.environ,
        SLOW_LIB=settings["SLOW_LIB_FILES"],
        FAST_LIB=settings["FAST_LIB_FILES"],
        SDC=settings["SDC_FILE"],
        RCX_MAX=pdk_file("libs.tech", "openlane", "rules.openrcx.sky130A.max.calibre"),
        RCX_MIN=pdk_file("libs.tech", "openlane", "rules.openrcx.sky130A.min.calibre"),
        RESULTS=RESULTS,
        CHECK_DIR=CHECK,
    )

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(CHECK)

    # Run the flow to the final layout on one core
    print("ctrl_flow: running the flow, log in build/flow/flow.log", flush=True)
    run(make + ["finish"], "flow.log")

    # Extract, time both corners and count what routing left
    print("ctrl_flow: extracting and timing the slow and fast corners", flush=True)
    run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(ROOT, "flow", "ctrl_check.tcl")],
        "check.log", env=environment)

    # Print the figures
    figures = flow_figures(os.path.join(REPORTS, "5_route_drc.rpt"), os.path.join(WORK, "check.log"))
    figures["flow_minutes"] = (time.time() - start) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)

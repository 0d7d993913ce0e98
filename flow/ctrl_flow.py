#!/usr/bin/env python3
# hostim controller through the stock OpenROAD flow
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.figures import MeasureError  # noqa: E402
from measure.flow import flow_figures  # noqa: E402

WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "hostim_ctrl", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "hostim_ctrl", "base")
CHECK = os.path.join(WORK, "check")


def pdk_file(*parts):
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", *parts)
    if not os.path.exists(path):
        raise MeasureError(f"the PDK has no {path}")
    return path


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
    library = ("libs.ref", "sky130_fd_sc_hd", "lib")
    environment = dict(
        os.environ,
        SLOW_LIB=pdk_file(*library, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
        FAST_LIB=pdk_file(*library, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
        RCX_MAX=pdk_file("libs.tech", "openlane", "rules.openrcx.sky130A.max.calibre"),
        RCX_MIN=pdk_file("libs.tech", "openlane", "rules.openrcx.sky130A.min.calibre"),
        RESULTS=RESULTS,
        CHECK_DIR=CHECK,
        SDC=os.path.join(ROOT, "flow", "hostim_ctrl.sdc"),
    )

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(CHECK)

    # Run the flow to the final layout on one core
    print("ctrl_flow: running the flow, log in build/flow/flow.log", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
         f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"], "flow.log")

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

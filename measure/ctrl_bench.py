# hostim controller bench around the model
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import figures, model
from measure.waves import TableError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "benches" / "ctrl_bench_report.sv",
    ROOT / "benches" / "ctrl_bench_channel.sv",
    ROOT / "rtl" / "hostim_ctrl.sv",
    ROOT / "model" / "hostim_model.sv",
]
VERILATOR = [
    "verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal", "--build-jobs", "1",
    "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
]

# Unroll the short loops of the long run only
# The logic is evaluated again at every 10 ns step of the model, so short loops
# unrolled save a third of the 1.3 s run; the 60 us search builds faster rolled.
TOPS = {
    "ctrl_bench": ["--unroll-count", "16", "--unroll-stmts", "400"],
    "ctrl_bench_trim": ["--unroll-count", "1", "--unroll-stmts", "1"],
}

CHECK_LINE = re.compile(r"^(FAIL|MISS) (\S+): (.+)$")
SUMMARY_LINE = re.compile(r"^(\w+): (\d+) checks, (\d+) failed, (\d+) known misses$")


class BenchError(Exception):
    pass


def tally(text, bench):
    """Checks, failed checks and known misses of one bench's log, held against its own summary."""
    lines = text.splitlines()
    failed, missed = [], []
    for line in lines:
        if line.startswith(("FAIL", "MISS")):
            match = CHECK_LINE.match(line)
            if not match:
                raise figures.MeasureError(f"{bench}: garbled check line '{line}'")
            (failed if match.group(1) == "FAIL" else missed).append(line)
    summaries = [match for match in map(SUMMARY_LINE.match, lines) if match]
    if len(summaries) != 1 or summaries[0].group(1) != bench:
        raise figures.MeasureError(f"{bench}: expected one summary line of {bench}, found {len(summaries)}")
    checks, failures, misses = (int(summaries[0].group(index)) for index in (2, 3, 4))
    if checks == 0:
        raise figures.MeasureError(f"{bench}: no check ran")
    if failures != len(failed) or misses != len(missed):
        raise figures.MeasureError(
            f"{bench}: the summary counts {failures} failed and {misses} missed, the log lists {len(failed)} and {len(missed)}")
    return {"checks": checks, "failed": failed, "missed": missed}


def build(folder, top, parameters):
    """Compile one top with the model's measured parameters in Verilator."""
    objects = Path(folder) / f"{top}_obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = VERILATOR + TOPS[top] + ["--top-module", top, "--Mdir", str(objects), "-o", top]
    command += [f"-G{key}={value:.9g}" for key, value in parameters.items()]
    command += [str(source) for source in SOURCES] + [str(ROOT / "benches" / f"{top}.sv")]
    print(f"ctrl_bench: building {top}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{top}_build.log").write_text(result.stdout + result.stderr)
    binary = objects / top
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator exited with {result.returncode} for {top}, see {top}_build.log")
    return binary


def run(folder, top, binary):
    print(f"ctrl_bench: running {top}", flush=True)
    result = subprocess.run([str(binary)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{top} exited with {result.returncode}, see {top}.log")
    return log


def measure(folder, header, netlist):
    # Take the model's parameters from the model bench's block decks at this corner
    blocks = model.block_figures(folder, header, netlist)
    parameters = model.model_parameters(blocks)

    checks, failed, missed = 0, [], []
    for top in TOPS:
        counts = tally(run(folder, top, build(folder, top, parameters)), top)
        checks += counts["checks"]
        failed += counts["failed"]
        missed += counts["missed"]
    result = {"failures": len(failed), "known_misses": len(missed), "checks": checks}
    result.update(blocks)
    return result, failed + missed


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"ctrl_bench: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder, header, netlist = (os.environ[name] for name in names)
    print(f"ctrl_bench: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')} in {folder}", flush=True)
    try:
        result, lines = measure(folder, header, netlist)
    except (TableError, figures.MeasureError, model.SimulationError, BenchError, OSError) as error:
        print(f"ctrl_bench: failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

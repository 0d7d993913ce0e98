# hostim model bench
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import figures
from measure.waves import TableError, read_table

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE_UNITS = 255
ROW_UNITS = 16
TRIM_MIDDLE = 16
TRIM_CODES = 32
SETTLE_SHARE = 0.975
TRANSIENT_TOLERANCE = 0.01
MODEL_SOURCES = [ROOT / "model" / "hostim_model.sv", ROOT / "benches" / "model_full_scale.sv"]
MODEL_TOP = "model_full_scale"

# Lines of an ngspice log that void a run
LOG_FAILURES = re.compile(r"^\s*(error|fatal)\b|simulations? aborted|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SimulationError(Exception):
    pass


def unit_figures(folder):
    """Unit current at TRIM 16 and the mean trim step, from the swept row of 16 cells."""
    table = read_table(os.path.join(folder, "unit.txt"), ["v-sweep", "irow"])
    codes = [round(value) for value in table["v-sweep"]]
    if codes != list(range(TRIM_CODES)):
        raise figures.MeasureError(f"expected one point for each of the {TRIM_CODES} trim codes")
    currents = table["irow"]
    middle = currents[TRIM_MIDDLE]
    if middle <= 0:
        raise figures.MeasureError("the unit row does not source current")
    span = currents[-1] - currents[0]
    if span <= 0:
        raise figures.MeasureError("the trim code does not raise the unit current")
    return {
        "unit_current_ua": middle / ROW_UNITS * 1e6,
        "trim_step_pct": span / (TRIM_CODES - 1) / middle * 100,
    }


def output_figures(folder):
    """Mirror gain from the operating point, and the time constant that reaches the edge's 97.5% point."""
    gain = read_table(os.path.join(folder, "gain.txt"), ["iin", "icath"])
    if len(gain["iin"]) != 1:
        raise figures.MeasureError("expected one operating point")
    current_in, current_out = gain["iin"][0], gain["icath"][0]
    if current_in <= 0 or current_out <= 0:
        raise figures.MeasureError("the mirror does not carry current")

    # Time the step from the group enable
    settle = read_table(os.path.join(folder, "settle.txt"), ["time", "isink", "release", "vdd"])
    times = settle["time"]
    release = figures.first_rise(times, settle["release"], settle["vdd"][0] / 2)
    tail = times[-1] - (times[-1] - release) / 10
    final = figures.average(times, settle["isink"], tail, times[-1])
    if abs(final / current_out - 1) > TRANSIENT_TOLERANCE:
        raise figures.MeasureError(f"the step ends at {final:g} A, the operating point is {current_out:g} A")
    edge = figures.settle_time(times, settle["isink"], release, final, SETTLE_SHARE)
    return {
        "mirror_gain": current_out / current_in,
        "edge_ns": edge * 1e9,
        "settle_time_ns": edge / math.log(1 / (1 - SETTLE_SHARE)) * 1e9,
    }


def reference_figures(folder):
    """Cathode 1 current of the whole channel at TRIM 16 and code 255."""
    table = read_table(os.path.join(folder, "reference.txt"), ["icath"])
    if len(table["icath"]) != 1:
        raise figures.MeasureError("expected one operating point")
    current = table["icath"][0]
    if current <= 0:
        raise figures.MeasureError("cathode 1 does not sink current")
    return {"transistor_fs_ma": current * 1e3}


def printed_value(text, name):
    """The one value that a log prints as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise figures.MeasureError(f"expected one line '{name} = ...', found {len(values)}")
    try:
        value = float(values[0])
    except ValueError as error:
        raise figures.MeasureError(f"'{values[0]}' is not a number") from error
    if not math.isfinite(value):
        raise figures.MeasureError(f"{name} is {value}")
    return value


def agreement_pct(model, transistors):
    if model <= 0 or transistors <= 0:
        raise figures.MeasureError("a full scale is not positive")
    return (model / transistors - 1) * 100


def check_log(text, name):
    failures = [line.strip() for line in text.splitlines() if LOG_FAILURES.search(line)]
    if failures:
        raise SimulationError(f"{name}: {failures[0]}")


def run_deck(name, folder, header, netlist, outputs, parameters=None):
    """Write a deck from benches/model_NAME.sp with the corner's header and cells, and run it."""
    template = (ROOT / "benches" / f"model_{name}.sp").read_text().splitlines()
    lines = [template[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    lines += template[1:]
    deck = Path(folder) / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    # Clear old tables so that a run which writes none fails
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    print(f"model: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"model_{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(log, deck.name)


def run_model(folder, parameters):
    """Compile the model with the measured parameters and run it at TRIM 16 and code 255."""
    image = Path(folder) / "model_full_scale.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", MODEL_TOP, "-o", str(image)]
    command += [f"-P{MODEL_TOP}.{key}={value:.9g}" for key, value in parameters.items()]
    command += [str(source) for source in MODEL_SOURCES]
    print("model: running the model in Icarus", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "model_full_scale.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}")
    return printed_value(log, "cathode_current")


def block_figures(folder, header, netlist):
    """Unit current, trim step, mirror gain and settling from the unit row and output stage decks."""
    run_deck("unit", folder, header, netlist, ["unit.txt"])
    result = unit_figures(folder)
    unit_current = result["unit_current_ua"] * 1e-6

    # Feed the mirror the full-scale current that the row gives
    run_deck("output", folder, header, netlist, ["gain.txt", "settle.txt"], {"iin": FULL_SCALE_UNITS * unit_current})
    result.update(output_figures(folder))
    return result


def model_parameters(result):
    """The model's measured parameters, in SI units, from the block figures."""
    return {
        "UnitCurrent": result["unit_current_ua"] * 1e-6,
        "TrimStep": result["trim_step_pct"] / 100,
        "MirrorGain": result["mirror_gain"],
        "SettleTime": result["settle_time_ns"] * 1e-9,
    }


def measure(folder, header, netlist):
    result = block_figures(folder, header, netlist)

    run_deck("reference", folder, header, netlist, ["reference.txt"])
    result.update(reference_figures(folder))

    model = run_model(folder, model_parameters(result))
    result["model_fs_ma"] = model * 1e3
    result["fs_agreement_pct"] = agreement_pct(result["model_fs_ma"], result["transistor_fs_ma"])
    return result


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder, header, netlist = (os.environ[name] for name in names)
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')} in {folder}", flush=True)
    try:
        result = measure(folder, header, netlist)
    except (TableError, figures.MeasureError, SimulationError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

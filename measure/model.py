# hostim model bench
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import figures, post
from measure.waves import TableError, read_table

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE_UNITS = 255
ROW_UNITS = 16
TRIM_MIDDLE = 16
TRIM_CODES = 32
TRIM_BITS = 5
BAND_SHARE = 0.975
EARLY_SHARE = 0.9
FLAT_TOLERANCE = 0.005
STEP_CODES = (1, 16, 255)
LEG_COUNT = 3
MODEL_SOURCES = [ROOT / "model" / "hostim_model.sv", ROOT / "benches" / "model_full_scale.sv"]
MODEL_TOP = "model_full_scale"

# Lines of an ngspice log that void a run
LOG_FAILURES = re.compile(r"^\s*(error|fatal)\b|simulations? aborted|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SimulationError(Exception):
    pass


def trim_law(weights, code):
    """Unit current at a trim code as a share of TRIM 16, from the bit weights as the model takes them."""
    share = 1.0
    for bit, weight in enumerate(weights):
        share += weight * (((code >> bit) & 1) - (1 if bit == TRIM_BITS - 1 else 0))
    return share


def unit_figures(folder):
    """Unit current at TRIM 16, the trim bit weights and the steps, from the swept row of 16 cells."""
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

    # Weigh bits 0 to 3 above TRIM 16 and bit 4 below it, so the law is exact at TRIM 16
    weights = [(currents[TRIM_MIDDLE + (1 << bit)] - middle) / middle for bit in range(TRIM_BITS - 1)]
    weights.append((middle - currents[0]) / middle)
    steps = [(high - low) / middle * 100 for low, high in zip(currents, currents[1:])]
    law_error = max(abs(trim_law(weights, code) - current / middle) for code, current in enumerate(currents))
    result = {
        "unit_current_ua": middle / ROW_UNITS * 1e6,
        "trim_step_pct": span / (TRIM_CODES - 1) / middle * 100,
        "trim_step_max_pct": max(steps),
        "trim_step_min_pct": min(steps),
    }
    for bit, weight in enumerate(weights):
        result[f"trim_weight{bit}_pct"] = weight * 100
    result["trim_law_error_pct"] = law_error * 100
    return result


def gain_figures(folder):
    """Mirror gain from the operating point at full scale."""
    gain = read_table(os.path.join(folder, "gain.txt"), ["iin", "icath"])
    if len(gain["iin"]) != 1:
        raise figures.MeasureError("expected one operating point")
    current_in, current_out = gain["iin"][0], gain["icath"][0]
    if current_in <= 0 or current_out <= 0:
        raise figures.MeasureError("the mirror does not carry current")
    return {"mirror_gain": current_out / current_in}


def step_figures(folder, code):
    """Time into the 2.5% band of a step from idle, and the dead time and settling constant that give it."""
    table = read_table(os.path.join(folder, "step.txt"), ["time", "isink", "release", "vdd"])
    times, current = table["time"], table["isink"]
    release = figures.first_rise(times, table["release"], table["vdd"][0] / 2)

    # Take the final value over the last tenth, which must be flat
    tail = times[-1] - (times[-1] - release) / 10
    final = figures.average(times, current, tail, times[-1])
    if final <= 0:
        raise figures.MeasureError(f"code {code}: cathode 1 does not sink current")
    if figures.deviation(times, current, tail, times[-1], final) > FLAT_TOLERANCE * final:
        raise figures.MeasureError(f"code {code}: the step has not settled by the end of the run")

    # Fit a dead time and one time constant through the 90% and 97.5% points
    band = figures.settle_time(times, current, release, final, BAND_SHARE)
    early = figures.settle_time(times, current, release, final, EARLY_SHARE)
    if band <= early:
        raise figures.MeasureError(f"code {code}: the step reaches 97.5% no later than 90%")
    settle = (band - early) / math.log((1 - EARLY_SHARE) / (1 - BAND_SHARE))
    delay = max(band - settle * math.log(1 / (1 - BAND_SHARE)), 0.0)
    return {
        f"step{code}_band_ns": band * 1e9,
        f"step{code}_delay_ns": delay * 1e9,
        f"step{code}_settle_ns": settle * 1e9,
    }


def leg_figures(folder):
    """Resistance of each discharge leg alone, from the anode to a cathode held below it."""
    names = [f"ileg{leg}" for leg in range(1, LEG_COUNT + 1)]
    table = read_table(os.path.join(folder, "legs.txt"), ["across"] + names)
    if len(table["across"]) != 1:
        raise figures.MeasureError("expected one operating point")
    across = table["across"][0]
    if across <= 0:
        raise figures.MeasureError("the cathodes are not held below the anode")
    result = {}
    for leg, name in enumerate(names, start=1):
        current = table[name][0]
        if current <= 0:
            raise figures.MeasureError(f"leg {leg} does not conduct from the anode")
        result[f"leg{leg}_kohm"] = across / current / 1e3
    return result


def trip_figures(folder):
    """CAL current at the comparator's trip, from the cal_path deck."""
    return {"trip_current_ma": post.trip_current(folder) * 1e3}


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
    """Write a deck from benches/NAME.sp with the corner's header and cells, and run it in folder."""
    template = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines = [template[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    lines += template[1:]
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    # Clear old tables so that a run which writes none fails
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    print(f"model: running {deck.relative_to(deck.parents[1])}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(log, deck.name)


def step_length(code):
    """Length of a step run: 2 us, and 150 us for each code below 1."""
    return 2e-6 + 150e-6 / code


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
    """Every parameter of the model, from the block decks at this corner."""
    run_deck("model_unit", folder, header, netlist, ["unit.txt"])
    result = unit_figures(folder)
    unit_current = result["unit_current_ua"] * 1e-6

    # Feed the mirror the full-scale current that the row gives
    run_deck("model_output", folder, header, netlist, ["gain.txt"], {"iin": FULL_SCALE_UNITS * unit_current})
    result.update(gain_figures(folder))

    # Step the output stage from idle to each code
    for code in STEP_CODES:
        step_folder = os.path.join(folder, f"step{code}")
        parameters = {"iin": code * unit_current, "stop": step_length(code)}
        run_deck("model_step", step_folder, header, netlist, ["step.txt"], parameters)
        result.update(step_figures(step_folder, code))

    run_deck("cal_path", folder, header, netlist, ["trip.txt"])
    result.update(trip_figures(folder))
    run_deck("model_legs", folder, header, netlist, ["legs.txt"])
    result.update(leg_figures(folder))
    return result


def model_parameters(result):
    """The model's measured parameters, in SI units, from the block figures."""
    parameters = {"UnitCurrent": result["unit_current_ua"] * 1e-6}
    for bit in range(TRIM_BITS):
        parameters[f"TrimWeight{bit}"] = result[f"trim_weight{bit}_pct"] / 100
    parameters["MirrorGain"] = result["mirror_gain"]
    for code in STEP_CODES:
        parameters[f"Delay{code}"] = result[f"step{code}_delay_ns"] * 1e-9
    for code in STEP_CODES:
        parameters[f"Settle{code}"] = result[f"step{code}_settle_ns"] * 1e-9
    parameters["TripCurrent"] = result["trip_current_ma"] * 1e-3
    for leg in range(1, LEG_COUNT + 1):
        parameters[f"Leg{leg}Resistance"] = result[f"leg{leg}_kohm"] * 1e3
    return parameters


def measure(folder, header, netlist):
    result = block_figures(folder, header, netlist)

    run_deck("model_reference", folder, header, netlist, ["reference.txt"])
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

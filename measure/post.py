# hostim bench figures from the tables that the decks write
import itertools
import math
import os
import sys

from measure import figures
from measure.waves import TableError, read_table

FULL_SCALE = 1.275e-3
STEP = 5e-6
HALF_STEP_SHARE = 1.005
IREF = 10e-6
# Slices that the controller enables for SPLIT field codes 0 to 6 (field_devices in rtl/hostim_ctrl.sv)
SPLIT_SLICES = (0, 3, 4, 6, 8, 9, 12)
GROUP_SLICES = 12


def ramp_currents(folder):
    """Cathode current of every code of a dac_ramp run, and how many codes were swept again."""
    table = read_table(os.path.join(folder, "ramp.txt"), ["v-sweep", "isink"])
    if sorted(round(code) for code in table["v-sweep"]) != list(range(256)):
        raise figures.MeasureError(f"{folder}: the ramp does not cover codes 0 to 255")

    # Take the codes that the deck swept again without bypass
    currents = {round(code): current for code, current in zip(table["v-sweep"], table["isink"])}
    again = os.path.join(folder, "ramp_fix.txt")
    resolved = 0
    if os.path.exists(again):
        fix = read_table(again, ["v-sweep", "isink_fix"])
        for code, current in zip(fix["v-sweep"], fix["isink_fix"]):
            if round(code) not in currents or abs(code - round(code)) > 1e-6:
                raise figures.MeasureError(f"{again}: code {code:g} is not on the ramp")
            currents[round(code)] = current
            resolved += 1

    codes = sorted(currents)
    return codes, [currents[code] for code in codes], resolved


def dac_ramp(folder):
    codes, currents, resolved = ramp_currents(folder)
    result = figures.ramp_figures(codes, currents)
    figures_out = {name: result[name] for name in ("min_step_lsb", "dnl_max_lsb", "inl_max_lsb")}
    figures_out["full_scale_ma"] = max(currents) * 1e3
    figures_out["resolved_codes"] = resolved
    return figures_out


def steering(folder):
    table = read_table(os.path.join(folder, "steer.txt"), ["isink1", "isink2"])
    first, second = table["isink1"][-1], table["isink2"][-1]
    if first <= 0 or second <= 0:
        raise figures.MeasureError("a cathode does not sink current")
    return {"mismatch_pct": abs(first - second) / (first + second) * 100}


def fast_edge(folder):
    names = ["time", "isink", "release", "vdd", "vbp", "vbpc", "vcommon"]
    table = read_table(os.path.join(folder, "edge.txt"), names)
    times = table["time"]
    release = figures.first_rise(times, table["release"], table["vdd"][0] / 2)

    # Take final values over the last tenth of the run
    span = times[-1] - release
    tail = times[-1] - span / 10
    final = figures.average(times, table["isink"], tail, times[-1])
    result = {
        "settle_us": figures.settle_time(times, table["isink"], release, final) * 1e6,
        "band_settle_us": figures.band_settle_time(times, table["isink"], release, final) * 1e6,
        "overshoot_pct": figures.overshoot(times, table["isink"], release, final) * 100,
        "final_ma": final * 1e3,
    }

    # Bias nodes of the array from 1 us after the release
    for name in ("vbp", "vbpc", "vcommon"):
        level = figures.average(times, table[name], tail, times[-1])
        error = figures.deviation(times, table[name], release + 1e-6, times[-1], level)
        result[f"{name}_recovery_mv"] = error * 1e3
    return result


def low_code_edge(folder):
    names = ["time", "isink", "release", "vdd", "vmirror"]
    result = {}
    for code in LOW_CODES:
        table = read_table(os.path.join(folder, f"edge_{code}.txt"), names)
        times = table["time"]
        release = figures.first_rise(times, table["release"], table["vdd"][0] / 2)

        # Refuse a run whose operating point was not the settled idle state
        drift = abs(table["vmirror"][-1] - table["vmirror"][0])
        if drift > MIRROR_DRIFT:
            raise figures.MeasureError(f"code {code}: the mirror input ends {drift * 1e3:.1f} mV from where it started")

        # Take the final value over the last tenth of the run
        span = times[-1] - release
        final = figures.average(times, table["isink"], times[-1] - span / 10, times[-1])
        result[f"code{code}_settle_us"] = figures.band_settle_time(times, table["isink"], release, final) * 1e6
        result[f"code{code}_final_ua"] = final * 1e6
    result["band_settle_max_us"] = max(result[f"code{code}_settle_us"] for code in LOW_CODES)
    return result


LOW_CODES = (1, 4, 16)
MIRROR_DRIFT = 2e-3


def discharge(folder):
    names = ["time", "ielectrode", "vcap", "release", "dis0", "dis1", "dis2", "vdd"]
    table = read_table(os.path.join(folder, "discharge.txt"), names)
    times, current = table["time"], table["ielectrode"]
    level = table["vdd"][0] / 2

    # Find the pulse end and the three leg edges after it
    pulse_start = figures.first_rise(times, table["release"], level)
    pulse_end = figures.first_rise(times, [-value for value in table["release"]], -level, after=pulse_start)
    edges = [figures.first_rise(times, table[name], level, after=pulse_end) for name in ("dis0", "dis1", "dis2")]
    if not edges[0] < edges[1] < edges[2]:
        raise figures.MeasureError("the legs do not close in order")
    windows = [(edges[0], edges[1]), (edges[1], edges[2]), (edges[2], times[-1])]
    result = {}
    for number, (start, stop) in enumerate(windows, start=1):
        result[f"step{number}_peak_ua"] = figures.peak(times, current, start, stop) * 1e6
    result["residue_mv"] = abs(figures.interpolate(times, table["vcap"], pulse_end + 20e-3)) * 1e3

    # Leg 1 alone from a charged capacitor, as after a reset
    reset = read_table(os.path.join(folder, "reset.txt"), ["time", "ireset"])
    result["reset_leg1_peak_ua"] = figures.peak(reset["time"], reset["ireset"], reset["time"][0], reset["time"][-1]) * 1e6
    return result


def idle(folder):
    table = read_table(os.path.join(folder, "idle.txt"), ["time", "pvdd", "pvddh"])
    times = table["time"]
    start = times[0] + (times[-1] - times[0]) / 2
    power = [low + high for low, high in zip(table["pvdd"], table["pvddh"])]
    return {"power_mw": figures.average(times, power, start, times[-1]) * 1e3}


def standby(folder):
    result = {}
    for name, suffix in (("standby.txt", ""), ("standby_no_iref.txt", "_no_iref")):
        table = read_table(os.path.join(folder, name), ["time", "ivdd", "ivddh"])
        times = table["time"]

        # Average each supply over the second half of the run
        start = times[0] + (times[-1] - times[0]) / 2
        result[f"vdd{suffix}_ua"] = figures.average(times, table["ivdd"], start, times[-1]) * 1e6
        result[f"vddh{suffix}_ua"] = figures.average(times, table["ivddh"], start, times[-1]) * 1e6
    return result


def channel(folder):
    bits = [f"code{bit}" for bit in range(8)]
    trims = [f"trim{bit}" for bit in range(5)]
    names = ["time", "isink", "vdd", "vcal", "vref", "en", "ready", "cmp_en", "active"] + bits + trims
    table = read_table(os.path.join(folder, "channel.txt"), names)
    times = table["time"]
    level = table["vdd"][0] / 2

    # Calibration time from EN to READY
    enable = figures.first_rise(times, table["en"], level)
    ready = figures.first_rise(times, table["ready"], level, after=enable)
    result = {"cal_time_us": (ready - enable) * 1e6}

    # Untrimmed error from the calibration path at the first trial, TRIM 16
    trial_end = None
    for index, time in enumerate(times):
        if time < enable or table["cmp_en"][index] < level:
            continue
        word = sum(1 << bit for bit, name in enumerate(trims) if table[name][index] >= level)
        if word == 16:
            trial_end = time
        elif trial_end is not None:
            break
    if trial_end is None:
        raise figures.MeasureError("the search never tries TRIM 16")
    at = trial_end - 0.1e-6
    supply = figures.interpolate(times, table["vdd"], at)
    drop_cal = supply - figures.interpolate(times, table["vcal"], at)
    drop_ref = supply - figures.interpolate(times, table["vref"], at)
    if drop_ref <= 0:
        raise figures.MeasureError("no drop across the reference resistor")
    result["untrimmed_error_pct"] = (drop_cal / drop_ref * HALF_STEP_SHARE - 1) * 100

    # Settled current of every code in the pulse
    segments = figures.code_segments(times, [table[name] for name in bits], table["active"], level, 2e-6)
    worst = 0.0
    full_scale = None
    for start, stop, code in segments:
        settled = figures.average(times, table["isink"], stop - (stop - start) / 4, stop)
        error = (settled - code * STEP) / FULL_SCALE * 100
        worst = max(worst, abs(error))
        if code == 255 and full_scale is None:
            full_scale = settled
    if full_scale is None:
        raise figures.MeasureError("the pulse never holds code 255")
    result["fs_error_pct"] = (full_scale / FULL_SCALE - 1) * 100
    result["amplitude_error_pct_fs"] = worst
    result["codes_walked"] = len(segments)
    return result


def trip_current(folder):
    """CAL current where the comparator output falls along the ramp of a cal_path run."""
    table = read_table(os.path.join(folder, "trip.txt"), ["time", "cmp", "vdd", "ical"])
    currents = table["ical"]
    if currents[-1] <= currents[0]:
        raise figures.MeasureError("the CAL current does not rise along the ramp")
    falling = [-value for value in table["cmp"]]
    trip_time = figures.first_rise(table["time"], falling, -table["vdd"][0] / 2)
    return figures.interpolate(table["time"], currents, trip_time)


def cal_path(folder):
    return {"trip_error_pct": (trip_current(folder) / (127.5 * HALF_STEP_SHARE * IREF) - 1) * 100}


def cal_gain(folder):
    table = read_table(os.path.join(folder, "gain.txt"), ["v-sweep", "ical", "icath"])
    if len(table["ical"]) != 2:
        raise figures.MeasureError("expected two points, calibration then cathode")
    calibration, cathode = table["ical"][0], table["icath"][1]
    if calibration <= 0 or cathode <= 0:
        raise figures.MeasureError("a path does not sink current")
    return {
        "cal_vs_cathode_pct": (cathode / calibration - 1) * 100,
        "full_scale_ma": cathode * 1e3,
        "untrimmed_error_pct": (cathode / FULL_SCALE - 1) * 100,
    }


def group_match(folder):
    names = [f"isink{group}" for group in range(1, 5)]
    table = read_table(os.path.join(folder, "groups.txt"), ["v-sweep"] + names)
    if [round(value) for value in table["v-sweep"]] != [0, 1, 2, 3]:
        raise figures.MeasureError("expected one point for each of the four groups")
    currents = [table[name][group] for group, name in enumerate(names)]
    if min(currents) <= 0:
        raise figures.MeasureError("a group does not sink current")
    worst = max(abs(current / currents[0] - 1) for current in currents[1:])
    return {"group_mismatch_pct": worst * 100}


def valid_splits():
    """Slice counts of cathodes 1 to 4 for every SPLIT that the controller accepts."""
    return sorted(counts for counts in itertools.product(SPLIT_SLICES, repeat=4) if sum(counts) == GROUP_SLICES)


def split(folder):
    slices = [f"slices{cathode}" for cathode in range(1, 5)]
    sinks = [f"isink{cathode}" for cathode in range(1, 5)]
    table = read_table(os.path.join(folder, "split.txt"), slices + sinks)

    # Gather the cathode currents of each split by its slice counts
    points = {}
    for index in range(len(table[sinks[0]])):
        values = [table[name][index] for name in slices]
        if any(abs(value - round(value)) > 1e-3 for value in values):
            raise figures.MeasureError(f"{folder}: point {index} has a slice count that is not whole")
        counts = tuple(round(value) for value in values)
        if counts in points:
            raise figures.MeasureError(f"{folder}: split {counts} appears twice")
        points[counts] = [table[name][index] for name in sinks]
    expected = set(valid_splits())
    if set(points) != expected:
        missing = sorted(expected - set(points))
        extra = sorted(set(points) - expected)
        raise figures.MeasureError(f"{folder}: splits missing {missing}, not valid {extra}")

    # One-cathode full scale of each cathode, all 12 slices of its group
    full = []
    for cathode in range(4):
        counts = tuple(GROUP_SLICES if other == cathode else 0 for other in range(4))
        full.append(points[counts][cathode])
    if min(full) <= 0:
        raise figures.MeasureError(f"{folder}: a cathode does not sink current at full scale")

    # Each active cathode against its share of its own full scale
    result = {}
    worst = 0.0
    inactive = 0.0
    for counts in valid_splits():
        currents = points[counts]
        split_worst = 0.0
        for cathode, count in enumerate(counts):
            if count == 0:
                inactive = max(inactive, abs(currents[cathode]))
                continue
            error = (currents[cathode] / (full[cathode] * count / GROUP_SLICES) - 1) * 100
            if abs(error) > abs(split_worst):
                split_worst = error
        worst = max(worst, abs(split_worst))
        if max(counts) < GROUP_SLICES:
            codes = "".join(str(SPLIT_SLICES.index(count)) for count in counts)
            result[f"split_{codes}_pct"] = split_worst
    return {"error_max_pct": worst, "inactive_max_ua": inactive * 1e6, **result}


def trim_step(folder):
    table = read_table(os.path.join(folder, "steps.txt"), ["v-sweep", "irow"])
    codes = [round(value) for value in table["v-sweep"]]
    if codes != list(range(32)):
        raise figures.MeasureError("expected one point for each of the 32 trim codes")

    # Steps of the unit current as a share of its value at TRIM 16
    currents = table["irow"]
    nominal = currents[16]
    if nominal <= 0:
        raise figures.MeasureError("the unit row does not source current")
    steps = [(high - low) / nominal * 100 for low, high in zip(currents, currents[1:])]
    return {
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
        "range_low_pct": (currents[0] / nominal - 1) * 100,
        "range_high_pct": (currents[31] / nominal - 1) * 100,
    }


def cal_settle(folder):
    trials = read_table(os.path.join(folder, "trials.txt"), ["time", "vdiff", "cmp", "vdd"])
    times, vdiff = trials["time"], trials["vdiff"]
    if times[-1] < 29.5e-6:
        raise figures.MeasureError("the run ends before TRIM 16 is held to 29.5 us")

    # Settled levels at the end of each hold, 1 ns before the next edge
    def level(at):
        return figures.interpolate(times, vdiff, at - 1e-9)

    settled = {24: level(19.5e-6), 16: level(29.5e-6)}
    step = abs(settled[24] - settled[16]) / 8
    if step <= 0:
        raise figures.MeasureError("the trim code does not move V(CAL) against V(REF)")
    result = {"step_mv": step * 1e3}

    # Residue at each sampling edge against the settled level of its code
    for number, (edge, code) in enumerate(((4.5e-6, 16), (9.5e-6, 24)), start=1):
        result[f"trial{number}_residue_pct_step"] = abs(level(edge) - settled[code]) / step * 100
    result["residue_pct_step"] = max(result["trial1_residue_pct_step"], result["trial2_residue_pct_step"])

    # Drift over the last 2 us of each hold, to show the levels are settled
    drift = max(abs(level(19.5e-6) - level(17.5e-6)), abs(level(29.5e-6) - level(27.5e-6)))
    result["hold_drift_pct_step"] = drift / step * 100
    return result


def output_loop(folder):
    table = read_table(os.path.join(folder, "loop.txt"), ["frequency", "gain", "node"])
    frequencies, gains, nodes = table["frequency"], table["gain"], table["node"]
    if len(frequencies) < 3 or any(low >= high for low, high in zip(frequencies, frequencies[1:])):
        raise figures.MeasureError(f"{folder}: the frequencies do not rise")
    if min(gains) <= 0 or min(nodes) <= 0:
        raise figures.MeasureError(f"{folder}: a response is zero or negative")

    # Take the mirror input's peak over its low-frequency value
    result = {"peaking_db": 20 * math.log10(max(nodes) / nodes[0])}

    # Find the cathode current's -3 dB frequency on a log scale
    corner = gains[0] / math.sqrt(2)
    for index in range(1, len(gains)):
        if gains[index] < corner:
            low, high = math.log(gains[index - 1]), math.log(gains[index])
            share = (low - math.log(corner)) / (low - high)
            step = math.log(frequencies[index] / frequencies[index - 1])
            result["bandwidth_mhz"] = frequencies[index - 1] * math.exp(share * step) / 1e6
            return result
    raise figures.MeasureError(f"{folder}: the cathode current does not fall by 3 dB")


BENCHES = {
    "cal_settle": cal_settle,
    "trim_step": trim_step,
    "group_match": group_match,
    "split": split,
    "cal_path": cal_path,
    "cal_gain": cal_gain,
    "dac_ramp": dac_ramp,
    "steering": steering,
    "fast_edge": fast_edge,
    "low_code_edge": low_code_edge,
    "discharge": discharge,
    "idle": idle,
    "standby": standby,
    "channel": channel,
    "output_loop": output_loop,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"measure {argv[1]} in {folder}")
    try:
        result = BENCHES[argv[1]](folder)
    except (TableError, figures.MeasureError) as error:
        print(f"measure {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

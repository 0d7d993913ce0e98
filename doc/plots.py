#!/usr/bin/env python3
# Datasheet plots from a sign-off run
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import curves
from measure.figures import MeasureError
from measure.waves import TableError

LIMITS = os.path.join(ROOT, "signoff", "hostim.limits.toml")
COLOURS = ["tab:green", "tab:blue", "tab:red"]
TRIAL_VIEW = 2e-6
SIZE = (8.0, 5.0)
DPI = 100


def read_limits(path=LIMITS):
    """Corner names and spec rows of the locked limits."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = {row["name"]: row for row in config.get("spec", [])}
    for name in ("dnl", "inl", "fast_edge", "discharge_step1", "discharge_residue"):
        if name not in rows:
            raise MeasureError(f"{path}: no spec row {name}")
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners, rows


def load(build, corners, rows):
    """Every curve that the plots show, read from BUILD/hostim/spec."""
    spec = os.path.join(build, "hostim", "spec")
    if not os.path.isdir(spec):
        raise MeasureError(f"{spec} is not a folder")
    data = {"ramp": {}, "discharge": {}, "trim": {}}

    # Read the ramps of every mismatch sample
    samples = rows["dnl"].get("samples", 0)
    if samples < 1:
        raise MeasureError("the dnl row has no mismatch samples")
    for corner in corners:
        print(f"read dac_ramp at {corner}, {samples} samples")
        folders = [os.path.join(spec, "dac_ramp", f"{corner}_sample_{number}") for number in range(1, samples + 1)]
        data["ramp"][corner] = [curves.ramp_profile(folder) for folder in folders]

    # Read the transient runs
    for corner in corners:
        print(f"read discharge at {corner}")
        data["discharge"][corner] = curves.discharge_curve(os.path.join(spec, "discharge", corner))
        print(f"read channel at {corner}")
        data["trim"][corner] = curves.trim_curve(os.path.join(spec, "channel", corner))
    edge_corner = rows["fast_edge"].get("corners", corners)[0]
    print(f"read fast_edge at {edge_corner}")
    data["edge"] = (edge_corner, curves.edge_curve(os.path.join(spec, "fast_edge", edge_corner)))
    return data


def save(figure, path, title):
    metadata = {"Title": title, "Software": None, "Description": "Written by doc/plots.py from a sign-off run"}
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_linearity(pyplot, data, corners, rows, path):
    figure, axes = pyplot.subplots(2, len(corners), figsize=SIZE, sharex=True, sharey="row")
    for column, corner in enumerate(corners):
        for profile in data["ramp"][corner]:
            codes = profile["codes"]
            axes[0][column].plot(codes[1:], profile["dnl"], color=COLOURS[column], linewidth=0.6, alpha=0.6)
            axes[1][column].plot(codes, profile["inl"], color=COLOURS[column], linewidth=0.6, alpha=0.6)
        axes[0][column].set_title(corner, fontsize=10)
        axes[1][column].set_xlabel("CODE")

        # Mark the limits
        for row, name in enumerate(("dnl", "inl")):
            limit = rows[name]["max"]
            for level in (limit, -limit):
                axes[row][column].axhline(level, color="0.4", linestyle="--", linewidth=0.8)
            axes[row][column].grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    axes[1][0].set_xlim(0, 255)
    samples = len(data["ramp"][corners[0]])
    figure.suptitle(f"dac_ramp, {samples} mismatch samples a corner, limits dashed", fontsize=10)
    figure.tight_layout()
    save(figure, path, "DNL and INL of the DC ramp")
    pyplot.close(figure)


def plot_edge(pyplot, data, rows, path):
    corner, edge = data["edge"]
    figure, axis = pyplot.subplots(figsize=SIZE)
    times = [time * 1e6 for time in edge["time"]]
    axis.plot(times, [current * 1e3 for current in edge["current"]], color="tab:blue", linewidth=1.2,
              label="cathode 1 current")

    # Mark the final value, its 2.5% band and the limit
    final = edge["final"] * 1e3
    axis.axhline(final, color="0.3", linewidth=0.6)
    axis.axhline(0.975 * final, color="tab:orange", linestyle="--", linewidth=0.8, label="97.5% and 102.5% of final")
    axis.axhline(1.025 * final, color="tab:orange", linestyle="--", linewidth=0.8)
    axis.axvline(edge["band_settle"] * 1e6, color="tab:green", linestyle=":", linewidth=1.0,
                 label=f"in band from {edge['band_settle'] * 1e6:.3f} us")
    limit = rows["fast_edge"]["max"]
    axis.axvline(limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} us")
    axis.set_xlim(-0.2, 3.0)
    axis.set_xlabel("time from the release of RT, CT and GRP_EN (us)")
    axis.set_ylabel("cathode current (mA)")
    axis.set_title(f"fast_edge at {corner}, full scale into 1.7 kOhm and 2 uF", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    save(figure, path, "Full-scale pulse edge")
    pyplot.close(figure)


def plot_discharge(pyplot, data, corners, rows, path):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    peak = 0.0
    for colour, corner in zip(COLOURS, corners):
        wave = data["discharge"][corner]
        times = [time * 1e3 for time in wave["time"]]
        upper.plot(times, [current * 1e6 for current in wave["current"]], color=colour, linewidth=1.0, label=corner)
        lower.plot(times, [voltage * 1e3 for voltage in wave["vcap"]], color=colour, linewidth=1.0, label=corner)
        peak = max(peak, max(-current for time, current in zip(wave["time"], wave["current"]) if time > 0))
        for leg in wave["legs"]:
            for axis in (upper, lower):
                axis.axvline(leg * 1e3, color=colour, linestyle=":", linewidth=0.6)

    # Show the steps, the pulse runs far off this scale
    limit = rows["discharge_step1"]["max"]
    upper.axhline(-limit, color="0.4", linestyle="--", linewidth=0.8, label="step limit")
    upper.set_ylim(-1.2 * max(limit, peak * 1e6), 0.3 * limit)
    lower.axhline(rows["discharge_residue"]["max"], color="0.4", linestyle="--", linewidth=0.8,
                  label="residue limit at 20 ms")
    lower.axvline(20.0, color="0.4", linestyle="--", linewidth=0.8)
    upper.set_ylabel("electrode current (uA)")
    lower.set_ylabel("capacitor voltage (mV)")
    lower.set_xlabel("time from the end of the 1 ms full-scale pulse (ms), legs dotted")
    lower.set_xlim(-0.5, 21.0)
    upper.set_title("discharge, 1.7 kOhm and 2 uF on cathode 1", fontsize=10)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower right" if axis is upper else "upper right", fontsize=8)
    figure.tight_layout()
    save(figure, path, "Three-step discharge")
    pyplot.close(figure)


def plot_trim(pyplot, data, corners, path):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    stop = 0.0
    low, high = 0.0, 0.0
    for number, (colour, corner) in enumerate(zip(COLOURS, corners)):
        search = data["trim"][corner]
        times = [time * 1e6 for time in search["time"]]
        upper.plot(times, [value * 1e3 for value in search["difference"]], color=colour, linewidth=1.0, label=corner)
        starts = [start * 1e6 for start, _, _ in search["trim"]] + [search["trim"][-1][1] * 1e6]
        codes = [code for _, _, code in search["trim"]] + [search["trim"][-1][2]]
        lower.step(starts, codes, where="post", color=colour, linewidth=2.5 - 0.8 * number,
                   label=f"{corner}, TRIM {search['final_trim']}")
        lower.axvline(search["ready"] * 1e6, color=colour, linestyle=":", linewidth=0.8)
        stop = max(stop, search["ready"] * 1e6)

        # Scale to the trials, from 2 us before the first decision to READY
        # CAL and the lines rise 2 to 4 clocks after EN and swing by hundreds of mV, which would
        # hide the trials' few mV.
        view = search["first_decision"] - TRIAL_VIEW
        trials = [value * 1e3 for time, value in zip(search["time"], search["difference"])
                  if view <= time < search["ready"]]
        low, high = min([low] + trials), max([high] + trials)
    upper.axhline(0.0, color="0.3", linewidth=0.6)
    upper.set_ylim(1.3 * low - 1.0, 1.3 * high + 1.0)
    upper.set_ylabel("V(CAL) - V(REF) (mV)")
    lower.set_ylabel("TRIM")
    lower.set_xlabel("time from the rising EN (us), READY dotted")
    lower.set_xlim(-1.0, stop + 4.0)
    lower.set_ylim(-1, 32)
    upper.set_title("trim search in the channel bench, 1 MHz clock", fontsize=10)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    save(figure, path, "Power-up trim search")
    pyplot.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: doc/plots.py BUILD_SIGNOFF_DIR OUTPUT_DIR", file=sys.stderr)
        return 2
    build, output = argv[1], argv[2]
    print(f"plots from {build} into {output}")
    try:
        corners, rows = read_limits()
        data = load(build, corners, rows)
    except (MeasureError, TableError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    if not os.path.isdir(output):
        print(f"plots failed: {output} is not a folder", file=sys.stderr)
        return 1

    # Draw only once every input has been read
    try:
        import matplotlib
    except ImportError:
        print("plots failed: matplotlib is not installed (make plots installs it)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plot_linearity(pyplot, data, corners, rows, os.path.join(output, "dac_linearity.png"))
    plot_edge(pyplot, data, rows, os.path.join(output, "fast_edge.png"))
    plot_discharge(pyplot, data, corners, rows, os.path.join(output, "discharge.png"))
    plot_trim(pyplot, data, corners, os.path.join(output, "trim_search.png"))
    print("plots done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

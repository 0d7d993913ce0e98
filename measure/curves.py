# Curves of the bench runs for the datasheet
import os

from measure import figures, post
from measure.waves import read_table


def ramp_currents(folder):
    """Cathode current of every code of a dac_ramp run, with the codes swept again."""
    codes, currents, _ = post.ramp_currents(folder)
    return codes, currents


def ramp_profile(folder):
    """DNL of every step and INL of every code of a dac_ramp run, in LSB."""
    return figures.ramp_profile(*ramp_currents(folder))


def edge_curve(folder):
    """Cathode current of a fast_edge run against the time from the release, with its marks."""
    table = read_table(os.path.join(folder, "edge.txt"), ["time", "isink", "release", "vdd"])
    release = figures.first_rise(table["time"], table["release"], table["vdd"][0] / 2)
    marks = post.fast_edge(folder)
    return {
        "time": [time - release for time in table["time"]],
        "current": table["isink"],
        "final": marks["final_ma"] * 1e-3,
        "settle": marks["settle_us"] * 1e-6,
        "band_settle": marks["band_settle_us"] * 1e-6,
    }


def discharge_curve(folder):
    """Electrode current and capacitor voltage of a discharge run against the time from the pulse end."""
    names = ["time", "ielectrode", "vcap", "release", "dis0", "dis1", "dis2", "vdd"]
    table = read_table(os.path.join(folder, "discharge.txt"), names)
    times = table["time"]
    level = table["vdd"][0] / 2

    # Find the pulse and the three leg edges after it
    start = figures.first_rise(times, table["release"], level)
    end = figures.first_rise(times, [-value for value in table["release"]], -level, after=start)
    legs = [figures.first_rise(times, table[name], level, after=end) for name in ("dis0", "dis1", "dis2")]
    if not legs[0] < legs[1] < legs[2]:
        raise figures.MeasureError(f"{folder}: the legs do not close in order")
    return {
        "time": [time - end for time in times],
        "current": table["ielectrode"],
        "vcap": table["vcap"],
        "pulse": end - start,
        "legs": [leg - end for leg in legs],
    }


def trim_curve(folder):
    """V(CAL) - V(REF) and the trim code of a channel run against the time from EN."""
    trims = [f"trim{bit}" for bit in range(5)]
    table = read_table(os.path.join(folder, "channel.txt"), ["time", "vdd", "vcal", "vref", "en", "ready"] + trims)
    times = table["time"]
    level = table["vdd"][0] / 2

    # Time the search from EN to READY
    enable = figures.first_rise(times, table["en"], level)
    ready = figures.first_rise(times, table["ready"], level, after=enable)

    # Read the trim word over the whole run, the last one is kept
    segments = figures.code_segments(times, [table[name] for name in trims], table["vdd"], level, 0.0)
    decisions = [start for start, _, _ in segments if start > enable]
    if not decisions:
        raise figures.MeasureError(f"{folder}: the trim code never changes after EN")
    return {
        "time": [time - enable for time in times],
        "difference": [cal - ref for cal, ref in zip(table["vcal"], table["vref"])],
        "trim": [(start - enable, stop - enable, code) for start, stop, code in segments],
        "first_decision": decisions[0] - enable,
        "ready": ready - enable,
        "final_trim": segments[-1][2],
    }

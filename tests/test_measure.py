# Tests of the bench measurements
import math
import os

import pytest

from measure import figures, post
from measure.waves import TableError, read_table


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Ramp figures
def test_ramp_ideal():
    result = figures.ramp_figures(list(range(256)), [code * 5e-6 for code in range(256)])
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_ramp_known_step_error_either_order():
    currents = [float(code) for code in range(256)]
    for code in range(128, 256):
        currents[code] += 0.4
    for code in range(200, 256):
        currents[code] -= 0.3
    result = figures.ramp_figures(list(range(256)), currents)
    lsb = 255.1 / 255
    assert result["min_step_lsb"] == pytest.approx(0.7 / lsb, rel=1e-6)
    assert result["dnl_max_lsb"] == pytest.approx(1.4 / lsb - 1, rel=1e-6)
    reverse = figures.ramp_figures(list(range(255, -1, -1)), currents[::-1])
    assert reverse == result


def test_ramp_non_monotonic_step_is_negative():
    currents = [float(code) for code in range(256)]
    currents[100] = 98.0
    assert figures.ramp_figures(list(range(256)), currents)["min_step_lsb"] < 0


def test_ramp_inl_endpoint_fit():
    currents = [code + 2.0 * math.sin(math.pi * code / 255) for code in range(256)]
    assert figures.ramp_figures(list(range(256)), currents)["inl_max_lsb"] == pytest.approx(2.0, rel=1e-3)


def test_ramp_rejects_falling_and_gaps():
    with pytest.raises(figures.MeasureError):
        figures.ramp_figures(list(range(256)), [-code * 5e-6 for code in range(256)])
    with pytest.raises(figures.MeasureError):
        figures.ramp_figures([0, 1, 3], [0.0, 1.0, 3.0])


def test_dac_ramp_known_step(tmp_path):
    codes = list(range(256))
    currents = [code * 5e-6 for code in codes]
    currents[128:] = [current + 0.3 * 5e-6 for current in currents[128:]]
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": currents})
    result = post.dac_ramp(str(tmp_path))
    lsb = 255.3 / 255
    assert result["dnl_max_lsb"] == pytest.approx(1.3 / lsb - 1, rel=1e-3)
    assert result["min_step_lsb"] == pytest.approx(1 / lsb, rel=1e-3)
    assert result["full_scale_ma"] == pytest.approx(255.3 * 5e-3, rel=1e-6)


def test_dac_ramp_bow_shows_in_inl(tmp_path):
    codes = list(range(256))
    currents = [code * 5e-6 * (1 + 0.02 * code / 255) for code in codes]
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": currents})
    assert post.dac_ramp(str(tmp_path))["inl_max_lsb"] > 0.5
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "idac": currents})
    with pytest.raises(TableError):
        post.dac_ramp(str(tmp_path))


def test_dac_ramp_needs_every_code(tmp_path):
    codes = list(range(200))
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": [code * 5e-6 for code in codes]})
    with pytest.raises(figures.MeasureError):
        post.dac_ramp(str(tmp_path))


def test_dac_ramp_takes_resolved_codes(tmp_path):
    codes = list(range(255, -1, -1))
    currents = [code * 5e-6 for code in codes]
    false_point = codes.index(63)
    currents[false_point] = 2.57e-3
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": currents})
    assert post.dac_ramp(str(tmp_path))["dnl_max_lsb"] > 100
    write_table(tmp_path / "ramp_fix.txt", {"v-sweep": [65, 64, 63, 62, 61],
                                            "isink_fix": [code * 5e-6 for code in (65, 64, 63, 62, 61)]})
    result = post.dac_ramp(str(tmp_path))
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["resolved_codes"] == 5
    assert result["full_scale_ma"] == pytest.approx(1.275, rel=1e-6)


def test_dac_ramp_keeps_a_real_step_in_resolved_codes(tmp_path):
    codes = list(range(256))
    currents = [code * 5e-6 for code in codes]
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": currents})
    write_table(tmp_path / "ramp_fix.txt", {"v-sweep": [64, 63], "isink_fix": [64 * 5e-6, 62.5 * 5e-6]})
    result = post.dac_ramp(str(tmp_path))
    assert result["min_step_lsb"] == pytest.approx(0.5 * 255 / 255, rel=1e-2)


def test_dac_ramp_rejects_a_garbled_fix(tmp_path):
    codes = list(range(256))
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": [code * 5e-6 for code in codes]})
    write_table(tmp_path / "ramp_fix.txt", {"v-sweep": [300], "isink_fix": [1e-3]})
    with pytest.raises(figures.MeasureError):
        post.dac_ramp(str(tmp_path))
    write_table(tmp_path / "ramp_fix.txt", {"v-sweep": [63], "current": [1e-3]})
    with pytest.raises(TableError):
        post.dac_ramp(str(tmp_path))


# Settling
def exponential(tau, start, stop, final, points=4000):
    times = [stop * index / points for index in range(points + 1)]
    values = [0.0 if time < start else final * (1 - math.exp(-(time - start) / tau)) for time in times]
    return times, values


def test_settle_first_order():
    times, values = exponential(100e-9, 1e-6, 3e-6, 1.275e-3)
    settle = figures.settle_time(times, values, 1e-6, 1.275e-3)
    assert settle == pytest.approx(100e-9 * math.log(40), rel=0.01)
    slower_times, slower = exponential(200e-9, 1e-6, 3e-6, 1.275e-3)
    assert figures.settle_time(slower_times, slower, 1e-6, 1.275e-3) == pytest.approx(2 * settle, rel=0.01)


def test_settle_counts_a_late_dip():
    times, values = exponential(100e-9, 1e-6, 3e-6, 1.0)
    values = [0.9 if 2.0e-6 <= time <= 2.1e-6 else value for time, value in zip(times, values)]
    assert figures.settle_time(times, values, 1e-6, 1.0) == pytest.approx(1.1e-6, rel=0.01)


def test_settle_rejects_bad_input():
    times, values = exponential(100e-9, 1e-6, 3e-6, 1.0)
    with pytest.raises(figures.MeasureError):
        figures.settle_time(times, values, 1e-6, -1.0)
    with pytest.raises(figures.MeasureError):
        figures.settle_time(times, [0.5 * value for value in values], 1e-6, 1.0)


# Windows and edges
def test_peak_and_average_windows_either_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 5.0, 1.0, 3.0, 0.0]
    assert figures.peak(times, values, 0.0, 2.0) == 5.0
    assert figures.peak(times, values, 2.0, 4.0) == 3.0
    assert figures.peak(times, values[::-1], 0.0, 2.0) == 3.0
    assert figures.average(times, [2.0] * 5, 0.5, 3.5) == pytest.approx(2.0)
    assert figures.average([0.0, 2.0], [0.0, 2.0], 0.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(figures.MeasureError):
        figures.peak(times, values, 3.0, 9.0)


def test_first_rise_ignores_falling_edges():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.8, 0.0, 0.0, 1.8, 1.8]
    assert figures.first_rise(times, values, 0.9) == pytest.approx(2.5)
    with pytest.raises(figures.MeasureError):
        figures.first_rise(times, values, 0.9, after=3.5)


def test_code_segments():
    times = [index * 1e-6 for index in range(10)]
    bit0 = [0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8]
    enable = [0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 0]
    segments = figures.code_segments(times, [bit0], enable, 0.9, 1.5e-6)
    assert [(code, round(stop - start, 9)) for start, stop, code in segments] == [(1, 2e-6), (0, 2e-6)]


# Tables
def test_read_table_fails_on_bad_files(tmp_path):
    path = tmp_path / "t.txt"
    with pytest.raises(TableError):
        read_table(str(path), ["time"])
    path.write_text("time x\n0 1\n1 zz\n")
    with pytest.raises(TableError):
        read_table(str(path), ["time", "x"])
    path.write_text("time x\n0 1\n1 nan\n")
    with pytest.raises(TableError):
        read_table(str(path), ["time", "x"])
    path.write_text("time x\n0 1\n1 2\n")
    with pytest.raises(TableError):
        read_table(str(path), ["time", "y"])
    path.write_text("time x\n0 1\n1\n")
    with pytest.raises(TableError):
        read_table(str(path), ["time", "x"])


# Bench figures
def test_steering_either_order(tmp_path):
    write_table(tmp_path / "steer.txt", {"isink1": [0.6e-3], "isink2": [0.5e-3]})
    assert post.steering(str(tmp_path))["mismatch_pct"] == pytest.approx(100 / 11)
    write_table(tmp_path / "steer.txt", {"isink1": [0.5e-3], "isink2": [0.6e-3]})
    assert post.steering(str(tmp_path))["mismatch_pct"] == pytest.approx(100 / 11)
    write_table(tmp_path / "steer.txt", {"isink1": [-0.5e-3], "isink2": [0.6e-3]})
    with pytest.raises(figures.MeasureError):
        post.steering(str(tmp_path))


def ringing(tau, period, start, stop, final, points=8000):
    times = [stop * index / points for index in range(points + 1)]
    values = []
    for time in times:
        if time < start:
            values.append(0.0)
            continue
        age = time - start
        values.append(final * (1 - math.exp(-age / tau) * math.cos(2 * math.pi * age / period)))
    return times, values


def edge_table(folder, times, values, bias=None):
    release = [0.0 if time < 1e-6 else 1.8 for time in times]
    flat = [1.0] * len(times)
    columns = {"time": times, "isink": values, "release": release, "vdd": [1.8] * len(times),
               "vbp": flat, "vbpc": flat, "vcommon": flat}
    columns.update(bias or {})
    write_table(folder / "edge.txt", columns)


def test_band_settle_ringing():
    times, values = ringing(300e-9, 400e-9, 1e-6, 6e-6, 1.275e-3)
    settle = figures.band_settle_time(times, values, 1e-6, 1.275e-3)
    # The envelope falls to 2.5% at tau ln(40); the last exit is on a peak just before it
    assert 0.8e-6 < settle <= 300e-9 * math.log(40) + 1e-9
    assert figures.settle_time(times, values, 1e-6, 1.275e-3) < settle
    slower_times, slower = ringing(600e-9, 400e-9, 1e-6, 8e-6, 1.275e-3)
    assert figures.band_settle_time(slower_times, slower, 1e-6, 1.275e-3) > 1.8 * settle


def test_band_settle_judges_the_whole_record():
    times, values = exponential(100e-9, 1e-6, 4e-6, 1.0)
    values = [1.04 if 3.0e-6 <= time <= 3.1e-6 else value for time, value in zip(times, values)]
    assert figures.band_settle_time(times, values, 1e-6, 1.0) == pytest.approx(2.1e-6, rel=0.01)
    low = [0.96 if 3.0e-6 <= time <= 3.1e-6 else value for time, value in zip(times, values)]
    assert figures.band_settle_time(times, low, 1e-6, 1.0) == pytest.approx(2.1e-6, rel=0.01)


def test_band_settle_rejects_bad_input():
    times, values = exponential(100e-9, 1e-6, 3e-6, 1.0)
    with pytest.raises(figures.MeasureError):
        figures.band_settle_time(times, values, 1e-6, 0.0)
    with pytest.raises(figures.MeasureError):
        figures.band_settle_time(times, [1.1 * value for value in values], 1e-6, 1.0)
    with pytest.raises(figures.MeasureError):
        figures.band_settle_time(times, values[:-1], 1e-6, 1.0)


def first_peak(tau, period):
    omega = 2 * math.pi / period
    age = (math.pi - math.atan(1 / (omega * tau))) / omega
    return -math.exp(-age / tau) * math.cos(omega * age)


def test_overshoot_and_deviation():
    times, values = ringing(300e-9, 400e-9, 1e-6, 6e-6, 1.0)
    assert figures.overshoot(times, values, 1e-6, 1.0) == pytest.approx(first_peak(300e-9, 400e-9), rel=0.01)
    assert figures.overshoot(times, [0.5 * value for value in values], 1e-6, 1.0) == 0.0
    wave = [0.0, 1.0, 0.2, -0.5, 0.0]
    assert figures.deviation([0.0, 1.0, 2.0, 3.0, 4.0], wave, 2.0, 4.0, 0.0) == pytest.approx(0.5)
    assert figures.deviation([0.0, 1.0, 2.0, 3.0, 4.0], [-value for value in wave], 0.5, 4.0, 0.0) == pytest.approx(1.0)
    with pytest.raises(figures.MeasureError):
        figures.deviation([0.0, 1.0], [0.0, 1.0], 0.5, 2.0, 0.0)


def test_fast_edge_known_answer(tmp_path):
    times, values = exponential(150e-9, 1e-6, 4e-6, 1.2e-3)
    edge_table(tmp_path, times, values)
    result = post.fast_edge(str(tmp_path))
    assert result["settle_us"] == pytest.approx(0.15 * math.log(40), rel=0.02)
    assert result["band_settle_us"] == pytest.approx(0.15 * math.log(40), rel=0.02)
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["final_ma"] == pytest.approx(1.2, rel=1e-3)


def test_fast_edge_ringing_and_bias_recovery(tmp_path):
    times, values = ringing(300e-9, 400e-9, 1e-6, 6e-6, 1.2e-3)
    vbp = [1.0 + (0.02 * math.exp(-(time - 1e-6) / 0.5e-6) if time >= 1e-6 else 0.0) for time in times]
    edge_table(tmp_path, times, values, {"vbp": vbp, "vbpc": [2 - value for value in vbp]})
    result = post.fast_edge(str(tmp_path))
    assert result["overshoot_pct"] == pytest.approx(100 * first_peak(300e-9, 400e-9), rel=0.02)
    assert result["band_settle_us"] > result["settle_us"]
    assert result["vbp_recovery_mv"] == pytest.approx(20 * math.exp(-2), rel=0.05)
    assert result["vbpc_recovery_mv"] == pytest.approx(20 * math.exp(-2), rel=0.05)
    assert result["vcommon_recovery_mv"] == pytest.approx(0.0, abs=1e-6)


def test_fast_edge_needs_bias_nodes(tmp_path):
    times, values = exponential(150e-9, 1e-6, 4e-6, 1.2e-3)
    release = [0.0 if time < 1e-6 else 1.8 for time in times]
    write_table(tmp_path / "edge.txt", {"time": times, "isink": values, "release": release, "vdd": [1.8] * len(times)})
    with pytest.raises(TableError):
        post.fast_edge(str(tmp_path))


def discharge_waves(steps):
    times = [index * 10e-6 for index in range(2401)]
    release = [1.8 if 0.1e-3 <= time < 1.1e-3 else 0.0 for time in times]
    edges = [1.101e-3, 6.601e-3, 10.601e-3]
    legs = [[1.8 if time >= edge else 0.0 for time in times] for edge in edges]
    current = []
    for time in times:
        value = 0.0
        for edge, height in zip(edges, steps):
            if time >= edge:
                value = height * math.exp(-(time - edge) / 1e-3)
        current.append(value)
    vcap = [0.65 * math.exp(-max(0.0, time - 1.1e-3) / 4e-3) for time in times]
    return {"time": times, "ielectrode": current, "vcap": vcap, "release": release,
            "dis0": legs[0], "dis1": legs[1], "dis2": legs[2], "vdd": [1.8] * len(times)}


def test_discharge_known_answer_either_order(tmp_path):
    write_table(tmp_path / "reset.txt", {"time": [0.0, 1e-3, 2e-3], "ireset": [0.0, 90e-6, 10e-6]})
    write_table(tmp_path / "discharge.txt", discharge_waves([100e-6, 120e-6, 110e-6]))
    result = post.discharge(str(tmp_path))
    assert result["step1_peak_ua"] == pytest.approx(100, rel=0.01)
    assert result["step2_peak_ua"] == pytest.approx(120, rel=0.01)
    assert result["step3_peak_ua"] == pytest.approx(110, rel=0.01)
    assert result["residue_mv"] == pytest.approx(650 * math.exp(-5), rel=0.01)
    assert result["reset_leg1_peak_ua"] == pytest.approx(90)
    write_table(tmp_path / "discharge.txt", discharge_waves([120e-6, 100e-6, 110e-6]))
    result = post.discharge(str(tmp_path))
    assert result["step1_peak_ua"] == pytest.approx(120, rel=0.01)
    assert result["step2_peak_ua"] == pytest.approx(100, rel=0.01)


def test_discharge_rejects_missing_reset(tmp_path):
    write_table(tmp_path / "discharge.txt", discharge_waves([100e-6, 120e-6, 110e-6]))
    with pytest.raises(TableError):
        post.discharge(str(tmp_path))


def test_idle_power(tmp_path):
    times = [index * 1e-6 for index in range(11)]
    write_table(tmp_path / "idle.txt", {"time": times, "pvdd": [0.3e-3] * 11, "pvddh": [0.1e-3] * 11})
    assert post.idle(str(tmp_path))["power_mw"] == pytest.approx(0.4)


def write_standby(folder, on, off, settle=None):
    times = [index * 1e-6 for index in range(21)]
    for name, (vdd, vddh) in (("standby.txt", on), ("standby_no_iref.txt", off)):
        ivdd = [vdd] * 21
        if settle is not None:
            ivdd = [settle if time < 9.5e-6 else vdd for time in times]
        write_table(folder / name, {"time": times, "ivdd": ivdd, "ivddh": [vddh] * 21})


def test_standby_known_currents(tmp_path):
    write_standby(tmp_path, (180e-6, 2.5e-6), (0.04e-6, 2.2e-6))
    result = post.standby(str(tmp_path))
    assert result["vdd_ua"] == pytest.approx(180)
    assert result["vddh_ua"] == pytest.approx(2.5)
    assert result["vdd_no_iref_ua"] == pytest.approx(0.04)
    assert result["vddh_no_iref_ua"] == pytest.approx(2.2)


def test_standby_skips_the_first_half(tmp_path):
    write_standby(tmp_path, (180e-6, 2.5e-6), (0.04e-6, 2.2e-6), settle=400e-6)
    result = post.standby(str(tmp_path))
    assert result["vdd_ua"] == pytest.approx(180)
    assert result["vdd_no_iref_ua"] == pytest.approx(0.04)


def test_standby_fails_on_missing_or_garbled_runs(tmp_path):
    write_standby(tmp_path, (180e-6, 2.5e-6), (0.04e-6, 2.2e-6))
    os.remove(tmp_path / "standby_no_iref.txt")
    with pytest.raises(TableError):
        post.standby(str(tmp_path))
    (tmp_path / "standby_no_iref.txt").write_text("time ivdd ivddh\n0 1e-6 x\n1e-6 1e-6 2e-6\n")
    with pytest.raises(TableError):
        post.standby(str(tmp_path))
    (tmp_path / "standby_no_iref.txt").write_text("time ivdd\n0 1e-6\n1e-6 1e-6\n")
    with pytest.raises(TableError):
        post.standby(str(tmp_path))


def channel_waves(levels, untrimmed_ratio):
    """A calibration at TRIM 16 then 24, then one pulse through the codes given."""
    step = 0.1e-6
    times = [index * step for index in range(2000)]
    table = {name: [] for name in ["time", "isink", "vdd", "vcal", "vref", "en", "ready", "cmp_en", "active"]}
    for bit in range(8):
        table[f"code{bit}"] = []
    for bit in range(5):
        table[f"trim{bit}"] = []
    for time in times:
        table["time"].append(time)
        table["vdd"].append(1.8)
        table["en"].append(1.8 if time >= 10e-6 else 0.0)
        table["ready"].append(1.8 if time >= 37e-6 else 0.0)
        table["cmp_en"].append(1.8 if 11e-6 <= time < 36e-6 else 0.0)
        trim = 16 if time < 17e-6 else 24
        for bit in range(5):
            table[f"trim{bit}"].append(1.8 if trim >> bit & 1 else 0.0)
        table["vref"].append(1.8 - 0.51)
        table["vcal"].append(1.8 - 0.51 * untrimmed_ratio / 1.005)
        slot = int((time - 50e-6) // 30e-6)
        active = 0 <= slot < len(levels)
        code, current = levels[slot] if active else (0, 0.0)
        table["active"].append(1.8 if active else 0.0)
        table["isink"].append(current)
        for bit in range(8):
            table[f"code{bit}"].append(1.8 if code >> bit & 1 else 0.0)
    return table


def test_channel_known_answer_either_order(tmp_path):
    levels = [(255, 1.275e-3 * 1.01), (16, 80e-6), (15, 75e-6 + 12.75e-6)]
    write_table(tmp_path / "channel.txt", channel_waves(levels, 0.95))
    result = post.channel(str(tmp_path))
    assert result["cal_time_us"] == pytest.approx(27, abs=0.2)
    assert result["untrimmed_error_pct"] == pytest.approx(-5, abs=0.01)
    assert result["fs_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["amplitude_error_pct_fs"] == pytest.approx(1.0, abs=0.01)
    assert result["codes_walked"] == 3
    levels = [(255, 1.275e-3 * 0.995), (15, 75e-6 + 25.5e-6), (16, 80e-6)]
    write_table(tmp_path / "channel.txt", channel_waves(levels, 1.02))
    result = post.channel(str(tmp_path))
    assert result["untrimmed_error_pct"] == pytest.approx(2, abs=0.01)
    assert result["fs_error_pct"] == pytest.approx(-0.5, abs=0.01)
    assert result["amplitude_error_pct_fs"] == pytest.approx(2.0, abs=0.01)


def test_channel_needs_full_scale(tmp_path):
    write_table(tmp_path / "channel.txt", channel_waves([(16, 80e-6)], 1.0))
    with pytest.raises(figures.MeasureError):
        post.channel(str(tmp_path))


def test_post_main_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "steering"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["post", "steering"]) == 2
    assert post.main(["post", "nobench"]) == 2


def test_cal_path_trip(tmp_path):
    target = 127.5 * 1.005 * 10e-6
    sweep = [1e-6 * index for index in range(201)]
    currents = [8.0 * (155e-6 + 0.05e-6 * index) for index in range(201)]
    trip = target * 1.004
    cmp = [1.8 if current < trip else 0.0 for current in currents]
    write_table(tmp_path / "trip.txt", {"time": sweep, "cmp": cmp, "vdd": [1.8] * 201, "ical": currents})
    assert post.cal_path(str(tmp_path))["trip_error_pct"] == pytest.approx(0.4, abs=0.03)
    trip = target * 0.996
    cmp = [1.8 if current < trip else 0.0 for current in currents]
    write_table(tmp_path / "trip.txt", {"time": sweep, "cmp": cmp, "vdd": [1.8] * 201, "ical": currents})
    assert post.cal_path(str(tmp_path))["trip_error_pct"] == pytest.approx(-0.4, abs=0.03)


def test_cal_path_fails_on_wrong_edge_or_falling_current(tmp_path):
    sweep = [1e-6 * index for index in range(201)]
    currents = [8.0 * (155e-6 + 0.05e-6 * index) for index in range(201)]
    cmp = [0.0 if current < 1.2814e-3 else 1.8 for current in currents]
    write_table(tmp_path / "trip.txt", {"time": sweep, "cmp": cmp, "vdd": [1.8] * 201, "ical": currents})
    with pytest.raises(figures.MeasureError):
        post.cal_path(str(tmp_path))
    cmp = [1.8 if current < 1.2814e-3 else 0.0 for current in currents]
    write_table(tmp_path / "trip.txt", {"time": sweep, "cmp": cmp, "vdd": [1.8] * 201, "ical": currents[::-1]})
    with pytest.raises(figures.MeasureError):
        post.cal_path(str(tmp_path))
    (tmp_path / "trip.txt").write_text("time cmp vdd\n1 2 3\n")
    with pytest.raises(TableError):
        post.cal_path(str(tmp_path))


def trim_currents(steps):
    currents = [8.4e-6]
    for step in steps:
        currents.append(currents[-1] + step)
    return currents


def test_trim_step_known_steps_either_order(tmp_path):
    steps = [0.1e-6] * 31
    steps[15] = 0.13e-6
    steps[7] = 0.05e-6
    currents = trim_currents(steps)
    write_table(tmp_path / "steps.txt", {"v-sweep": list(range(32)), "irow": currents})
    result = post.trim_step(str(tmp_path))
    nominal = currents[16]
    assert result["step_max_pct"] == pytest.approx(0.13e-6 / nominal * 100)
    assert result["step_min_pct"] == pytest.approx(0.05e-6 / nominal * 100)
    assert result["range_low_pct"] == pytest.approx((8.4e-6 / nominal - 1) * 100)
    assert result["range_high_pct"] == pytest.approx((currents[31] / nominal - 1) * 100)
    steps[15], steps[7] = 0.05e-6, 0.13e-6
    write_table(tmp_path / "steps.txt", {"v-sweep": list(range(32)), "irow": trim_currents(steps)})
    swapped = post.trim_step(str(tmp_path))
    assert swapped["step_max_pct"] == pytest.approx(0.13e-6 / trim_currents(steps)[16] * 100)
    assert swapped["step_min_pct"] == pytest.approx(0.05e-6 / trim_currents(steps)[16] * 100)


def test_trim_step_catches_a_falling_step(tmp_path):
    steps = [0.1e-6] * 31
    steps[15] = -0.02e-6
    write_table(tmp_path / "steps.txt", {"v-sweep": list(range(32)), "irow": trim_currents(steps)})
    assert post.trim_step(str(tmp_path))["step_min_pct"] < 0


def test_trim_step_fails_on_missing_codes_or_no_current(tmp_path):
    currents = trim_currents([0.1e-6] * 31)
    write_table(tmp_path / "steps.txt", {"v-sweep": list(range(31)), "irow": currents[:31]})
    with pytest.raises(figures.MeasureError):
        post.trim_step(str(tmp_path))
    write_table(tmp_path / "steps.txt", {"v-sweep": list(range(32)), "irow": [-value for value in currents]})
    with pytest.raises(figures.MeasureError):
        post.trim_step(str(tmp_path))
    (tmp_path / "steps.txt").write_text("v-sweep\n0\n")
    with pytest.raises(TableError):
        post.trim_step(str(tmp_path))


def test_cal_gain_either_order(tmp_path):
    write_table(tmp_path / "gain.txt", {"v-sweep": [0, 1], "ical": [1.275e-3, 0.0], "icath": [0.0, 1.2814e-3]})
    result = post.cal_gain(str(tmp_path))
    assert result["cal_vs_cathode_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["untrimmed_error_pct"] == pytest.approx(0.5012, abs=0.001)
    assert result["full_scale_ma"] == pytest.approx(1.2814)
    write_table(tmp_path / "gain.txt", {"v-sweep": [0, 1], "ical": [1.2814e-3, 0.0], "icath": [0.0, 1.275e-3]})
    result = post.cal_gain(str(tmp_path))
    assert result["cal_vs_cathode_pct"] == pytest.approx(-0.4994, abs=0.01)
    assert result["untrimmed_error_pct"] == pytest.approx(0.0, abs=1e-9)
    write_table(tmp_path / "gain.txt", {"v-sweep": [0], "ical": [1.275e-3], "icath": [0.0]})
    with pytest.raises(figures.MeasureError):
        post.cal_gain(str(tmp_path))


def test_group_match_either_order(tmp_path):
    sweep = [0, 1, 2, 3]
    diagonal = {"isink1": [1.0e-3, 0, 0, 0], "isink2": [0, 1.01e-3, 0, 0],
                "isink3": [0, 0, 0.995e-3, 0], "isink4": [0, 0, 0, 1.002e-3]}
    write_table(tmp_path / "groups.txt", {"v-sweep": sweep, **diagonal})
    assert post.group_match(str(tmp_path))["group_mismatch_pct"] == pytest.approx(1.0)
    diagonal["isink2"], diagonal["isink3"] = [0, 0.995e-3, 0, 0], [0, 0, 1.01e-3, 0]
    write_table(tmp_path / "groups.txt", {"v-sweep": sweep, **diagonal})
    assert post.group_match(str(tmp_path))["group_mismatch_pct"] == pytest.approx(1.0)
    diagonal["isink4"] = [0, 0, 0, 0]
    write_table(tmp_path / "groups.txt", {"v-sweep": sweep, **diagonal})
    with pytest.raises(figures.MeasureError):
        post.group_match(str(tmp_path))


def write_settle(path, first, second, stop=29.6e-6):
    times = [index * 10e-9 for index in range(int(round(stop / 10e-9)) + 1)]

    # TRIM 16 settles at 1 mV, TRIM 24 at -39 mV, a step of 5 mV
    def vdiff(time):
        if time < 6.505e-6:
            return 1e-3 + first
        if time < 9.505e-6:
            return -39e-3 + second
        if time < 19.505e-6:
            return -39e-3
        return 1e-3

    write_table(path / "trials.txt", {"time": times, "vdiff": [vdiff(time) for time in times],
                                      "cmp": [1.8] * len(times), "vdd": [1.8] * len(times)})


def test_cal_settle_known_residues_either_order(tmp_path):
    write_settle(tmp_path, 0.5e-3, -0.25e-3)
    result = post.cal_settle(str(tmp_path))
    assert result["step_mv"] == pytest.approx(5.0)
    assert result["trial1_residue_pct_step"] == pytest.approx(10.0, rel=1e-3)
    assert result["trial2_residue_pct_step"] == pytest.approx(5.0, rel=1e-3)
    assert result["residue_pct_step"] == pytest.approx(10.0, rel=1e-3)
    assert result["hold_drift_pct_step"] == pytest.approx(0.0, abs=1e-6)
    write_settle(tmp_path, -0.25e-3, 0.5e-3)
    result = post.cal_settle(str(tmp_path))
    assert result["trial1_residue_pct_step"] == pytest.approx(5.0, rel=1e-3)
    assert result["residue_pct_step"] == pytest.approx(10.0, rel=1e-3)


def test_cal_settle_fails_on_short_run_or_no_step(tmp_path):
    write_settle(tmp_path, 0.0, 0.0, stop=25e-6)
    with pytest.raises(figures.MeasureError):
        post.cal_settle(str(tmp_path))
    times = [index * 10e-9 for index in range(2961)]
    write_table(tmp_path / "trials.txt", {"time": times, "vdiff": [0.0] * 2961, "cmp": [0.0] * 2961, "vdd": [1.8] * 2961})
    with pytest.raises(figures.MeasureError):
        post.cal_settle(str(tmp_path))
    (tmp_path / "trials.txt").write_text("time vdiff\n0 0\n")
    with pytest.raises(TableError):
        post.cal_settle(str(tmp_path))


# Output reference loop
def write_loop(path, gain, node, frequencies=None):
    frequencies = frequencies or [1e4 * 10 ** (step / 20) for step in range(101)]
    write_table(path / "loop.txt", {
        "frequency": frequencies,
        "gain": [gain(frequency) for frequency in frequencies],
        "node": [node(frequency) for frequency in frequencies],
    })


def second_order(damping, natural):
    def response(frequency):
        ratio = frequency / natural
        return 1 / math.hypot(1 - ratio ** 2, 2 * damping * ratio)
    return response


def first_order(corner, scale=8e-3):
    return lambda frequency: scale / math.hypot(1, frequency / corner)


def test_output_loop_known_peak_and_bandwidth(tmp_path):
    write_loop(tmp_path, first_order(30e6), second_order(0.3, 20e6))
    result = post.output_loop(str(tmp_path))
    assert result["peaking_db"] == pytest.approx(20 * math.log10(1 / (0.6 * math.sqrt(1 - 0.09))), abs=0.05)
    assert result["bandwidth_mhz"] == pytest.approx(30, rel=0.02)


def test_output_loop_damped_has_no_peak(tmp_path):
    write_loop(tmp_path, first_order(10e6), second_order(0.9, 20e6))
    result = post.output_loop(str(tmp_path))
    assert result["peaking_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["bandwidth_mhz"] == pytest.approx(10, rel=0.02)


def test_output_loop_peak_low_or_high(tmp_path):
    low = tmp_path / "low"
    high = tmp_path / "high"
    low.mkdir()
    high.mkdir()
    write_loop(low, first_order(30e6), second_order(0.2, 1e6))
    write_loop(high, first_order(30e6), second_order(0.2, 100e6))
    expected = 20 * math.log10(1 / (0.4 * math.sqrt(1 - 0.04)))
    assert post.output_loop(str(low))["peaking_db"] == pytest.approx(expected, abs=0.3)
    assert post.output_loop(str(high))["peaking_db"] == pytest.approx(expected, abs=0.3)


def test_output_loop_no_corner_fails(tmp_path):
    write_loop(tmp_path, first_order(10e9), second_order(0.9, 20e6))
    with pytest.raises(figures.MeasureError):
        post.output_loop(str(tmp_path))


def test_output_loop_falling_frequencies_fail(tmp_path):
    frequencies = [1e4 * 10 ** (step / 20) for step in range(101)][::-1]
    write_loop(tmp_path, first_order(30e6), second_order(0.9, 20e6), frequencies)
    with pytest.raises(figures.MeasureError):
        post.output_loop(str(tmp_path))


def test_output_loop_missing_or_garbled(tmp_path):
    with pytest.raises(TableError):
        post.output_loop(str(tmp_path))
    (tmp_path / "loop.txt").write_text("frequency gain node\n1e4 8e-3 nan\n2e4 8e-3 1\n")
    with pytest.raises(TableError):
        post.output_loop(str(tmp_path))


# Cathode splits
def split_columns(errors=None, full=(1.275e-3, 1.28e-3, 1.27e-3, 1.285e-3), order=1):
    """Every valid split at its share of each cathode's full scale, with errors in percent by (split, cathode)."""
    errors = errors or {}
    columns = {f"slices{cathode}": [] for cathode in range(1, 5)}
    columns.update({f"isink{cathode}": [] for cathode in range(1, 5)})
    for counts in post.valid_splits()[::order]:
        for cathode, count in enumerate(counts):
            error = errors.get((counts, cathode), 0.0)
            columns[f"slices{cathode + 1}"].append(count)
            columns[f"isink{cathode + 1}"].append(full[cathode] * count / 12 * (1 + error / 100))
    return columns


def test_split_enumerates_every_valid_word():
    splits = post.valid_splits()
    assert len(splits) == 51
    assert (12, 0, 0, 0) in splits and (6, 6, 0, 0) in splits and (3, 3, 3, 3) in splits
    assert (4, 0, 8, 0) in splits and (0, 3, 0, 9) in splits and (4, 4, 0, 4) in splits
    assert all(sum(counts) == 12 for counts in splits)


def test_split_known_error_either_sign_and_order(tmp_path):
    quarter = (3, 3, 3, 3)
    half = (0, 6, 0, 6)
    for order in (1, -1):
        errors = {(quarter, 2): 2.0, (half, 1): -1.5}
        write_table(tmp_path / "split.txt", split_columns(errors, order=order))
        result = post.split(str(tmp_path))
        assert result["error_max_pct"] == pytest.approx(2.0, rel=1e-6)
        assert result["split_1111_pct"] == pytest.approx(2.0, rel=1e-6)
        assert result["split_0303_pct"] == pytest.approx(-1.5, rel=1e-6)
        assert result["split_3300_pct"] == pytest.approx(0.0, abs=1e-9)
        assert result["inactive_max_ua"] == pytest.approx(0.0, abs=1e-9)

        # The larger magnitude wins whichever sign and split holds it
        errors = {(quarter, 2): 1.5, (half, 1): -2.5}
        write_table(tmp_path / "split.txt", split_columns(errors, order=order))
        result = post.split(str(tmp_path))
        assert result["error_max_pct"] == pytest.approx(2.5, rel=1e-6)
        assert result["split_0303_pct"] == pytest.approx(-2.5, rel=1e-6)


def test_split_judges_each_cathode_against_its_own_full_scale(tmp_path):
    # Cathode 4 runs 4% above cathode 1 at full scale; its share follows, so no error
    write_table(tmp_path / "split.txt", split_columns(full=(1.25e-3, 1.26e-3, 1.27e-3, 1.30e-3)))
    assert post.split(str(tmp_path))["error_max_pct"] == pytest.approx(0.0, abs=1e-6)

    # A third on cathode 2 at 0.5 of its share, not of I0/3 of cathode 1
    columns = split_columns()
    index = post.valid_splits().index((4, 4, 4, 0))
    columns["isink2"][index] = 1.28e-3 / 3 * 0.5
    write_table(tmp_path / "split.txt", columns)
    result = post.split(str(tmp_path))
    assert result["error_max_pct"] == pytest.approx(50.0, rel=1e-6)
    assert result["split_2220_pct"] == pytest.approx(-50.0, rel=1e-6)


def test_split_worst_cathode_of_a_split_either_order(tmp_path):
    pair = (3, 9, 0, 0)
    for first, second, worst in ((1.0, -2.0, -2.0), (-2.0, 1.0, -2.0), (3.0, -2.0, 3.0), (-2.0, 3.0, 3.0)):
        write_table(tmp_path / "split.txt", split_columns({(pair, 0): first, (pair, 1): second}))
        result = post.split(str(tmp_path))
        assert result["split_1500_pct"] == pytest.approx(worst, rel=1e-6)
        assert result["error_max_pct"] == pytest.approx(abs(worst), rel=1e-6)


def test_split_reports_inactive_current_either_order(tmp_path):
    first = post.valid_splits().index((9, 3, 0, 0))
    second = post.valid_splits().index((0, 0, 6, 6))
    for low, high in ((first, second), (second, first)):
        columns = split_columns()
        columns["isink4"][first] = 0.0
        columns["isink1"][second] = 0.0
        columns["isink4" if low == first else "isink1"][low] = -0.5e-6
        columns["isink4" if high == first else "isink1"][high] = 2e-6
        write_table(tmp_path / "split.txt", columns)
        assert post.split(str(tmp_path))["inactive_max_ua"] == pytest.approx(2.0, rel=1e-6)


def test_split_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(TableError):
        post.split(str(tmp_path))

    # A split missing, one twice, a count that is not whole, no full scale
    columns = split_columns()
    write_table(tmp_path / "split.txt", {name: values[1:] for name, values in columns.items()})
    with pytest.raises(figures.MeasureError):
        post.split(str(tmp_path))
    write_table(tmp_path / "split.txt", {name: values + values[-1:] for name, values in columns.items()})
    with pytest.raises(figures.MeasureError):
        post.split(str(tmp_path))
    bad = {name: list(values) for name, values in columns.items()}
    bad["slices1"][5] += 0.4
    write_table(tmp_path / "split.txt", bad)
    with pytest.raises(figures.MeasureError):
        post.split(str(tmp_path))
    bad = {name: list(values) for name, values in columns.items()}
    bad["isink3"][post.valid_splits().index((0, 0, 12, 0))] = 0.0
    write_table(tmp_path / "split.txt", bad)
    with pytest.raises(figures.MeasureError):
        post.split(str(tmp_path))

    # A column missing, and text where a number belongs
    write_table(tmp_path / "split.txt", {name: values for name, values in columns.items() if name != "isink2"})
    with pytest.raises(TableError):
        post.split(str(tmp_path))
    (tmp_path / "split.txt").write_text("slices1 slices2 slices3 slices4 isink1 isink2 isink3 isink4\n12 0 0 0 1e-3 nan? 0 0\n")
    with pytest.raises(TableError):
        post.split(str(tmp_path))


def low_code_tables(folder, taus, mirror_end=0.5):
    for code, tau in zip(post.LOW_CODES, taus):
        times, values = exponential(tau, 1e-6, 4e-6, code * 5e-6)
        release = [0.0 if time < 1e-6 else 1.8 for time in times]
        mirror = [0.5] * (len(times) - 1) + [mirror_end]
        write_table(folder / f"edge_{code}.txt", {"time": times, "isink": values, "release": release,
                                                  "vdd": [1.8] * len(times), "vmirror": mirror})


def test_low_code_edge_known_answer_either_order(tmp_path):
    low_code_tables(tmp_path, (200e-9, 100e-9, 50e-9))
    result = post.low_code_edge(str(tmp_path))
    assert result["code1_settle_us"] == pytest.approx(0.2 * math.log(40), rel=0.02)
    assert result["code16_settle_us"] == pytest.approx(0.05 * math.log(40), rel=0.02)
    assert result["code4_final_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["band_settle_max_us"] == pytest.approx(0.2 * math.log(40), rel=0.02)
    low_code_tables(tmp_path, (50e-9, 100e-9, 400e-9))
    assert post.low_code_edge(str(tmp_path))["band_settle_max_us"] == pytest.approx(0.4 * math.log(40), rel=0.02)


def test_low_code_edge_rejects_an_unsettled_start_or_missing_code(tmp_path):
    low_code_tables(tmp_path, (200e-9, 100e-9, 50e-9), mirror_end=0.51)
    with pytest.raises(figures.MeasureError):
        post.low_code_edge(str(tmp_path))
    low_code_tables(tmp_path, (200e-9, 100e-9, 50e-9))
    os.remove(tmp_path / "edge_4.txt")
    with pytest.raises(TableError):
        post.low_code_edge(str(tmp_path))

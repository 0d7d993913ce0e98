# Tests of the model bench and of the model
import math
import shutil
import subprocess

import pytest

from measure import figures, model
from measure.waves import TableError

from tests.test_measure import write_table


def trim_row(unit, step):
    return [16 * unit * (1 + step * (code - 16)) for code in range(32)]


def weighted_row(unit, weights):
    return [16 * unit * model.trim_law(weights, code) for code in range(32)]


def delayed_step(delay, tau, release=0.2e-6, final=1.26e-3, stop=2.2e-6, points=4401):
    times = [stop * index / (points - 1) for index in range(points)]
    current = [0.0 if time < release + delay else final * (1 - math.exp(-(time - release - delay) / tau)) for time in times]
    enable = [0.0 if time < release else 1.8 for time in times]
    return {"time": times, "isink": current, "release": enable, "vdd": [1.8] * points}


# Unit current, trim weights and steps
def test_unit_known_answer(tmp_path):
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": trim_row(0.62e-6, 0.01)})
    result = model.unit_figures(str(tmp_path))
    assert result["unit_current_ua"] == pytest.approx(0.62, rel=1e-6)
    assert result["trim_step_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["trim_step_max_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["trim_step_min_pct"] == pytest.approx(1.0, rel=1e-6)
    for bit in range(5):
        assert result[f"trim_weight{bit}_pct"] == pytest.approx(2 ** bit, rel=1e-6)
    assert result["trim_law_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_unit_doubled_step(tmp_path):
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": trim_row(0.62e-6, 0.02)})
    result = model.unit_figures(str(tmp_path))
    assert result["trim_step_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["trim_weight4_pct"] == pytest.approx(32.0, rel=1e-6)


def test_unit_weights_of_unequal_bits(tmp_path):
    weights = [0.011, 0.019, 0.041, 0.079, 0.162]
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": weighted_row(0.62e-6, weights)})
    result = model.unit_figures(str(tmp_path))
    for bit, weight in enumerate(weights):
        assert result[f"trim_weight{bit}_pct"] == pytest.approx(weight * 100, rel=1e-6)
    # Steps: 0 to 1 gains bit 0, 15 to 16 swaps bits 0 to 3 for bit 4, 1 to 2 swaps bit 0 for bit 1
    assert result["trim_step_max_pct"] == pytest.approx((0.162 - 0.011 - 0.019 - 0.041 - 0.079) * 100, rel=1e-6)
    assert result["trim_step_min_pct"] == pytest.approx((0.019 - 0.011) * 100, rel=1e-6)


def test_unit_half_weight_msb_steps_down(tmp_path):
    weights = [0.01, 0.02, 0.04, 0.08, 0.08]
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": weighted_row(0.62e-6, weights)})
    result = model.unit_figures(str(tmp_path))
    assert result["trim_step_min_pct"] == pytest.approx(-7.0, rel=1e-6)
    assert result["trim_step_max_pct"] == pytest.approx(1.0, rel=1e-6)
    assert 0.5 < result["trim_step_pct"] < 1.2


def test_unit_law_error_of_a_bowed_row(tmp_path):
    row = trim_row(0.62e-6, 0.01)
    row[5] *= 1.002
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": row})
    assert model.unit_figures(str(tmp_path))["trim_law_error_pct"] == pytest.approx(0.2 * 0.89, rel=0.01)


def test_unit_rejects_a_falling_trim_or_missing_codes(tmp_path):
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": trim_row(0.62e-6, -0.01)})
    with pytest.raises(figures.MeasureError):
        model.unit_figures(str(tmp_path))
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(31)), "irow": trim_row(0.62e-6, 0.01)[:31]})
    with pytest.raises(figures.MeasureError):
        model.unit_figures(str(tmp_path))
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": [0.0] * 32})
    with pytest.raises(figures.MeasureError):
        model.unit_figures(str(tmp_path))


def test_unit_fails_on_missing_or_garbled_table(tmp_path):
    with pytest.raises(TableError):
        model.unit_figures(str(tmp_path))
    (tmp_path / "unit.txt").write_text("v-sweep irow\n0 1e-5\n1 garbage\n")
    with pytest.raises(TableError):
        model.unit_figures(str(tmp_path))


def test_trim_law():
    weights = [0.011, 0.019, 0.041, 0.079, 0.162]
    assert model.trim_law(weights, 16) == pytest.approx(1.0)
    assert model.trim_law(weights, 0) == pytest.approx(1 - 0.162)
    assert model.trim_law(weights, 31) == pytest.approx(1 + 0.011 + 0.019 + 0.041 + 0.079)
    assert model.trim_law(weights, 5) == pytest.approx(1 + 0.011 + 0.041 - 0.162)


# Mirror gain
def test_gain_known_answer_and_bad_input(tmp_path):
    write_table(tmp_path / "gain.txt", {"iin": [157.5e-6], "icath": [1.26e-3]})
    assert model.gain_figures(str(tmp_path))["mirror_gain"] == pytest.approx(8.0, rel=1e-9)
    write_table(tmp_path / "gain.txt", {"iin": [1.26e-3], "icath": [157.5e-6]})
    assert model.gain_figures(str(tmp_path))["mirror_gain"] == pytest.approx(0.125, rel=1e-9)
    write_table(tmp_path / "gain.txt", {"iin": [0.0], "icath": [1.26e-3]})
    with pytest.raises(figures.MeasureError):
        model.gain_figures(str(tmp_path))
    write_table(tmp_path / "gain.txt", {"iin": [157.5e-6, 157.5e-6], "icath": [1.26e-3, 1.26e-3]})
    with pytest.raises(figures.MeasureError):
        model.gain_figures(str(tmp_path))
    (tmp_path / "gain.txt").unlink()
    with pytest.raises(TableError):
        model.gain_figures(str(tmp_path))


# Steps from idle
def test_step_known_answer(tmp_path):
    write_table(tmp_path / "step.txt", delayed_step(60e-9, 20e-9))
    result = model.step_figures(str(tmp_path), 255)
    assert result["step255_delay_ns"] == pytest.approx(60.0, abs=1.0)
    assert result["step255_settle_ns"] == pytest.approx(20.0, rel=0.02)
    assert result["step255_band_ns"] == pytest.approx(60.0 + 20.0 * math.log(40), rel=0.01)


def test_step_doubled_delay_or_time_constant(tmp_path):
    write_table(tmp_path / "step.txt", delayed_step(120e-9, 20e-9))
    result = model.step_figures(str(tmp_path), 1)
    assert result["step1_delay_ns"] == pytest.approx(120.0, abs=1.0)
    assert result["step1_settle_ns"] == pytest.approx(20.0, rel=0.02)
    write_table(tmp_path / "step.txt", delayed_step(60e-9, 40e-9))
    result = model.step_figures(str(tmp_path), 1)
    assert result["step1_delay_ns"] == pytest.approx(60.0, abs=1.5)
    assert result["step1_settle_ns"] == pytest.approx(40.0, rel=0.02)


def test_step_without_dead_time(tmp_path):
    write_table(tmp_path / "step.txt", delayed_step(0.0, 30e-9))
    result = model.step_figures(str(tmp_path), 16)
    assert result["step16_delay_ns"] == pytest.approx(0.0, abs=1.0)
    assert result["step16_settle_ns"] == pytest.approx(30.0, rel=0.02)


def test_step_times_from_the_rising_enable(tmp_path):
    wave = delayed_step(60e-9, 20e-9)
    wave["release"] = [1.8 - value for value in wave["release"]]
    write_table(tmp_path / "step.txt", wave)
    with pytest.raises(figures.MeasureError):
        model.step_figures(str(tmp_path), 255)


def test_step_must_settle_within_the_run(tmp_path):
    write_table(tmp_path / "step.txt", delayed_step(60e-9, 600e-9))
    with pytest.raises(figures.MeasureError):
        model.step_figures(str(tmp_path), 255)


def test_step_fails_on_a_missing_table_or_no_current(tmp_path):
    with pytest.raises(TableError):
        model.step_figures(str(tmp_path), 255)
    wave = delayed_step(60e-9, 20e-9)
    wave["isink"] = [-value for value in wave["isink"]]
    write_table(tmp_path / "step.txt", wave)
    with pytest.raises(figures.MeasureError):
        model.step_figures(str(tmp_path), 255)


def test_step_length():
    assert model.step_length(1) == pytest.approx(152e-6)
    assert model.step_length(255) == pytest.approx(2e-6 + 150e-6 / 255)


# Discharge legs and the trip
def test_legs_known_answer_in_either_order(tmp_path):
    write_table(tmp_path / "legs.txt", {"across": [0.65], "ileg1": [0.65 / 4.9e3], "ileg2": [0.65 / 4.2e3], "ileg3": [0.65 / 1e3]})
    result = model.leg_figures(str(tmp_path))
    assert result == pytest.approx({"leg1_kohm": 4.9, "leg2_kohm": 4.2, "leg3_kohm": 1.0})
    write_table(tmp_path / "legs.txt", {"across": [0.65], "ileg1": [0.65 / 1e3], "ileg2": [0.65 / 4.2e3], "ileg3": [0.65 / 4.9e3]})
    result = model.leg_figures(str(tmp_path))
    assert result == pytest.approx({"leg1_kohm": 1.0, "leg2_kohm": 4.2, "leg3_kohm": 4.9})


def test_legs_reject_bad_input(tmp_path):
    write_table(tmp_path / "legs.txt", {"across": [0.65], "ileg1": [-1e-4], "ileg2": [1e-4], "ileg3": [1e-4]})
    with pytest.raises(figures.MeasureError):
        model.leg_figures(str(tmp_path))
    write_table(tmp_path / "legs.txt", {"across": [-0.65], "ileg1": [1e-4], "ileg2": [1e-4], "ileg3": [1e-4]})
    with pytest.raises(figures.MeasureError):
        model.leg_figures(str(tmp_path))
    write_table(tmp_path / "legs.txt", {"across": [0.65], "ileg1": [1e-4], "ileg2": [1e-4]})
    with pytest.raises(TableError):
        model.leg_figures(str(tmp_path))


def test_trip_known_answer(tmp_path):
    currents = [1.27e-3 + 1e-7 * index for index in range(201)]
    cmp = [1.8 if current < 1.2808e-3 else 0.0 for current in currents]
    write_table(tmp_path / "trip.txt", {"time": list(range(201)), "cmp": cmp, "vdd": [1.8] * 201, "ical": currents})
    assert model.trip_figures(str(tmp_path))["trip_current_ma"] == pytest.approx(1.2808, abs=1e-4)
    write_table(tmp_path / "trip.txt", {"time": list(range(201)), "cmp": cmp, "vdd": [1.8] * 201, "ical": currents[::-1]})
    with pytest.raises(figures.MeasureError):
        model.trip_figures(str(tmp_path))


# Reference and agreement
def test_reference_known_answer_and_bad_input(tmp_path):
    write_table(tmp_path / "reference.txt", {"icath": [1.2617e-3]})
    assert model.reference_figures(str(tmp_path))["transistor_fs_ma"] == pytest.approx(1.2617, rel=1e-9)
    write_table(tmp_path / "reference.txt", {"icath": [-1.2617e-3]})
    with pytest.raises(figures.MeasureError):
        model.reference_figures(str(tmp_path))
    write_table(tmp_path / "reference.txt", {"isink": [1.2617e-3]})
    with pytest.raises(TableError):
        model.reference_figures(str(tmp_path))


def test_agreement_either_order():
    assert model.agreement_pct(1.01, 1.0) == pytest.approx(1.0, rel=1e-9)
    assert model.agreement_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-5)
    assert model.agreement_pct(2.0, 1.0) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(figures.MeasureError):
        model.agreement_pct(0.0, 1.0)


def test_printed_value():
    text = "model: code 255 on cathode 1\ncathode_current = 1.262608647e-03\n"
    assert model.printed_value(text, "cathode_current") == pytest.approx(1.262608647e-3)
    for bad in ("", "cathode_current = nan\n", "cathode_current = abc\n", text + text):
        with pytest.raises(figures.MeasureError):
            model.printed_value(bad, "cathode_current")


def test_check_log():
    model.check_log("Note: iin: dc value used for op\nNo. of Data Rows : 1\n", "deck")
    for bad in ("Error: no such vector vdd\n", "ERROR: fatal error in ngspice, exit(1)\n",
                "doAnalyses: TRAN:  Timestep too small\n", "tran simulation(s) aborted\n"):
        with pytest.raises(model.SimulationError):
            model.check_log(bad, "deck")


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() != 0


def test_main_fails_when_a_deck_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model.main() == 1


# The model in Icarus and Verilator
PARAMETERS = {
    "UnitCurrent": 0.6e-6, "TrimWeight0": 0.01, "TrimWeight1": 0.02, "TrimWeight2": 0.04, "TrimWeight3": 0.08,
    "TrimWeight4": 0.16, "MirrorGain": 8.0, "Delay1": 7e-6, "Delay16": 0.6e-6, "Delay255": 60e-9, "Settle1": 1e-6,
    "Settle16": 85e-9, "Settle255": 12e-9, "TripCurrent": 1.28e-3, "Leg1Resistance": 4.7e3, "Leg2Resistance": 4.0e3,
    "Leg3Resistance": 0.9e3,
}


def test_model_full_scale_in_icarus(tmp_path):
    parameters = dict(PARAMETERS)
    assert model.run_model(str(tmp_path), parameters) == pytest.approx(255 * 0.6e-6 * 8.0, rel=1e-9)
    parameters["MirrorGain"] = 16.0
    assert model.run_model(str(tmp_path), parameters) == pytest.approx(255 * 0.6e-6 * 16.0, rel=1e-9)


def test_model_needs_its_measured_parameters(tmp_path):
    for name in ("MirrorGain", "TripCurrent", "Delay16", "Leg3Resistance", "TrimWeight4"):
        parameters = {key: value for key, value in PARAMETERS.items() if key != name}
        with pytest.raises(model.SimulationError):
            model.run_model(str(tmp_path), parameters)


def test_model_checks_in_icarus(tmp_path):
    image = tmp_path / "hostim_model_tb.vvp"
    sources = [str(model.ROOT / "model" / "hostim_model.sv"), str(model.ROOT / "tests" / "model" / "hostim_model_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "model test: PASS" in result.stdout


def test_model_lints_in_verilator():
    assert shutil.which("verilator"), "verilator is not installed"
    parameters = [f"-G{key}={value}" for key, value in PARAMETERS.items()]
    command = ["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "hostim_model"] + parameters
    result = subprocess.run(command + [str(model.ROOT / "model" / "hostim_model.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_model_parameters_in_si_units():
    result = {"unit_current_ua": 0.62, "mirror_gain": 7.98, "trip_current_ma": 1.2808}
    result.update({f"trim_weight{bit}_pct": 2.0 ** bit for bit in range(5)})
    result.update({f"step{code}_delay_ns": 1000.0 / code for code in (1, 16, 255)})
    result.update({f"step{code}_settle_ns": 100.0 / code for code in (1, 16, 255)})
    result.update({"leg1_kohm": 4.7, "leg2_kohm": 4.0, "leg3_kohm": 0.9})
    parameters = model.model_parameters(result)
    assert parameters["UnitCurrent"] == pytest.approx(0.62e-6)
    assert parameters["TrimWeight3"] == pytest.approx(0.08)
    assert parameters["Delay16"] == pytest.approx(62.5e-9)
    assert parameters["Settle255"] == pytest.approx(100e-9 / 255)
    assert parameters["TripCurrent"] == pytest.approx(1.2808e-3)
    assert parameters["Leg2Resistance"] == pytest.approx(4.0e3)
    assert set(parameters) == set(PARAMETERS)

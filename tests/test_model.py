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


def first_order(tau, release=0.2e-6, final=1.26e-3, stop=2.2e-6, points=2201):
    times = [stop * index / (points - 1) for index in range(points)]
    current = [0.0 if time < release else final * (1 - math.exp(-(time - release) / tau)) for time in times]
    enable = [0.0 if time < release else 1.8 for time in times]
    return {"time": times, "isink": current, "release": enable, "vdd": [1.8] * points}


# Unit current and trim step
def test_unit_known_answer(tmp_path):
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": trim_row(0.62e-6, 0.01)})
    result = model.unit_figures(str(tmp_path))
    assert result["unit_current_ua"] == pytest.approx(0.62, rel=1e-6)
    assert result["trim_step_pct"] == pytest.approx(1.0, rel=1e-6)


def test_unit_doubled_step(tmp_path):
    write_table(tmp_path / "unit.txt", {"v-sweep": list(range(32)), "irow": trim_row(0.62e-6, 0.02)})
    assert model.unit_figures(str(tmp_path))["trim_step_pct"] == pytest.approx(2.0, rel=1e-6)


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


# Mirror gain and settling
def write_output(folder, current_in, current_out, wave):
    write_table(folder / "gain.txt", {"iin": [current_in], "icath": [current_out]})
    write_table(folder / "settle.txt", wave)


def test_output_known_answer(tmp_path):
    write_output(tmp_path, 157.5e-6, 1.26e-3, first_order(20e-9))
    result = model.output_figures(str(tmp_path))
    assert result["mirror_gain"] == pytest.approx(8.0, rel=1e-9)
    assert result["settle_time_ns"] == pytest.approx(20.0, rel=0.01)
    assert result["edge_ns"] == pytest.approx(20.0 * math.log(40), rel=0.01)


def test_output_doubled_time_constant(tmp_path):
    write_output(tmp_path, 157.5e-6, 1.26e-3, first_order(40e-9))
    assert model.output_figures(str(tmp_path))["settle_time_ns"] == pytest.approx(40.0, rel=0.01)


def test_output_times_from_the_rising_enable(tmp_path):
    wave = first_order(20e-9)
    wave["release"] = [1.8 - value for value in wave["release"]]
    write_output(tmp_path, 157.5e-6, 1.26e-3, wave)
    with pytest.raises(figures.MeasureError):
        model.output_figures(str(tmp_path))


def test_output_step_must_end_at_the_operating_point(tmp_path):
    write_output(tmp_path, 157.5e-6, 1.26e-3, first_order(20e-9, final=1.20e-3))
    with pytest.raises(figures.MeasureError):
        model.output_figures(str(tmp_path))


def test_output_rejects_bad_operating_points(tmp_path):
    write_output(tmp_path, 0.0, 1.26e-3, first_order(20e-9))
    with pytest.raises(figures.MeasureError):
        model.output_figures(str(tmp_path))
    write_table(tmp_path / "gain.txt", {"iin": [157.5e-6, 157.5e-6], "icath": [1.26e-3, 1.26e-3]})
    with pytest.raises(figures.MeasureError):
        model.output_figures(str(tmp_path))
    write_table(tmp_path / "gain.txt", {"iin": [157.5e-6], "icath": [1.26e-3]})
    (tmp_path / "settle.txt").unlink()
    with pytest.raises(TableError):
        model.output_figures(str(tmp_path))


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
def test_model_full_scale_in_icarus(tmp_path):
    parameters = {"UnitCurrent": 0.6e-6, "TrimStep": 0.01, "MirrorGain": 8.0, "SettleTime": 20e-9}
    assert model.run_model(str(tmp_path), parameters) == pytest.approx(255 * 0.6e-6 * 8.0, rel=1e-9)
    parameters["MirrorGain"] = 16.0
    assert model.run_model(str(tmp_path), parameters) == pytest.approx(255 * 0.6e-6 * 16.0, rel=1e-9)


def test_model_needs_its_measured_parameters(tmp_path):
    with pytest.raises(model.SimulationError):
        model.run_model(str(tmp_path), {"UnitCurrent": 0.6e-6, "TrimStep": 0.01, "MirrorGain": 8.0})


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
    parameters = ["-GUnitCurrent=0.625e-6", "-GTrimStep=0.01", "-GMirrorGain=8.0", "-GSettleTime=50e-9"]
    command = ["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "hostim_model"] + parameters
    result = subprocess.run(command + [str(model.ROOT / "model" / "hostim_model.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_model_parameters_in_si_units():
    parameters = model.model_parameters({"unit_current_ua": 0.62, "trim_step_pct": 0.99, "mirror_gain": 7.98, "settle_time_ns": 15.7})
    assert parameters == pytest.approx({"UnitCurrent": 0.62e-6, "TrimStep": 0.0099, "MirrorGain": 7.98, "SettleTime": 15.7e-9})

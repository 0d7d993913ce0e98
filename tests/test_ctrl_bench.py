# Tests of the controller bench's driver
import shutil
import subprocess

import pytest

from measure import ctrl_bench, figures
from tests.test_model import PARAMETERS

LOG = """ctrl_bench: unit current 6.2e-07 A
case power_up: running at 0.000 ms
case power_up: 0 failed checks
case discharge: running at 1143.930 ms
FAIL discharge: step 1 peaks at 272.1 uA, limit 127.5 uA
FAIL discharge: leg 1 closes on edge 0 after the end, expected 1
case discharge: 2 failed checks
case stim_window (a known miss): running at 1233.344 ms
MISS stim_window: no cathode current within 20 ms of the pulse's end, got 0.001275 A
case stim_window: 1 failed checks
ctrl_bench: 40 checks, 2 failed, 1 known misses
"""


def test_tally_known_answer():
    counts = ctrl_bench.tally(LOG, "ctrl_bench")
    assert counts["checks"] == 40
    assert counts["failed"] == [
        "FAIL discharge: step 1 peaks at 272.1 uA, limit 127.5 uA",
        "FAIL discharge: leg 1 closes on edge 0 after the end, expected 1",
    ]
    assert counts["missed"] == [
        "MISS stim_window: no cathode current within 20 ms of the pulse's end, got 0.001275 A"]


def test_tally_keeps_failures_and_misses_apart():
    swapped = LOG.replace("FAIL discharge", "MISS discharge").replace("MISS stim", "FAIL stim")
    swapped = swapped.replace("2 failed, 1 known misses", "1 failed, 2 known misses")
    counts = ctrl_bench.tally(swapped, "ctrl_bench")
    assert len(counts["failed"]) == 1 and len(counts["missed"]) == 2


def test_tally_rejects_a_summary_that_disagrees():
    for summary in ("40 checks, 1 failed, 1 known misses", "40 checks, 3 failed, 1 known misses",
                    "40 checks, 2 failed, 0 known misses", "40 checks, 2 failed, 2 known misses"):
        with pytest.raises(figures.MeasureError):
            ctrl_bench.tally(LOG.replace("40 checks, 2 failed, 1 known misses", summary), "ctrl_bench")


def test_tally_rejects_missing_or_garbled_logs():
    cut = LOG.rsplit("ctrl_bench:", 1)[0]
    for text in ("", cut, LOG + LOG, LOG.replace("FAIL discharge:", "FAIL discharge"),
                 LOG.replace("40 checks", "forty checks"), LOG.replace("40 checks, 2", "0 checks, 2")):
        with pytest.raises(figures.MeasureError):
            ctrl_bench.tally(text, "ctrl_bench")
    with pytest.raises(figures.MeasureError):
        ctrl_bench.tally(LOG, "ctrl_bench_trim")


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert ctrl_bench.main() != 0


def test_main_fails_when_a_deck_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert ctrl_bench.main() == 1
    assert "failures =" not in capsys.readouterr().out


@pytest.mark.parametrize("top", list(ctrl_bench.TOPS))
def test_bench_lints_in_verilator(top):
    assert shutil.which("verilator"), "verilator is not installed"
    parameters = [f"-G{key}={value}" for key, value in PARAMETERS.items()]
    command = ["verilator", "--lint-only", "--timing", "--timescale", "1ns/1ps", "--top-module", top] + parameters
    sources = [str(source) for source in ctrl_bench.SOURCES] + [str(ctrl_bench.ROOT / "benches" / f"{top}.sv")]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

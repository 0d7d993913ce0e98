# Tests of the controller's reset test
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "unreset_trim.patch")


def count_unknown(rtl, build):
    run = subprocess.run(
        ["make", "-s", "-C", ROOT, "ctrl-reset", f"RESET_RTL={rtl}", f"RESET_BUILD={build}"],
        capture_output=True, text=True, timeout=300)
    print(run.stdout)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, flags=re.M)
    return run.returncode, [int(value) for value in found]


def test_controller_has_no_unknown_output(tmp_path):
    status, counts = count_unknown(os.path.join(ROOT, "rtl", "hostim_ctrl.sv"), tmp_path)
    assert status == 0
    assert counts == [0]


def test_unreset_trim_counts_its_five_bits(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s"], stdin=patch, cwd=copy, check=True)
    status, counts = count_unknown(copy / "rtl" / "hostim_ctrl.sv", tmp_path / "build")
    assert status == 0
    assert counts == [5]


def test_missing_controller_fails(tmp_path):
    status, counts = count_unknown(tmp_path / "absent.sv", tmp_path)
    assert status != 0
    assert counts == []

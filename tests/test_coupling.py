# Tests of the coupling sums of an extracted netlist
import pytest

from measure import coupling
from measure.figures import MeasureError

NETLIST = """* test array
.subckt dac_array VDD VSS IOUT DUMP
C0 IOUT column3 2e-15
C1 column4 IOUT 1e-15
C2 DUMP column3 0.5e-15
C3 IOUT row2 4e-15
C4 IOUT VSS 8e-15
C5 x_r1_c2_pull IOUT 16e-15
C6 DUMP x_r1_c2_on_b 3e-15
C7 column3 column4 64e-15
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "dac_array.spice"
    path.write_text(text)
    return str(path)


# Sums with the net on either side of each capacitor
def test_known_sums(tmp_path):
    capacitors = coupling.read_capacitors(write(tmp_path, NETLIST))
    assert len(capacitors) == 8
    assert coupling.coupling(capacitors, "IOUT", coupling.GROUPS["column lines"]) == pytest.approx(3e-15)
    assert coupling.coupling(capacitors, "DUMP", coupling.GROUPS["column lines"]) == pytest.approx(0.5e-15)
    assert coupling.coupling(capacitors, "IOUT", coupling.GROUPS["row lines"]) == pytest.approx(4e-15)
    assert coupling.coupling(capacitors, "IOUT", coupling.GROUPS["decoder pull nodes"]) == pytest.approx(16e-15)
    assert coupling.coupling(capacitors, "DUMP", coupling.GROUPS["switch gates"]) == pytest.approx(3e-15)
    assert coupling.coupling(capacitors, "IOUT", coupling.GROUPS["all wiring"]) == pytest.approx(31e-15)


def test_whole_names_only(tmp_path):
    capacitors = coupling.read_capacitors(write(tmp_path, NETLIST + "C8 IOUT xcolumn_buffer3_mid 1e-15\n"))
    assert coupling.coupling(capacitors, "IOUT", coupling.GROUPS["column lines"]) == pytest.approx(3e-15)


# Missing and garbled input
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling.read_capacitors(str(tmp_path / "missing.spice"))


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling.read_capacitors(write(tmp_path, NETLIST + "C9 IOUT column1 lots\n"))
    with pytest.raises(MeasureError):
        coupling.read_capacitors(write(tmp_path, NETLIST + "C9 IOUT 1e-15\n"))


def test_no_capacitors_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling.read_capacitors(write(tmp_path, ".subckt dac_array A B\n.ends\n"))


def test_absent_net_fails(tmp_path):
    capacitors = coupling.read_capacitors(write(tmp_path, NETLIST))
    with pytest.raises(MeasureError):
        coupling.coupling(capacitors, "OUT", coupling.GROUPS["column lines"])

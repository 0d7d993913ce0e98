# Tests of the row and column order computation
import os

import pytest

from layout import line_order

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT_SCRIPT = os.path.join(ROOT, "layout", "dac_array.tcl")


def gradient(name):
    return line_order.GRADIENTS[name]


# Known answers of the plain order
def test_plain_order_linear_y():
    # Rows 0 to 7 whole at code 128: 16 units of each row at its offset, less 128 mean units.
    # The 255 units sum to -7.5, so the mean is -1/34.
    curve = line_order.inl(line_order.NAMED["plain"], gradient("y"))
    assert curve[128] == pytest.approx(-512 + 128 / 34)
    assert curve[0] == 0 and curve[255] == pytest.approx(0, abs=1e-9)
    assert line_order.integral_error(line_order.NAMED["plain"], gradient("y")) == pytest.approx(512 - 64 / 17)


def test_plain_order_linear_x():
    # Columns 0 to 7 of the first row at code 8 sum to -32.
    curve = line_order.inl(line_order.NAMED["plain"], gradient("x"))
    assert curve[8] == pytest.approx(-32 + 8 / 34)
    assert line_order.integral_error(line_order.NAMED["plain"], gradient("x")) == pytest.approx(32 - 8 / 34)


def test_gradient_sign_flips_curve():
    rising = line_order.inl(line_order.NAMED["centre-out"], gradient("y"))
    falling = line_order.inl(line_order.NAMED["centre-out"], lambda row, column: -row)
    assert all(a == pytest.approx(-b) for a, b in zip(rising, falling))
    assert rising[1] == pytest.approx(-0.5 + 1 / 34)


def test_radial_known_orders():
    radial = gradient("radial")
    assert line_order.integral_error(line_order.NAMED["plain"], radial) == pytest.approx(1116.0, abs=0.05)
    assert line_order.integral_error(line_order.NAMED["centre-out"], radial) == pytest.approx(2161.7, abs=0.05)
    assert line_order.integral_error(line_order.NAMED["centre and edge pairs"], radial) == pytest.approx(672.3, abs=0.05)


def test_named_orders():
    assert line_order.NAMED["centre-out"][:4] == [7, 8, 6, 9]
    assert line_order.NAMED["centre-out"][-2:] == [0, 15]
    assert line_order.NAMED["centre and edge pairs"][:8] == [7, 8, 0, 15, 6, 9, 1, 14]


def test_fill_leaves_last_cell_off():
    cells = line_order.fill(line_order.NAMED["plain"])
    assert len(cells) == 255
    assert cells[0] == (0, 0) and cells[16] == (1, 0) and cells[-1] == (15, 14)


def test_spreads():
    assert line_order.SPREAD == {"x": 15, "y": 15, "diagonal": 30, "radial": 112}


# Garbled orders and files
@pytest.mark.parametrize("order", [list(range(15)), [0] * 16, list(range(1, 17)), list(range(17))])
def test_bad_order_fails(order):
    with pytest.raises(ValueError):
        line_order.fill(order)


def test_tcl_without_order_fails(tmp_path):
    script = tmp_path / "array.tcl"
    script.write_text("set lines 16\n")
    with pytest.raises(ValueError):
        line_order.read_tcl_order(str(script))
    script.write_text("set line_order {0 1 2}\n")
    with pytest.raises(ValueError):
        line_order.read_tcl_order(str(script))
    with pytest.raises(OSError):
        line_order.read_tcl_order(str(tmp_path / "missing.tcl"))


# The layout's own order
def test_layout_order_is_a_local_optimum():
    order = line_order.read_tcl_order(LAYOUT_SCRIPT)
    value = line_order.score(order)
    print(f"layout order {order} scores {value:.2f}")
    assert all(line_order.score(neighbour) >= value - 1e-9 for neighbour in line_order.neighbours(order))


def test_layout_order_beats_named_orders():
    order = line_order.read_tcl_order(LAYOUT_SCRIPT)
    for name, named in line_order.NAMED.items():
        for gradient_name, function in line_order.GRADIENTS.items():
            ours = line_order.integral_error(order, function)
            theirs = line_order.integral_error(named, function)
            print(f"{gradient_name}: layout {ours:.1f}, {name} {theirs:.1f}")
            assert ours < theirs

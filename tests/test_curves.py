# Tests of the datasheet curves and the area estimate
import importlib.util
import json
import math
import os
import shutil

import pytest

from measure import area, curves, figures, post
from measure.waves import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Ramp profile
def test_profile_known_step_either_order():
    currents = [float(code) for code in range(256)]
    for code in range(100, 256):
        currents[code] += 1.0
    lsb = 256.0 / 255
    profile = figures.ramp_profile(list(range(256)), currents)
    assert profile["dnl"][99] == pytest.approx(2 / lsb - 1, rel=1e-9)
    assert profile["dnl"][0] == pytest.approx(1 / lsb - 1, rel=1e-9)
    assert profile["inl"][0] == 0.0 and profile["inl"][255] == pytest.approx(0.0, abs=1e-9)
    assert profile["inl"][99] == pytest.approx(99 / lsb - 99, rel=1e-9)
    reverse = figures.ramp_profile(list(range(255, -1, -1)), currents[::-1])
    assert reverse == profile


def test_profile_agrees_with_ramp_figures():
    currents = [code + 2.0 * math.sin(math.pi * code / 255) for code in range(256)]
    profile = figures.ramp_profile(list(range(256)), currents)
    result = figures.ramp_figures(list(range(256)), currents)
    assert max(abs(value) for value in profile["inl"]) == pytest.approx(2.0, rel=1e-3)
    assert max(abs(value) for value in profile["dnl"]) == result["dnl_max_lsb"]
    assert min(profile["steps"]) == result["min_step_lsb"]
    with pytest.raises(figures.MeasureError):
        figures.ramp_profile([0, 1, 2], [2.0, 1.0, 0.0])


def test_ramp_curve_takes_the_swept_again_codes(tmp_path):
    codes = list(range(255, -1, -1))
    currents = [code * 5e-6 for code in codes]
    currents[codes.index(63)] = 2.57e-3
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": currents})
    assert max(curves.ramp_profile(str(tmp_path))["dnl"]) > 100
    write_table(tmp_path / "ramp_fix.txt", {"v-sweep": [64, 63, 62], "isink_fix": [64 * 5e-6, 63 * 5e-6, 62 * 5e-6]})
    profile = curves.ramp_profile(str(tmp_path))
    assert max(abs(value) for value in profile["dnl"]) == pytest.approx(0.0, abs=1e-9)
    assert max(abs(value) for value in profile["dnl"]) == pytest.approx(post.dac_ramp(str(tmp_path))["dnl_max_lsb"])


def test_ramp_curve_doubled_step(tmp_path):
    codes = list(range(256))
    currents = [code * 5e-6 for code in codes]
    currents[200:] = [current + 5e-6 for current in currents[200:]]
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": currents})
    profile = curves.ramp_profile(str(tmp_path))
    assert profile["dnl"][199] == pytest.approx(2 * 255 / 256 - 1, rel=1e-6)
    assert profile["inl"][199] == pytest.approx(-199 / 256, rel=1e-6)
    assert -profile["inl"][199] == pytest.approx(post.dac_ramp(str(tmp_path))["inl_max_lsb"], rel=1e-9)


def test_ramp_curve_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(TableError):
        curves.ramp_profile(str(tmp_path))
    codes = list(range(256))
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes[:-1], "isink": [code * 5e-6 for code in codes[:-1]]})
    with pytest.raises(figures.MeasureError):
        curves.ramp_profile(str(tmp_path))
    write_table(tmp_path / "ramp.txt", {"v-sweep": codes, "isink": [code * 5e-6 for code in codes]})
    write_table(tmp_path / "ramp_fix.txt", {"v-sweep": [63.5], "isink_fix": [1e-3]})
    with pytest.raises(figures.MeasureError):
        curves.ramp_profile(str(tmp_path))
    (tmp_path / "ramp_fix.txt").write_text("v-sweep isink_fix\n63 nan\n")
    with pytest.raises(TableError):
        curves.ramp_profile(str(tmp_path))


# Pulse edge
def edge_table(folder, tau):
    times = [index * 1e-9 for index in range(4001)]
    values = [0.0 if time < 1e-6 else 1.2e-3 * (1 - math.exp(-(time - 1e-6) / tau)) for time in times]
    release = [0.0 if time < 1e-6 else 1.8 for time in times]
    flat = [1.0] * len(times)
    write_table(folder / "edge.txt", {"time": times, "isink": values, "release": release, "vdd": [1.8] * len(times),
                                      "vbp": flat, "vbpc": flat, "vcommon": flat})


def test_edge_curve_known_answer(tmp_path):
    edge_table(tmp_path, 150e-9)
    edge = curves.edge_curve(str(tmp_path))
    assert edge["time"][0] == pytest.approx(-1e-6, rel=1e-3)
    assert edge["final"] == pytest.approx(1.2e-3, rel=1e-3)
    assert edge["settle"] == pytest.approx(150e-9 * math.log(40), rel=0.02)
    assert edge["band_settle"] == pytest.approx(edge["settle"])
    edge_table(tmp_path, 300e-9)
    assert curves.edge_curve(str(tmp_path))["settle"] == pytest.approx(2 * edge["settle"], rel=0.02)


def test_edge_curve_fails_on_missing_columns(tmp_path):
    with pytest.raises(TableError):
        curves.edge_curve(str(tmp_path))
    write_table(tmp_path / "edge.txt", {"time": [0.0, 1e-6], "isink": [0.0, 1e-3], "vdd": [1.8, 1.8]})
    with pytest.raises(TableError):
        curves.edge_curve(str(tmp_path))


# Discharge
def discharge_waves(edges):
    times = [index * 10e-6 for index in range(2401)]
    release = [1.8 if 0.1e-3 <= time < 1.1e-3 else 0.0 for time in times]
    legs = [[1.8 if time >= edge else 0.0 for time in times] for edge in edges]
    current = [-100e-6 if time >= edges[0] else 1.275e-3 * release[index] / 1.8 for index, time in enumerate(times)]
    vcap = [0.65 * math.exp(-max(0.0, time - 1.1e-3) / 4e-3) for time in times]
    return {"time": times, "ielectrode": current, "vcap": vcap, "release": release,
            "dis0": legs[0], "dis1": legs[1], "dis2": legs[2], "vdd": [1.8] * len(times)}


def test_discharge_curve_known_edges(tmp_path):
    write_table(tmp_path / "discharge.txt", discharge_waves([1.105e-3, 6.605e-3, 10.605e-3]))
    wave = curves.discharge_curve(str(tmp_path))
    assert wave["pulse"] == pytest.approx(1e-3, rel=1e-3)
    assert wave["legs"] == pytest.approx([10e-6, 5.51e-3, 9.51e-3], abs=1e-7)
    assert wave["time"][0] == pytest.approx(-1.095e-3, rel=1e-6)
    assert wave["vcap"][-1] == pytest.approx(0.65 * math.exp(-(24e-3 - 1.1e-3) / 4e-3), rel=1e-6)


def test_discharge_curve_fails_on_swapped_legs_or_missing_file(tmp_path):
    with pytest.raises(TableError):
        curves.discharge_curve(str(tmp_path))
    write_table(tmp_path / "discharge.txt", discharge_waves([1.105e-3, 10.605e-3, 6.605e-3]))
    with pytest.raises(figures.MeasureError):
        curves.discharge_curve(str(tmp_path))


# Trim search
def channel_waves(codes):
    indices = range(400)
    table = {"time": [index * 0.1e-6 for index in indices], "vdd": [1.8] * 400, "vref": [1.29] * 400}
    table["en"] = [1.8 if index >= 50 else 0.0 for index in indices]
    table["ready"] = [1.8 if index >= 50 + 40 * len(codes) else 0.0 for index in indices]
    words = [codes[min(len(codes) - 1, max(0, (index - 50) // 40))] for index in indices]
    table["vcal"] = [1.29 + 0.005 * (16 - word) for word in words]
    for bit in range(5):
        table[f"trim{bit}"] = [1.8 if word >> bit & 1 else 0.0 for word in words]
    return table


def test_trim_curve_follows_the_search(tmp_path):
    write_table(tmp_path / "channel.txt", channel_waves([16, 24, 20, 18, 17]))
    search = curves.trim_curve(str(tmp_path))
    assert search["ready"] == pytest.approx(20e-6, abs=1e-9)
    assert [code for _, _, code in search["trim"]] == [16, 24, 20, 18, 17]
    assert search["trim"][1][0] == pytest.approx(4.05e-6, abs=1e-9)
    assert search["first_decision"] == pytest.approx(4.05e-6, abs=1e-9)
    assert search["final_trim"] == 17
    assert search["difference"][-1] == pytest.approx(-0.005, rel=1e-6)
    write_table(tmp_path / "channel.txt", channel_waves([16, 8, 12, 14, 15]))
    search = curves.trim_curve(str(tmp_path))
    assert search["final_trim"] == 15
    assert search["difference"][-1] == pytest.approx(0.005, rel=1e-6)


def test_trim_curve_skips_the_code_before_en(tmp_path):
    table = channel_waves([16, 24, 20])
    for bit in range(5):
        table[f"trim{bit}"][:20] = [0.0] * 20
    write_table(tmp_path / "channel.txt", table)
    search = curves.trim_curve(str(tmp_path))
    assert [code for _, _, code in search["trim"]] == [0, 16, 24, 20]
    assert search["first_decision"] == pytest.approx(4.05e-6, abs=1e-9)


def test_trim_curve_fails_without_a_decision(tmp_path):
    write_table(tmp_path / "channel.txt", channel_waves([16]))
    with pytest.raises(figures.MeasureError, match="never changes"):
        curves.trim_curve(str(tmp_path))


def test_trim_curve_fails_without_ready_or_file(tmp_path):
    with pytest.raises(TableError):
        curves.trim_curve(str(tmp_path))
    table = channel_waves([16, 24])
    table["ready"] = [0.0] * 400
    write_table(tmp_path / "channel.txt", table)
    with pytest.raises(figures.MeasureError):
        curves.trim_curve(str(tmp_path))


# Area
NETLIST = """* test netlist
.subckt leaf a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 m=1
XR1 a b b sky130_fd_pr__res_high_po w=5 l=10
+ mult=2
cwire a b 1p
.ends
.subckt twice a b
x1 a b leaf
x2 a
+ b leaf
.ends
.subckt top a b
xone a b leaf
xtwo a b twice
.ends
"""


def test_area_known_answer(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    subckts = area.read_netlist([str(tmp_path / "cells.spice")])
    assert area.device_area(subckts, "leaf") == pytest.approx(106.0)
    assert area.block_areas(subckts, "top") == pytest.approx({"leaf": 106.0, "twice": 212.0})
    (tmp_path / "cells.spice").write_text(NETLIST.replace("m=1", "m=2"))
    subckts = area.read_netlist([str(tmp_path / "cells.spice")])
    assert area.device_area(subckts, "leaf") == pytest.approx(112.0)


def test_area_drawn_cells_take_their_drawn_area(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"twice.area_um2": 500.0, "twice.wiring_fF": 7.0}}))
    rows, total = area.channel_area({"leaf": 106.0, "twice": 212.0}, area.drawn_areas(str(report)))
    assert rows == [("leaf", 106.0, 106.0 * area.LAYOUT_FACTOR, False), ("twice", 212.0, 500.0, True)]
    assert total == pytest.approx(500.0 + 106.0 * area.LAYOUT_FACTOR)


def test_area_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(area.MeasureError):
        area.read_netlist([str(tmp_path / "none.spice")])
    (tmp_path / "cells.spice").write_text(NETLIST.replace("x1 a b leaf", "x1 a b lost"))
    with pytest.raises(area.MeasureError):
        area.block_areas(area.read_netlist([str(tmp_path / "cells.spice")]), "top")
    (tmp_path / "cells.spice").write_text(NETLIST.replace("L=2 ", ""))
    with pytest.raises(area.MeasureError):
        area.device_area(area.read_netlist([str(tmp_path / "cells.spice")]), "leaf")
    (tmp_path / "cells.spice").write_text(NETLIST.replace("W=3", "W=3u"))
    with pytest.raises(area.MeasureError):
        area.device_area(area.read_netlist([str(tmp_path / "cells.spice")]), "leaf")
    (tmp_path / "report.json").write_text("{\"figures\": {\"dac_array.wiring_fF\": 7.0}}")
    with pytest.raises(area.MeasureError):
        area.drawn_areas(str(tmp_path / "report.json"))
    (tmp_path / "report.json").write_text("not json")
    with pytest.raises(area.MeasureError):
        area.drawn_areas(str(tmp_path / "report.json"))
    assert area.main(["area", str(tmp_path)]) == 1


# Plot script
def load_plots():
    spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plots_fail_on_missing_or_garbled_input(tmp_path, capsys):
    plots = load_plots()
    assert plots.main(["plots", str(tmp_path), str(tmp_path)]) == 1
    assert "is not a folder" in capsys.readouterr().err

    # Give one ramp a garbled table
    corners, rows = plots.read_limits()
    folder = tmp_path / "hostim" / "spec" / "dac_ramp" / f"{corners[0]}_sample_1"
    folder.mkdir(parents=True)
    (folder / "ramp.txt").write_text("v-sweep isink\n255 1.2e-3 7\n")
    assert plots.main(["plots", str(tmp_path), str(tmp_path)]) == 1
    assert "ramp.txt:2" in capsys.readouterr().err
    assert plots.main(["plots", str(tmp_path)]) == 2


def test_plots_need_the_limit_rows(tmp_path):
    plots = load_plots()
    shutil.copy(plots.LIMITS, tmp_path / "limits.toml")
    assert plots.read_limits(str(tmp_path / "limits.toml"))[0] == ["tt", "ss_cold", "ff_hot"]
    text = (tmp_path / "limits.toml").read_text().replace('name = "dnl"', 'name = "dnl_renamed"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(figures.MeasureError):
        plots.read_limits(str(tmp_path / "limits.toml"))
    (tmp_path / "limits.toml").write_text("[[corner]\n")
    with pytest.raises(figures.MeasureError):
        plots.read_limits(str(tmp_path / "limits.toml"))


# Controller die area
DEF_TEXT = """VERSION 5.8 ;
DESIGN hostim_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 131920 131920 ) ;
COMPONENTS 0 ;
END COMPONENTS
END DESIGN
"""


def test_die_area_known_answer(tmp_path):
    layout = tmp_path / "6_final.def"
    layout.write_text(DEF_TEXT)
    assert area.die_area(str(layout)) == pytest.approx(131.92 * 131.92)
    layout.write_text(DEF_TEXT.replace("MICRONS 1000", "MICRONS 2000"))
    assert area.die_area(str(layout)) == pytest.approx(131.92 * 131.92 / 4)

    # An L-shaped die, its corners given either way round
    shape = "( 0 0 ) ( 40000 0 ) ( 40000 10000 ) ( 10000 10000 ) ( 10000 30000 ) ( 0 30000 )"
    layout.write_text(DEF_TEXT.replace("( 0 0 ) ( 131920 131920 )", shape))
    assert area.die_area(str(layout)) == pytest.approx(40 * 10 + 10 * 20)
    reversed_shape = " ".join(reversed(shape.replace(") (", ")|(").split("|")))
    layout.write_text(DEF_TEXT.replace("( 0 0 ) ( 131920 131920 )", reversed_shape))
    assert area.die_area(str(layout)) == pytest.approx(600.0)


def test_die_area_fails_on_missing_or_garbled_def(tmp_path):
    layout = tmp_path / "6_final.def"
    with pytest.raises(area.MeasureError):
        area.die_area(str(layout))
    for broken in (
        DEF_TEXT.replace("DIEAREA ( 0 0 ) ( 131920 131920 ) ;\n", ""),
        DEF_TEXT.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""),
        DEF_TEXT + "DIEAREA ( 0 0 ) ( 10 10 ) ;\n",
        DEF_TEXT.replace("( 131920 131920 )", "( 131.9 131920 )"),
        DEF_TEXT.replace(" ( 131920 131920 )", ""),
        DEF_TEXT.replace("( 131920 131920 )", "( 0 131920 )"),
        DEF_TEXT.replace("MICRONS 1000", "MICRONS thousand"),
    ):
        layout.write_text(broken)
        with pytest.raises(area.MeasureError):
            area.die_area(str(layout))


def test_area_fails_without_the_controller_layout(tmp_path, capsys):
    run = tmp_path / "signoff" / "hostim" / "spec" / "channel" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(NETLIST.replace(".subckt top", ".subckt hostim_channel"))
    (run / "run.sp").write_text("* deck\n")
    drawn = tmp_path / "signoff" / "hostim_array"
    drawn.mkdir()
    (drawn / "report.json").write_text(json.dumps({"figures": {"twice.area_um2": 500.0}}))
    assert area.main(["area", str(tmp_path / "signoff")]) == 1
    assert "6_final.def" in capsys.readouterr().err

    # Give the flow its routed layout beside the sign-off folder
    layout = tmp_path / "flow" / area.CONTROLLER_DEF
    layout.parent.mkdir(parents=True)
    layout.write_text(DEF_TEXT)
    assert area.main(["area", str(tmp_path / "signoff")]) == 0
    printed = capsys.readouterr().out
    assert "17,403  routed die" in printed
    assert f"{500.0 + 106.0 * area.LAYOUT_FACTOR + 131.92 * 131.92:>12,.0f}" in printed

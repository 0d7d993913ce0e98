# Channel area from a simulated netlist, the drawn cells and the routed controller
import json
import os
import re
import sys

from measure.figures import MeasureError

DEVICE_PREFIX = "sky130_fd_pr__"

# Allow three times the device area for diffusion, wells, guard rings and wiring
LAYOUT_FACTOR = 3.0

CONTROLLER_DEF = os.path.join("results", "sky130hd", "hostim_ctrl", "base", "6_final.def")
DEF_UNITS = re.compile(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;", re.MULTILINE)
DEF_DIE = re.compile(r"^\s*DIEAREA\s+(.*?);", re.MULTILINE | re.DOTALL)
DEF_POINT = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)")


def _logical_lines(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    lines = []
    for line in raw:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(paths):
    """Subcircuits of SPICE files as {name: [(instance, model, params)]}, instances of X lines only."""
    subckts = {}
    for path in paths:
        current = None
        for line in _logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if not names:
                    raise MeasureError(f"{path}: instance {words[0]} names no model")
                subckts[current].append((words[0], names[-1].lower(), params))
    if not subckts:
        raise MeasureError(f"no subcircuit in {', '.join(paths)}")
    return subckts


def _number(params, key, instance):
    try:
        return float(params[key])
    except KeyError as error:
        raise MeasureError(f"device {instance} has no {key}") from error
    except ValueError as error:
        raise MeasureError(f"device {instance}: {key}={params[key]} is not a number") from error


def device_area(subckts, name, known=None):
    """Sum of W x L of every kit device under a subcircuit, in the netlist's units squared."""
    known = {} if known is None else known
    if name in known:
        return known[name]
    if name not in subckts:
        raise MeasureError(f"subcircuit {name} is not in the netlist")
    total = 0.0
    for instance, model, params in subckts[name]:
        if model.startswith(DEVICE_PREFIX):
            count = float(params.get("m", 1)) * float(params.get("mult", 1))
            total += _number(params, "w", instance) * _number(params, "l", instance) * count
        else:
            total += device_area(subckts, model, known)
    known[name] = total
    return total


def block_areas(subckts, top):
    """Device area of each block instantiated in the top subcircuit, in order."""
    if top not in subckts:
        raise MeasureError(f"subcircuit {top} is not in the netlist")
    known = {}
    blocks = {}
    for instance, model, params in subckts[top]:
        if model.startswith(DEVICE_PREFIX):
            raise MeasureError(f"{top} holds the device {instance} outside any block")
        blocks[model] = blocks.get(model, 0.0) + device_area(subckts, model, known)
    return blocks


def drawn_areas(report_path):
    """Drawn area of each cell, from the figures CELL.area_um2 of a signoff report."""
    try:
        with open(report_path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise MeasureError(f"{report_path}: {error.strerror}") from error
    except ValueError as error:
        raise MeasureError(f"{report_path}: not JSON ({error})") from error
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise MeasureError(f"{report_path}: no figures")
    drawn = {}
    for key, value in figures.items():
        if key.endswith(".area_um2"):
            if not isinstance(value, (int, float)) or value <= 0:
                raise MeasureError(f"{report_path}: {key} is {value!r}")
            drawn[key[: -len(".area_um2")]] = float(value)
    if not drawn:
        raise MeasureError(f"{report_path}: no drawn area")
    return drawn


def die_area(def_path):
    """Die area of a routed DEF in um2, from its DIEAREA rectangle or polygon."""
    try:
        with open(def_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{def_path}: {error.strerror}") from error
    units = DEF_UNITS.findall(text)
    dies = DEF_DIE.findall(text)
    if len(units) != 1 or len(dies) != 1:
        raise MeasureError(f"{def_path}: expected one UNITS DISTANCE and one DIEAREA")
    try:
        scale = float(units[0])
    except ValueError as error:
        raise MeasureError(f"{def_path}: UNITS DISTANCE {units[0]} is not a number") from error
    if scale <= 0:
        raise MeasureError(f"{def_path}: UNITS DISTANCE is {units[0]}")

    # Take two points as opposite corners, more as a polygon
    points = [(int(x), int(y)) for x, y in DEF_POINT.findall(dies[0])]
    if DEF_POINT.sub("", dies[0]).strip():
        raise MeasureError(f"{def_path}: unreadable DIEAREA {dies[0].strip()!r}")
    if len(points) == 2:
        (x0, y0), (x1, y1) = points
        points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    if len(points) < 4:
        raise MeasureError(f"{def_path}: DIEAREA has {len(points)} points")
    twice = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    if twice == 0:
        raise MeasureError(f"{def_path}: DIEAREA is empty")
    return abs(twice) / 2 / scale**2


def channel_area(blocks, drawn):
    """Rows (block, device area, area, drawn) and the total, drawn cells at their drawn area."""
    rows = []
    for block, devices in blocks.items():
        if block in drawn:
            rows.append((block, devices, drawn[block], True))
        else:
            rows.append((block, devices, devices * LAYOUT_FACTOR, False))
    return rows, sum(area for _, _, area, _ in rows)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure.area BUILD_SIGNOFF_DIR [FLOW_DIR]", file=sys.stderr)
        return 2
    run = os.path.join(argv[1], "hostim", "spec", "channel", "tt")
    report = os.path.join(argv[1], "hostim_array", "report.json")
    flow = argv[2] if len(argv) == 3 else os.path.join(os.path.dirname(os.path.normpath(argv[1])), "flow")
    layout = os.path.join(flow, CONTROLLER_DEF)
    print(f"area from {run}, {report} and {layout}")
    try:
        subckts = read_netlist([os.path.join(run, "cells.spice"), os.path.join(run, "run.sp")])
        rows, total = channel_area(block_areas(subckts, "hostim_channel"), drawn_areas(report))
        controller = die_area(layout)
    except MeasureError as error:
        print(f"area failed: {error}", file=sys.stderr)
        return 1

    # Print one row a block
    print(f"{'block':<16}{'devices um2':>14}{'area um2':>12}  source")
    for block, devices, area, drawn in rows:
        source = "drawn" if drawn else f"{LAYOUT_FACTOR:g} x device area"
        print(f"{block:<16}{devices:>14,.0f}{area:>12,.0f}  {source}")
    print(f"{'analog channel':<16}{'':>14}{total:>12,.0f}")
    print(f"{'hostim_ctrl':<16}{'':>14}{controller:>12,.0f}  routed die")
    print(f"{'total':<16}{'':>14}{total + controller:>12,.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# Controller flow figures from the router's report and the check log
import math
import re

from measure.figures import MeasureError

RESULTS = ("setup_slow", "hold_slow", "setup_fast", "hold_fast", "unrouted_nets", "antenna_nets")
COUNTS = ("unrouted_nets", "antenna_nets")

# OpenSTA gives about 1e30 where no path ends
NO_PATH = 1e29

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs:.*")
BOX = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+")
RESULT = re.compile(r"result (\w+) (\S+)")


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"no {what}: {error}") from error


def drc_violations(path):
    """Count the violations in the detailed router's DRC report."""
    lines = [line.strip() for line in read_text(path, "DRC report").splitlines() if line.strip()]
    if len(lines) % 3:
        raise MeasureError(f"{path}: {len(lines)} lines, not three a violation")

    # Expect each violation as its type, sources and box
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (VIOLATION.fullmatch(kind) and SOURCES.fullmatch(sources) and BOX.fullmatch(box)):
            raise MeasureError(f"{path}: unreadable violation at line {start + 1}: {kind!r}")
    return len(lines) // 3


def check_results(path):
    """Read the worst slacks and net counts that the check script prints."""
    found = {}
    for line in read_text(path, "check log").splitlines():
        match = RESULT.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name not in RESULTS:
            raise MeasureError(f"{path}: unknown result {name}")
        if name in found:
            raise MeasureError(f"{path}: {name} given twice")
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is not a number: {text}") from error
        found[name] = value

    # Check every result
    missing = [name for name in RESULTS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no result for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"{path}: {name} is {value:g}, so no path or net was checked")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise MeasureError(f"{path}: {name} is {value:g}, not a count")
    return found


def flow_figures(drc_report, check_log):
    """Figures of the controller's flow, slacks in ns."""
    drc = drc_violations(drc_report)
    results = check_results(check_log)
    unrouted = int(results["unrouted_nets"])
    antenna = int(results["antenna_nets"])
    return {
        "route_violations": drc + unrouted + antenna,
        "drc_violations": drc,
        "unrouted_nets": unrouted,
        "antenna_nets": antenna,
        "setup_slack_slow_ns": results["setup_slow"],
        "hold_slack_slow_ns": results["hold_slow"],
        "setup_slack_fast_ns": results["setup_fast"],
        "hold_slack_fast_ns": results["hold_fast"],
    }

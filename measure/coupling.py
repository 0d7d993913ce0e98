# Wiring coupling of the array outputs in an extracted netlist
import re
import sys

from measure.figures import MeasureError

# Neighbour groups of the array's nets, as the extraction names them
GROUPS = {
    "column lines": r"column\d+",
    "row lines": r"row\d+",
    "decoder pull nodes": r"x_r\d+_c\d+_pull",
    "switch gates": r"x_r\d+_c\d+_(on|off)_b",
    "VSS": r"VSS",
    "all wiring": r".+",
}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?\d+)?)$")


def read_capacitors(path):
    """Capacitors of a netlist as [(node, node, farads)]."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    capacitors = []
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4 or not VALUE.match(fields[3]):
            raise MeasureError(f"{path}:{number}: cannot read capacitor '{line}'")
        capacitors.append((fields[1], fields[2], float(fields[3])))
    if not capacitors:
        raise MeasureError(f"{path}: no capacitors")
    return capacitors


def coupling(capacitors, net, pattern):
    """Total capacitance between a net and every other net whose whole name matches a pattern."""
    matcher = re.compile(pattern)
    total = 0.0
    seen = False
    for first, second, value in capacitors:
        if net not in (first, second):
            continue
        seen = True
        other = second if first == net else first
        if other != net and matcher.fullmatch(other):
            total += value
    if not seen:
        raise MeasureError(f"no capacitor on {net}")
    return total


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.coupling EXTRACTED.spice")
    capacitors = read_capacitors(argv[1])
    print(f"{len(capacitors)} capacitors in {argv[1]}")
    for group, pattern in GROUPS.items():
        values = [coupling(capacitors, net, pattern) * 1e15 for net in ("IOUT", "DUMP")]
        print(f"{group}: IOUT {values[0]:.1f} fF, DUMP {values[1]:.1f} fF")


if __name__ == "__main__":
    main(sys.argv)

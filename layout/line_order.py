# Row and column order of the unit array
import random
import re
import sys

LINES = 16
UNITS = LINES * LINES - 1
CENTRE = (LINES - 1) / 2

# Unit error of the cell at a row and column offset from the array's centre, in slots
GRADIENTS = {
    "x": lambda row, column: column,
    "y": lambda row, column: row,
    "diagonal": lambda row, column: row + column,
    "radial": lambda row, column: row * row + column * column,
}


def _spread(gradient):
    values = [gradient(row - CENTRE, column - CENTRE) for row in range(LINES) for column in range(LINES)]
    return max(values) - min(values)


# Each gradient is scored per unit of its own spread across the array
SPREAD = {name: _spread(gradient) for name, gradient in GRADIENTS.items()}


def centre_out(count=LINES):
    """Slots 7, 8, 6, 9, ... 0, 15: pairs step out from the centre."""
    return [count // 2 - 1 - k // 2 if k % 2 == 0 else count // 2 + k // 2 for k in range(count)]


def centre_edge(count=LINES):
    """Slots 7, 8, 0, 15, 6, 9, 1, 14, ...: a centre pair, then an edge pair."""
    slots = []
    for k in range(count // 4):
        slots += [count // 2 - 1 - k, count // 2 + k, k, count - 1 - k]
    return slots


NAMED = {
    "plain": list(range(LINES)),
    "centre-out": centre_out(),
    "centre and edge pairs": centre_edge(),
}


def check_order(order):
    """Raise ValueError unless the order puts every line on its own slot."""
    if len(order) != LINES or sorted(order) != list(range(LINES)):
        raise ValueError(f"not an order of {LINES} slots: {order}")


def fill(order):
    """Cells (row slot, column slot) in the order that codes 1 to 255 switch them on.

    Code 16 k + m turns on the rows of lines 0 to k - 1 whole, and the cells of columns 0 to m - 1
    in the row of line k. Rows and columns share one order.
    """
    check_order(order)
    cells = [(order[line // LINES], order[line % LINES]) for line in range(LINES * LINES)]
    return cells[:UNITS]


def inl(order, gradient, cells=None):
    """Integral error at codes 0 to 255, in units and gradient units, on the line through both ends."""
    errors = [gradient(row - CENTRE, column - CENTRE) for row, column in cells or fill(order)]
    mean = sum(errors) / UNITS
    curve = [0.0]
    for error in errors:
        curve.append(curve[-1] + error - mean)
    return curve


def integral_error(order, gradient, cells=None):
    return max(abs(value) for value in inl(order, gradient, cells))


def score(order):
    """Sum over the gradients of the integral error per unit of spread."""
    cells = fill(order)
    return sum(integral_error(order, gradient, cells) / SPREAD[name] for name, gradient in GRADIENTS.items())


def neighbours(order):
    """Every order one swap or one move of a line away."""
    for first in range(LINES):
        for second in range(LINES):
            if first < second:
                swapped = list(order)
                swapped[first], swapped[second] = swapped[second], swapped[first]
                yield swapped
            if first != second:
                moved = list(order)
                moved.insert(second, moved.pop(first))
                yield moved


def climb(order):
    """Take the best neighbour until none improves the score."""
    best = score(order)
    while True:
        value, candidate = min((score(neighbour), neighbour) for neighbour in neighbours(order))
        if value >= best - 1e-9:
            return order, best
        order, best = candidate, value


def search(seed=1, starts=40):
    """Best local optimum from a number of random starting orders."""
    generator = random.Random(seed)
    best = None
    for start in range(starts):
        order = list(range(LINES))
        generator.shuffle(order)
        order, value = climb(order)
        if best is None or value < best[1]:
            best = (order, value)
    return best[0]


def read_tcl_order(path):
    """The order that the layout script sets as line_order."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^set line_order \{([0-9 ]+)\}", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no line_order")
    order = [int(slot) for slot in match.group(1).split()]
    check_order(order)
    return order


def table(orders):
    """Markdown table of the integral error of each order under each gradient."""
    lines = ["| Order | Slots of lines 0 to 15 | " + " | ".join(GRADIENTS) + " | Score |",
             "|---|---|" + "---|" * len(GRADIENTS) + "---|"]
    for name, order in orders.items():
        errors = [f"{integral_error(order, gradient):.1f}" for gradient in GRADIENTS.values()]
        slots = " ".join(str(slot) for slot in order)
        lines.append(f"| {name} | {slots} | " + " | ".join(errors) + f" | {score(order):.2f} |")
    return "\n".join(lines)


def main(argv):
    # Search from fixed seeds, then compare with the layout's own order
    orders = dict(NAMED)
    print("searching 40 starts from seed 1", file=sys.stderr)
    orders["searched"] = search()
    if len(argv) > 1:
        orders["layout"] = read_tcl_order(argv[1])
    print(table(orders))


if __name__ == "__main__":
    main(sys.argv)

# Layout pictures for the README and notes
import os
import re

import pya

# Take the files from klayout -rd gds=... -rd picture=array|cell -rd png=...
gds, picture, png = globals()["gds"], globals()["picture"], globals()["png"]
WIDTH = 800

# Places in the unit cell as layout/dac_array.tcl draws them, in um from the cell's origin
CELL_TRACKS = {"VSS": 0.34, "RTN": 1.75, "RTI": 2.35, "VBPC": 5.53, "VBP": 7.93, "VDD": 8.75}
CELL_LANES = [("CTJ", 2.445), ("VSS", 3.095), ("IOUT", 3.745), ("DUMP", 5.805), ("VSS", 6.455)]
CELL_DEVICES = [
    ("decoder", 0.3, 1.0, 3.3, 4.04),
    ("switches", 3.6, 3.2, 5.95, 4.2),
    ("cascode", 6.25, 3.2, 7.35, 5.2),
    ("unit source 1.5/6", 3.6, 6.1, 10.3, 7.6),
]


class Frame:
    """Maps um in the layout to pixels of a picture of a box."""

    def __init__(self, box, width):
        self.box = box
        self.width = width
        self.height = int(round(width * box.height() / box.width()))
        self.scale = width / box.width()

    def x(self, x):
        return (x - self.box.left) * self.scale

    def y(self, y):
        return (self.box.top - y) * self.scale


def open_view():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    props = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def render(view, frame):
    view.zoom_box(frame.box)
    return view.get_image(frame.width, frame.height)


def painter_for(image, size):
    painter = pya.QPainter(image)
    painter.setRenderHint(pya.QPainter.Antialiasing, True)
    painter.setRenderHint(pya.QPainter.TextAntialiasing, True)
    font = pya.QFont("DejaVu Sans")
    font.setPixelSize(size)
    painter.setFont(font)
    painter.metrics = pya.QFontMetrics(font)
    return painter


def text(painter, x, y, label, align="centre", colour="#000000", background=None):
    """Write a label whose anchor (left, centre or right) sits at pixel (x, y)."""
    metrics = painter.metrics
    width = metrics.horizontalAdvance(label) + 6
    height = metrics.height() + 2
    left = {"left": x, "centre": x - width / 2, "right": x - width}[align]
    rectangle = pya.QRectF(left, y - height / 2, width, height)
    if background:
        painter.fillRect(rectangle, pya.QColor(background))
    painter.setPen(pya.QColor(colour))
    painter.drawText(rectangle, pya.Qt.AlignCenter.to_i(), label)


def instances(top, name):
    """Boxes of the top cell's instances of one cell, in um."""
    boxes = []
    for instance in top.each_inst():
        if instance.cell.name == name:
            boxes.append(instance.dbbox())
    if not boxes:
        raise RuntimeError(f"{gds}: no instance of {name} in {top.name}")
    return boxes


def port_labels(layout, top, prefix):
    """Positions of the top cell's port labels PREFIX<k>, as {k: (x, y)} in um."""
    found = {}
    pattern = re.compile(re.escape(prefix) + r"(\d+)$")
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(pya.Shapes.STexts):
            match = pattern.match(shape.text_string)
            if match:
                point = shape.dtext.trans.disp
                found[int(match.group(1))] = (point.x, point.y)
    if not found:
        raise RuntimeError(f"{gds}: no {prefix} labels in {top.name}")
    return found


def slot_of(position, starts, pitch):
    for slot, start in enumerate(starts):
        if start <= position < start + pitch:
            return slot
    raise RuntimeError(f"{gds}: label at {position:.2f} um lies outside the array")


def draw_array(view):
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    units = instances(top, "unit_cell")
    dummies = instances(top, "unit_dummy")
    pitch_x = units[0].width()
    pitch_y = units[0].height()
    columns = sorted({round(box.left, 3) for box in units})
    rows = sorted({round(box.bottom, 3) for box in units})

    # Leave room for the line numbers at the left and bottom
    bounds = top.dbbox()
    margin = 0.12 * bounds.width()
    box = pya.DBox(bounds.left - margin, bounds.bottom - margin, bounds.right + 0.02 * bounds.width(),
                   bounds.top + 0.06 * bounds.height())
    frame = Frame(box, WIDTH)
    image = render(view, frame)
    painter = painter_for(image, 13)

    # Shade the dummy ring
    for dummy in dummies:
        rectangle = pya.QRectF(frame.x(dummy.left), frame.y(dummy.top), dummy.width() * frame.scale,
                               dummy.height() * frame.scale)
        painter.fillRect(rectangle, pya.QColor(120, 120, 120, 150))
    core = pya.DBox(columns[0], rows[0], columns[-1] + pitch_x, rows[-1] + pitch_y)
    pen = pya.QPen(pya.QColor("#c00000"))
    pen.setWidth(2)
    painter.setPen(pen)
    painter.drawRect(pya.QRectF(frame.x(core.left), frame.y(core.top), core.width() * frame.scale,
                                core.height() * frame.scale))
    text(painter, frame.x(core.center().x), frame.y(core.top + pitch_y / 2), "dummy ring", background="#ffffff")

    # Number each row and column slot with its line
    for line, (x, y) in sorted(port_labels(layout, top, "RT").items()):
        slot = slot_of(y, rows, pitch_y)
        text(painter, frame.x(bounds.left) - 4, frame.y(rows[slot] + pitch_y / 2), f"R{line}", align="right")
    used = set()
    for line, (x, y) in sorted(port_labels(layout, top, "CT").items()):
        slot = slot_of(x - 3.5, columns, pitch_x)
        used.add(slot)
        text(painter, frame.x(columns[slot] + pitch_x / 2), frame.y(bounds.bottom) + 12, f"C{line}")
    for slot in set(range(len(columns))) - used:
        text(painter, frame.x(columns[slot] + pitch_x / 2), frame.y(bounds.bottom) + 12, "VSS")
    text(painter, 6, frame.y(bounds.bottom) + 12, "column line", align="left")
    text(painter, 6, frame.y(bounds.top) - 14, "row line", align="left")
    painter.end()
    painter._destroy()
    return image


def draw_cell(view):
    top = view.cellview(0).cell
    units = instances(top, "unit_cell")

    # Take a cell inside the array, with its tracks and lanes from the top cell
    cell = sorted(units, key=lambda box: (box.bottom, box.left))[len(units) // 2 + 8]
    margin_left = 0.15 * cell.width()
    margin_right = 0.3 * cell.width()
    box = pya.DBox(cell.left - margin_left, cell.bottom - 0.08 * cell.height(), cell.right + margin_right,
                   cell.top + 0.2 * cell.height())
    frame = Frame(box, WIDTH)
    image = render(view, frame)
    painter = painter_for(image, 15)

    # Outline the cell
    pen = pya.QPen(pya.QColor("#c00000"))
    pen.setWidth(2)
    pen.setStyle(pya.Qt.DashLine)
    painter.setPen(pen)
    painter.drawRect(pya.QRectF(frame.x(cell.left), frame.y(cell.top), cell.width() * frame.scale,
                                cell.height() * frame.scale))

    # Name the tracks at the right and the lanes at the top
    for name, y in CELL_TRACKS.items():
        text(painter, frame.x(cell.right) + 6, frame.y(cell.bottom + y), name, align="left")
    for name, x in CELL_LANES:
        painter.save()
        painter.translate(frame.x(cell.left + x), frame.y(cell.top) - 8)
        painter.rotate(-90)
        text(painter, 0, 0, name, align="left", background="#ffffff")
        painter.restore()

    # Name the devices
    for name, x1, y1, x2, y2 in CELL_DEVICES:
        x = frame.x(cell.left + (x1 + x2) / 2)
        y = frame.y(cell.bottom + (y1 + y2) / 2)
        text(painter, x, y, name, background="#ffffff")
    painter.end()
    painter._destroy()
    return image


view = open_view()
image = {"array": draw_array, "cell": draw_cell}[picture](view)
print(f"plot {picture} of {gds} -> {png}")
if not image.save(png):
    raise RuntimeError(f"cannot write {png}")

# Writes OUT/CELL.png, a picture of each cell with the names of its child instances.
import argparse
import math
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LONG_SIDE = 1200  # pixels
MARGIN = 56  # pixels on every edge, room for the title and the scale bar
FONT_SCALE = 2  # annotation text at twice the screen size
CHARACTER_WIDTH = 7  # pixels of the annotation font at FONT_SCALE 1
CHARACTER_HEIGHT = 11  # pixels
BACKGROUND = "#ffffff"
TEXT_COLOUR = "#000000"

# the top cell's own layers that bound a varactor array
VARACTOR_LAYERS = ["GatPoly.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
                   "Metal4.drawing", "Metal5.drawing", "MIM.drawing"]

CENTRE = (lay.Annotation.AlignCenter, lay.Annotation.AlignCenter)
RIGHT_OF = (lay.Annotation.AlignLeft, lay.Annotation.AlignCenter)
LEFT_OF = (lay.Annotation.AlignRight, lay.Annotation.AlignCenter)
ABOVE = (lay.Annotation.AlignCenter, lay.Annotation.AlignBottom)
BELOW = (lay.Annotation.AlignCenter, lay.Annotation.AlignTop)
TOP_LEFT = (lay.Annotation.AlignLeft, lay.Annotation.AlignTop)
ABOVE_LEFT = (lay.Annotation.AlignLeft, lay.Annotation.AlignBottom)


class ViewError(Exception):
    pass


# INPUTS
def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ViewError("PDK_ROOT is not set, so the kit's layer properties file cannot be found")
    path = os.path.join(root, LAYER_FILE)
    if not os.path.isfile(path):
        raise ViewError(f"no layer properties file {path}")
    return path


def layer_numbers(path):
    view = lay.LayoutView()
    view.load_layer_props(path)
    numbers = {}
    for node in view.each_layer():
        if node.name and node.source_layer >= 0:
            numbers.setdefault(node.name, (node.source_layer, node.source_datatype))
    if not numbers:
        raise ViewError(f"the layer properties file {path} names no layers")
    return numbers


def read_cell(path, name):
    if not os.path.isfile(path):
        raise ViewError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise ViewError(f"cannot read {path}: {failure}")
    cell = layout.cell(name)
    if cell is None:
        raise ViewError(f"{path} holds no cell {name}")
    if cell.bbox().empty():
        raise ViewError(f"cell {name} in {path} holds no shapes")
    return layout, cell


# TANK
# The varactors are drawn in the top cell itself, under the spiral. Their region is the box
# around the top cell's own gate, Metal1 to Metal5 and MIM shapes, merged a layer at a
# time, that lie wholly between the spiral's lower edge and the top of the highest child
# under the lowest of those gates (vco_pair or vco_bias in the vco). Wholly, so that the
# guard ring and the buses that only cross the band are left out. A cell with no own gates
# under its spiral has no varactors.
def varactor_box(layout, cell, numbers):
    for name in VARACTOR_LAYERS:
        if name not in numbers:
            raise ViewError(f"the layer properties file has no layer {name}")

    def own(name, box):
        index = layout.find_layer(*numbers[name])
        shapes = db.Region() if index is None else db.Region(cell.shapes(index))
        return shapes.inside(box.to_itype(layout.dbu)).bbox().to_dtype(layout.dbu)

    spirals = [inst.dbbox() for inst in cell.each_inst() if inst.cell.name.startswith("spiral_")]
    if not spirals:
        return None
    whole = cell.dbbox()
    top = min(box.bottom for box in spirals)
    gates = own("GatPoly.drawing", db.DBox(whole.left, whole.bottom, whole.right, top))
    if gates.empty():
        return None
    below = [inst.dbbox().top for inst in cell.each_inst() if inst.dbbox().top <= gates.bottom]
    band = db.DBox(whole.left, max(below, default=whole.bottom), whole.right, top)

    region = db.DBox()
    for name in VARACTOR_LAYERS:
        region += own(name, band)
    return region


# LABELS
# Names are placed largest child first, each at its child's centre unless it would cover
# a name already placed. Two children of one cell side by side (the resistor pairs either
# side of a centre line) take their names outward from their centres, so that both read.
class Label:
    def __init__(self, point, words, weight):
        self.point = point
        self.words = words
        self.weight = weight
        self.choices = [CENTRE, RIGHT_OF, LEFT_OF, ABOVE, BELOW]
        self.align = CENTRE

    def box(self, align, pixel):
        width = (len(self.words) * CHARACTER_WIDTH + 4) * FONT_SCALE * pixel
        height = (CHARACTER_HEIGHT + 4) * FONT_SCALE * pixel
        left = {RIGHT_OF[0]: 0, LEFT_OF[0]: -width}.get(align[0], -width / 2)
        bottom = {ABOVE[1]: 0, BELOW[1]: -height}.get(align[1], -height / 2)
        return db.DBox(self.point.x + left, self.point.y + bottom,
                       self.point.x + left + width, self.point.y + bottom + height)


def place(labels, pixel):
    for label in labels:
        for other in labels:
            side_by_side = abs(other.point.y - label.point.y) < label.box(CENTRE, pixel).height() / 2
            if (other is not label and other.words == label.words and side_by_side
                    and other.box(CENTRE, pixel).overlaps(label.box(CENTRE, pixel))):
                outward = LEFT_OF if other.point.x > label.point.x else RIGHT_OF
                label.choices.remove(outward)
                label.choices.insert(0, outward)

    taken = []
    for label in sorted(labels, key=lambda item: -item.weight):
        free = [choice for choice in label.choices
                if not any(box.overlaps(label.box(choice, pixel)) for box in taken)]
        label.align = free[0] if free else label.choices[0]
        taken.append(label.box(label.align, pixel))


# PICTURE
# Every text is the label of a box outline (a child, the tank, the cell), because a text
# on its own needs a ruler of some length under it, which shows as a dot.
def framed(view, box, words, position, align):
    note = lay.Annotation()
    note.p1 = db.DPoint(box.left, box.top)
    note.p2 = db.DPoint(box.right, box.bottom)
    note.fmt = words
    note.fmt_x = ""
    note.fmt_y = ""
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineBox
    note.main_position = position
    note.main_xalign, note.main_yalign = align
    view.insert_annotation(note)


def micrometres(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


# a ruler of 1, 2 or 5 times a power of ten, up to a quarter of the width, in the bottom margin
def scale_bar(view, box, margin):
    target = box.width() / 4
    length = 10 ** math.floor(math.log10(target))
    for step in (5, 2):
        if step * length <= target:
            length *= step
            break
    start = db.DPoint(box.left, box.bottom - 0.75 * margin)
    note = lay.Annotation()
    note.p1 = start
    note.p2 = start + db.DVector(length, 0)
    note.fmt = f"{length:g} um"
    note.style = lay.Annotation.StyleRuler
    note.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(note)


# The view takes the layout over and deletes it with itself.
def picture(layout, cell, layers, numbers, out):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("ruler-color", TEXT_COLOUR)
    view.set_config("ruler-halo", "true")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.load_layer_props(layers, True)
    view.max_hier_levels = 1000

    box = cell.dbbox()
    pixel = max(box.width(), box.height()) / (LONG_SIDE - 2 * MARGIN)
    margin = MARGIN * pixel
    shown = box.enlarged(margin, margin)
    width = round(shown.width() / pixel)
    height = round(shown.height() / pixel)

    children = [inst.dbbox() for inst in cell.each_inst()]
    labels = [Label(child.center(), inst.cell.name, child.area())
              for inst, child in zip(cell.each_inst(), children)]
    place(labels, pixel)
    for child, label in zip(children, labels):
        framed(view, child, label.words, lay.Annotation.PositionCenter, label.align)

    # the tank's name inside its top left corner, clear of the resistors' names
    tank = varactor_box(layout, cell, numbers)
    if tank is not None:
        framed(view, tank, "varactor array", lay.Annotation.PositionP1, TOP_LEFT)

    framed(view, box, f"{cell.name}  {micrometres(box.width())} x {micrometres(box.height())} um",
           lay.Annotation.PositionP1, ABOVE_LEFT)
    scale_bar(view, box, margin)

    view.zoom_box(shown)
    view.save_image_with_options(out, width, height, 1, 1, 1 / FONT_SCALE, shown, False)


# KLayout writes no note of what made the picture, so a PNG text chunk saying so goes in
# right after the header chunk (signature and IHDR, 33 bytes).
def stamp(path, words):
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + words.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


# MAIN
def main():
    parser = argparse.ArgumentParser(description="PNG pictures of layout cells")
    parser.add_argument("out", help="folder for CELL.png")
    parser.add_argument("cells", nargs="+", metavar="GDS CELL")
    arguments = parser.parse_args()
    if len(arguments.cells) % 2:
        parser.error("give a cell name after each GDS file")

    try:
        layers = layer_file()
        numbers = layer_numbers(layers)
        pairs = zip(arguments.cells[::2], arguments.cells[1::2])
        cells = [(path, name, *read_cell(path, name)) for path, name in pairs]
        os.makedirs(arguments.out, exist_ok=True)
        for path, name, layout, cell in cells:
            out = os.path.join(arguments.out, f"{name}.png")
            picture(layout, cell, layers, numbers, out)
            stamp(out, f"Generated by layout/views.py from cell {name} of {path}")
            print(f"{out}: {os.path.getsize(out)} bytes")
    except (ViewError, OSError) as error:
        sys.stderr.write(f"views.py: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Draws the on-resistance of tg_mux against the input level from the sweeps that bench/mux.tcl
# leaves in its run folders (sweep.txt), and prints it every 0.1 V as a Markdown table:
# python3 study/mux_plot.py OUT.png NAME=SWEEP ...
import math
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

OFFSET = 1e-3  # V, out below the input level, as in bench/mux.tcl
LIMIT = 50.0  # ohm, the mux_ron row
WIDTH, HEIGHT = 760, 460  # pixels, one micrometre each in the drawing
LEFT, BOTTOM, RIGHT, TOP = 70, 50, 20, 20  # pixels around the axes
LEVELS = (0.0, 1.4)  # V
DECADES = (1.0, 1000.0)  # ohm, on a logarithmic scale
TEXT = 12  # pixels
COLOURS = ["#1f5fbf", "#c0392b", "#2e8b57", "#8e44ad", "#d4880f"]
GREY, BLACK, RED = "#c8c8c8", "#000000", "#e04040"


class SweepError(Exception):
    pass


# SWEEPS
# Levels and the worse of the two paths' on-resistance at each, as two lists.
def read_sweep(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as failure:
        raise SweepError(f"cannot read {path}: {failure}")
    if not rows or rows[0][1:] != ["current_in0", "current_in1", "supply"]:
        raise SweepError(f"{path} is not a sweep of bench/mux.tcl")
    levels, values = [], []
    for row in rows[1:]:
        try:
            level, current0, current1, _ = (float(field) for field in row)
        except ValueError:
            raise SweepError(f"{path}: cannot read '{' '.join(row)}'")
        if min(current0, current1) <= 0:
            raise SweepError(f"{path}: no current through a gate at {level} V")
        levels.append(level)
        values.append(OFFSET / min(current0, current1))
    if len(levels) < 2:
        raise SweepError(f"{path} holds no sweep")
    return levels, values


def at(levels, values, target):
    index = min(range(len(levels)), key=lambda i: abs(levels[i] - target))
    return values[index] if abs(levels[index] - target) < 0.0025 else None


def table(runs):
    names = list(runs)
    lines = ["| Input level | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for step in range(14):
        target = step / 10
        cells = [at(*runs[name], target) for name in names]
        if all(cell is None for cell in cells):
            continue
        lines.append(f"| {target:.1f} V | " + " | ".join("" if cell is None else f"{cell:.2f} ohm" for cell in cells) + " |")
    ends = [runs[name][1][-1] for name in names]
    lines.append("| VDD | " + " | ".join(f"{value:.2f} ohm" for value in ends) + " |")
    worst = []
    for name in names:
        levels, values = runs[name]
        index = max(range(len(values)), key=values.__getitem__)
        worst.append(f"{values[index]:.2f} ohm at {levels[index]:.3f} V")
    lines.append("| largest | " + " | ".join(worst) + " |")
    return "\n".join(lines)


# PICTURE
def x_of(level):
    return LEFT + (level - LEVELS[0]) / (LEVELS[1] - LEVELS[0]) * (WIDTH - LEFT - RIGHT)


def y_of(ohm):
    span = math.log10(DECADES[1]) - math.log10(DECADES[0])
    return BOTTOM + (math.log10(ohm) - math.log10(DECADES[0])) / span * (HEIGHT - BOTTOM - TOP)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("plot")
        self.colours = {}
        self.font = db.TextGenerator.default_generator()

    def layer(self, colour):
        if colour not in self.colours:
            self.colours[colour] = self.layout.layer(len(self.colours) + 1, 0)
        return self.colours[colour]

    def line(self, colour, points, width=1.0):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width)
        self.cell.shapes(self.layer(colour)).insert(path)

    # text of TEXT pixels, anchored at its left, centre or right end and its middle
    def text(self, words, x, y, anchor="left", colour=BLACK):
        scale = TEXT / self.font.dheight()
        region = self.font.text(words, self.layout.dbu, scale)
        box = region.bbox()
        shift = {"left": 0, "centre": -box.width() / 2, "right": -box.width()}[anchor]
        moved = region.moved(round(x / self.layout.dbu + shift), round(y / self.layout.dbu - TEXT / 2 / self.layout.dbu))
        self.cell.shapes(self.layer(colour)).insert(moved)

    def save(self, out):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.show_layout(self.layout, False)
        view.active_cellview().cell = self.cell
        view.max_hier_levels = 1
        for colour, index in self.colours.items():
            info = self.layout.get_info(index)
            node = lay.LayerProperties()
            node.source = f"{info.layer}/{info.datatype}@1"
            node.fill_color = node.frame_color = int(colour[1:], 16)
            node.dither_pattern = 0
            node.width = 1
            view.insert_layer(view.end_layers(), node)
        shown = db.DBox(0, 0, WIDTH, HEIGHT)
        view.zoom_box(shown)
        view.save_image_with_options(out, WIDTH, HEIGHT, 1, 1, 0, shown, False)


def picture(runs, out):
    drawing = Drawing()
    left, right = x_of(LEVELS[0]), x_of(LEVELS[1])
    bottom, top = y_of(DECADES[0]), y_of(DECADES[1])
    for step in range(8):
        level = step / 5
        if level <= LEVELS[1]:
            drawing.line(GREY, [(x_of(level), bottom), (x_of(level), top)])
            drawing.text(f"{level:.1f}", x_of(level), bottom - 14, "centre")
    for decade in range(3):
        for mantissa in (1, 2, 5):
            ohm = mantissa * 10 ** decade
            drawing.line(GREY, [(left, y_of(ohm)), (right, y_of(ohm))])
            drawing.text(f"{ohm}", left - 6, y_of(ohm), "right")
    drawing.line(BLACK, [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)])
    drawing.line(RED, [(left, y_of(LIMIT)), (right, y_of(LIMIT))], 2)
    drawing.text("mux_ron limit", right - 6, y_of(LIMIT) + 10, "right", RED)
    drawing.text("input level (V)", (left + right) / 2, bottom - 34, "centre")
    drawing.text("ohm", left - 6, top - 4, "right")

    for index, (name, (levels, values)) in enumerate(runs.items()):
        colour = COLOURS[index % len(COLOURS)]
        drawing.line(colour, [(x_of(level), y_of(value)) for level, value in zip(levels, values)], 2)
        key = top - 18 - 18 * index
        drawing.line(colour, [(left + 14, key), (left + 44, key)], 2)
        drawing.text(name, left + 52, key)
    drawing.save(out)


# KLayout writes no note of what made the picture, so a PNG text chunk saying so goes in
# right after the header chunk (signature and IHDR, 33 bytes).
def stamp(path, words):
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + words.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


def main():
    if len(sys.argv) < 3 or any("=" not in item for item in sys.argv[2:]):
        sys.stderr.write("usage: python3 study/mux_plot.py OUT.png NAME=SWEEP ...\n")
        return 2
    try:
        runs = {}
        for item in sys.argv[2:]:
            name, path = item.split("=", 1)
            runs[name] = read_sweep(path)
        picture(runs, sys.argv[1])
        stamp(sys.argv[1], "Generated by study/mux_plot.py from " + ", ".join(sys.argv[2:]))
    except (SweepError, OSError) as error:
        sys.stderr.write(f"mux_plot.py: {error}\n")
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cut counts and line widths of a layout's DC path, for doc/vco_layout.md.

usage: count_cuts.py GDS LOG

LOG is the Magic log of the layout script; each of its lines

    dc WHAT LAYER X0 Y0 X1 Y1

names a box in um. For a via layer (via1 to via4) the count of that layer's cuts
that lie wholly inside the box is printed (via5 and via6 are TopVia1 and TopVia2); for a
metal layer (m1 to m5, m6 and m7 for TopMetal1 and TopMetal2), the box's
narrower side, the line's width. A missing file, a log without dc lines, a dc line
that does not parse, an unknown layer and a via box without a cut fail (exit 1).
"""
import sys

# GDS numbers from the kit's layers_def.drc
VIAS = {"via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "via5": (125, 0), "via6": (133, 0)}
METALS = {"m1", "m2", "m3", "m4", "m5", "m6", "m7"}


def fail(message):
    print("count_cuts: " + message, file=sys.stderr)
    sys.exit(1)


def read_boxes(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    boxes = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("dc "):
            continue
        fields = line.split()
        if len(fields) != 7:
            fail(f"{path}:{number}: expected 'dc WHAT LAYER X0 Y0 X1 Y1', got '{line}'")
        _, what, layer, *numbers = fields
        if layer not in VIAS and layer not in METALS:
            fail(f"{path}:{number}: unknown layer '{layer}'")
        try:
            x0, y0, x1, y1 = (float(value) for value in numbers)
        except ValueError:
            fail(f"{path}:{number}: a coordinate is not a number in '{line}'")
        if x1 <= x0 or y1 <= y0:
            fail(f"{path}:{number}: empty box in '{line}'")
        boxes.append((what, layer, x0, y0, x1, y1))
    if not boxes:
        fail(f"{path}: no dc line")
    return boxes


def main(argv):
    if len(argv) != 3:
        fail("usage: count_cuts.py GDS LOG")
    gds, log = argv[1], argv[2]
    boxes = read_boxes(log)
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    top = layout.top_cells()
    if len(top) != 1:
        fail(f"{gds}: expected one top cell, found {len(top)}")
    top = top[0]
    cuts = {}
    for what, layer, x0, y0, x1, y1 in boxes:
        if layer in METALS:
            print(f"{what} {layer} width {min(x1 - x0, y1 - y0):.3f}")
            continue
        if layer not in cuts:
            index = layout.find_layer(*VIAS[layer])
            region = db.Region()
            if index is not None:
                region = db.Region(top.begin_shapes_rec(index))
            cuts[layer] = region.merged()
        window = db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
        count = cuts[layer].inside(window).count()
        if count == 0:
            fail(f"{what} {layer}: no cut inside ({x0}, {y0}, {x1}, {y1})")
        print(f"{what} {layer} cuts {count}")


if __name__ == "__main__":
    main(sys.argv)

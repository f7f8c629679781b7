import os
import sys

import klayout.db as db

# GDS numbers from the kit's layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
}

# GEOMETRY
# An nMOS gate of the kit's minimum size, W 0.15 um by L 0.13 um, so 0.0195 um2.
# Its poly runs up to a contacted pad, and a Metal1 wire 0.26 um wide leaves the
# pad to the right. A 2 um wire is 0.52 um2, a ratio of 27; a 30 um wire is
# 7.8 um2, a ratio of 400 against the kit's 200 without a diode.
GATE = [
    ("Activ", (0, 0, 1.0, 0.15)),
    ("GatPoly", (0.435, -0.18, 0.565, 0.6)),
    ("GatPoly", (0.35, 0.6, 0.65, 0.9)),
    ("Cont", (0.42, 0.67, 0.58, 0.83)),
]
WIRE_START = 0.35
WIRE_BOTTOM, WIRE_TOP = 0.62, 0.88
SHORT_UM = 2
LONG_UM = 30

# n+ diffusion of 1 um2 under the far end of the long wire, a protection diode
DIODE = [
    ("Activ", (29.5, 0.25, 30.5, 1.25)),
    ("Cont", (29.92, 0.67, 30.08, 0.83)),
]

# STAND-IN RUNNERS
# Each takes the kit runner's arguments and leaves a broken result in its run folder.
STAND_IN = '''import os
import sys

MODE = "{mode}"
options = dict(word[2:].split("=", 1) for word in sys.argv[1:] if "=" in word)
cell = options["topcell"]
folder = options["run_dir"]
items = ""
if MODE == "quiet_marker":
    items = ("<item><category>'Ant.b_Metal1'</category><cell>" + cell + "</cell>"
             "<values><value>polygon: (1,2;1,3;2,3;2,2)</value></values></item>")
top = "other" if MODE == "other_cell" else cell
report = ("<?xml version='1.0' encoding='utf-8'?>\\n<report-database>\\n"
          "<description>stand-in</description>\\n<top-cell>" + top + "</top-cell>\\n"
          "<categories><category><name>Ant.a</name></category>"
          "<category><name>Ant.b_Metal1</name></category></categories>\\n"
          "<cells><cell><name>" + cell + "</name></cell></cells>\\n"
          "<items>" + items + "</items>\\n</report-database>\\n")
if MODE == "truncated":
    report = report[:len(report) // 2]

path = os.path.join(folder, "stand_in.lyrdb")
if MODE == "garbled":
    with open(path, "wb") as handle:
        handle.write(bytes(range(7, 250, 3)) * 4)
elif MODE not in ("silent", "crash"):
    with open(path, "w") as handle:
        handle.write(report)

if MODE == "crash":
    sys.stderr.write("stand-in runner: failed before writing a report\\n")
    sys.exit(1)
if MODE == "clean_exit1":
    sys.exit(1)
sys.exit(3 if MODE == "exit3" else 0)
'''
MODES = ["garbled", "truncated", "silent", "crash", "clean_exit1", "exit3", "other_cell", "quiet_marker"]


def stop(message):
    sys.stderr.write(f"make_antenna_cases.py: {message}\n")
    sys.exit(1)


def add_boxes(layout, cell, boxes, shift=0):
    for layer, (x0, y0, x1, y1) in boxes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x0 + shift, y0, x1 + shift, y1))


def gate_cell(layout, name, wire, diode):
    cell = layout.create_cell(name)
    boxes = GATE + [("Metal1", (WIRE_START, WIRE_BOTTOM, WIRE_START + wire, WIRE_TOP))]
    if diode:
        boxes += DIODE
    add_boxes(layout, cell, boxes)
    return cell


def write_gate(folder, name, wire, diode):
    layout = db.Layout()
    layout.dbu = 0.001
    gate_cell(layout, name, wire, diode)
    layout.write(os.path.join(folder, f"antenna_{name}.gds"))


# The long gate sits in a subcell placed twice, once turned by 90 degrees.
def write_subcell(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("subcell")
    inner = gate_cell(layout, "gate_long", LONG_UM, False)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Point(0, 0))))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.R90, db.Point(50000, 10000))))
    layout.write(os.path.join(folder, "antenna_subcell.gds"))


def main():
    if len(sys.argv) != 2:
        stop("usage: make_antenna_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    write_gate(folder, "long", LONG_UM, False)
    write_gate(folder, "short", SHORT_UM, False)
    write_gate(folder, "tied", LONG_UM, True)
    write_subcell(folder)

    # inputs the check must refuse
    empty = db.Layout()
    empty.create_cell("empty")
    empty.write(os.path.join(folder, "antenna_empty.gds"))
    with open(os.path.join(folder, "antenna_garbled.gds"), "wb") as garbled:
        garbled.write(bytes(range(7, 250, 3)) * 4)
    missing = os.path.join(folder, "antenna_missing.gds")
    if os.path.exists(missing):
        os.remove(missing)

    for mode in MODES:
        with open(os.path.join(folder, f"antenna_runner_{mode}.py"), "w") as runner:
            runner.write(STAND_IN.format(mode=mode))


if __name__ == "__main__":
    main()

import os
import re
import sys

import klayout.db as db

import case_boxes

PROGRAM = "make_guard_ring_cases.py"

# GDS numbers from the kit's layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
ITEMS = {"nmos", "pmos", "ptie", "ntie", "pring", "nring"}
CONT_UM = 0.16
GATE_UM = 0.5       # channel length across the middle of a device box
GATE_END_UM = 0.2   # GatPoly beyond the Activ
PSD_UM = 0.1        # pSD around a pmos box
NWELL_UM = 0.3      # NWell around an n tie
RING_UM = 0.5       # width of a ring


def stop(message):
    case_boxes.stop(PROGRAM, message)


def read_cases(table):
    return case_boxes.read_cases(table, ITEMS | set(LAYERS), PROGRAM)


# ITEMS AS LAYER BOXES
def grow(box, by):
    x0, y0, x1, y1 = box
    return [x0 - by, y0 - by, x1 + by, y1 + by]


def device(box, kind):
    x0, y0, x1, y1 = box
    middle = (x0 + x1) / 2
    parts = [("Activ", box), ("GatPoly", [middle - GATE_UM / 2, y0 - GATE_END_UM, middle + GATE_UM / 2, y1 + GATE_END_UM])]
    if kind == "pmos":
        parts.append(("pSD", grow(box, PSD_UM)))
    return parts


def tie(box, kind):
    x0, y0, x1, y1 = box
    middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
    half = CONT_UM / 2
    parts = [("Activ", box), ("Metal1", box), ("Cont", [middle_x - half, middle_y - half, middle_x + half, middle_y + half])]
    if kind == "p":
        parts.append(("pSD", box))
    else:
        parts.append(("NWell", grow(box, NWELL_UM)))
    return parts


def ring(box, kind):
    x0, y0, x1, y1 = box
    width = RING_UM
    sides = [
        [x0, y0, x1, y0 + width],
        [x0, y1 - width, x1, y1],
        [x0, y0 + width, x0 + width, y1 - width],
        [x1 - width, y0 + width, x1, y1 - width],
    ]
    return [part for side in sides for part in tie(side, kind)]


def parts_of(item, box):
    if item in ("nmos", "pmos"):
        return device(box, item)
    if item in ("ptie", "ntie"):
        return tie(box, item[0])
    if item in ("pring", "nring"):
        return ring(box, item[0])
    return [(item, box)]


def draw(layout, cell, boxes):
    for item, box in boxes:
        for layer, (x0, y0, x1, y1) in parts_of(item, box):
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_case(folder, name, boxes):
    layout = new_layout()
    draw(layout, layout.create_cell(name), boxes)
    layout.write(os.path.join(folder, f"guard_ring_{name}.gds"))


# Two copies of nmos_clean placed as a subcell, 20 um apart.
def write_nested(folder, cases):
    layout = new_layout()
    top = layout.create_cell("nested")
    child = layout.create_cell("nested_child")
    draw(layout, child, cases["nmos_clean"])
    for x in (0, 20):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    layout.write(os.path.join(folder, "guard_ring_nested.gds"))


# LAYER FILES
# Copies of the kit's sg13g2.lyp, edited as text so that the kit's header stays.
def write_layer_files(folder):
    if not os.environ.get("PDK_ROOT"):
        stop("PDK_ROOT is not set, so the kit's sg13g2.lyp cannot be found")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        with open(kit) as handle:
            text = handle.read()
    except OSError as error:
        stop(f"cannot read {kit}: {error.strerror}")

    entry = r"<properties>(?:(?!</properties>).)*<name>{}</name>(?:(?!</properties>).)*</properties>\s*"
    no_thick, count = re.subn(entry.format(r"ThickGateOx\.drawing"), "", text, flags=re.S)
    if count != 1:
        stop(f"{kit} has {count} entries for ThickGateOx.drawing, expected 1")
    garbled, count = re.subn(r"(<name>NWell\.drawing</name>\s*<source>)31/0(</source>)", r"\g<1>31/O\g<2>", text)
    if count != 1:
        stop(f"{kit} has {count} entries for NWell.drawing with source 31/0, expected 1")

    for name, edited, change in (
        ("no_thick", no_thick, "without the entry for ThickGateOx.drawing"),
        ("garbled", garbled, "with the source of NWell.drawing as 31/O"),
    ):
        note = f"<!-- Written by tests/make_guard_ring_cases.py from the kit's sg13g2.lyp, {change}. -->\n"
        edited = re.sub(r"^(<\?xml[^>]*\?>\s*)", lambda match: match.group(1) + note, edited, count=1)
        with open(os.path.join(folder, f"guard_ring_layers_{name}.lyp"), "w") as handle:
            handle.write(edited)


def main():
    if len(sys.argv) != 3:
        stop("usage: make_guard_ring_cases.py TABLE FOLDER")
    table, folder = sys.argv[1:]
    os.makedirs(folder, exist_ok=True)
    cases = read_cases(table)
    if "nmos_clean" not in cases:
        stop(f"{table} has no case nmos_clean, which the case nested places")
    for name, boxes in cases.items():
        write_case(folder, name, boxes)
    write_nested(folder, cases)
    write_layer_files(folder)

    # inputs the check must refuse
    with open(os.path.join(folder, "guard_ring_garbled.gds"), "wb") as garbled:
        garbled.write(bytes(range(7, 250, 3)) * 4)
    for missing in ("guard_ring_missing.gds", "guard_ring_layers_missing.lyp"):
        if os.path.exists(os.path.join(folder, missing)):
            os.remove(os.path.join(folder, missing))


if __name__ == "__main__":
    main()

import os
import sys

import klayout.db as db

import case_boxes

PROGRAM = "make_latchup_cases.py"

# GDS numbers from the kit's layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}
CONT_UM = 0.16


def stop(message):
    case_boxes.stop(PROGRAM, message)


def read_cases(table):
    return case_boxes.read_cases(table, {"tie"} | set(LAYERS), PROGRAM)


def write_case(folder, name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        if layer == "tie":
            x0, y0, x1, y1 = box
            middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
            half = CONT_UM / 2
            parts = [(kind, box) for kind in ("Activ", "pSD", "Metal1")]
            parts.append(("Cont", [middle_x - half, middle_y - half, middle_x + half, middle_y + half]))
        else:
            parts = [(layer, box)]
        for part, (x0, y0, x1, y1) in parts:
            index = layout.layer(*LAYERS[part])
            cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(os.path.join(folder, f"latchup_{name}.gds"))


def main():
    if len(sys.argv) != 3:
        stop("usage: make_latchup_cases.py TABLE FOLDER")
    table, folder = sys.argv[1:]
    os.makedirs(folder, exist_ok=True)
    for name, boxes in read_cases(table).items():
        write_case(folder, name, boxes)

    # inputs the check must refuse
    empty = db.Layout()
    empty.create_cell("empty")
    empty.write(os.path.join(folder, "latchup_empty.gds"))

    flat = db.Layout()
    flat.dbu = 0.001
    cell = flat.create_cell("no_area")
    cell.shapes(flat.layer(*LAYERS["pSD"])).insert(db.DBox(0, 0, 2, 2))
    cell.shapes(flat.layer(*LAYERS["Activ"])).insert(db.DPath([db.DPoint(0, 1), db.DPoint(2, 1)], 0))
    flat.write(os.path.join(folder, "latchup_no_area.gds"))
    with open(os.path.join(folder, "latchup_garbled.gds"), "wb") as garbled:
        garbled.write(bytes(range(7, 250, 3)) * 4)
    missing = os.path.join(folder, "latchup_missing.gds")
    if os.path.exists(missing):
        os.remove(missing)


if __name__ == "__main__":
    main()

"""Writes the GDS case of tests/cuts.tcl: cuts.gds in the folder given.

Cell 'top' holds, on Via2 (29/0), a field of 3 by 3 cuts of 0.19 um at a 0.41 um
pitch from (1, 1), so inside the box (0.9, 0.9, 2.2, 2.2); one more cut of the
field's kind at (5, 1), outside it; and one Via3 (49/0) cut at (1, 5). Nothing
lies in the box (8, 8, 9, 9).
"""
import os
import sys

import klayout.db as db

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
via2 = layout.layer(29, 0)
via3 = layout.layer(49, 0)
for i in range(3):
    for j in range(3):
        x = 1 + 0.41 * i
        y = 1 + 0.41 * j
        top.shapes(via2).insert(db.DBox(x, y, x + 0.19, y + 0.19))
top.shapes(via2).insert(db.DBox(5, 1, 5.19, 1.19))
top.shapes(via3).insert(db.DBox(1, 5, 1.19, 5.19))
layout.write(os.path.join(folder, "cuts.gds"))

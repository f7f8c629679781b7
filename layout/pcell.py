# Writes one line of a table as the kit's PCell (library SG13_dev), flattened into a cell of its name.
# klayout -b -r layout/pcell.py -rd kind=KIND -rd name=NAME -rd table=TABLE -rd out=OUT.gds
# with KIND inductor3 (layout/spirals.txt), rppd (layout/resistors.txt) or bondpad (layout/pads.txt)
import os
import sys

import pya

# columns after the name, and the PCell's parameters from them
KINDS = {
    "inductor3": (["turns", "w", "s", "d"],
                  lambda v: {"w": v["w"] + "u", "s": v["s"] + "u", "d": v["d"] + "u", "nr_r": int(v["turns"])}),
    "rppd": (["w", "l"],
             lambda v: {"w": v["w"] + "u", "l": v["l"] + "u", "b": 0}),
    "bondpad": (["size"],
                lambda v: {"shape": "square", "stack": "nil", "diameter": v["size"] + "u"}),
}


# KLayout turns sys.exit("text") into status 0
def stop(message):
    sys.stderr.write(f"pcell.py: {message}\n")
    sys.exit(1)


def row(table, wanted, columns):
    with open(table) as lines:
        for number, line in enumerate(lines, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != len(columns) + 1:
                stop(f"{table} line {number}: needs name {' '.join(columns)}")
            if words[0] == wanted:
                return dict(zip(columns, words[1:]))
    stop(f"{table}: no line named {wanted}")


if kind not in KINDS:
    stop(f"no PCell kind {kind}")
columns, parameters = KINDS[kind]

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(kit)
sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

values = row(table, name, columns)
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
pcell = layout.create_cell(kind, "SG13_dev", parameters(values))
if pcell is None:
    stop(f"the SG13_dev library has no {kind}")
cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
cell.flatten(True)
layout.cleanup()
layout.write(out)

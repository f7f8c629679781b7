"""One cell of a GDS file, for the project's own checks."""
import os

import klayout.db as db


def read_cell(path, name, error):
    """The layout and the cell, or error(message) for a missing file, an unreadable one,
    a missing cell or an empty one."""
    if not os.path.isfile(path):
        raise error(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise error(f"cannot read {path}: {failure}")
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path} holds no cell {name}")
    if cell.bbox().empty():
        raise error(f"cell {name} in {path} holds no shapes")
    return layout, cell

"""The kit's layer numbers and one cell of a GDS file, for the project's own checks."""
import os
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech")


def kit_file(given, error, *parts):
    """given, or the kit's file at parts below its KLayout tech folder."""
    if given:
        return given
    if not os.environ.get("PDK_ROOT"):
        raise error("PDK_ROOT is not set, so the kit's files cannot be found")
    return os.path.join(os.environ["PDK_ROOT"], KIT, *parts)


# The kit's sg13g2.map lists only the metal, via and LEF layers, so the names and
# GDS numbers come from the kit's layer properties file, which lists every layer.
def read_layer_file(path, needed, error):
    """{key: (layer, datatype)} for needed, {key: layer name}."""
    try:
        tree = ElementTree.parse(path)
    except OSError as failure:
        raise error(f"cannot read the layer file {path}: {failure.strerror}")
    except ElementTree.ParseError as failure:
        raise error(f"cannot parse the layer file {path}: {failure}")

    numbers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        if name not in needed.values() or name in numbers:
            continue
        source = entry.findtext("source") or ""
        try:
            layer, datatype = (int(word) for word in source.split("@")[0].split("/"))
        except ValueError:
            raise error(f"{path}: cannot parse the source '{source}' of {name}")
        numbers[name] = (layer, datatype)

    missing = [name for name in needed.values() if name not in numbers]
    if missing:
        raise error(f"{path} has no entry for {', '.join(missing)}")
    return {key: numbers[name] for key, name in needed.items()}


# A layer with shapes but no area would pass silently, so it fails.
def regions(layout, cell, numbers, needed, error):
    """Each layer of numbers as a merged region of the cell's shapes at every level."""
    shapes = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            shapes[key] = db.Region()
            continue
        found = db.RecursiveShapeIterator(layout, cell, index)
        found.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        shapes[key] = db.Region(found).merged()
        if shapes[key].is_empty() and not found.at_end():
            raise error(f"{cell.name}: {needed[key]} has shapes but no area")
    return shapes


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

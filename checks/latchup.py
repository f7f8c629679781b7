import argparse
import json
import math
import sys

import klayout.db as db

from gds_cell import kit_file, read_cell, read_layer_file, regions

CIRCLE_POINTS = 1024

NEEDED = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
}


class CheckError(Exception):
    pass


# KIT FILES
def read_limit(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read the rule file {path}: {error.strerror}")
    try:
        value = json.loads(text)["drc_rules"]["LU_b"]
    except (ValueError, KeyError, TypeError):
        raise CheckError(f"{path} has no drc_rules entry LU_b")
    try:
        limit = float(value)
    except (ValueError, TypeError):
        limit = math.nan
    if not math.isfinite(limit) or limit <= 0:
        raise CheckError(f"{path}: LU_b = '{value}' is not a distance")
    return limit






# DERIVED LAYERS
# Same expressions as pwell, nactiv, pactiv and ptap in the kit's ihp-sg13g2.drc,
# with two conditions added. The channel under GatPoly is not part of an N+ area,
# and a tie must hold a Cont that Metal1 covers.
def nplus_and_ties(layout, cell, shapes):
    chip = db.Region(cell.bbox())
    rim = max(1, round(0.001 / layout.dbu))
    digisub_gap = shapes["digisub"] - shapes["digisub"].sized(-rim)
    pwell = chip - shapes["pwell_block"] - shapes["nwell"] - digisub_gap

    nactiv = shapes["activ"] - (shapes["psd"] + shapes["nsd_block"])
    pactiv = shapes["activ"] & shapes["psd"]
    nplus = (nactiv & pwell) - shapes["gatpoly"]
    ptap = pactiv & pwell

    # KLayout's covering drops a tie that any Cont crosses the edge of, even one that
    # also holds a whole Cont, so the ties are picked by the Conts inside them
    contacts = shapes["cont"].inside(shapes["metal1"])
    ties = ptap.interacting(contacts.inside(ptap))
    return nplus, ties


# DISTANCE
# A point of N+ lies within d of a tie when the ties grown by d cover it. The
# growth is built as the ties, a band of half width d along every edge and a
# 1024-gon of radius d at every vertex. Offsets and vertices are rounded toward
# the tie, so the growth lies inside the true Euclidean one and the figure is
# never below the true distance. Bisection on d in database units then gives the
# least d for which the growth covers every N+ area, at most 3 nm above the true
# figure for distances up to 100 um.
def disk(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def contours(polygon):
    yield list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole))


def grown(ties, radius):
    circle = disk(radius)
    pieces = db.Region()
    for polygon in ties.each():
        for points in contours(polygon):
            for start, end in zip(points, points[1:] + points[:1]):
                pieces.insert(circle.moved(start.x, start.y))
                length = math.hypot(end.x - start.x, end.y - start.y)
                normal_x = math.trunc((start.y - end.y) * radius / length)
                normal_y = math.trunc((end.x - start.x) * radius / length)
                pieces.insert(db.Polygon([
                    db.Point(start.x + normal_x, start.y + normal_y),
                    db.Point(end.x + normal_x, end.y + normal_y),
                    db.Point(end.x - normal_x, end.y - normal_y),
                    db.Point(start.x - normal_x, start.y - normal_y),
                ]))
    return ties + pieces


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    return nplus - grown(ties, radius)


def largest_distance(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    if not uncovered(nplus, ties, high).is_empty():
        raise CheckError("the ties grown across the whole cell do not cover the N+ areas")

    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    remainder = uncovered(nplus, ties, low)
    worst = nplus.overlapping(remainder)
    if worst.is_empty():
        raise CheckError("no N+ area is left uncovered below the largest distance")
    boxes = [polygon.bbox() for polygon in worst.each()]
    return high, min(boxes, key=lambda area: (area.left, area.bottom, area.right, area.top))


# CHECK
def check_cell(path, name, numbers, limit):
    layout, cell = read_cell(path, name, CheckError)
    nplus, ties = nplus_and_ties(layout, cell, regions(layout, cell, numbers, NEEDED, CheckError))
    if nplus.is_empty():
        return True, "no N+ area outside NWell"
    if ties.is_empty():
        return False, "no substrate tie"

    distance, box = largest_distance(nplus, ties)
    dbu = layout.dbu
    corners = " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
    return distance <= round(limit / dbu), f"largest {distance * dbu:.3f} um area {corners}"


def main():
    parser = argparse.ArgumentParser(prog="latchup.py", description="Largest distance from N+ to a tie.")
    parser.add_argument("cells", nargs="+", metavar="GDS CELL", help="a GDS file and the cell in it to check")
    parser.add_argument("--layers", help="layer properties file, the kit's sg13g2.lyp by default")
    parser.add_argument("--rules", help="rule values, the kit's sg13g2_tech_default.json by default")
    arguments = parser.parse_args()
    if len(arguments.cells) % 2:
        parser.error("give a cell name after every GDS file")

    try:
        numbers = read_layer_file(kit_file(arguments.layers, CheckError, "sg13g2.lyp"), NEEDED, CheckError)
        limit = read_limit(kit_file(arguments.rules, CheckError, "drc", "rule_decks", "sg13g2_tech_default.json"))
    except CheckError as error:
        sys.stderr.write(f"latchup: {error}\n")
        print("FAIL latchup: not run")
        return 2

    failed = []
    broken = False
    pairs = list(zip(arguments.cells[0::2], arguments.cells[1::2]))
    for path, name in pairs:
        try:
            passed, result = check_cell(path, name, numbers, limit)
        except CheckError as error:
            sys.stderr.write(f"latchup: {error}\n")
            print(f"latchup {name} not checked")
            failed.append(name)
            broken = True
            continue
        print(f"latchup {name} {result}")
        if not passed:
            failed.append(name)

    if failed:
        print(f"FAIL latchup: {' '.join(failed)}")
        return 2 if broken else 1
    print(f"PASS latchup: {' '.join(name for path, name in pairs)} within {limit:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

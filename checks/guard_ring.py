import argparse
import decimal
import sys

import klayout.db as db

from gds_cell import kit_file, read_cell, read_layer_file, regions


NEEDED = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "gatpoly": "GatPoly.drawing",
    "thick_oxide": "ThickGateOx.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
}

# ring kind that guards each device kind
GUARD = {"nmos": "p", "pmos": "n"}
OTHER = {"nmos": "pmos", "pmos": "nmos"}


class CheckError(Exception):
    pass


# DERIVED LAYERS
# pwell, nactiv, pactiv, ptap, ntap, nact_fet, pact_fet, ngate and pgate as in the
# kit's ihp-sg13g2.drc. A tie counts only where it holds a Cont that Metal1 covers.
def derive(layout, cell, shapes):
    chip = db.Region(cell.bbox())
    rim = max(1, round(0.001 / layout.dbu))
    digisub_gap = shapes["digisub"] - shapes["digisub"].sized(-rim)
    pwell = chip - shapes["pwell_block"] - shapes["nwell"] - digisub_gap

    nactiv = shapes["activ"] - (shapes["psd"] + shapes["nsd_block"])
    pactiv = shapes["activ"] & shapes["psd"]
    layers = {
        "ndiff": nactiv & pwell,
        "pdiff": pactiv & shapes["nwell"],
        "gates": shapes["activ"] & shapes["gatpoly"],
        "nwell": shapes["nwell"],
        "thick_oxide": shapes["thick_oxide"],
    }

    # KLayout's covering drops a polygon that any Cont crosses the edge of, even one
    # that also holds a whole Cont, so the ties are picked by the Conts inside them.
    contacts = shapes["cont"].inside(shapes["metal1"])
    for kind, ties in (("p", pactiv & pwell), ("n", nactiv & shapes["nwell"])):
        held = contacts.inside(ties)
        layers[kind] = ties.interacting(held)
        layers[f"{kind}_bare"] = ties.not_interacting(held)
    return layers


# DEVICES
# A device is one piece of nMOS or pMOS diffusion with the channels on it, so a row of
# fingers and its dummies is one device. Its place is the centre of its channels.
def devices(layers):
    found = []
    for kind, diffusion in (("nmos", layers["ndiff"]), ("pmos", layers["pdiff"])):
        channels = diffusion & layers["gates"]
        for piece in diffusion.interacting(channels).each():
            area = db.Region(piece)
            own = channels & area
            found.append({
                "kind": kind,
                "area": area,
                "box": own.bbox(),
                "thick": not (own & layers["thick_oxide"]).is_empty(),
            })
    return sorted(found, key=lambda device: (device["box"].center().x, device["box"].center().y, device["kind"]))


def stray_gates(layers):
    return layers["gates"] - layers["ndiff"] - layers["pdiff"]


# RINGS
# A ring is a hole of a merged tie polygon. Tie polygons of one kind never overlap and
# p and n ties never overlap, so the rings around one point are nested and the
# innermost is the one of least area.
def rings(ties, kind):
    found = []
    for polygon in ties.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            found.append({
                "kind": kind,
                "hole": db.Region(inside),
                "area": inside.area(),
                "box": inside.bbox(),
                "ties": db.Region(polygon),
            })
    return found


def holds(ring, device):
    return not device["area"].inside(ring["hole"]).is_empty()


# CHECK
# Centres are worked out in decimal from the box, so that one on a half step of 10 nm
# rounds away from zero every time rather than as the binary float falls.
def point(box, dbu):
    step = decimal.Decimal(str(dbu)) / 2
    cent = decimal.Decimal("0.01")
    x, y = ((decimal.Decimal(low + high) * step).quantize(cent, decimal.ROUND_HALF_UP)
            for low, high in ((box.left, box.right), (box.bottom, box.top)))
    return f"({x}, {y}) um"


def innermost(device, loops):
    around = [ring for ring in loops if holds(ring, device)]
    return min(around, key=lambda ring: ring["area"]) if around else None


def missing_ring(device, layers):
    for kind in ("p", "n"):
        if innermost(device, rings(layers[f"{kind}_bare"], kind)):
            return f" (the {kind} loop around it holds no Cont under Metal1)"
    box = device["area"].bbox()
    for kind in ("p", "n"):
        for polygon in layers[kind].each():
            if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2):
                return f" (the {kind} tie around it is open)"
    return ""


def article(word):
    return "an" if word.startswith("n") else "a"


def judge(device, loops, found, layers, dbu):
    kind = device["kind"]
    if device["thick"]:
        return ["is under ThickGateOx, which this check does not cover"]

    ring = innermost(device, loops)
    if ring is None:
        return ["has no enclosing ring" + missing_ring(device, layers)]

    faults = []
    where = point(ring["box"], dbu)
    guard = GUARD[kind]
    if ring["kind"] != guard:
        faults.append(f"is in {article(ring['kind'])} {ring['kind']} ring at {where}, not {article(guard)} {guard} ring")
    elif kind == "pmos":
        well = layers["nwell"].interacting(device["area"])
        if ring["ties"].inside(well).is_empty():
            faults.append(f"is in an n ring at {where} outside its own NWell")
    others = [other for other in found if other["kind"] == OTHER[kind] and holds(ring, other)]
    if others:
        other = OTHER[kind]
        nearest = point(others[0]["box"], dbu)
        faults.append(f"shares its ring at {where} with {article(other)} {other} at {nearest}")
    return faults


def check_cell(path, name, numbers):
    layout, cell = read_cell(path, name, CheckError)
    dbu = layout.dbu
    layers = derive(layout, cell, regions(layout, cell, numbers, NEEDED, CheckError))
    found = devices(layers)
    loops = rings(layers["p"], "p") + rings(layers["n"], "n")

    faults = []
    for gate in stray_gates(layers).each():
        faults.append(f"gate at {point(gate.bbox(), dbu)} is over Activ of neither nmos nor pmos")
    for device in found:
        for fault in judge(device, loops, found, layers, dbu):
            faults.append(f"{device['kind']} at {point(device['box'], dbu)} {fault}")

    counts = {kind: sum(1 for item in found if item["kind"] == kind) for kind in ("nmos", "pmos")}
    rings_of = {kind: sum(1 for ring in loops if ring["kind"] == kind) for kind in ("p", "n")}
    summary = (f"devices {counts['nmos']} nmos {counts['pmos']} pmos, "
               f"rings {rings_of['p']} p {rings_of['n']} n")
    return summary, faults


def main():
    parser = argparse.ArgumentParser(prog="guard_ring.py", description="Guard ring around every MOS device.")
    parser.add_argument("cells", nargs="+", metavar="GDS CELL", help="a GDS file and the cell in it to check")
    parser.add_argument("--layers", help="layer properties file, the kit's sg13g2.lyp by default")
    arguments = parser.parse_args()
    if len(arguments.cells) % 2:
        parser.error("give a cell name after every GDS file")

    try:
        numbers = read_layer_file(kit_file(arguments.layers, CheckError, "sg13g2.lyp"), NEEDED, CheckError)
    except CheckError as error:
        sys.stderr.write(f"guard_ring: {error}\n")
        print("FAIL guard_ring: not run")
        return 1

    failed = []
    pairs = list(zip(arguments.cells[0::2], arguments.cells[1::2]))
    for path, name in pairs:
        try:
            summary, faults = check_cell(path, name, numbers)
        except CheckError as error:
            sys.stderr.write(f"guard_ring: {error}\n")
            print(f"guard_ring {name}: not checked")
            failed.append(name)
            continue
        print(f"guard_ring {name}: {summary}")
        for fault in faults:
            print(f"guard_ring {name}: {fault}")
        if faults:
            failed.append(name)

    if failed:
        print(f"FAIL guard_ring: {' '.join(failed)}")
        return 1
    print(f"PASS guard_ring: {' '.join(name for path, name in pairs)} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())

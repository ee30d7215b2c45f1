"""Guard-ring rule check for SKY130 GDS.

Every MOS gate (poly over diff) must lie wholly inside the hole of a closed tap
ring of its own type: a p-tap ring in substrate for an nfet, an n-tap ring in
the gate's own nwell for a pfet. A gate that crosses an nwell edge is neither
and no ring guards it. Each gate without a ring is reported with its kind, the
cell that holds most of its poly and its centre in top-cell coordinates.

Usage: python3 guardring.py FILE.gds [FILE.gds ...]
Exit status: 0 when every gate is guarded, 1 when any gate is unguarded,
2 when there are no arguments or a file cannot be checked (this includes any
file with deep nwell).
"""

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
NSDM = (93, 44)
PSDM = (94, 20)


class CheckError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("cannot be read: %s" % str(error).split(" in Layout.read")[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("has %d top cells, expected exactly one" % len(tops))
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def holes(rings):
    # Kissing corners must not close a ring, so merge with minimum coherence.
    rings.min_coherence = True
    result = db.Region()
    for polygon in rings.each_merged():
        for hole in range(polygon.holes()):
            result.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return result


def poly_cell(layout, top, gate):
    """Name of the cell whose poly covers most of the gate, on a tie the name that sorts first."""
    index = layout.find_layer(*POLY)
    poly = {}
    for item in db.RecursiveShapeIterator(layout, top, index, gate.bbox()).each():
        polygon = item.shape().polygon
        if polygon is not None:
            poly.setdefault(item.cell().name, db.Region()).insert(polygon.transformed(item.trans()))
    areas = {name: (region & db.Region(gate)).area() for name, region in poly.items()}
    return min(areas, key=lambda name: (-areas[name], name))


def check(path):
    """Print the findings for one file and return its number of unguarded gates."""
    layout, top = load(path)
    # The isolated pwell of a deep nwell needs rings the check does not know, so
    # such a file is refused rather than judged as plain substrate.
    if not flat(layout, top, DNWELL).is_empty():
        raise CheckError("has deep nwell, which the check does not handle")

    layers = {layer: flat(layout, top, layer) for layer in (DIFF, TAP, POLY, NWELL, NSDM, PSDM)}
    nwell = layers[NWELL].merged()

    gates = (layers[POLY] & layers[DIFF]).merged()
    if gates.is_empty():
        print("%s: no MOS gates" % path)
        return 0

    # split by the gate area in nwell
    nfets, pfets, unguarded = db.Region(), db.Region(), []
    for gate in gates.each():
        in_well = (db.Region(gate) & nwell).area()
        if in_well == 0:
            nfets.insert(gate)
        elif in_well == gate.area():
            pfets.insert(gate)
        else:
            unguarded.append(("well-edge gate", gate))

    # nfets in substrate
    ptap = (layers[TAP] & layers[PSDM]) - nwell
    unguarded += [("nfet", gate) for gate in nfets.not_inside(holes(ptap)).each()]

    # pfets, one nwell at a time
    ntap = layers[TAP] & layers[NSDM]
    for well_polygon in nwell.each():
        well = db.Region(well_polygon)
        bare = pfets.inside(well).not_inside(holes(ntap & well))
        unguarded += [("pfet", gate) for gate in bare.each()]

    unguarded.sort(key=lambda entry: (entry[1].bbox().center().x, entry[1].bbox().center().y))
    for kind, gate in unguarded:
        box = gate.bbox()
        x = (box.left + box.right) / 2 * layout.dbu
        y = (box.bottom + box.top) / 2 * layout.dbu
        cell = poly_cell(layout, top, gate)
        print("%s: unguarded %s in %s at (%.3f, %.3f) um" % (path, kind, cell, x, y))
    count = gates.count()
    print("%s: %d gate%s, %d unguarded" % (path, count, "" if count == 1 else "s", len(unguarded)))
    return len(unguarded)


def main(paths):
    if not paths:
        print("usage: guardring.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = errors = 0
    for path in paths:
        try:
            failed += check(path) > 0
        except CheckError as error:
            print("guardring: %s: %s" % (path, error), file=sys.stderr)
            errors += 1
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

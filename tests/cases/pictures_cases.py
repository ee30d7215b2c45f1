"""Writes the picture script's test layouts into the folder given as argument."""

import os
import sys

import klayout.db as db

MET1 = (68, 20)
POLY = (66, 20)
# no entry of the kit's layer properties has this layer
UNLISTED = (250, 0)


def write(folder, name, boxes, extra_top=False, top=True):
    layout = db.Layout()
    layout.dbu = 0.001
    if top:
        cell = layout.create_cell(name)
        for layer, left, bottom, right, upper in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, upper))
    if extra_top:
        other = layout.create_cell(name + "_other")
        other.shapes(layout.layer(*MET1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    # proportions in both orders, and the short side either side of its 200 px floor
    write(folder, "wide", [(MET1, 0, 0, 16, 8), (POLY, 2, 2, 4, 6)])
    write(folder, "tall", [(MET1, 0, 0, 8, 16), (POLY, 2, 2, 6, 4)])
    write(folder, "short_201", [(MET1, 0, 0, 16, 2.01)])
    write(folder, "short_199", [(MET1, 0, 0, 16, 1.99)])

    write(folder, "empty_cell", [])

    # a blank image, and one drawn pixel just past it
    write(folder, "unlisted_layer", [(UNLISTED, 0, 0, 16, 8)])
    write(folder, "one_pixel", [(UNLISTED, 0, 0, 16, 8), (MET1, 8, 4, 8.001, 4.001)])

    write(folder, "two_tops", [(MET1, 0, 0, 16, 8)], extra_top=True)
    write(folder, "no_cell", [], top=False)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: pictures_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))

"""Writes the guard-ring check's test layouts into the folder given as argument."""

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET1 = (68, 20)

# 5 V device and ring sizes in um
WIDTH = 1.0
LENGTH = 0.5
SOURCE = 0.29
ENDCAP = 0.13
RING = 0.29
CLEARANCE = 0.6
IMPLANT = 0.125
WELL = 0.18

# ring inner half size around a device centre
HALF_X = (LENGTH + 2 * SOURCE) / 2 + CLEARANCE
HALF_Y = WIDTH / 2 + ENDCAP + CLEARANCE


class Case:
    def __init__(self, folder, name):
        self.path = os.path.join(folder, name + ".gds")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        shape = db.DBox(left, bottom, right, top)
        cell.shapes(self.layout.layer(*layer)).insert(shape)

    def device(self, kind, name, x, y):
        """Places a 5 V MOS cell with its gate centred at (x, y)."""
        cell = self.layout.create_cell(name)
        half = (LENGTH + 2 * SOURCE) / 2
        self.box(DIFF, -half, -WIDTH / 2, half, WIDTH / 2, cell)
        self.box(POLY, -LENGTH / 2, -WIDTH / 2 - ENDCAP, LENGTH / 2, WIDTH / 2 + ENDCAP, cell)
        self.box(NSDM if kind == "nfet" else PSDM, -half - IMPLANT, -WIDTH / 2 - IMPLANT,
                 half + IMPLANT, WIDTH / 2 + IMPLANT, cell)
        self.box(HVI, -half - 0.2, -WIDTH / 2 - 0.2, half + 0.2, WIDTH / 2 + 0.2, cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def ring(self, kind, x, y, gap=0.0, style="overlap"):
        """Draws a tap ring with its implant around a device centre.

        The gap is cut from the tap of the top side only, so the implant stays
        closed. Style "overlap" draws four sides that overlap at the corners,
        "abut" four sides that only abut, "polygon" one polygon with a hole, and
        "corner" a right side shifted out so that it meets the top and bottom
        only at their corners.
        """
        left, bottom = x - HALF_X - RING, y - HALF_Y - RING
        right, top = x + HALF_X + RING, y + HALF_Y + RING
        inner = db.DBox(x - HALF_X, y - HALF_Y, x + HALF_X, y + HALF_Y)
        tap = self.layout.layer(*TAP)

        if style == "polygon":
            polygon = db.DPolygon(db.DBox(left, bottom, right, top))
            polygon.insert_hole(inner)
            self.top.shapes(tap).insert(polygon)
        elif style == "abut":
            self.box(TAP, left, bottom, right, inner.bottom)
            self.box(TAP, left, inner.top, right, top)
            self.box(TAP, left, inner.bottom, inner.left, inner.top)
            self.box(TAP, inner.right, inner.bottom, right, inner.top)
        elif style == "corner":
            self.box(TAP, left, bottom, inner.right, inner.bottom)
            self.box(TAP, left, inner.top, inner.right, top)
            self.box(TAP, left, bottom, inner.left, top)
            self.box(TAP, inner.right, inner.bottom, right, inner.top)
        else:
            self.box(TAP, left, bottom, right, inner.bottom)
            self.box(TAP, left, bottom, inner.left, top)
            self.box(TAP, inner.right, bottom, right, top)
            if gap:
                self.box(TAP, left, inner.top, x - gap / 2, top)
                self.box(TAP, x + gap / 2, inner.top, right, top)
            else:
                self.box(TAP, left, inner.top, right, top)

        implant = PSDM if kind == "p" else NSDM
        self.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)

    def well(self, x, y, hole=False):
        """Draws an nwell over a ring at (x, y), or around it only when hole is set."""
        left, bottom = x - HALF_X - RING - WELL, y - HALF_Y - RING - WELL
        right, top = x + HALF_X + RING + WELL, y + HALF_Y + RING + WELL
        polygon = db.DPolygon(db.DBox(left, bottom, right, top))
        if hole:
            polygon.insert_hole(db.DBox(x - HALF_X + WELL, y - HALF_Y + WELL,
                                        x + HALF_X - WELL, y + HALF_Y - WELL))
        self.top.shapes(self.layout.layer(*NWELL)).insert(polygon)

    def write(self):
        self.layout.write(self.path)


def guarded_pair(folder, name, nfet_gap=0.0):
    case = Case(folder, name)
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0, gap=nfet_gap)
    case.device("pfet", "pfet_a", 8.0, 2.0)
    case.ring("n", 8.0, 2.0, style="polygon")
    case.well(8.0, 2.0)
    case.write()


def two_nfets(folder, name, bare_first):
    case = Case(folder, name)
    if bare_first:
        case.device("nfet", "nfet_bare", 2.0, 2.0)
    case.device("nfet", "nfet_ringed", 6.0, 2.0)
    case.ring("p", 6.0, 2.0)
    if not bare_first:
        case.device("nfet", "nfet_bare", 2.0, 2.0)
    case.write()


def main(folder):
    os.makedirs(folder, exist_ok=True)

    guarded_pair(folder, "clean")
    guarded_pair(folder, "gap_028", nfet_gap=0.28)
    guarded_pair(folder, "gap_027", nfet_gap=0.27)

    case = Case(folder, "abutting")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0, style="abut")
    case.write()

    case = Case(folder, "corner")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0, style="corner")
    case.write()

    # nfet in the hole of a ring-shaped nwell with an n ring, pfet in its own
    # nwell with a p ring in substrate around that nwell
    case = Case(folder, "wrong_type")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("n", 2.0, 2.0)
    case.well(2.0, 2.0, hole=True)
    case.device("pfet", "pfet_a", 8.0, 2.0)
    case.box(NWELL, 8.0 - HALF_X + WELL, 2.0 - HALF_Y + WELL, 8.0 + HALF_X - WELL, 2.0 + HALF_Y - WELL)
    case.ring("p", 8.0, 2.0)
    case.write()

    # tap rings with the other implant, each in its device's own well
    case = Case(folder, "wrong_implant")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("n", 2.0, 2.0)
    case.device("pfet", "pfet_a", 8.0, 2.0)
    case.ring("p", 8.0, 2.0)
    case.well(8.0, 2.0)
    case.write()

    case = Case(folder, "no_ring")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.device("pfet", "pfet_a", 8.0, 2.0)
    case.box(NWELL, 7.0, 0.5, 9.0, 3.5)
    case.write()

    case = Case(folder, "no_mos")
    case.box(MET1, 0.0, 0.0, 4.0, 0.5)
    case.box(MET1, 0.0, 1.0, 4.0, 1.5)
    case.write()

    two_nfets(folder, "two_bare_first", bare_first=True)
    two_nfets(folder, "two_ringed_first", bare_first=False)

    # pfet in an nwell island inside the hole of a second, ring-shaped nwell
    # that holds the n ring
    case = Case(folder, "other_well")
    case.device("pfet", "pfet_a", 2.0, 2.0)
    case.ring("n", 2.0, 2.0)
    case.well(2.0, 2.0, hole=True)
    case.box(NWELL, 2.0 - HALF_X + 2 * WELL, 2.0 - HALF_Y + 2 * WELL,
             2.0 + HALF_X - 2 * WELL, 2.0 + HALF_Y - 2 * WELL)
    case.write()

    # two nfets share one p ring, which the check accepts
    case = Case(folder, "shared_ring")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.device("nfet", "nfet_b", 2.0 + 2 * HALF_X, 2.0)
    left = 2.0 - HALF_X - RING
    right = 2.0 + 3 * HALF_X + RING
    bottom, top = 2.0 - HALF_Y - RING, 2.0 + HALF_Y + RING
    case.box(TAP, left, bottom, right, bottom + RING)
    case.box(TAP, left, top - RING, right, top)
    case.box(TAP, left, bottom, left + RING, top)
    case.box(TAP, right - RING, bottom, right, top)
    case.box(PSDM, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    case.write()

    # two top cells, and no cell at all
    case = Case(folder, "two_tops")
    case.layout.create_cell("second_top")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.write()
    layout = db.Layout()
    layout.write(os.path.join(folder, "no_cell.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: guardring_cases.py FOLDER")
    main(sys.argv[1])

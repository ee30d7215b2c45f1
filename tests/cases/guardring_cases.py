"""Writes the guard-ring check's test layouts into the folder given as argument."""

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
HVI = (75, 20)
DNWELL = (64, 18)
NSDM = (93, 44)
PSDM = (94, 20)
MET1 = (68, 20)

GRID = 0.005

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

    def device(self, kind, name, x, y, poly=((-WIDTH / 2 - ENDCAP, WIDTH / 2 + ENDCAP),)):
        """Places a 5 V MOS cell with its gate centred at (x, y).

        The cell holds the poly spans given as (bottom, top) pairs relative to
        the gate centre, so a caller can draw the rest of the gate in the top
        cell with poly_span.
        """
        cell = self.layout.create_cell(name)
        half = (LENGTH + 2 * SOURCE) / 2
        self.box(DIFF, -half, -WIDTH / 2, half, WIDTH / 2, cell)
        for bottom, top in poly:
            self.box(POLY, -LENGTH / 2, bottom, LENGTH / 2, top, cell)
        self.box(NSDM if kind == "nfet" else PSDM, -half - IMPLANT, -WIDTH / 2 - IMPLANT,
                 half + IMPLANT, WIDTH / 2 + IMPLANT, cell)
        self.box(HVI, -half - 0.2, -WIDTH / 2 - 0.2, half + 0.2, WIDTH / 2 + 0.2, cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def poly_span(self, x, y, bottom, top):
        self.box(POLY, x - LENGTH / 2, y + bottom, x + LENGTH / 2, y + top)

    def ring(self, kind, x, y, gap=0.0, style="overlap"):
        """Draws a tap ring with its implant around a device centre.

        The gap is cut from the tap of the top side only, so the implant stays
        closed, and its edges are kept on the 5 nm grid. Style "overlap" draws
        four sides that overlap at the corners, "abut" four sides that only
        abut, "polygon" one polygon with a hole, and "corner" a right side
        shifted out so that it meets the top and bottom only at their corners.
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
                steps = round(gap / GRID)
                gap_left = x - steps // 2 * GRID
                self.box(TAP, left, inner.top, gap_left, top)
                self.box(TAP, gap_left + steps * GRID, inner.top, right, top)
            else:
                self.box(TAP, left, inner.top, right, top)

        implant = PSDM if kind == "p" else NSDM
        self.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)

    def well(self, x, y, hole=False):
        """Draws an nwell over a ring at (x, y), or around it only when hole is set.

        A hole of True leaves the ring's hole free of nwell up to WELL from the
        tap, and a DBox hole cuts that box instead.
        """
        left, bottom = x - HALF_X - RING - WELL, y - HALF_Y - RING - WELL
        right, top = x + HALF_X + RING + WELL, y + HALF_Y + RING + WELL
        polygon = db.DPolygon(db.DBox(left, bottom, right, top))
        if hole is True:
            hole = db.DBox(x - HALF_X + WELL, y - HALF_Y + WELL,
                           x + HALF_X - WELL, y + HALF_Y - WELL)
        if hole:
            polygon.insert_hole(hole)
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


def well_edge(folder, name, ring, edge, hole_above=False):
    """A MOS cell at (2, 2) with an nwell edge along x at edge above the gate centre.

    With a p ring the nwell is a box in the ring's hole above the edge. With an
    n ring the nwell covers the ring and has a hole above the edge when
    hole_above is set, or below it otherwise. Without a ring the nwell is a
    box above the edge.
    """
    x, y = 2.0, 2.0
    case = Case(folder, name)
    case.device("pfet" if ring == "n" else "nfet", "edge_a", x, y)
    inner_left, inner_right = x - HALF_X + WELL, x + HALF_X - WELL
    inner_bottom, inner_top = y - HALF_Y + WELL, y + HALF_Y - WELL
    if ring == "n":
        case.ring("n", x, y)
        if hole_above:
            case.well(x, y, hole=db.DBox(inner_left, y + edge, inner_right, inner_top))
        else:
            case.well(x, y, hole=db.DBox(inner_left, inner_bottom, inner_right, y + edge))
    else:
        if ring == "p":
            case.ring("p", x, y)
        case.box(NWELL, inner_left, y + edge, inner_right, inner_top)
    case.write()


def split_gate(folder, name, device_spans, top_spans):
    """An nfet at (2, 2) with no ring, whose gate poly is shared with the top cell."""
    case = Case(folder, name)
    case.device("nfet", "split_a", 2.0, 2.0, poly=device_spans)
    for bottom, top in top_spans:
        case.poly_span(2.0, 2.0, bottom, top)
    case.write()


def bare(case, kind, name, x, y):
    """A device with no ring, a pfet in a plain nwell box."""
    case.device(kind, name, x, y)
    if kind == "pfet":
        case.box(NWELL, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def main(folder):
    os.makedirs(folder, exist_ok=True)

    guarded_pair(folder, "clean")
    guarded_pair(folder, "gap_028", nfet_gap=0.28)
    guarded_pair(folder, "gap_027", nfet_gap=0.27)
    guarded_pair(folder, "gap_0005", nfet_gap=GRID)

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

    # p ring on nwell, all of it and one side only
    case = Case(folder, "ptap_in_nwell")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0)
    case.well(2.0, 2.0, hole=True)
    case.write()

    case = Case(folder, "ptap_side_in_nwell")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0)
    case.box(NWELL, 2.0 + HALF_X - WELL, 2.0 - HALF_Y - RING - WELL,
             2.0 + HALF_X + RING + WELL, 2.0 + HALF_Y + RING + WELL)
    case.write()

    # gates across an nwell edge, and gates with an edge on it
    half_gate = WIDTH / 2
    well_edge(folder, "edge_bare", None, 0.0)
    well_edge(folder, "edge_p_ring", "p", 0.0)
    well_edge(folder, "edge_n_ring", "n", 0.0)
    well_edge(folder, "edge_touch_out", "p", half_gate)
    well_edge(folder, "edge_step_out", "p", half_gate - GRID)
    well_edge(folder, "edge_touch_in", "n", half_gate, hole_above=True)
    well_edge(folder, "edge_step_in", "n", half_gate - GRID, hole_above=True)

    # gate poly shared between the device cell and the top cell
    bottom, top = -WIDTH / 2 - ENDCAP, WIDTH / 2 + ENDCAP
    split_gate(folder, "split_in_device", [(bottom, 0.1)], [(0.1, top)])
    split_gate(folder, "split_in_top", [(bottom, -0.1)], [(-0.1, top)])
    split_gate(folder, "split_pieces", [(bottom, -0.2), (-0.2, 0.1)], [(0.1, top)])
    split_gate(folder, "split_copies", [(bottom, -0.05), (bottom, -0.05)], [(-0.05, top)])
    split_gate(folder, "split_even", [(bottom, 0.0)], [(0.0, top)])
    split_gate(folder, "split_long_route", [(bottom, 0.1)], [(0.1, top + 3.0)])

    case = Case(folder, "poly_text")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    nfet = case.layout.cell("nfet_a")
    nfet.shapes(case.layout.layer(*POLY)).insert(db.DText("G", db.DTrans(0.0, 0.0)))
    case.write()

    # report order, each case drawn against it
    orders = {
        "order_x": [("nfet", "nfet_a", 8.0, 2.0), ("pfet", "pfet_a", 2.0, 2.0)],
        "order_x_before_y": [("nfet", "nfet_a", 6.0, 2.0), ("nfet", "nfet_b", 2.0, 8.0)],
        "order_y_nfet_low": [("pfet", "pfet_a", 2.0, 8.0), ("nfet", "nfet_a", 2.0, 2.0)],
        "order_y_pfet_low": [("nfet", "nfet_a", 2.0, 8.0), ("pfet", "pfet_a", 2.0, 2.0)],
    }
    for name, devices in orders.items():
        case = Case(folder, name)
        for kind, cell, x, y in devices:
            bare(case, kind, cell, x, y)
        case.write()

    # deep nwell under a guarded nfet, and away from it
    case = Case(folder, "dnw_under")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0)
    case.box(DNWELL, 0.0, 0.0, 4.0, 4.0)
    case.write()

    case = Case(folder, "dnw_apart")
    case.device("nfet", "nfet_a", 2.0, 2.0)
    case.ring("p", 2.0, 2.0)
    case.box(DNWELL, 10.0, 0.0, 14.0, 4.0)
    case.write()

    case = Case(folder, "dnw_no_mos")
    case.box(MET1, 0.0, 0.0, 4.0, 0.5)
    case.box(DNWELL, 0.0, 1.0, 4.0, 5.0)
    case.write()

    # pfet across two abutting nwell boxes, with and without its ring
    left, bottom = 2.0 - HALF_X - RING - WELL, 2.0 - HALF_Y - RING - WELL
    right, top = 2.0 + HALF_X + RING + WELL, 2.0 + HALF_Y + RING + WELL
    for name, ringed in (("well_halves", True), ("well_halves_bare", False)):
        case = Case(folder, name)
        case.device("pfet", "pfet_a", 2.0, 2.0)
        if ringed:
            case.ring("n", 2.0, 2.0)
        case.box(NWELL, left, bottom, 2.0, top)
        case.box(NWELL, 2.0, bottom, right, top)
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

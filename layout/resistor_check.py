"""Draws resistor_check: the reference resistor's two kinds in series, for extraction and LVS."""

from primitives import Cell, main

# Every length below is in nm, on the 5 nm grid.

# XHIGH_PO SEGMENT
POLY_W, POLY_L = 350, 13620  # the marker spans the body, contact edge to contact edge
HEAD = 2080  # poly beyond the marker at each end
HEAD_CUT = 2000  # licon length into each head
MCON_COUNT, MCON_PITCH = 6, 360

# N+ DIFFUSION SEGMENTS
DIFF_W, DIFF_L = 500, 125000
SEGMENTS = 10
DIFF_END = 515  # diffusion beyond the marker, as the kit's generator draws it
DIFF_CUT = 370  # marker end to the contact centre
DIFF_X0, DIFF_PITCH = 3000, 2000

# SUBSTRATE TAP
TAP_Y0, TAP_W = -4000, 420
COLUMN_W = 340


def draw_xhigh(cell, x):
    """One res_xhigh_po, w=0.35, with the kit's heads; the marker runs from y=0 to POLY_L."""
    top = POLY_L + HEAD
    cell.rect("poly", x - POLY_W // 2, -HEAD, x + POLY_W // 2, top)
    cell.rect("polyres", x - POLY_W // 2, 0, x + POLY_W // 2, POLY_L)
    cell.rect("urpm", x - 635, -HEAD - 200, x + 635, top + 200)
    cell.rect("psdm", x - 285, -HEAD - 110, x + 285, top + 110)
    cell.rect("npc", x - 270, -HEAD - 95, x + 270, top + 95)

    # heads
    for end, outward in ((0, -1), (POLY_L, 1)):
        cut = sorted((end, end + outward * HEAD_CUT))
        cell.rect("licon", x - 95, cut[0], x + 95, cut[1])
        li = sorted((end - outward * 80, end + outward * HEAD))
        cell.rect("li", x - 175, li[0], x + 175, li[1])
        for index in range(MCON_COUNT):
            cell.square("mcon", x, end + outward * (100 + index * MCON_PITCH), 170)
        metal = sorted((end - outward * 55, end + outward * (HEAD - 30)))
        cell.rect("met1", x - 125, metal[0], x + 125, metal[1])


def segment_x(index):
    return DIFF_X0 + index * DIFF_PITCH


def draw_diffusion(cell):
    """n+ segments in series, joined alternately at the top and the bottom."""
    for index in range(SEGMENTS):
        x = segment_x(index)
        cell.rect("diff", x - DIFF_W // 2, -DIFF_END, x + DIFF_W // 2, DIFF_L + DIFF_END)
        cell.rect("diffres", x - DIFF_W // 2, 0, x + DIFF_W // 2, DIFF_L)
        cell.rect("nsdm", x - DIFF_W // 2 - 125, -DIFF_END - 125, x + DIFF_W // 2 + 125, DIFF_L + DIFF_END + 125)
        cell.diff_contact(x, -DIFF_CUT)
        cell.diff_contact(x, DIFF_L + DIFF_CUT)

    # segment 0 joins the next at the top, segment 1 at the bottom, and so on
    for index in range(SEGMENTS - 1):
        y = DIFF_L + DIFF_CUT if index % 2 == 0 else -DIFF_CUT
        cell.rect("met1", segment_x(index) - 145, y - 145, segment_x(index + 1) + 145, y + 145)


def draw_tap(cell, x0, x1):
    """p+ substrate tap of vss, a strip under the cell and a column beside every segment."""
    y0, y1 = TAP_Y0, TAP_Y0 + TAP_W
    cell.rect("tap", x0, y0, x1, y1)
    cell.rect("psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    cell.rect("li", x0, y0 + 40, x1, y1 - 40)
    cell.rect("met1", x0, y0, x1, y1)
    for cx in range(x0 + 250, x1 - 200, 500):
        cell.square("licon", cx, (y0 + y1) // 2, 170)
        cell.square("mcon", cx, (y0 + y1) // 2, 170)

    # Every n+ segment needs a tap within 15 um (LU.2), and the strip alone is
    # too far from the segment tops, so a tap column runs beside every segment.
    top = DIFF_L + DIFF_END + 1000
    for index in range(SEGMENTS + 1):
        cx = segment_x(index) - DIFF_PITCH // 2
        cell.rect("tap", cx - COLUMN_W // 2, y0, cx + COLUMN_W // 2, top)
        cell.rect("psdm", cx - COLUMN_W // 2 - 125, y0 - 125, cx + COLUMN_W // 2 + 125, top + 125)
        cell.rect("li", cx - 165, y0 + 40, cx + 165, top - 40)
        for cy in range(y1 + 250, top - 200, 500):
            cell.square("licon", cx, cy, 170)


def build():
    cell = Cell("resistor_check")
    draw_xhigh(cell, 0)
    draw_diffusion(cell)
    last = segment_x(SEGMENTS - 1)
    draw_tap(cell, -1000, segment_x(SEGMENTS) - DIFF_PITCH // 2 + COLUMN_W // 2)

    # xhigh_po foot to the first segment's foot
    cell.rect("met1", -125, -DIFF_CUT - 145, segment_x(0) + 145, -DIFF_CUT + 145)

    # last segment's foot down to the tap
    if SEGMENTS % 2:
        raise ValueError("an odd segment count leaves the free end at the top, away from the tap")
    cell.rect("met1", last - 145, TAP_Y0, last + 145, -DIFF_CUT + 145)

    cell.label("met1", "rtop", 0, POLY_L + HEAD // 2)
    cell.label("met1", "rmid", segment_x(0) // 2, -DIFF_CUT)
    cell.label("met1", "vss", segment_x(SEGMENTS // 2), TAP_Y0 + TAP_W // 2)
    return cell.cell


if __name__ == "__main__":
    main(build, __doc__, "resistor_check")

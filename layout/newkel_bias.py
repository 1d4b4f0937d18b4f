"""Draws newkel_bias: the beta-multiplier reference, its composite resistor, mirror units and start-up."""

from primitives import Cell, main

# Every length below is in nm, on the 5 nm grid.

# BLOCK
WIDTH = 73000
SD = 450  # source and drain ends of every device

# REFERENCE RESISTOR
RING = 400
RESISTOR_TOP = 23900  # outer edge of the tap ring
XHIGH_W, XHIGH_L = 350, 13620  # the marker spans the body, contact edge to contact edge
XHIGH_HEAD, XHIGH_CUT = 2080, 2000
XHIGH_X0, XHIGH_PITCH, XHIGH_Y0 = 2100, 2200, 5140
XHIGH_NETS = [("vss", "vss"), ("rmid", "rtop"), ("vss", "vss")]  # bottom and top head of each segment
NPLUS_W, NPLUS_L = 500, 62500  # 20 segments make w=0.5 l=1250
NPLUS_END, NPLUS_CUT = 515, 370
NPLUS_X0, NPLUS_Y0, NPLUS_PITCH = 8800, 1500, 1000
NPLUS_SEGMENTS = 22  # the first and last are dummies

# BETA MULTIPLIER
BETA_W, BETA_L = 4000, 2000
BETA_X0, BETA_Y0 = 5500, RESISTOR_TOP - RING  # row 0 shares the ring's top side as its rail
BETA_PITCH_X, BETA_PITCH_Y = 5000, 4200
BETA_ROWS, BETA_COLS = 2, 11  # nine active columns between end dummies
BETA_DIODE_COL = 5
BETA_STRAPS = {"sense": 1400, "nref": 2500, "rtop": XHIGH_X0 + XHIGH_PITCH}
BETA_TRACKS = {"rtop": 995, "nref": 2250, "sense": 3505}  # source row, gate centre, drain row

# CHANNEL
CHANNEL_Y0, CHANNEL_PITCH, TRACK_W = 33000, 600, 320
CHANNEL = ["vss", "rtop", "sense", "nref", "kick", "nbias", "pd", "pd_b", "vcas", "pbias"]

# PBIAS ARRAY
UNIT_W, UNIT_L = 1000, 8000
ARRAY_X0, ARRAY_Y0 = 3100, 39600
PITCH_X, PITCH_Y = 2000, 10000
ACTIVE_ROWS, ACTIVE_COLS = 3, 12
ROWS, COLS = ACTIVE_ROWS + 2, ACTIVE_COLS + 2  # one ring of dummy units
DIFF_Y0 = 800
ARRAY_TRACK_Y0 = 5600  # drain tracks run over the gates
DRAIN_NETS = ["pdrain_a", "pdrain_b", "pbias", "pdrain_n", "vcas"]
UNITS = {"pdrain_a": 9, "pdrain_b": 8, "pbias": 1, "pdrain_n": 15, "vcas": 1}
STRAP_PITCH = 900
GATE_GAP_COL = 6  # pbias contacts sit in the gap after this column, at the array's centre

# CASCODES
CASCODE_W, CASCODE_L = 4000, 1000
CASCODE_X0, CASCODE_Y0, CASCODE_PITCH = 47000, 49000, 4600
CASCODES = [("pdrain_a", "nref"), ("pdrain_b", "sense"), ("pdrain_n", "nbias")]  # XMCA, XMCB, XMCN

# START-UP PULL-UP
PULL_UP_X0, PULL_UP_Y0, PULL_UP_PITCH = 39000, 47500, 1200
PULL_UP_W, PULL_UP_L = 420, 20000
PULL_UP_GATE = "pd"
PULL_UP_WELL = (37800, 46200, 44300, 73500)
POWER_DOWN_P = (39000, 70500)  # XMPP

# SMALL NMOS ROW
MISC_TOP, MISC_RAIL = 44400, 44800  # diffusion tops, and the vss rail above them
SINK_X0, SINK_W, SINK_L, SINK_PITCH = 39800, 2000, 4000, 3000
SINK_DRAINS = ["nbias", "kick", "kick", "kick", "kick"]  # XMNB, then the four units of XMSD
PD_X0, PD_PITCH = 55000, 1200
PD_DRAINS = ["nbias", "nref", "vcas", "kick"]  # XMPN, XMPR, XMPC, XMPK
SMALL_W, SMALL_L = 420, 1000
MISC = {
    "XMCL": (60500, SMALL_W, SMALL_L, False, "rtop", "rtop", "vss"),
    "XMST": (62200, SMALL_W, SMALL_L, False, "nref", "kick", "pbias"),
    "XMNC": (64500, 4000, 2000, True, "pbias", "vcas", "sense"),
}
CASCODE_BIAS = (55000, 46500, 16000)  # XMNV: x, diffusion foot, length


# SHARED PIECES

def mos(cell, x, y, w, l, doping, lvt=False):
    """Diffusion, implant and both contact rows of one device; returns the rows' centres."""
    top = y + 2 * SD + l
    cell.rect("diff", x, y, x + w, top)
    cell.rect("psdm" if doping == "p" else "nsdm", x - 125, y - 125, x + w + 125, top + 125)
    if lvt:
        cell.rect("lvtn", x - 200, y - 200, x + w + 200, top + 200)
    rows = (y + SD // 2 - 30, top - SD // 2 + 30)
    for cy in rows:
        cell.licon_row(x + 140, x + w - 140, cy, pitch=430)
        cell.rect("li", x + 100, cy - 165, x + w - 100, cy + 165)
    return rows


def pad(cell, cx, cy):
    """mcon and met1 on a contact row's li."""
    cell.square("mcon", cx, cy, 170)
    cell.rect("met1", cx - 145, cy - 145, cx + 145, cy + 145)


def gate_contact(cell, cx, cy):
    cell.poly_contact(cx, cy)
    cell.square("mcon", cx, cy, 170)
    cell.rect("met1", cx - 160, cy - 160, cx + 160, cy + 160)


def track(net):
    return CHANNEL_Y0 + CHANNEL.index(net) * CHANNEL_PITCH + TRACK_W // 2


def drop(cell, x, y, net):
    """met1 from a pad at (x, y) down to the net's channel track."""
    cell.rect("met1", x - 145, track(net) - 160, x + 145, y + 145)
    cell.via1(x, track(net))


def riser(cell, x, y, net):
    """met3 from a pad at (x, y) down to the net's channel track, over whatever lies between."""
    cell.via1(x, y)
    cell.via2(x, y)
    cell.rect("met3", x - 200, track(net) - 200, x + 200, y + 200)
    cell.via2(x, track(net))


def tap_strip(cell, x0, y0, x1, y1, doping):
    """Contacted tap with li and met1; doping "p" ties the substrate, "n" a well."""
    cell.rect("tap", x0, y0, x1, y1)
    cell.rect("psdm" if doping == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    cell.rect("li", x0 + 35, y0 + 35, x1 - 35, y1 - 35)
    cell.rect("met1", x0 - 50, y0 - 50, x1 + 50, y1 + 50)
    if x1 - x0 > y1 - y0:
        for cx in range(x0 + 300, x1 - 200, 500):
            cell.square("licon", cx, (y0 + y1) // 2, 170)
            cell.square("mcon", cx, (y0 + y1) // 2, 170)
    else:
        for cy in range(y0 + 800, y1 - 700, 500):
            cell.square("licon", (x0 + x1) // 2, cy, 170)
            cell.square("mcon", (x0 + x1) // 2, cy, 170)


# REFERENCE RESISTOR

def draw_xhigh(cell, index):
    """One res_xhigh_po, w=0.35, with the kit's heads."""
    x, y = XHIGH_X0 + index * XHIGH_PITCH, XHIGH_Y0
    top = y + XHIGH_L + XHIGH_HEAD
    cell.rect("poly", x - XHIGH_W // 2, y - XHIGH_HEAD, x + XHIGH_W // 2, top)
    cell.rect("polyres", x - XHIGH_W // 2, y, x + XHIGH_W // 2, y + XHIGH_L)
    cell.rect("urpm", x - 635, y - XHIGH_HEAD - 200, x + 635, top + 200)
    cell.rect("psdm", x - 285, y - XHIGH_HEAD - 110, x + 285, top + 110)
    cell.rect("npc", x - 270, y - XHIGH_HEAD - 95, x + 270, top + 95)
    for end, outward in ((y, -1), (y + XHIGH_L, 1)):
        cut = sorted((end, end + outward * XHIGH_CUT))
        cell.rect("licon", x - 95, cut[0], x + 95, cut[1])
        li = sorted((end - outward * 80, end + outward * XHIGH_HEAD))
        cell.rect("li", x - 175, li[0], x + 175, li[1])
        for step in range(6):
            cell.square("mcon", x, end + outward * (100 + step * 360), 170)
        metal = sorted((end - outward * 55, end + outward * (XHIGH_HEAD - 30)))
        cell.rect("met1", x - 125, metal[0], x + 125, metal[1])

    # dummies tie both heads to the ring
    bottom, upper = XHIGH_NETS[index]
    if bottom == "vss":
        cell.rect("met1", x - 125, 0, x + 125, y)
    if upper == "vss":
        cell.rect("met1", x - 125, y + XHIGH_L, x + 125, RESISTOR_TOP)


def nplus_contacts(index):
    """Left and right contact x and the y of n+ segment index (0 and the last are dummies)."""
    return NPLUS_X0 - NPLUS_CUT, NPLUS_X0 + NPLUS_L + NPLUS_CUT, NPLUS_Y0 + index * NPLUS_PITCH


def draw_nplus(cell, index):
    left, right, y = nplus_contacts(index)
    cell.rect("diff", NPLUS_X0 - NPLUS_END, y - NPLUS_W // 2, NPLUS_X0 + NPLUS_L + NPLUS_END, y + NPLUS_W // 2)
    cell.rect("diffres", NPLUS_X0, y - NPLUS_W // 2, NPLUS_X0 + NPLUS_L, y + NPLUS_W // 2)
    cell.diff_contact(left, y)
    cell.diff_contact(right, y)


def draw_resistor(cell):
    for index in range(len(XHIGH_NETS)):
        draw_xhigh(cell, index)
    for index in range(NPLUS_SEGMENTS):
        draw_nplus(cell, index)
    last = NPLUS_SEGMENTS - 1
    first_y, last_y = nplus_contacts(0)[2], nplus_contacts(last)[2]
    cell.rect("nsdm", NPLUS_X0 - NPLUS_END - 125, first_y - NPLUS_W // 2 - 125,
              NPLUS_X0 + NPLUS_L + NPLUS_END + 125, last_y + NPLUS_W // 2 + 125)

    # active segments in series, joined alternately at the right and the left
    for index in range(1, last - 1):
        left, right, y = nplus_contacts(index)
        x = right if index % 2 else left
        cell.rect("met1", x - 145, y - 145, x + 145, y + NPLUS_PITCH + 145)

    # dummies to the ring, and the last active segment with them
    for x in nplus_contacts(0)[:2]:
        cell.rect("met1", x - 145, 0, x + 145, first_y + 145)
    for x in nplus_contacts(last)[:2]:
        cell.rect("met1", x - 145, last_y - 145, x + 145, RESISTOR_TOP)
    left, _, y = nplus_contacts(last - 1)
    cell.rect("met1", left - 145, y - 145, left + 145, last_y)

    # rmid from the xhigh foot to the first active segment
    x = XHIGH_X0 + XHIGH_PITCH
    left, _, y = nplus_contacts(1)
    mid_y = XHIGH_Y0 - 1740
    cell.via1(x, mid_y)
    cell.rect("met2", x - 160, mid_y - 160, left + 160, mid_y + 160)
    cell.rect("met2", left - 160, y - 160, left + 160, mid_y + 160)
    cell.via1(left, y)
    cell.label("met2", "rmid", (x + left) // 2, mid_y, port=False)

    # tap ring of vss
    sides = [(0, 0, WIDTH, RING), (0, RESISTOR_TOP - RING, WIDTH, RESISTOR_TOP),
             (0, 0, RING, RESISTOR_TOP), (WIDTH - RING, 0, WIDTH, RESISTOR_TOP)]
    for side in sides:
        tap_strip(cell, *side, "p")


# BETA MULTIPLIER

def beta_x(col):
    return BETA_X0 + col * BETA_PITCH_X


def beta_y(row):
    return BETA_Y0 + row * BETA_PITCH_Y


def draw_beta(cell):
    """XMN1 takes the centre column of both rows, XMN2 the rest, so both centroids are the centre."""
    for row in range(1, BETA_ROWS + 1):
        tap_strip(cell, 0, beta_y(row), beta_x(BETA_COLS - 1) + BETA_W + 1000, beta_y(row) + RING, "p")

    for row in range(BETA_ROWS):
        y = beta_y(row)
        for col in range(BETA_COLS):
            x = beta_x(col)
            cx = x + BETA_W // 2
            source_y, drain_y = mos(cell, x, y + DIFF_Y0, BETA_W, BETA_L, "n", lvt=True)
            pad(cell, cx, source_y)
            pad(cell, cx, drain_y)
            if col in (0, BETA_COLS - 1):
                cell.rect("met1", cx - 145, y - 50, cx + 145, source_y + 145)
                cell.rect("met1", cx - 145, drain_y - 145, cx + 145, y + BETA_PITCH_Y + 450)
            elif col == BETA_DIODE_COL:
                cell.rect("met1", cx - 145, y - 50, cx + 145, source_y + 145)
                cell.rect("met1", cx - 160, y + BETA_TRACKS["nref"] - 160, cx + 160, drain_y + 145)
                cell.via1(cx, y + BETA_TRACKS["nref"])
            else:
                cell.via1(cx, source_y)
                cell.via1(cx, drain_y)

        # gates: nref across the active units, dummies tied to their sources
        gate_y0, gate_y1 = y + DIFF_Y0 + SD, y + DIFF_Y0 + SD + BETA_L
        cell.rect("poly", beta_x(1) - 500, gate_y0, beta_x(BETA_COLS - 2) + BETA_W + 500, gate_y1)
        cell.rect("poly", beta_x(0) - 800, gate_y0, beta_x(0) + BETA_W + 250, gate_y1)
        last = beta_x(BETA_COLS - 1)
        cell.rect("poly", last - 250, gate_y0, last + BETA_W + 800, gate_y1)
        source_y = y + DIFF_Y0 + SD // 2 - 30
        for cx, inner in ((beta_x(0) - 485, beta_x(0) + 300), (last + BETA_W + 485, last + BETA_W - 300)):
            cell.poly_contact(cx, (gate_y0 + gate_y1) // 2)
            cell.rect("li", cx - 165, source_y - 165, cx + 165, (gate_y0 + gate_y1) // 2 + 165)
            cell.rect("li", min(cx, inner) - 165, source_y - 165, max(cx, inner) + 165, source_y + 165)
        cx = beta_x(BETA_DIODE_COL) + BETA_W + (BETA_PITCH_X - BETA_W) // 2
        gate_contact(cell, cx, y + BETA_TRACKS["nref"])
        cell.via1(cx, y + BETA_TRACKS["nref"])

        for net, offset in BETA_TRACKS.items():
            ty = y + offset
            cell.rect("met2", BETA_STRAPS[net] - 200, ty - TRACK_W // 2, beta_x(BETA_COLS - 2) + BETA_W + 200,
                      ty + TRACK_W // 2)
            cell.via2(BETA_STRAPS[net], ty)

    # straps to the channel; rtop comes up from the resistor's head
    for net in ("sense", "nref"):
        x = BETA_STRAPS[net]
        cell.rect("met3", x - 200, beta_y(0) + BETA_TRACKS[net] - 200, x + 200, track(net) + 200)
        cell.via2(x, track(net))
    x = BETA_STRAPS["rtop"]
    head_y = XHIGH_Y0 + XHIGH_L + XHIGH_HEAD - 300
    cell.via1(x, head_y)
    cell.via2(x, head_y)
    cell.rect("met3", x - 200, head_y - 200, x + 200, track("rtop") + 200)
    cell.via2(x, track("rtop"))

    # vss from the ring's left side up to the channel
    cell.rect("met1", 0, RESISTOR_TOP - RING, RING, track("vss") + 160)
    cell.via1(RING // 2, track("vss"))


# CHANNEL

def draw_channel(cell):
    for net in CHANNEL:
        ty = track(net)
        cell.rect("met2", 0, ty - TRACK_W // 2, WIDTH, ty + TRACK_W // 2)
    for net in ("rtop", "sense", "nref", "kick", "vcas"):
        cell.label("met2", net, WIDTH // 2 + 3000, track(net), port=False)
    for net in ("pbias", "nbias", "pd", "pd_b", "vss"):
        cell.label("met2", net, WIDTH - 300, track(net))


# PBIAS ARRAY

def unit_x(col):
    return ARRAY_X0 + col * PITCH_X


def row_y(row):
    return ARRAY_Y0 + row * PITCH_Y


def array_track_y(net):
    return ARRAY_TRACK_Y0 + DRAIN_NETS.index(net) * 600


def strap_x(net):
    return unit_x(COLS - 1) + UNIT_W + 2500 + DRAIN_NETS.index(net) * STRAP_PITCH


def assign_units():
    """Net of each active unit, keyed by (row, col) of the active grid, None for a dummy.

    Cells pair up through the array's centre, which lies between the two middle
    units of the middle row. Those two take the odd units of branch a and of
    nbias, so their centroids miss the centre by 1/9 and 1/15 of a half pitch.
    The diode and the cascode bias take the next pair, and two corner cells
    are dummies. The other pairs are dealt out by credit, as in the core.
    """
    last_row, last_col = ACTIVE_ROWS - 1, ACTIVE_COLS - 1
    middle, centre = ACTIVE_ROWS // 2, ACTIVE_COLS // 2
    grid = {(middle, centre - 1): "pdrain_a", (middle, centre): "pdrain_n",
            (middle, centre - 2): "pbias", (middle, centre + 1): "vcas",
            (0, 0): None, (last_row, last_col): None}
    pairs = {net: count // 2 for net, count in UNITS.items() if count > 1}
    half = [(row, col) for row in range(ACTIVE_ROWS) for col in range(ACTIVE_COLS)
            if (row, col) < (last_row - row, last_col - col) and (row, col) not in grid]
    if sum(pairs.values()) != len(half):
        raise ValueError("unit counts do not fill the array")
    total = sum(pairs.values())
    credit = {net: 0 for net in pairs}
    for cell in half:
        for net in credit:
            credit[net] += pairs[net]
        net = max(credit, key=lambda name: (credit[name], -DRAIN_NETS.index(name)))
        credit[net] -= total
        grid[cell] = net
        grid[(last_row - cell[0], last_col - cell[1])] = net
    return grid


def draw_unit(cell, row, col, net):
    """One w=1 l=8 pfet_01v8_lvt; net None is a dummy tied to vdd."""
    x, y = unit_x(col), row_y(row)
    cx = x + UNIT_W // 2
    source_y, drain_y = mos(cell, x, y + DIFF_Y0, UNIT_W, UNIT_L, "p")
    cell.square("mcon", cx, source_y, 170)
    cell.square("mcon", cx, drain_y, 170)
    cell.rect("met1", cx - 145, y - 50, cx + 145, source_y + 145)

    # drain down over the gate to its track, or for a dummy up to the rail above
    if net:
        track_y = y + array_track_y(net)
        cell.rect("met1", cx - 160, track_y, cx + 160, drain_y + 145)
        cell.square("via", cx, track_y + TRACK_W // 2, 150)
    else:
        cell.rect("met1", cx - 160, drain_y - 145, cx + 160, y + PITCH_Y + 450)


def dummy_gate_tie(cell, row, col, side):
    """Dummy poly to the dummy's source, through li, on the array's outer side."""
    x, y = unit_x(col), row_y(row)
    cx = x - 485 if side == "left" else x + UNIT_W + 485
    cy = y + 5000
    cell.poly_contact(cx, cy)
    source_y = y + DIFF_Y0 + SD // 2 - 30
    cell.rect("li", cx - 165, source_y - 165, cx + 165, cy + 165)
    if side == "left":
        cell.rect("li", cx - 165, source_y - 165, x + 300, source_y + 165)
    else:
        cell.rect("li", x + UNIT_W - 300, source_y - 165, cx + 165, source_y + 165)


def draw_rail(cell, row, x0, x1):
    """n-tap rail of vdd at the foot of a row."""
    y = row_y(row)
    cell.rect("tap", x0, y, x1, y + 400)
    cell.rect("nsdm", x0 - 125, y - 125, x1 + 125, y + 525)
    cell.licon_row(x0 + 100, x1 - 100, y + 200)
    cell.rect("li", x0 + 20, y + 35, x1 - 20, y + 365)
    for cx in range(x0 + 300, x1 - 200, 500):
        cell.square("mcon", cx, y + 200, 170)
    cell.rect("met1", x0, y - 50, x1, y + 450)


def draw_array(cell):
    grid = assign_units()
    left = unit_x(0) - 2700
    right = strap_x(DRAIN_NETS[-1]) + 1000
    for row in range(ROWS + 1):
        draw_rail(cell, row, left, right)

    gate_x = unit_x(GATE_GAP_COL) + UNIT_W + (PITCH_X - UNIT_W) // 2
    for row in range(ROWS):
        y = row_y(row)
        gate_y0, gate_y1 = y + DIFF_Y0 + SD, y + DIFF_Y0 + SD + UNIT_L
        active_row = 0 < row < ROWS - 1
        nets = [grid[(row - 1, col - 1)] if active_row and 0 < col < COLS - 1 else None for col in range(COLS)]
        for col, net in enumerate(nets):
            draw_unit(cell, row, col, net)
        cell.rect("lvtn", unit_x(0) - 200, y + DIFF_Y0 - 200, unit_x(COLS - 1) + UNIT_W + 200,
                  y + DIFF_Y0 + 2 * SD + UNIT_L + 200)

        # dummy gates tie to vdd at both ends, an inner dummy with its end
        if active_row:
            first = min(col for col, net in enumerate(nets) if net)
            last = max(col for col, net in enumerate(nets) if net)
            cell.rect("poly", unit_x(0) - 800, gate_y0, unit_x(first - 1) + UNIT_W + 250, gate_y1)
            cell.rect("poly", unit_x(last + 1) - 250, gate_y0, unit_x(COLS - 1) + UNIT_W + 800, gate_y1)
            cell.rect("poly", unit_x(first) - 500, gate_y0, unit_x(last) + UNIT_W + 500, gate_y1)
        else:
            cell.rect("poly", unit_x(0) - 800, gate_y0, unit_x(COLS - 1) + UNIT_W + 800, gate_y1)
        dummy_gate_tie(cell, row, 0, "left")
        dummy_gate_tie(cell, row, COLS - 1, "right")

        if active_row:
            # pbias contact in the centre gap
            cy = y + 3000
            cell.poly_contact(gate_x, cy)
            cell.square("mcon", gate_x, cy, 170)
            cell.rect("met1", gate_x - 160, cy - 145, gate_x + 160, cy + 500)
            cell.square("via", gate_x, cy + 335, 150)
            cell.rect("met2", gate_x - 185, cy + 175, gate_x + 185, cy + 800)
            cell.square("via2", gate_x, cy + 600, 200)

            # drain tracks, and their straps at the right
            for net in DRAIN_NETS:
                ty = y + array_track_y(net)
                cell.rect("met2", unit_x(1) - 200, ty, strap_x(DRAIN_NETS[-1]) + 300, ty + TRACK_W)
                cell.square("via2", strap_x(net), ty + TRACK_W // 2, 200)

    # pbias gate strap down to the channel
    cell.rect("met3", gate_x - 200, track("pbias") - 200, gate_x + 200, row_y(ROWS - 2) + 3800)
    cell.via2(gate_x, track("pbias"))

    # vdd strap on the left
    cell.rect("met2", left, row_y(0) - 50, left + 600, row_y(ROWS) + 450)
    for row in range(ROWS + 1):
        cell.square("via", left + 300, row_y(row) + 200, 150)
    cell.label("met2", "vdd", left + 300, row_y(ROWS // 2) + 200)
    cell.rect("nwell", left - 400, row_y(0) - 600, right + 600, row_y(ROWS) + 1100)


def draw_straps(cell):
    """Drain straps: pbias and vcas go down to the channel, the branch drains out to their cascodes."""
    bottom = row_y(1) + ARRAY_TRACK_Y0 - 200
    top = row_y(ROWS - 2) + ARRAY_TRACK_Y0 + len(DRAIN_NETS) * 600
    sources = [source for source, _ in CASCODES]
    for net in DRAIN_NETS:
        x = strap_x(net)
        if net in CHANNEL:
            cell.rect("met3", x - 200, track(net) - 200, x + 200, top)
            cell.via2(x, track(net))
        else:
            foot = cascode_y(sources.index(net)) + SD // 2 - 30 - 200
            cell.rect("met3", x - 200, min(bottom, foot), x + 200, top)


# CASCODES

def cascode_y(index):
    return CASCODE_Y0 + index * CASCODE_PITCH


def draw_cascodes(cell):
    """XMCA, XMCB, XMCN, each in its own well with the body on its source."""
    for index, (source, drain) in enumerate(CASCODES):
        x, y = CASCODE_X0, cascode_y(index)
        source_y, drain_y = mos(cell, x, y, CASCODE_W, CASCODE_L, "p", lvt=True)
        gate_y = y + SD + CASCODE_L // 2
        cell.rect("poly", x - 130, y + SD, x + CASCODE_W + 800, y + SD + CASCODE_L)
        gate_contact(cell, x + CASCODE_W + 485, gate_y)

        # well tie beside the source, joined in li
        tap_x = x - 900
        cell.rect("tap", tap_x, y, tap_x + 400, y + 2 * SD + CASCODE_L)
        cell.rect("nsdm", tap_x - 125, y - 125, tap_x + 525, y + 2 * SD + CASCODE_L + 125)
        for cy in (y + 450, y + 950, y + 1450):
            cell.square("licon", tap_x + 200, cy, 170)
        cell.rect("li", tap_x + 35, y + 35, tap_x + 365, y + 2 * SD + CASCODE_L - 35)
        cell.rect("li", tap_x + 35, source_y - 165, x + 200, source_y + 165)
        cell.rect("nwell", tap_x - 400, y - 600, x + CASCODE_W + 1100, y + 2 * SD + CASCODE_L + 600)

        # source and gate in met2 from the array's straps
        source_x = x + CASCODE_W - 600
        pad(cell, source_x, source_y)
        cell.via1(source_x, source_y)
        cell.rect("met2", strap_x(source) - 185, source_y - 160, source_x + 160, source_y + 160)
        cell.via2(strap_x(source), source_y)
        gate_x = x + CASCODE_W + 485
        cell.via1(gate_x, gate_y)
        cell.rect("met2", strap_x("vcas") - 185, gate_y - 160, gate_x + 160, gate_y + 160)
        cell.via2(strap_x("vcas"), gate_y)

        # drain down to the channel
        drain_x = x + 600 + index * 1000
        pad(cell, drain_x, drain_y)
        riser(cell, drain_x, drain_y, drain)


# START-UP PULL-UP AND PMOS POWER-DOWN

def draw_pull_up(cell):
    """XMSU1 to XMSU4 in series, turned at alternate ends, under one gate."""
    for index in range(4):
        bottom_y, top_y = mos(cell, PULL_UP_X0 + index * PULL_UP_PITCH, PULL_UP_Y0, PULL_UP_W, PULL_UP_L, "p")
    gate_y0 = PULL_UP_Y0 + SD
    last = PULL_UP_X0 + 3 * PULL_UP_PITCH
    gate_x = last + PULL_UP_W + 780
    cell.rect("poly", PULL_UP_X0 - 130, gate_y0, gate_x + 315, gate_y0 + PULL_UP_L)
    gate_contact(cell, gate_x, gate_y0 + PULL_UP_L - 3000)
    riser(cell, gate_x, gate_y0 + PULL_UP_L - 3000, PULL_UP_GATE)

    # joins in li: pull1 and pull3 at the top, pull2 at the foot, kick out of XMSU4's foot
    for first, cy in ((0, top_y), (1, bottom_y), (2, top_y)):
        x = PULL_UP_X0 + first * PULL_UP_PITCH
        cell.rect("li", x + 100, cy - 165, x + PULL_UP_PITCH + PULL_UP_W - 100, cy + 165)
    cx = last + PULL_UP_W // 2
    pad(cell, cx, bottom_y)
    riser(cell, cx, bottom_y, "kick")

    # well tie, joined to XMSU1's source and to the array's rails
    tap_x = PULL_UP_X0 - 1000
    _, well_y0, _, well_y1 = PULL_UP_WELL
    tap_strip(cell, tap_x, well_y0 + 800, tap_x + 400, well_y1 - 800, "n")
    cell.rect("li", tap_x + 35, bottom_y - 165, PULL_UP_X0 + 300, bottom_y + 165)
    for row in (1, 2):
        cell.rect("met1", strap_x(DRAIN_NETS[-1]) + 1000, row_y(row) - 50, tap_x + 400, row_y(row) + 450)
    cell.rect("nwell", *PULL_UP_WELL)

    # XMPP: pbias to vdd in power-down
    x, y = POWER_DOWN_P
    source_y, drain_y = mos(cell, x, y, SMALL_W, SMALL_L, "p")
    gate_x = x + SMALL_W + 800
    cell.rect("poly", x - 130, y + SD, gate_x + 315, y + SD + SMALL_L)
    gate_contact(cell, gate_x, y + SD + SMALL_L // 2)
    riser(cell, gate_x, y + SD + SMALL_L // 2, "pd_b")
    cell.rect("li", tap_x + 35, source_y - 165, x + 300, source_y + 165)
    pad(cell, x + SMALL_W // 2, drain_y)
    riser(cell, x + SMALL_W // 2, drain_y, "pbias")


# SMALL NMOS ROW

def draw_row_of_units(cell, x0, w, l, pitch, drains, gate):
    """Units under one gate, diffusion hanging from the rail, sources up to it, drains down to the channel."""
    y = MISC_TOP - 2 * SD - l
    for index, net in enumerate(drains):
        x = x0 + index * pitch
        drain_y, source_y = mos(cell, x, y, w, l, "n")
        cx = x + w // 2
        pad(cell, cx, source_y)
        cell.rect("met1", cx - 145, source_y - 145, cx + 145, MISC_RAIL + 450)
        pad(cell, cx, drain_y)
        drop(cell, cx, drain_y, net)
    gate_x, gate_y = x0 - 485, y + SD + l // 2
    cell.rect("poly", gate_x - 315, y + SD, x0 + (len(drains) - 1) * pitch + w + 130, y + SD + l)
    gate_contact(cell, gate_x, gate_y)
    drop(cell, gate_x, gate_y, gate)


def draw_misc(cell, name):
    """One device of the row, gate on the left; a source off vss comes down on the right."""
    x, w, l, lvt, drain, gate, source = MISC[name]
    y = MISC_TOP - 2 * SD - l
    drain_y, source_y = mos(cell, x, y, w, l, "n", lvt=lvt)
    cx = x + w // 2
    pad(cell, cx, source_y)
    if source == "vss":
        cell.rect("met1", cx - 145, source_y - 145, cx + 145, MISC_RAIL + 450)
    else:
        side_x = x + w + 450
        cell.rect("met1", cx - 145, source_y - 145, side_x + 145, source_y + 145)
        drop(cell, side_x, source_y, source)
    pad(cell, cx, drain_y)
    drop(cell, cx, drain_y, drain)
    gate_x, gate_y = x - 485, y + SD + l // 2
    cell.rect("poly", gate_x - 315, y + SD, x + w + 130, y + SD + l)
    gate_contact(cell, gate_x, gate_y)
    drop(cell, gate_x, gate_y, gate)


def draw_nmos(cell):
    tap_strip(cell, SINK_X0 - 1300, MISC_RAIL, WIDTH, MISC_RAIL + RING, "p")
    draw_row_of_units(cell, SINK_X0, SINK_W, SINK_L, SINK_PITCH, SINK_DRAINS, "nbias")
    draw_row_of_units(cell, PD_X0, SMALL_W, SMALL_L, PD_PITCH, PD_DRAINS, "pd")
    for name in MISC:
        draw_misc(cell, name)

    # XMNV: vcas diode, long and narrow, with its own tap column
    x, y, length = CASCODE_BIAS
    source_y, drain_y = mos(cell, x, y, SMALL_W, length, "n")
    tap_strip(cell, x + 1000, MISC_RAIL, x + 1400, drain_y + 300, "p")
    cell.rect("li", x + 100, source_y - 165, x + 1100, source_y + 165)
    gate_x, gate_y = x - 485, y + SD + length // 2
    cell.rect("poly", gate_x - 315, y + SD, x + SMALL_W + 130, y + SD + length)
    gate_contact(cell, gate_x, gate_y)
    cx = x + SMALL_W // 2
    pad(cell, cx, drain_y)
    cell.rect("met1", gate_x - 160, gate_y - 160, gate_x + 160, drain_y + 145)
    cell.rect("met1", gate_x - 160, drain_y - 145, cx + 145, drain_y + 145)
    riser(cell, cx, drain_y, "vcas")

    # vss down the right edge, from this row's rail to the resistor's ring
    cell.rect("met1", WIDTH - RING, RESISTOR_TOP - RING, WIDTH, MISC_RAIL + RING)
    cell.via1(WIDTH - RING // 2, track("vss"))


def build():
    cell = Cell("newkel_bias")
    draw_resistor(cell)
    draw_beta(cell)
    draw_channel(cell)
    draw_array(cell)
    draw_straps(cell)
    draw_cascodes(cell)
    draw_pull_up(cell)
    draw_nmos(cell)
    return cell.cell


if __name__ == "__main__":
    main(build, __doc__, "newkel_bias")

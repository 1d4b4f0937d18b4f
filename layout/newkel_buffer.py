"""Draws newkel_buffer: the two-stage Miller op-amp, its matched pairs, the MIM and the nulling resistor."""

from primitives import Cell, main

# Every length below is in nm, on the 5 nm grid.

# FINGERS
SD = 450  # source or drain between two gates
TRACK_W = 320

# A row reads left to right, one letter a finger. D is an end dummy: its gate
# goes to the rail and both its sides to the net of the finger beside it, so
# it stays off and adds no leakage to that net.
SINK = dict(x=0, y=1700, w=2000, l=4000, first="tail", order="DTOOOOOOOOTTOOOOD",
            pairs={"T": ("tail", "vss"), "O": ("out", "vss")},
            gates={"D": "vss", "T": "nbias", "O": "nbias"})
PAIR = dict(x=18000, y=6400, w=6000, l=4000, first="stage1", order="DABBAD",
            pairs={"A": ("stage1", "tail"), "B": ("mirror", "tail")},
            gates={"D": "vss", "A": "inp", "B": "inn"})
LOAD = dict(x=0, y=16300, w=2000, l=10000, first="stage1", order="DABBAD",
            pairs={"A": ("stage1", "vdd"), "B": ("mirror", "vdd")},
            gates={"D": "vdd", "A": "mirror", "B": "mirror"})
DRIVER = dict(x=64000, y=16300, w=5000, l=1500, first="vdd", order="PPPPPP",
              pairs={"P": ("out", "vdd")}, gates={"P": "stage1"})
SWITCH = dict(x=77000, y=17000, w=420, l=1000, first="vdd", order="S",
              pairs={"S": ("stage1", "vdd")}, gates={"S": "pd_b"})

# RAILS AND TRACKS (bottom edges)
RAIL_Y = 0  # p-tap of vss under the bias row
OUT_Y, TAIL_Y = 4300, 5000
STAGE1_Y = 13500
STRIP_Y = 14300  # p-tap above the pair
WELL_Y0, WELL_Y1 = 15300, 23100
VDD_Y = 22300  # n-tap
WEST = -1800  # west ends of the taps
PORT_X = -2100

# NULLING RESISTOR
RES_SEGMENTS = 3
RES_W, RES_L = 350, 29360  # marker spans the body, contact edge to contact edge
RES_X, RES_PITCH = 81000, 1000  # first dummy segment
RES_Y = 2800
HEAD, HEAD_CUT = 2080, 2000
MCON_COUNT, MCON_PITCH = 6, 360
ZERO_Y = 1500  # via stack from the last foot to met4

# MILLER CAPACITOR
CAP_W, CAP_L = 31000, 31000
CAP_X, CAP_Y = 86500, 800
CAP_VIA_PITCH = 800
PLATE = 140  # met3 beyond capm


# ROWS

def diffusion_nets(row):
    nets = [row["first"]]
    for finger in row["order"]:
        if finger == "D":
            nets.append(nets[-1])
            continue
        first, second = row["pairs"][finger]
        if nets[-1] not in (first, second):
            raise ValueError(f"finger {finger} does not abut {nets[-1]}")
        nets.append(second if nets[-1] == first else first)
    return nets


def row_end(row):
    count = len(row["order"])
    return row["x"] + (count + 1) * SD + count * row["l"]


def strip_x(row, index):
    return row["x"] + index * (SD + row["l"]) + SD // 2


def gate_x(row, index):
    return row["x"] + SD + index * (SD + row["l"]) + row["l"] // 2


def contact_y(row, side):
    return row["y"] - 435 if side < 0 else row["y"] + row["w"] + 435


def draw_row(cell, row, implant, lvt, side, reach, ties=None, li_reach=None):
    """side: gate net to contact side (-1 below, 1 above); reach: diffusion net to the end of its met1;
    ties: dummy gate net to the tap li it joins; li_reach: diffusion net to a gate bus joined in li."""
    x0, y0, y1 = row["x"], row["y"], row["y"] + row["w"]
    x1 = row_end(row)
    cell.rect("diff", x0, y0, x1, y1)
    cell.rect(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if lvt:
        cell.rect("lvtn", x0 - 200, y0 - 200, x1 + 200, y1 + 200)

    # gates, their contacts and buses
    buses = {}
    for index, finger in enumerate(row["order"]):
        net = row["gates"][finger]
        gx, half = gate_x(row, index), row["l"] // 2
        below = side[net] < 0
        cell.rect("poly", gx - half, y0 - 700 if below else y0 - 130, gx + half, y1 + 130 if below else y1 + 700)
        cy = contact_y(row, side[net])
        cell.poly_contact(gx, cy)
        if finger == "D":
            cell.rect("li", gx - 165, min(cy, ties[net]), gx + 165, max(cy, ties[net]))
        else:
            buses.setdefault(net, []).append(gx)
    for net, xs in buses.items():
        cy = contact_y(row, side[net])
        cell.rect("li", min(xs) - 165, cy - 165, max(xs) + 165, cy + 165)

    # source and drain strips
    for index, net in enumerate(diffusion_nets(row)):
        cx = strip_x(row, index)
        for cy in range(y0 + 225, y1 - 140, 500):
            cell.square("licon", cx, cy, 170)
            cell.square("mcon", cx, cy, 170)
        li0, li1 = y0 + 60, y1 - 60
        if li_reach and net in li_reach:
            li0, li1 = min(li0, li_reach[net]), max(li1, li_reach[net])
        cell.rect("li", cx - 165, li0, cx + 165, li1)
        if reach[net] > y0:
            cell.rect("met1", cx - 145, y0 + 80, cx + 145, reach[net])
        else:
            cell.rect("met1", cx - 145, reach[net], cx + 145, y1 - 80)


def strips_of(row, net):
    return [strip_x(row, index) for index, name in enumerate(diffusion_nets(row)) if name == net]


def gates_of(row, net):
    return [gate_x(row, index) for index, finger in enumerate(row["order"]) if row["gates"][finger] == net]


def track(cell, y, x0, x1, xs):
    """met2 track with a via1 at every strip that lands on it."""
    cell.rect("met2", x0, y, x1, y + TRACK_W)
    for x in xs:
        cell.square("via", x, y + TRACK_W // 2, 150)


def gate_via(cell, x, cy, y):
    """mcon and via1 from a gate bus down or up to a met2 track at y."""
    cell.square("mcon", x, cy, 170)
    cell.rect("met1", x - 160, min(cy - 160, y), x + 160, max(cy + 160, y + TRACK_W))
    cell.square("via", x, y + TRACK_W // 2, 150)


def tap(cell, kind, x0, x1, y, metal=True):
    cell.rect("tap", x0, y, x1, y + 400)
    cell.rect("psdm" if kind == "p" else "nsdm", x0 - 125, y - 125, x1 + 125, y + 525)
    cell.licon_row(x0 + 100, x1 - 100, y + 200)
    cell.rect("li", x0 + 20, y + 35, x1 - 20, y + 365)
    if metal:
        for cx in range(x0 + 300, x1 - 200, 500):
            cell.square("mcon", cx, y + 200, 170)
        cell.rect("met1", x0, y - 50, x1, y + 450)


# RESISTOR AND CAPACITOR

def res_x(index):
    return RES_X + index * RES_PITCH


def draw_segment(cell, x):
    """One res_high_po of 0.35 um with the kit's heads; its marker runs from RES_Y up."""
    top = RES_Y + RES_L
    cell.rect("poly", x - RES_W // 2, RES_Y - HEAD, x + RES_W // 2, top + HEAD)
    cell.rect("polyres", x - RES_W // 2, RES_Y, x + RES_W // 2, top)
    for end, outward in ((RES_Y, -1), (top, 1)):
        cut = sorted((end, end + outward * HEAD_CUT))
        cell.rect("licon", x - 95, cut[0], x + 95, cut[1])
        li = sorted((end - outward * 80, end + outward * HEAD))
        cell.rect("li", x - 175, li[0], x + 175, li[1])
        for index in range(MCON_COUNT):
            cell.square("mcon", x, end + outward * (100 + index * MCON_PITCH), 170)
        metal = sorted((end - outward * 55, end + outward * (HEAD - 30)))
        cell.rect("met1", x - 125, metal[0], x + 125, metal[1])


def draw_resistor(cell):
    """Segments in series from stage1 at the top of the first to zero at the foot of the last."""
    if RES_SEGMENTS % 2 == 0:
        raise ValueError("an even segment count puts zero at the top, away from the capacitor's strap")
    count = RES_SEGMENTS + 2
    top = RES_Y + RES_L
    for index in range(count):
        draw_segment(cell, res_x(index))
    x0, x1 = res_x(0), res_x(count - 1)
    cell.rect("rpm", x0 - 635, RES_Y - HEAD - 200, x1 + 635, top + HEAD + 200)
    cell.rect("psdm", x0 - 285, RES_Y - HEAD - 110, x1 + 285, top + HEAD + 110)
    cell.rect("npc", x0 - 270, RES_Y - HEAD - 95, x1 + 270, top + HEAD + 95)

    # joins, alternately at the foot and the top
    for index in range(1, RES_SEGMENTS):
        y0, y1 = (RES_Y - HEAD + 30, RES_Y - 55) if index % 2 else (top + 55, top + HEAD - 30)
        cell.rect("met1", res_x(index) - 125, y0, res_x(index + 1) + 125, y1)

    # dummies tie both heads to the vss rail
    for x in (x0, x1):
        cell.rect("met1", x - 145, RAIL_Y - 50, x + 145, top + HEAD - 30)

    # stage1 down to its track
    x = res_x(1)
    cell.rect("met1", x - 145, STAGE1_Y, x + 145, top + HEAD - 30)

    # zero from the last foot up to met4
    x = res_x(RES_SEGMENTS)
    cell.rect("met1", x - 160, ZERO_Y - 160, x + 160, ZERO_Y + 160)
    cell.via1(x, ZERO_Y)
    cell.via2(x, ZERO_Y)
    cell.rect("met3", x - 250, ZERO_Y - 250, x + 250, ZERO_Y + 250)
    cell.square("via3", x, ZERO_Y, 200)
    cell.rect("met4", x - 250, ZERO_Y - 250, CAP_X + 1000, ZERO_Y + 250)


def draw_capacitor(cell):
    """MIM with its bottom plate on out and its top plate, zero, on met4."""
    x1, y1 = CAP_X + CAP_W, CAP_Y + CAP_L
    cell.rect("capm", CAP_X, CAP_Y, x1, y1)
    cell.rect("met3", CAP_X - PLATE, CAP_Y - PLATE, x1 + PLATE, y1 + PLATE)
    cell.rect("met4", CAP_X, CAP_Y, x1, y1)
    span_x = (CAP_W - 600) // CAP_VIA_PITCH * CAP_VIA_PITCH
    span_y = (CAP_L - 600) // CAP_VIA_PITCH * CAP_VIA_PITCH
    start_x = CAP_X + (CAP_W - span_x) // 2 // 5 * 5
    start_y = CAP_Y + (CAP_L - span_y) // 2 // 5 * 5
    for cx in range(start_x, start_x + span_x + 1, CAP_VIA_PITCH):
        for cy in range(start_y, start_y + span_y + 1, CAP_VIA_PITCH):
            cell.square("via3", cx, cy, 200)

    # out reaches the bottom plate on a tab west of the capm, clear of via2's spacing to it
    cy = OUT_Y + TRACK_W // 2
    cell.rect("met3", CAP_X - 1200, cy - 360, CAP_X, cy + 360)
    for cx in (CAP_X - 900, CAP_X - 500):
        cell.via2(cx, cy)
    cell.rect("met2", CAP_X - 1085, cy - 185, CAP_X - 315, cy + 185)
    cell.label("met3", "out", x1 + PLATE - 200, CAP_Y + 1000)


# ASSEMBLY

def build():
    cell = Cell("newkel_buffer")

    # taps and well
    tap(cell, "p", WEST, row_end(SINK) + 1400, RAIL_Y)
    cell.rect("met1", row_end(SINK) + 1400, RAIL_Y - 50, res_x(RES_SEGMENTS + 1) + 145, RAIL_Y + 400)
    # The tap above the pair is left in li, so the strips of the rows above
    # can cross it in met1; it meets vss only at its west end.
    tap(cell, "p", WEST, PAIR["x"] + 30000, STRIP_Y, metal=False)
    for cx in (WEST + 250, WEST + 750):
        cell.square("mcon", cx, STRIP_Y + 200, 170)
    cell.rect("met1", WEST, RAIL_Y - 50, WEST + 1000, STRIP_Y + 450)
    tap(cell, "n", WEST + 1000, row_end(SWITCH), VDD_Y)
    cell.rect("nwell", WEST + 600, WELL_Y0, row_end(SWITCH) + 500, WELL_Y1)

    # bias row, pair, load, driver and power-down switch
    draw_row(cell, SINK, "nsdm", False, {"nbias": -1, "vss": -1},
             {"vss": RAIL_Y + 400, "tail": TAIL_Y + TRACK_W, "out": OUT_Y + TRACK_W}, ties={"vss": RAIL_Y + 35})
    draw_row(cell, PAIR, "nsdm", True, {"inp": -1, "inn": 1, "vss": 1},
             {"tail": TAIL_Y, "stage1": STAGE1_Y + TRACK_W, "mirror": LOAD["y"] + LOAD["w"] - 80},
             ties={"vss": STRIP_Y + 365})
    load_bus = contact_y(LOAD, 1)
    draw_row(cell, LOAD, "psdm", True, {"mirror": 1, "vdd": 1},
             {"stage1": STAGE1_Y, "vdd": VDD_Y, "mirror": PAIR["y"] + 80},
             ties={"vdd": VDD_Y + 365}, li_reach={"mirror": load_bus + 165})
    draw_row(cell, DRIVER, "psdm", True, {"stage1": -1}, {"vdd": VDD_Y, "out": OUT_Y})
    draw_row(cell, SWITCH, "psdm", False, {"pd_b": 1}, {"vdd": VDD_Y, "stage1": STAGE1_Y})

    # gate buses to the west edge and to their tracks
    for row, net, side in ((SINK, "nbias", -1), (PAIR, "inp", -1), (PAIR, "inn", 1)):
        x, cy = gates_of(row, net)[0], contact_y(row, side)
        gate_via(cell, x, cy, cy - 165)
        cell.rect("met2", PORT_X - 200, cy - 165, x + 160, cy + 165)
        cell.label("met2", net, PORT_X, cy)
    driver_x = gates_of(DRIVER, "stage1")[0]
    gate_via(cell, driver_x, contact_y(DRIVER, -1), STAGE1_Y)
    switch_x = gates_of(SWITCH, "pd_b")[0]
    switch_y = contact_y(SWITCH, 1)
    cell.square("mcon", switch_x, switch_y, 170)
    cell.via1(switch_x, switch_y)
    top = max(CAP_Y + CAP_L + PLATE, RES_Y + RES_L + HEAD + 200)
    cell.rect("met2", switch_x - 160, switch_y - 160, switch_x + 160, top)

    # tracks
    tail = strips_of(SINK, "tail") + strips_of(PAIR, "tail")
    track(cell, TAIL_Y, min(tail) - 160, max(tail) + 160, tail)
    out = strips_of(SINK, "out") + strips_of(DRIVER, "out")
    track(cell, OUT_Y, min(out) - 160, CAP_X - 500, out)
    stage1 = strips_of(PAIR, "stage1") + strips_of(LOAD, "stage1") + strips_of(SWITCH, "stage1")
    track(cell, STAGE1_Y, min(stage1) - 160, res_x(1) + 160, stage1 + [res_x(1)])

    draw_resistor(cell)
    draw_capacitor(cell)

    # ports and probes
    cell.label("met1", "vss", WEST + 500, RAIL_Y + 200)
    cell.label("met1", "vdd", WEST + 1500, VDD_Y + 200)
    cell.label("met2", "pd_b", switch_x, top - 200)
    cell.label("met2", "stage1", min(stage1), STAGE1_Y + TRACK_W // 2, port=False)
    cell.label("met2", "tail", min(tail), TAIL_Y + TRACK_W // 2, port=False)
    mirror_x = strips_of(PAIR, "mirror")[0]
    cell.label("met1", "mirror", mirror_x, (STAGE1_Y + STRIP_Y) // 2, port=False)
    return cell.cell


if __name__ == "__main__":
    main(build, __doc__, "newkel_buffer")

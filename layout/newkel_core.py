"""Draws newkel_core: the trim mirror array, its bit switches and the sensing stack."""

from primitives import Cell, main

# Every length below is in nm, on the 5 nm grid.

# TRIM ARRAY
UNIT_W, UNIT_L = 1000, 8000
ACTIVE_ROWS, ACTIVE_COLS = 5, 27  # 135 units: base 8, bits 1 to 64
ROWS, COLS = ACTIVE_ROWS + 2, ACTIVE_COLS + 2  # one ring of dummy units
PITCH_X, PITCH_Y = 2000, 15200
DIFF_Y0 = 800  # unit diffusion above its row's tap rail
SD = 450  # source and drain ends of a unit
TRACK_Y0, TRACK_PITCH, TRACK_W = 10200, 600, 320
DRAIN_NETS = ["dbase"] + [f"dbit{bit}" for bit in range(7)]
UNITS = {"dbase": 8, **{f"dbit{bit}": 1 << bit for bit in range(7)}}
STRAP_X0, STRAP_PITCH, STRAP_W = 2500, 900, 400

# BIT SWITCHES
SWITCH_W, SWITCH_L = 1000, 500
SWITCH_PITCH = 3000
SWITCH_GATES = ["vss"] + [f"sw{bit}" for bit in range(7)]
JOG_PITCH = 700

# SENSING STACK
FINGER_W, FINGER_L = 50000, 1000
STACK_SD = 450
# Three equal segments, each with its own end dummies, between p-tap columns.
# One unbroken row of fingers left its middle 28 um from the nearest tap,
# against the kit's 15 um latch-up rule.
SEGMENT = "D" + "ABCCBA" * 2 + "D"
SEGMENTS = 3
TAP_GAP, TAP_W = 400, 400
FINGER_NETS = {"A": ("vss", "vd1"), "B": ("vd1", "vd2"), "C": ("vd2", "vd3"), "D": ("vss", "vss")}
STACK_TRACKS = ["vss", "vd1", "vd2", "vd3"]


# TRIM ARRAY

def unit_x(col):
    return col * PITCH_X


def row_y(row):
    return row * PITCH_Y


def track_y(net):
    return TRACK_Y0 + DRAIN_NETS.index(net) * TRACK_PITCH


def strap_x(net):
    return unit_x(COLS - 1) + UNIT_W + STRAP_X0 + DRAIN_NETS.index(net) * STRAP_PITCH


def assign_units():
    """Net of each active unit, keyed by (row, col) of the active grid.

    Cells pair up through the array's centre, so every net's centroid is the
    centre. The odd unit, bit 0, takes the centre itself. Pairs are dealt out
    by credit, so each net is spread over the whole array.
    """
    centre = (ACTIVE_ROWS // 2, ACTIVE_COLS // 2)
    half = [(row, col) for row in range(ACTIVE_ROWS) for col in range(ACTIVE_COLS)
            if (row, col) < centre]
    pairs = {net: count // 2 for net, count in UNITS.items()}
    if sum(pairs.values()) != len(half):
        raise ValueError("unit counts do not fill the array")
    total = sum(pairs.values())
    credit = {net: 0 for net in pairs}
    grid = {centre: "dbit0"}
    for cell in half:
        for net in credit:
            credit[net] += pairs[net]
        net = max(credit, key=lambda name: (credit[name], -DRAIN_NETS.index(name)))
        credit[net] -= total
        grid[cell] = net
        grid[(ACTIVE_ROWS - 1 - cell[0], ACTIVE_COLS - 1 - cell[1])] = net
    return grid


def draw_unit(core, row, col, net):
    """One w=1 l=8 pfet_01v8_lvt; net None is a dummy tied to vdd."""
    x, y = unit_x(col), row_y(row)
    core.rect("diff", x, y + DIFF_Y0, x + UNIT_W, y + DIFF_Y0 + 2 * SD + UNIT_L)
    core.rect("psdm", x - 125, y + 600, x + UNIT_W + 125, y + DIFF_Y0 + 2 * SD + UNIT_L + 125)

    # source to the rail below
    source_y = y + DIFF_Y0 + SD // 2 - 30
    core.licon_row(x + 140, x + UNIT_W - 140, source_y, pitch=430)
    core.rect("li", x + 100, source_y - 165, x + UNIT_W - 100, source_y + 165)
    core.square("mcon", x + UNIT_W // 2, source_y, 170)
    core.rect("met1", x + UNIT_W // 2 - 145, y - 50, x + UNIT_W // 2 + 145, source_y + 145)

    # drain up to its track, or for a dummy to the rail above
    drain_y = y + DIFF_Y0 + SD + UNIT_L + SD // 2 + 30
    core.licon_row(x + 140, x + UNIT_W - 140, drain_y, pitch=430)
    core.rect("li", x + 100, drain_y - 165, x + UNIT_W - 100, drain_y + 165)
    core.square("mcon", x + UNIT_W // 2, drain_y, 170)
    top = y + track_y(net) + TRACK_W if net else y + PITCH_Y + 450
    core.rect("met1", x + UNIT_W // 2 - 160, drain_y - 145, x + UNIT_W // 2 + 160, top)
    if net:
        core.square("via", x + UNIT_W // 2, y + track_y(net) + TRACK_W // 2, 150)


def dummy_gate_tie(core, row, col, side):
    """Dummy poly to the dummy's source, through li, on the array's outer side."""
    x, y = unit_x(col), row_y(row)
    cx = x - 485 if side == "left" else x + UNIT_W + 485
    cy = y + 5000
    core.poly_contact(cx, cy)
    source_y = y + DIFF_Y0 + SD // 2 - 30
    core.rect("li", cx - 165, source_y - 165, cx + 165, cy + 165)
    if side == "left":
        core.rect("li", cx - 165, source_y - 165, x + 300, source_y + 165)
    else:
        core.rect("li", x + UNIT_W - 300, source_y - 165, cx + 165, source_y + 165)


def draw_rail(core, row, x0, x1):
    """n-tap rail of vdd at the foot of a row."""
    y = row_y(row)
    core.rect("tap", x0, y, x1, y + 400)
    core.rect("nsdm", x0 - 125, y - 125, x1 + 125, y + 600)
    core.licon_row(x0 + 100, x1 - 100, y + 200)
    core.rect("li", x0 + 20, y + 35, x1 - 20, y + 365)
    for cx in range(x0 + 300, x1 - 200, 500):
        core.square("mcon", cx, y + 200, 170)
    core.rect("met1", x0, y - 50, x1, y + 450)


def draw_array(core):
    grid = assign_units()
    left = unit_x(0) - 2700
    right = strap_x(DRAIN_NETS[-1]) + 1000
    for row in range(ROWS + 1):
        draw_rail(core, row, left, right)

    for row in range(ROWS):
        y = row_y(row)
        gate_y0, gate_y1 = y + DIFF_Y0 + SD, y + DIFF_Y0 + SD + UNIT_L
        active_row = 0 < row < ROWS - 1
        for col in range(COLS):
            active = active_row and 0 < col < COLS - 1
            draw_unit(core, row, col, grid[(row - 1, col - 1)] if active else None)
        core.rect("lvtn", unit_x(0) - 200, y + DIFF_Y0 - 200, unit_x(COLS - 1) + UNIT_W + 200,
                  y + DIFF_Y0 + 2 * SD + UNIT_L + 200)

        # dummy gates tie to vdd at both ends
        if active_row:
            core.rect("poly", unit_x(0) - 800, gate_y0, unit_x(0) + UNIT_W + 250, gate_y1)
            core.rect("poly", unit_x(COLS - 1) - 250, gate_y0, unit_x(COLS - 1) + UNIT_W + 800, gate_y1)
            core.rect("poly", unit_x(1) - 500, gate_y0, unit_x(COLS - 2) + UNIT_W + 500, gate_y1)
        else:
            core.rect("poly", unit_x(0) - 800, gate_y0, unit_x(COLS - 1) + UNIT_W + 800, gate_y1)
        dummy_gate_tie(core, row, 0, "left")
        dummy_gate_tie(core, row, COLS - 1, "right")

        if active_row:
            # pbias contact in the gap after the first active column
            cx, cy = unit_x(1) + UNIT_W + 500, y + 5000
            core.poly_contact(cx, cy)
            core.square("mcon", cx, cy, 170)
            core.rect("met1", cx - 160, cy - 145, cx + 160, cy + 500)
            core.square("via", cx, cy + 335, 150)
            core.rect("met2", cx - 185, cy + 175, cx + 185, cy + 800)
            core.square("via2", cx, cy + 600, 200)

            # bit tracks, and their straps at the right
            for net in DRAIN_NETS:
                ty = y + track_y(net)
                core.rect("met2", unit_x(1) - 200, ty, strap_x(DRAIN_NETS[-1]) + 300, ty + TRACK_W)
                core.square("via2", strap_x(net), ty + TRACK_W // 2, 200)

    # pbias strap
    cx = unit_x(1) + UNIT_W + 500
    core.rect("met3", cx - 200, row_y(1), cx + 200, row_y(ROWS))
    core.label("met3", "pbias", cx, row_y(ROWS) - 500)

    # vdd strap on the left
    core.rect("met2", left, row_y(0) - 50, left + 600, row_y(ROWS) + 450)
    for row in range(ROWS + 1):
        core.square("via", left + 300, row_y(row) + 200, 150)
    core.label("met2", "vdd", left + 300, row_y(ROWS) + 200)

    well = (left - 400, row_y(0) - 600, right + 600, row_y(ROWS) + 1100)
    return grid, well


# BIT SWITCHES

def switch_x(index):
    return unit_x(5) + index * SWITCH_PITCH


SWITCH_Y = -(len(DRAIN_NETS) * JOG_PITCH + 3200)


def draw_switches(core):
    """pfet_01v8 w=1 l=0.5, source from the bit's strap, drain to vd3."""
    bottom_jog = None
    for index, net in enumerate(DRAIN_NETS):
        x, y = switch_x(index), SWITCH_Y
        core.rect("diff", x, y, x + SWITCH_W, y + 2 * SD + SWITCH_L)
        core.rect("psdm", x - 125, y - 125, x + SWITCH_W + 125, y + 2 * SD + SWITCH_L + 125)
        core.rect("poly", x - 200, y + SD, x + SWITCH_W + 700, y + SD + SWITCH_L)

        # drain to the vd3 bus below
        drain_y = y + SD // 2 - 30
        core.licon_row(x + 140, x + SWITCH_W - 140, drain_y, pitch=430)
        core.rect("li", x + 100, drain_y - 165, x + SWITCH_W - 100, drain_y + 165)
        core.square("mcon", x + SWITCH_W // 2, drain_y, 170)
        core.rect("met1", x + SWITCH_W // 2 - 145, y - 1000, x + SWITCH_W // 2 + 145, drain_y + 145)

        # source up to the bit's jog
        source_y = y + SD + SWITCH_L + SD // 2 + 30
        core.licon_row(x + 140, x + SWITCH_W - 140, source_y, pitch=430)
        core.rect("li", x + 100, source_y - 165, x + SWITCH_W - 100, source_y + 165)
        core.square("mcon", x + SWITCH_W // 2, source_y, 170)
        core.rect("met1", x + SWITCH_W // 2 - 160, source_y - 145, x + SWITCH_W // 2 + 160, source_y + 300)
        core.square("via", x + SWITCH_W // 2, source_y + 100, 150)
        core.rect("met2", x + SWITCH_W // 2 - 185, source_y - 80, x + SWITCH_W // 2 + 185, source_y + 500)
        core.square("via2", x + SWITCH_W // 2, source_y + 300, 200)
        jog_y = row_y(0) - 900 - index * JOG_PITCH
        core.rect("met3", x + SWITCH_W // 2 - 200, source_y + 100, x + SWITCH_W // 2 + 200, jog_y + 200)
        core.rect("met2", x + SWITCH_W // 2 - 185, jog_y - 160, strap_x(net) + 185, jog_y + 160)
        core.square("via2", x + SWITCH_W // 2, jog_y, 200)
        core.square("via2", strap_x(net), jog_y, 200)
        core.rect("met3", strap_x(net) - STRAP_W // 2, jog_y - 200, strap_x(net) + STRAP_W // 2,
                  row_y(ROWS - 1))
        core.label("met3", net, strap_x(net), row_y(ROWS - 1) - 400, port=False)
        bottom_jog = jog_y

        # gate contact on the right, to its pin below
        cx, cy = x + SWITCH_W + 450, y + SD + SWITCH_L // 2
        core.poly_contact(cx, cy)
        core.square("mcon", cx, cy, 170)
        core.rect("met1", cx - 160, cy - 160, cx + 160, cy + 160)
        core.square("via", cx, cy, 150)
        core.rect("met2", cx - 160, STACK_TOP - 300 if SWITCH_GATES[index] == "vss" else y - 2600,
                  cx + 160, cy + 160)
        if SWITCH_GATES[index] != "vss":
            core.label("met2", SWITCH_GATES[index], cx, y - 2400)

    # vd3 bus under the switches
    bus_y = SWITCH_Y - 1000
    core.rect("met1", switch_x(0), bus_y, switch_x(len(DRAIN_NETS) - 1) + SWITCH_W, bus_y + 500)
    return bus_y, bottom_jog


# SENSING STACK

STACK_TOP = SWITCH_Y - 6000  # outer edge of the tap ring
STACK_TRACK_Y = 600  # first track above the diffusion
RING = 400


def segment_nets():
    """Diffusion nets along one segment, and each gate's net."""
    nets, gates = [FINGER_NETS["A"][0]], []
    for finger in SEGMENT:
        first, second = FINGER_NETS[finger]
        if nets[-1] != first and nets[-1] != second:
            raise ValueError(f"finger {finger} does not abut {nets[-1]}")
        nets.append(second if nets[-1] == first else first)
        gates.append(FINGER_NETS[finger][1])
    return nets, gates


def gate_ties(nets, gates):
    """Index of the diffusion that each gate ties to: its own drain, or a dummy's outer side."""
    ties = []
    for index, net in enumerate(gates):
        if SEGMENT[index] == "D":
            ties.append(index if index == 0 else index + 1)
        elif nets[index] == net:
            ties.append(index)
        elif nets[index + 1] == net:
            ties.append(index + 1)
        else:
            raise ValueError(f"gate {index} has no diffusion of its own net")
    return ties


def segment_width():
    return (len(SEGMENT) + 1) * STACK_SD + len(SEGMENT) * FINGER_L


def stack_width():
    return SEGMENTS * segment_width() + (SEGMENTS - 1) * (2 * TAP_GAP + TAP_W)


def stack_origin():
    track_top = STACK_TRACK_Y + (len(STACK_TRACKS) - 1) * 700 + TRACK_W
    y0 = STACK_TOP - 1500 - RING - track_top - FINGER_W
    # centred under the array's units
    x0 = (unit_x(0) + unit_x(COLS - 1) + UNIT_W) // 2 - stack_width() // 2
    return x0 - x0 % 5, y0


def draw_stack(core):
    nets, gates = segment_nets()
    ties = gate_ties(nets, gates)
    x0, y0 = stack_origin()
    y1 = y0 + FINGER_W
    x1 = x0 + stack_width()
    step = STACK_SD + FINGER_L

    def track(net):
        return y1 + STACK_TRACK_Y + STACK_TRACKS.index(net) * 700

    def strip(cx, net, bottom):
        for cy in range(y0 + 225, y1 - 140, 500):
            core.square("licon", cx, cy, 170)
            core.square("mcon", cx, cy, 170)
        core.rect("li", cx - 165, bottom, cx + 165, y1 - 60)
        core.rect("met1", cx - 145, y0 + 80, cx + 145, track(net) + TRACK_W)
        core.square("via", cx, track(net) + TRACK_W // 2, 150)

    for segment in range(SEGMENTS):
        sx0 = x0 + segment * (segment_width() + 2 * TAP_GAP + TAP_W)
        core.rect("diff", sx0, y0, sx0 + segment_width(), y1)
        core.rect("nsdm", sx0 - 125, y0 - 125, sx0 + segment_width() + 125, y1 + 125)
        for index, net in enumerate(nets):
            strip(sx0 + index * step + STACK_SD // 2, net, y0 - 600 if index in ties else y0 + 60)
        for index, net in enumerate(gates):
            gx = sx0 + index * step + STACK_SD + FINGER_L // 2
            core.rect("poly", gx - FINGER_L // 2, y0 - 700, gx + FINGER_L // 2, y1 + 130)
            core.square("licon", gx, y0 - 435, 170)
            tx = sx0 + ties[index] * step + STACK_SD // 2
            core.rect("li", min(gx, tx) - 165, y0 - 600, max(gx, tx) + 165, y0 - 270)
        first_gate = sx0 + STACK_SD + FINGER_L // 2
        core.rect("npc", first_gate - 185, y0 - 620, first_gate + (len(SEGMENT) - 1) * step + 185, y0 - 250)

        # p-tap column after the segment
        if segment < SEGMENTS - 1:
            tx0 = sx0 + segment_width() + TAP_GAP
            core.rect("tap", tx0, y0, tx0 + TAP_W, y1)
            core.rect("psdm", tx0 - 125, y0 - 125, tx0 + TAP_W + 125, y1 + 125)
            strip(tx0 + TAP_W // 2, "vss", y0 + 60)
    core.rect("lvtn", x0 - 200, y0 - 200, x1 + 200, y1 + 200)

    for net in STACK_TRACKS:
        ty = track(net)
        extend = 1500 + RING if net == "vss" else 0
        core.rect("met2", x0 - extend, ty, x1 + extend, ty + TRACK_W)
    for label in ("vd1", "vd2"):
        core.label("met2", label, x0 + 2000, track(label) + TRACK_W // 2)

    # p-tap ring of vss
    ring = (x0 - 1500 - RING, y0 - 1700 - RING, x1 + 1500 + RING, STACK_TOP)
    ox0, oy0, ox1, oy1 = ring
    sides = [(ox0, oy0, ox1, oy0 + RING), (ox0, oy1 - RING, ox1, oy1),
             (ox0, oy0, ox0 + RING, oy1), (ox1 - RING, oy0, ox1, oy1)]
    for sx0, sy0, sx1, sy1 in sides:
        core.rect("tap", sx0, sy0, sx1, sy1)
        core.rect("psdm", sx0 - 125, sy0 - 125, sx1 + 125, sy1 + 125)
        core.rect("li", sx0 + 35, sy0 + 35, sx1 - 35, sy1 - 35)
        core.rect("met1", sx0 - 50, sy0 - 50, sx1 + 50, sy1 + 50)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        for cx in range(sx0 + 300, sx1 - 200, 500):
            core.square("licon", cx, (sy0 + sy1) // 2, 170)
            core.square("mcon", cx, (sy0 + sy1) // 2, 170)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        for cy in range(sy0 + 800, sy1 - 700, 500):
            core.square("licon", (sx0 + sx1) // 2, cy, 170)
            core.square("mcon", (sx0 + sx1) // 2, cy, 170)
    vss_y = track("vss") + TRACK_W // 2
    for cx in (ox0 + RING // 2, ox1 - RING // 2):
        core.square("via", cx, vss_y, 150)
    core.label("met1", "vss", ox0 + RING // 2, (oy0 + oy1) // 2)
    return track("vd3"), ring


def build():
    core = Cell("newkel_core")
    _, well = draw_array(core)
    bus_y, bottom_jog = draw_switches(core)
    well = (well[0], SWITCH_Y - 600, well[2], well[3])
    core.rect("nwell", *well)
    vd3_track, _ = draw_stack(core)

    # vd3 from the switch bus down to the stack's track
    cx = switch_x(len(DRAIN_NETS) - 1) + SWITCH_W + 2000
    core.rect("met1", switch_x(0), bus_y, cx + 160, bus_y + 500)
    core.via1(cx, bus_y + 250)
    core.via2(cx, bus_y + 250)
    core.via2(cx, vd3_track + TRACK_W // 2)
    core.rect("met3", cx - 200, vd3_track - 100, cx + 200, bus_y + 500)
    core.label("met3", "vd3", cx, (vd3_track + bus_y) // 2)

    # base switch gate to the ring
    gx = switch_x(0) + SWITCH_W + 450
    core.via1(gx, STACK_TOP - RING // 2)
    return core.cell


if __name__ == "__main__":
    main(build, __doc__, "newkel_core")

import kit

# ARRAY
# The npn13G2 cells overlap so that each substrate ring lies exactly on its neighbours' rings, which the DRC
# deck accepts. The whole array then sits in one ring mesh, contacted to VSS along its outer edge.
PITCH_X = 5.8
PITCH_Y = 6.21
COLUMNS = 16
ROWS = ["N", "N", "Q", "Q", "Q", "Q", "N", "N"]
# Rows run ABBA or BAAB, mirrored about the centre row, so A and B share their centroid in x and in y.
SWAPPED = [False, True, False, True, True, False, True, False]
SIDES = {"Q": ("Q1", "Q2"), "N": ("N1", "N2")}
NETS = {"Q1": ("C1", "B1"), "Q2": ("C2", "B2"), "N1": ("C2", "B1"), "N2": ("C1", "B2")}

# npn13G2 cell, from its origin
BASE_BAR = (-1.26, -1.02)
COLLECTOR_BAR = (1.01, 1.25)
BAR_END = 0.925
RAISED = (1.71, 1.95)  # collector stub of a right-hand device, clear of its neighbour's
RING = (2.65, 3.15)
RING_BOTTOM = (-3.13, -2.63)
RING_TOP = (3.08, 3.58)

# STRAPS AND BUSES
# Two Metal2 straps run up each gap between columns. Even columns reach the base strap on their left and the
# collector strap on their right, odd columns the reverse, so each gap holds one pair of nets.
STRAP_OFFSET = 1.1  # the two straps of a gap 1.7 um apart at the edges; at 0.55 they coupled 48 fF between the bases
STRAP_HALF = 0.25
# The two buses of a pair swap tracks at the centre, so that each runs half its length on the inner track
# and half beside the VSS ring. Left of the centre B1 and C1 are inner.
# The two tracks of a pair are 2 um apart at the edges. Coupling between the two bases, or the two
# collectors, counts twice for a differential signal, and with the buses and straps close together the
# sense-node pole at slow fell from 13.8 MHz on the schematic to 9.7 MHz.
TRACKS = {"B": (-0.6, -3.2), "C": (1.0, 3.6)}  # inner and outer, from the bottom and the top row
BUS_HALF = 0.3
JUMPER_HALF = 0.2
EMITTER_HALF = 0.8
SPINE_HALF = 1.2

# TAIL
TAIL_Y = -7.75  # tail, master and keeper sources
SWITCH_Y = TAIL_Y - 3.6  # tail switch and master switch
VSS_RAIL = (SWITCH_Y - 1.9, SWITCH_Y - 1.0)
KEEPER_X = 44.9
TAIL_X = 47.39
MASTER_X = 52.6
SWITCH_X = 48.13
LABEL_X = 40.0

# LOADS
RESISTOR_Y = -11.5
RESISTOR_LENGTH = 61.0
RESISTORS = [(104.0, None), (106.0, "C1"), (108.0, "C2"), (110.0, None)]
EQUALISER = (113.0, 44.0)


def column_x(column):
    return (column + 1) * PITCH_X


def row_y(row):
    return row * PITCH_Y


def gap_x(gap):
    return gap * PITCH_X + PITCH_X / 2


def strap_x(gap, net):
    nets = ("B1", "B2") if gap % 2 == 0 else ("C1", "C2")
    if gap // 2 % 2:
        nets = nets[::-1]
    return gap_x(gap) + (STRAP_OFFSET if nets.index(net) else -STRAP_OFFSET)


def device(row, column):
    first = "ABBA"[column % 4] == "A"
    return SIDES[ROWS[row]][0 if first != SWAPPED[row] else 1]


def track(net, x):
    inner = (x < gap_x(COLUMNS // 2)) == (net in ("B1", "C1"))
    offset = TRACKS[net[0]][0 if inner else 1]
    return offset if net[0] == "B" else row_y(len(ROWS) - 1) + offset


def horizontal(cell, layer, x1, x2, y, half):
    kit.rect(cell, layer, x1, y - half, x2, y + half)


def vertical(cell, layer, x, y1, y2, half):
    kit.rect(cell, layer, x - half, y1, x + half, y2)


def contact(cell, x, y):
    kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def stripe(cell, x, y1, y2):
    kit.rect(cell, "Metal1", x, y1, x + 0.16, y2)


def mos(cell, kind, width, length, fingers, x, y):
    """Kit transistor at (x, y), its poly joined by a bar below it and contacted on its left; its stripes' x."""
    layout = cell.layout()
    kit.place(cell, kit.pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng=fingers), x, y)
    inset = 0.34 if width / fingers >= 0.3 else 0.37  # narrow fingers get wider contact ends
    pitch = length + 2 * inset - 0.3
    kit.rect(cell, "GatPoly", x - 0.9, y - 0.6, x + inset + (fingers - 1) * pitch + length, y - 0.1)
    kit.via(cell, x - 0.6, y - 0.35, "GatPoly", "Metal1")
    return [x + 0.07 + index * pitch for index in range(fingers + 1)]


def twisted_buses(cell, first, second, start, ends):
    """Metal3 buses that swap tracks at the centre: first by a jog, second over a Metal4 jumper."""
    centre = gap_x(COLUMNS // 2)
    inner, outer = track(first, start), track(second, start)
    horizontal(cell, "Metal3", start, centre + 0.05, inner, BUS_HALF)
    kit.rect(cell, "Metal3", centre - 0.35, min(inner, outer), centre + 0.05, max(inner, outer))
    horizontal(cell, "Metal3", centre - 0.35, ends[0], outer, BUS_HALF)
    horizontal(cell, "Metal3", start, centre - 0.8, outer, BUS_HALF)
    horizontal(cell, "Metal3", centre + 0.3, ends[1], inner, BUS_HALF)
    kit.via(cell, centre - 1.1, outer, "Metal3", "Metal4")
    kit.via(cell, centre + 0.6, inner, "Metal3", "Metal4")
    low, high = min(inner, outer) - JUMPER_HALF, max(inner, outer) + JUMPER_HALF
    vertical(cell, "Metal4", centre - 1.1, low, high, JUMPER_HALF)
    horizontal(cell, "Metal4", centre - 1.1 - JUMPER_HALF, centre + 0.6 + JUMPER_HALF, inner, JUMPER_HALF)
    for net, y in ((first, inner), (second, outer)):
        kit.label(cell, "Metal3", net, start + 0.3, y)


def draw(layout):
    top = layout.create_cell("kayread_pair")
    npn = kit.fixed(layout, "npn13G2")
    right = column_x(COLUMNS)

    # PAIR AND NEUTRALISERS
    for row in range(len(ROWS)):
        y = row_y(row)
        for column in range(COLUMNS):
            x = column_x(column)
            kit.place(top, npn, x, y)
            collector, base = NETS[device(row, column)]
            even = column % 2 == 0

            # base stub, level with the bar
            target = strap_x(column if even else column + 1, base)
            kit.rect(top, "Metal1", x, y + BASE_BAR[0], target + (-0.2 if even else 0.2), y + BASE_BAR[1])
            kit.via1(top, target, y + sum(BASE_BAR) / 2)

            # collector stub
            target = strap_x(column + 1 if even else column, collector)
            if even:
                kit.rect(top, "Metal1", x, y + COLLECTOR_BAR[0], target + 0.2, y + COLLECTOR_BAR[1])
                kit.via1(top, target, y + sum(COLLECTOR_BAR) / 2)
            else:
                kit.rect(top, "Metal1", x - BAR_END, y + COLLECTOR_BAR[0], x - BAR_END + 0.24, y + RAISED[1])
                kit.rect(top, "Metal1", target - 0.2, y + RAISED[0], x - BAR_END + 0.24, y + RAISED[1])
                kit.via1(top, target, y + sum(RAISED) / 2)

            if ROWS[row] == "Q":
                kit.via(top, x, y, "Metal2", "Metal3", 3, 3)
            else:
                kit.rect(top, "Metal1", x - 0.3, y - 1.1, x + 0.3, y - 0.7)  # emitter to base

    # DUMMY COLUMNS
    # Each row ends in one dummy on either side, so that the end devices of every row have an npn13G2 on
    # both sides like the inner ones. The pair rows need no dummy row, because the neutraliser rows above
    # and below them are the same cell, and the neutralisers only add capacitance, which the array edge
    # changes equally for N1 and N2. A dummy has all three terminals on the ring, which is VSS.
    for row in range(len(ROWS)):
        y = row_y(row)
        for x, side in ((0, -1), (right, 1)):
            kit.place(top, npn, x, y)
            kit.rect(top, "Metal1", x - 0.3, y - 1.1, x + 0.3, y + 1.1)
            kit.rect(top, "Metal1", x + side * 0.9, y + BASE_BAR[0], x + side * RING[1], y + BASE_BAR[1])

    # SUBSTRATE RING CONTACTS
    left, far = -RING[1], right + RING[1]
    bottom, high = RING_BOTTOM[0], row_y(len(ROWS) - 1) + RING_TOP[1]
    width = RING[1] - RING[0]
    for x1, x2 in ((left, left + width), (far - width, far)):
        kit.rect(top, "Metal1", x1, bottom, x2, high)
        for index in range(int((high - bottom - 0.6) / 0.9) + 1):
            contact(top, (x1 + x2) / 2, bottom + 0.3 + index * 0.9)
    for y1, y2 in ((bottom, bottom + width), (high - width, high)):
        kit.rect(top, "Metal1", left, y1, far, y2)
        for index in range(int((far - left - 2.4) / 0.9) + 1):
            contact(top, left + 1.2 + index * 0.9, (y1 + y2) / 2)

    # STRAPS
    base_low = TRACKS["B"][1] - BUS_HALF
    collector_high = row_y(len(ROWS) - 1) + TRACKS["C"][1] + BUS_HALF
    for gap in range(COLUMNS + 1):
        for net in (("B1", "B2") if gap % 2 == 0 else ("C1", "C2")):
            x = strap_x(gap, net)
            if net[0] == "B":
                vertical(top, "Metal2", x, base_low, row_y(len(ROWS) - 1) + BASE_BAR[1] + 0.2, STRAP_HALF)
            else:
                vertical(top, "Metal2", x, COLLECTOR_BAR[0] - 0.2, collector_high, STRAP_HALF)
            kit.via(top, x, track(net, x), "Metal2", "Metal3")

    # BASE AND COLLECTOR BUSES
    twisted_buses(top, "B1", "B2", gap_x(0) - 1.0, (gap_x(COLUMNS) + 1.0,) * 2)
    twisted_buses(top, "C1", "C2", gap_x(1) - 1.0, (EQUALISER[0] + 0.45, EQUALISER[0] + 0.95))

    # COMMON EMITTER
    # Each pair row has a Metal3 bus over its emitters, and one Metal5 spine down the centre joins them to
    # the tail, above the Metal4 jumper of the base buses.
    spine = gap_x(COLUMNS // 2)
    for row, kind in enumerate(ROWS):
        if kind == "Q":
            horizontal(top, "Metal3", column_x(0) - 1.2, column_x(COLUMNS - 1) + 1.2, row_y(row), EMITTER_HALF)
            kit.via(top, spine, row_y(row), "Metal3", "Metal5", 3, 3)
    pair_top = row_y(len(ROWS) - 1 - ROWS[::-1].index("Q")) + EMITTER_HALF
    kit.rect(top, "Metal5", spine - SPINE_HALF, TAIL_Y + 3.55, spine + SPINE_HALF, pair_top)

    # TAIL
    # Every gate is contacted 0.6 um left of its device. Drains go up, sources go down to a bar 1 um below.
    keeper = mos(top, "nmos", 0.15, 0.5, 1, KEEPER_X, TAIL_Y)
    tail = mos(top, "nmos", 13, 0.5, 4, TAIL_X, TAIL_Y)
    master = mos(top, "nmos", 1, 0.5, 1, MASTER_X, TAIL_Y)
    switch = mos(top, "nmos", 8, 0.13, 4, SWITCH_X, SWITCH_Y)
    master_switch = mos(top, "nmos", 0.4, 0.13, 1, MASTER_X, SWITCH_Y)

    # E bar over the tail drains and the keeper drain
    emitter_bar = (TAIL_Y + 3.55, TAIL_Y + 4.05)
    for x in tail[1::2]:
        stripe(top, x, TAIL_Y + 3.25, emitter_bar[1])
    stripe(top, keeper[1], TAIL_Y + 0.28, emitter_bar[1])
    kit.rect(top, "Metal1", keeper[1], emitter_bar[0], tail[-2] + 0.16, emitter_bar[1])
    kit.via(top, spine, sum(emitter_bar) / 2, "Metal1", "Metal5", 3, 1)

    # T between the tail sources and the switch drains
    for x in tail[0::2]:
        stripe(top, x, TAIL_Y - 1.3, TAIL_Y)
    for x in switch[1::2]:
        stripe(top, x, SWITCH_Y + 2.0, TAIL_Y - 1.0)
    kit.rect(top, "Metal1", tail[0], TAIL_Y - 1.3, tail[-1] + 0.16, TAIL_Y - 1.0)

    # TM between the master source and its switch
    stripe(top, master[0], TAIL_Y - 1.3, TAIL_Y)
    stripe(top, master_switch[1], SWITCH_Y + 0.4, TAIL_Y - 1.0)
    kit.rect(top, "Metal1", master[0], TAIL_Y - 1.3, master_switch[1] + 0.16, TAIL_Y - 1.0)

    # master diode: drain over the top to its own gate contact
    gate = MASTER_X - 0.6
    stripe(top, master[1], TAIL_Y + 1.0, TAIL_Y + 1.6)
    kit.rect(top, "Metal1", gate - 0.13, TAIL_Y + 1.3, master[1] + 0.16, TAIL_Y + 1.6)
    kit.rect(top, "Metal1", gate - 0.13, TAIL_Y - 0.43, gate + 0.13, TAIL_Y + 1.6)

    # VSS sources
    for x in switch[0::2] + [master_switch[0]]:
        stripe(top, x, VSS_RAIL[1] - 0.1, SWITCH_Y)
    stripe(top, keeper[0], VSS_RAIL[1] - 0.1, TAIL_Y + 0.02)

    # gate lines on Metal2
    for x, y in ((KEEPER_X, TAIL_Y), (TAIL_X, TAIL_Y), (MASTER_X, TAIL_Y), (SWITCH_X, SWITCH_Y), (MASTER_X, SWITCH_Y)):
        kit.via1(top, x - 0.6, y - 0.35)
    horizontal(top, "Metal2", LABEL_X, MASTER_X - 0.45, TAIL_Y - 0.35, 0.15)
    kit.label(top, "Metal2", "ITAIL", LABEL_X + 0.3, TAIL_Y - 0.35)
    horizontal(top, "Metal2", LABEL_X, SWITCH_X - 0.45, SWITCH_Y - 0.35, 0.15)
    kit.label(top, "Metal2", "SAE", LABEL_X + 0.3, SWITCH_Y - 0.35)
    horizontal(top, "Metal2", MASTER_X - 0.75, RESISTORS[0][0] + 0.8, SWITCH_Y - 0.35, 0.15)

    # VSS RAIL
    # The rail ties the ring mesh of the array on both sides and the NMOS bulks through its tap.
    kit.rect(top, "Metal1", left, VSS_RAIL[0], far, VSS_RAIL[1])
    for x in (left, far - width):
        kit.rect(top, "Metal1", x, VSS_RAIL[0], x + width, bottom + width)
    tap = kit.pcell(layout, "ptap1", w="0.6u", l=f"{far - left - 1.0:.2f}u")
    kit.place(top, tap, left + 0.5, VSS_RAIL[1] - 0.15, rotation=270)
    kit.label(top, "Metal1", "VSS", left + 1.0, sum(VSS_RAIL) / 2)

    # COLLECTOR LOADS
    # Four equal bars in one direction: a dummy, C1, C2 and a dummy. VDD is at the bottom ends, and each
    # dummy is shorted by Metal2 along its own length, which also brings VDD to the top.
    for x, net in RESISTORS:
        kit.place(top, kit.pcell(layout, "rppd", w="1u", l=f"{RESISTOR_LENGTH}u", b=0), x, RESISTOR_Y)
        low, high = RESISTOR_Y - 0.28, RESISTOR_Y + RESISTOR_LENGTH + 0.28
        kit.via1(top, x + 0.5, high)
        if net is None:
            kit.via1(top, x + 0.5, low)
            vertical(top, "Metal2", x + 0.5, low - 0.1, high + 0.1, 0.3)
        else:
            y = track(net, x)
            vertical(top, "Metal2", x + 0.5, y - 0.1, high + 0.1, 0.25)
            kit.via(top, x + 0.5, y, "Metal2", "Metal3")
    kit.rect(top, "Metal1", RESISTORS[0][0], RESISTOR_Y - 0.43, RESISTORS[-1][0] + 1.0, RESISTOR_Y - 0.13)
    kit.label(top, "Metal1", "VDD", RESISTORS[0][0] + 0.5, RESISTOR_Y - 0.28)

    # COLLECTOR EQUALISER
    # The PMOS spans both collector buses, its gate is contacted on its right and its well tap sits above it.
    x, y = EQUALISER
    kit.place(top, kit.pcell(layout, "pmos", w="2u", l="0.13u", ng=1), x, y)
    for offset, net in ((0.15, "C1"), (0.66, "C2")):
        bus = track(net, x)
        kit.via(top, x + offset, bus, "Metal1", "Metal3")
        kit.rect(top, "Metal2", x + offset - 0.145, bus - 0.25, x + offset + 0.145, bus + 0.25)
    kit.rect(top, "GatPoly", x + 0.34, y - 0.6, x + 1.7, y - 0.1)
    kit.via(top, x + 1.4, y - 0.35, "GatPoly", "Metal1")
    kit.via1(top, x + 1.4, y - 0.35)
    horizontal(top, "Metal2", x + 1.25, x + 2.4, y - 0.35, 0.15)
    kit.label(top, "Metal2", "PRE_N", x + 2.1, y - 0.35)
    for offset, net in ((0.15, "C1"), (0.66, "C2")):
        kit.rect(top, "Metal1", x + offset - 0.08, y, x + offset + 0.08, track(net, x) + 0.3)
    kit.place(top, kit.pcell(layout, "ntap1", w="1u", l="1u"), x, y + 4.4)
    kit.rect(top, "NWell", x - 0.31, y - 0.31, x + 1.24, y + 5.64)
    head = RESISTOR_Y + RESISTOR_LENGTH
    kit.rect(top, "Metal1", RESISTORS[-1][0] + 0.5, head + 0.13, x + 0.8, head + 0.43)  # tap to the dummy's VDD
    kit.rect(top, "Metal1", x + 0.2, y + 4.9, x + 0.8, head + 0.43)
    return top

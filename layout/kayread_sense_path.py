import kit

# The reference path is this cell mirrored about y = 0 at the same origin. The pair then shares the VDD rail,
# its tap and the precharge well, the gate buses run on through both, and every device, conducting along x,
# keeps its place and its current direction.

WIDTH = 46.4
WIRE = 0.26  # Metal1 wire
BUS = 0.3  # Metal2 wire

# RAILS
VDD_RAIL = (-0.6, 0.6)
VSS_RAIL = (21.5, 22.7)
TAP_START = 3.5

# GATE BUSES, LEFT TO RIGHT
BUSES = {"PRE_N": 0.4, "SEL": 1.0, "ENB": 1.6, "VCLAMP": 2.2, "VSTAND": 2.8}
JOG = 3.4  # where a Metal2 spur drops to Metal1 to pass under the buses

# DEVICES
PMOS_ORIGIN = (4.0, 1.5)
CLAMP_ORIGIN = (4.0, 10.0)
SINK_ORIGIN = (9.0, 10.0)
SELECT_ORIGIN = (9.0, 15.0)
DISCHARGE_ORIGIN = (11.0, 15.0)

# LOAD
# 154 um of rppd in four straight 38.5 um segments, joined end to end on alternate sides.
SEGMENTS = 4
SEGMENT_LENGTH = 38.5
LOAD_START = 7.0
LOAD_ROWS = [1.5 + 2.0 * row for row in range(SEGMENTS)]
PAD = (0.13, 0.43)  # end contact of a segment, beyond its body
SN_TRACK = (8.9, 9.2)


def micron(value):
    return f"{value}u"


def wire(cell, x1, y1, x2, y2, layer="Metal1"):
    kit.rect(cell, layer, x1, y1, x2, y2)


def horizontal(cell, x1, x2, y, layer="Metal1"):
    half = (WIRE if layer == "Metal1" else BUS) / 2
    kit.rect(cell, layer, x1, y - half, x2, y + half)


def vertical(cell, x, y1, y2, layer="Metal1"):
    half = (WIRE if layer == "Metal1" else BUS) / 2
    kit.rect(cell, layer, x - half, y1, x + half, y2)


def gate_contact(cell, x, y):
    kit.via(cell, x, y, "GatPoly", "Metal1")


def to_bus(cell, name, x, y):
    """Metal2 from (x, y) to the jog, then Metal1 under the other buses to its own."""
    kit.via1(cell, x, y)
    horizontal(cell, JOG, x, y, "Metal2")
    kit.via1(cell, JOG, y)
    horizontal(cell, BUSES[name], JOG, y)
    kit.via1(cell, BUSES[name], y)


def mos(cell, kind, width, length, fingers, origin):
    device = kit.pcell(cell.layout(), kind, w=micron(width), l=micron(length), ng=fingers)
    kit.place(cell, device, *origin)


def draw(layout):
    top = layout.create_cell("kayread_sense_path")

    # RAILS AND TIES
    wire(top, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    wire(top, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    ntap = kit.pcell(layout, "ntap1", w="1u", l=micron(WIDTH - TAP_START - 0.4))
    kit.place(top, ntap, TAP_START, 0.5, rotation=270)
    ptap = kit.pcell(layout, "ptap1", w="1u", l=micron(WIDTH - TAP_START - 0.4))
    kit.place(top, ptap, TAP_START, sum(VSS_RAIL) / 2 + 0.5, rotation=270)

    # GATE BUSES
    for name, x in BUSES.items():
        vertical(top, x, VDD_RAIL[0], VSS_RAIL[1], "Metal2")

    # PRECHARGE
    px, py = PMOS_ORIGIN
    mos(top, "pmos", 8, 0.13, 2, PMOS_ORIGIN)
    kit.rect(top, "NWell", px - 0.31, 0, px + 1.63, py)
    for finger in (0.07, 1.09):
        wire(top, px + finger, VDD_RAIL[1] - 0.1, px + finger + 0.16, py + 0.5)
    kit.rect(top, "GatPoly", px - 0.3, py + 4.18, px + 0.98, py + 4.6)
    gate_contact(top, px - 0.15, py + 4.45)
    horizontal(top, BUSES["PRE_N"], px - 0.02, py + 4.45)
    kit.via1(top, BUSES["PRE_N"], py + 4.45)
    wire(top, px + 0.58, py + 3.5, px + 0.74, SN_TRACK[1])

    # LOAD
    pads = []
    for y in LOAD_ROWS:
        segment = kit.pcell(layout, "rppd", w="1u", l=micron(SEGMENT_LENGTH), b=0)
        kit.place(top, segment, LOAD_START, y + 1, rotation=270)
        left = (LOAD_START - PAD[1], LOAD_START - PAD[0])
        right = (LOAD_START + SEGMENT_LENGTH + PAD[0], LOAD_START + SEGMENT_LENGTH + PAD[1])
        pads.append((left, right, y + 0.02, y + 0.98))
    wire(top, pads[0][0][0], VDD_RAIL[1] - 0.1, pads[0][0][1], pads[0][3])
    for index in range(SEGMENTS - 1):
        side = 1 if index % 2 == 0 else 0
        x1, x2 = pads[index][side]
        wire(top, x1, pads[index][2], x2, pads[index + 1][3])
    sn_left, sn_right = pads[-1][0]
    wire(top, sn_left, pads[-1][2], sn_right, SN_TRACK[1])

    # SN TRACK
    wire(top, px + 0.58, SN_TRACK[0], sn_right, SN_TRACK[1])

    # CLAMP
    # Outer fingers are X and join over the top, the middle finger is SN and drops to the track.
    cx, cy = CLAMP_ORIGIN
    mos(top, "nmos", 20, 1, 2, CLAMP_ORIGIN)
    wire(top, cx + 1.45, SN_TRACK[0], cx + 1.61, cy + 0.5)
    kit.rect(top, "GatPoly", cx - 0.3, cy - 0.6, cx + 2.72, cy - 0.18)
    gate_contact(top, cx - 0.15, cy - 0.4)
    horizontal(top, BUSES["VCLAMP"], cx - 0.02, cy - 0.4)
    kit.via1(top, BUSES["VCLAMP"], cy - 0.4)
    for finger in (0.07, 2.83):
        wire(top, cx + finger, cy + 9.5, cx + finger + 0.16, cy + 10.5)
    wire(top, cx + 0.07, cy + 10.2, cx + 2.99, cy + 10.5)

    # STANDING SINK
    sx, sy = SINK_ORIGIN
    mos(top, "nmos", 3, 30, 1, SINK_ORIGIN)
    wire(top, cx + 2.83, sy + 1.0, sx + 0.23, sy + 2.0)
    wire(top, sx + 30.45, sy + 2.5, sx + 30.61, VSS_RAIL[0] + 0.1)
    gate_contact(top, sx + 11.0, sy + 3.3)
    kit.via1(top, sx + 11.0, sy + 3.3)
    horizontal(top, BUSES["VSTAND"], sx + 11.0, sy + 3.3, "Metal2")

    # SELECT
    tx, ty = SELECT_ORIGIN
    mos(top, "nmos", 1, 0.13, 1, SELECT_ORIGIN)
    wire(top, tx + 0.07, sy + 2.5, tx + 0.23, ty + 0.5)
    gate_contact(top, tx + 0.405, ty + 1.28)
    vertical(top, tx + 0.405, ty + 1.2, ty + 1.6)
    to_bus(top, "SEL", tx + 0.405, ty + 1.6)

    # DISCHARGE
    dx, dy = DISCHARGE_ORIGIN
    mos(top, "nmos", 0.5, 0.5, 1, DISCHARGE_ORIGIN)
    horizontal(top, tx + 0.58, dx + 0.23, ty + 0.25)
    wire(top, dx + 0.95, dy + 0.25, dx + 1.11, VSS_RAIL[0] + 0.1)
    gate_contact(top, dx + 0.59, dy + 0.78)
    vertical(top, dx + 0.59, dy + 0.7, dy + 2.4)
    to_bus(top, "ENB", dx + 0.59, dy + 2.4)

    # PORTS
    kit.label(top, "Metal1", "VDD", WIDTH / 2, 0)
    kit.label(top, "Metal1", "VSS", WIDTH / 2, sum(VSS_RAIL) / 2)
    kit.label(top, "Metal1", "SN", px + 1.2, sum(SN_TRACK) / 2)
    kit.label(top, "Metal1", "BL", tx + 1.3, ty + 0.25)
    for index, (name, x) in enumerate(BUSES.items()):
        kit.label(top, "Metal2", name, x, VSS_RAIL[1] - 0.3 - 0.8 * index)
    return top

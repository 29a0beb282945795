import kit

WIDTH = 49.2
WIRE = 0.26  # Metal1 wire
TRACK = 0.3  # Metal2 wire
RISER = 0.16  # Metal1 riser, as narrow as a contact column so that two fit beside one via

# RAILS
VDD_Y = 20.9
VSS_Y = 0.0
VSS_BOTTOM_Y = -30.0
RAIL = 0.6  # half height
TIE_X = 0.2  # Metal1 riser joining the two VSS rails
SOURCE_JOG_Y = -0.95  # replica source drop, between the middle rail and the array

# CHANNEL TRACKS ON METAL2, BOTTOM TO TOP
TRACKS = {"VCLAMP": 14.0, "VSTAND": 14.6, "ENB": 15.2, "EN": 15.8, "PB": 16.4}

# ROWS
NMOS_Y = 1.6
SWITCH_Y = 11.8  # twin switch, above the twin
PMOS_Y = 17.6

# NMOS ROW, LEFT TO RIGHT
OFF_CLAMP_X = 1.0
REPLICA_X = 3.0
TWIN_X = 7.0
TWIN_SWITCH_X = 8.38  # source finger over the twin's drain
OFF_STAND_X = 11.6
MASTER_X = 14.4

# PMOS ROW, LEFT TO RIGHT
INPUT_X = 1.0
OFF_MIRROR_X = 3.0
MIRROR_X = [5.0, 7.4, 12.2]  # XMP0, XMP1, XMP3

# RESISTOR ARRAY
# 456 um a side in ten straight 45.6 um segments. Replica (R) and twin (T) rows run R T T R from the top,
# so the two chains share one centroid. T rows sit 1 um to the right, so that each chain's end straps pass
# beside the other chain's end contacts.
SEGMENTS = 10
SEGMENT_LENGTH = 45.6
ARRAY_X = 1.6
ARRAY_TOP = -1.6
ROW_PITCH = 1.4
STAGGER = {"R": 0.0, "T": 1.0}
ORDER = "RTTR" * (SEGMENTS // 2)
PAD = (0.13, 0.43)  # end contact of a segment, beyond its body


def micron(value):
    return f"{value}u"


def horizontal(cell, x1, x2, y, layer="Metal1"):
    half = (WIRE if layer == "Metal1" else TRACK) / 2
    kit.rect(cell, layer, min(x1, x2), y - half, max(x1, x2), y + half)


def vertical(cell, x, y1, y2, layer="Metal1", width=None):
    half = (width or (WIRE if layer == "Metal1" else TRACK)) / 2
    kit.rect(cell, layer, x - half, min(y1, y2), x + half, max(y1, y2))


def finger(cell, x, y1, y2):
    """Extends a 0.16 um contact column of a device cell, x being its left edge."""
    kit.rect(cell, "Metal1", x, min(y1, y2), x + 0.16, max(y1, y2))


def gate_tap(cell, x1, x2, edge, outward):
    """Poly from a gate's end (edge, at Activ) outwards by 0.6 um, with its contact 0.4 um out."""
    kit.rect(cell, "GatPoly", x1, edge + 0.18 * outward, x2, edge + 0.6 * outward)
    kit.via(cell, (x1 + x2) / 2, edge + 0.4 * outward, "GatPoly", "Metal1")
    return (x1 + x2) / 2, edge + 0.4 * outward


def to_track(cell, name, x, y):
    """Metal1 riser from (x, y) to its channel track, and the via."""
    vertical(cell, x, y, TRACKS[name], width=RISER)
    kit.via1(cell, x, TRACKS[name])


def mos(cell, kind, width, length, fingers, x, y):
    device = kit.pcell(cell.layout(), kind, w=micron(width), l=micron(length), ng=fingers)
    kit.place(cell, device, x, y)


def rails(top, layout):
    for y, tap in ((VDD_Y, "ntap1"), (VSS_Y, "ptap1"), (VSS_BOTTOM_Y, "ptap1")):
        kit.rect(top, "Metal1", 0, y - RAIL, WIDTH, y + RAIL)
        strip = kit.pcell(layout, tap, w="1u", l=micron(WIDTH - 1.0))
        kit.place(top, strip, 0.5, y + 0.5, rotation=270)
    kit.rect(top, "Metal1", TIE_X - 0.15, VSS_BOTTOM_Y, TIE_X + 0.25, VSS_Y)


def resistor_array(top, layout):
    """Returns the left end contact centre of the first segment of each chain."""
    pads = {"R": [], "T": []}
    for position, chain in enumerate(ORDER):
        body_top = ARRAY_TOP - position * ROW_PITCH
        start = ARRAY_X + STAGGER[chain]
        segment = kit.pcell(layout, "rppd", w="0.5u", l=micron(SEGMENT_LENGTH), b=0)
        kit.place(top, segment, start, body_top, rotation=270)
        left = (start - PAD[1], start - PAD[0])
        right = (start + SEGMENT_LENGTH + PAD[0], start + SEGMENT_LENGTH + PAD[1])
        pads[chain].append((left, right, body_top - 0.48, body_top - 0.02))

    # serpentine: the first segment of a chain runs left to right
    for chain, rows in pads.items():
        for index in range(SEGMENTS - 1):
            x1, x2 = rows[index][1] if index % 2 == 0 else rows[index][0]
            kit.rect(top, "Metal1", x1, rows[index + 1][2], x2, rows[index][3])
        (x1, x2), _, bottom, _ = rows[-1]
        kit.rect(top, "Metal1", x1, VSS_BOTTOM_Y, x2, bottom + 0.2)
    return {chain: ((rows[0][0][0] + rows[0][0][1]) / 2, (rows[0][2] + rows[0][3]) / 2)
            for chain, rows in pads.items()}


def draw(layout):
    top = layout.create_cell("kayread_clamp_bias")
    rails(top, layout)
    chain_start = resistor_array(top, layout)

    # REPLICA AND TWIN
    # Outer fingers are the sources and join below, the middle drains leave upwards over the gate strap.
    for x in (REPLICA_X, TWIN_X):
        mos(top, "nmos", 18, 1, 2, x, NMOS_Y)
        for column in (0.07, 2.83):
            finger(top, x + column, NMOS_Y + 0.5, NMOS_Y - 0.6)
        kit.rect(top, "Metal1", x + 0.07, NMOS_Y - 0.6, x + 2.99, NMOS_Y - 0.3)
    kit.rect(top, "GatPoly", REPLICA_X + 0.34, NMOS_Y + 9.18, TWIN_X + 2.72, NMOS_Y + 9.6)
    gate_x = (REPLICA_X + 3.06 + TWIN_X) / 2
    kit.via(top, gate_x, NMOS_Y + 9.4, "GatPoly", "Metal1")
    to_track(top, "VCLAMP", gate_x, NMOS_Y + 9.4)
    to_track(top, "VCLAMP", REPLICA_X + 1.53, NMOS_Y + 8.5)
    finger(top, TWIN_X + 1.45, NMOS_Y + 8.5, SWITCH_Y + 0.5)

    # SOURCES DOWN TO THE CHAINS
    source_y = NMOS_Y - 0.45
    rs_x, rs_y = chain_start["R"]
    kit.via1(top, REPLICA_X + 0.6, source_y)
    vertical(top, REPLICA_X + 0.6, source_y, SOURCE_JOG_Y, "Metal2")
    horizontal(top, rs_x, REPLICA_X + 0.6, SOURCE_JOG_Y, "Metal2")
    vertical(top, rs_x, SOURCE_JOG_Y, rs_y, "Metal2")
    kit.via1(top, rs_x, rs_y)
    rt_x, rt_y = chain_start["T"]
    kit.via1(top, TWIN_X + 0.6, source_y)
    vertical(top, TWIN_X + 0.6, source_y, rt_y, "Metal2")
    horizontal(top, rt_x, TWIN_X + 0.6, rt_y, "Metal2")
    kit.via1(top, rt_x, rt_y)

    # TWIN SWITCH
    # Gate contact jogs left over the source, which is fed from below.
    mos(top, "nmos", 1, 0.13, 1, TWIN_SWITCH_X, SWITCH_Y)
    gate_left = TWIN_SWITCH_X + 0.34
    kit.rect(top, "GatPoly", gate_left, SWITCH_Y + 1.18, gate_left + 0.13, SWITCH_Y + 1.6)
    kit.rect(top, "GatPoly", TWIN_SWITCH_X - 0.08, SWITCH_Y + 1.3, gate_left + 0.13, SWITCH_Y + 1.6)
    kit.via(top, TWIN_SWITCH_X + 0.07, SWITCH_Y + 1.45, "GatPoly", "Metal1")
    to_track(top, "EN", TWIN_SWITCH_X + 0.07, SWITCH_Y + 1.45)
    to_track(top, "PB", TWIN_SWITCH_X + 0.66, SWITCH_Y + 0.5)

    # POWER-DOWN PULL-DOWNS
    for x, drain in ((OFF_CLAMP_X, "VCLAMP"), (OFF_STAND_X, "VSTAND")):
        mos(top, "nmos", 0.5, 0.5, 1, x, NMOS_Y)
        finger(top, x + 0.07, NMOS_Y + 0.25, VSS_Y)
        gate = gate_tap(top, x + 0.34, x + 0.84, NMOS_Y + 0.5, 1)
        to_track(top, "ENB", *gate)
        to_track(top, drain, x + 1.03, NMOS_Y + 0.25)

    # STANDING MASTER
    mos(top, "nmos", 5, 30, 1, MASTER_X, NMOS_Y)
    finger(top, MASTER_X + 30.45, NMOS_Y + 2.5, VSS_Y)
    to_track(top, "VSTAND", MASTER_X + 0.15, NMOS_Y + 4.5)
    gate = gate_tap(top, MASTER_X + 0.6, MASTER_X + 1.2, NMOS_Y + 5, 1)
    to_track(top, "VSTAND", *gate)

    # INPUT SWITCH
    mos(top, "pmos", 1, 0.5, 1, INPUT_X, PMOS_Y)
    gate = gate_tap(top, INPUT_X + 0.34, INPUT_X + 0.84, PMOS_Y, -1)
    vertical(top, gate[0], gate[1], NMOS_Y + 0.9, width=RISER)
    to_track(top, "VCLAMP", INPUT_X + 1.03, PMOS_Y + 0.5)
    finger(top, INPUT_X + 0.07, PMOS_Y + 0.5, VDD_Y - RAIL - 0.5)

    # MIRROR PULL-UP
    mos(top, "pmos", 0.5, 0.5, 1, OFF_MIRROR_X, PMOS_Y)
    finger(top, OFF_MIRROR_X + 0.07, PMOS_Y + 0.25, VDD_Y)
    gate = gate_tap(top, OFF_MIRROR_X + 0.34, OFF_MIRROR_X + 0.84, PMOS_Y, -1)
    to_track(top, "EN", *gate)
    to_track(top, "PB", OFF_MIRROR_X + 1.03, PMOS_Y + 0.25)

    # PMOS MIRROR
    # One gate strap under the row; the master's drain meets it under XMP1's source.
    for x in MIRROR_X:
        mos(top, "pmos", 2, 1, 1, x, PMOS_Y)
        finger(top, x + 0.07, PMOS_Y + 1.5, VDD_Y)
    kit.rect(top, "GatPoly", MIRROR_X[0] + 0.34, PMOS_Y - 0.6, MIRROR_X[-1] + 1.34, PMOS_Y - 0.18)
    contact_x = MIRROR_X[1] + 0.15
    kit.via(top, contact_x, PMOS_Y - 0.4, "GatPoly", "Metal1")
    kit.rect(top, "Metal1", MIRROR_X[0] + 1.45, PMOS_Y - 0.53, contact_x + 0.13, PMOS_Y - 0.27)
    to_track(top, "PB", MIRROR_X[0] + 1.53, PMOS_Y + 0.5)
    to_track(top, "VSTAND", MIRROR_X[-1] + 1.53, PMOS_Y + 0.5)

    # WELL
    kit.rect(top, "NWell", INPUT_X - 0.31, PMOS_Y - 0.31, MIRROR_X[-1] + 1.99, VDD_Y)

    # PORT TRACKS OUT TO THE LEFT EDGE
    reach = {"VCLAMP": gate_x, "VSTAND": MASTER_X + 0.9, "ENB": OFF_STAND_X + 0.59,
             "EN": TWIN_SWITCH_X + 0.07, "PB": TWIN_SWITCH_X + 0.66}
    for name, y in TRACKS.items():
        start = 0.6 if name != "PB" else OFF_MIRROR_X + 1.03
        horizontal(top, start, reach[name], y, "Metal2")

    # PORTS
    kit.label(top, "Metal1", "VDD", WIDTH / 2, VDD_Y)
    kit.label(top, "Metal1", "VSS", WIDTH / 2, VSS_Y)
    kit.label(top, "Metal1", "IBIAS", INPUT_X + 0.15, PMOS_Y + 1.5)
    kit.label(top, "Metal1", "ITAIL", MIRROR_X[1] + 1.53, PMOS_Y + 1.0)
    for name in ("VCLAMP", "VSTAND", "ENB", "EN"):
        kit.label(top, "Metal2", name, 0.9, TRACKS[name])
    return top

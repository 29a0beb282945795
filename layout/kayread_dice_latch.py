import kit

PITCH = 2.2  # column pitch
SHIFT = 0.8  # PMOS row sits this far left of the NMOS rows, so that P and N gate lines never meet
GATE = 0.405  # gate centre from a device's origin
LEFT = 0.15  # centre of the left (source) contact column
RIGHT = 0.66  # centre of the right (drain) contact column
TRACK = 0.26  # height of a Metal1 gate track

# ROWS, BOTTOM TO TOP
DB_TRACK = -3.0
D_TRACK = -2.4
DATA_TOP = -0.6
STB_STRIP = (1.0, 1.2)
WRITE_TOP = 2.5
VSS_RAIL = (2.95, 3.55)
NMOS_TOP = 4.5
GATE_TRACKS = {"X3": 5.1, "X2": 5.6, "X1": 6.1, "X0": 6.6}
PMOS_BOTTOM = 7.2
VDD_RAIL = (8.6, 9.2)

# DICE NODES
# Columns run X0, X1, X2, X3 from left to right, so X0 and X2 (and X1 and X3), the pairs that one strike
# would upset together, always have another node's devices between them.
NODES = ["X0", "X1", "X2", "X3"]
WRITE_DATA = {"X0": "DB", "X1": "D", "X2": "DB", "X3": "D"}


def micron(value):
    return f"{value}u"


def mos(cell, kind, width, x, y):
    device = kit.pcell(cell.layout(), kind, w=micron(width), l="0.13u", ng=1)
    kit.place(cell, device, x, y)


def gate_line(cell, x, y1, y2):
    kit.rect(cell, "GatPoly", x - 0.065, y1, x + 0.065, y2)
    kit.via(cell, x, y2, "GatPoly", "Metal1", 1, 1)


def via1(cell, x, y):
    kit.via(cell, x, y, "Metal1", "Metal2", 1, 1)


def draw(layout):
    top = layout.create_cell("kayread_dice_latch")
    columns = NODES + ["DOUT"]
    nmos_x = {name: index * PITCH for index, name in enumerate(columns)}
    pmos_x = {name: x - SHIFT for name, x in nmos_x.items()}
    drain_x = {name: x + RIGHT for name, x in nmos_x.items()}
    left = pmos_x["X0"] - 2.9
    right = drain_x["DOUT"] + 0.6
    gate_taps = {name: [drain_x[name]] for name in NODES}

    # PMOS ROW
    pmos_widths = {"X0": 0.3, "X1": 0.3, "X2": 0.3, "X3": 0.3, "DOUT": 1.0}
    pmos_gates = {"X0": "X3", "X1": "X0", "X2": "X1", "X3": "X2", "DOUT": "X1"}
    for name in columns:
        x = pmos_x[name]
        width = pmos_widths[name]
        mos(top, "pmos", width, x, PMOS_BOTTOM)
        kit.rect(top, "Metal1", x + LEFT - 0.08, PMOS_BOTTOM + width, x + LEFT + 0.08, VDD_RAIL[0])
        kit.rect(top, "Metal1", x + 0.58, PMOS_BOTTOM, drain_x[name] + 0.145, PMOS_BOTTOM + 0.3)
        via1(top, drain_x[name], PMOS_BOTTOM + 0.15)
        net = pmos_gates[name]
        gate_line(top, x + GATE, PMOS_BOTTOM - 0.18, GATE_TRACKS[net])
        gate_taps[net].append(x + GATE)

    # VDD RAIL AND WELL
    kit.rect(top, "Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])
    tap = kit.pcell(layout, "ntap1", w="1u", l="1u")
    kit.place(top, tap, left + 0.4, VDD_RAIL[0] - 0.6)
    kit.rect(top, "NWell", left, PMOS_BOTTOM - 0.31, pmos_x["DOUT"] + 1.2, VDD_RAIL[1] + 0.1)

    # NMOS ROW
    nmos_widths = {"X0": 0.3, "X1": 0.3, "X2": 0.3, "X3": 0.3, "DOUT": 0.5}
    nmos_gates = {"X0": "X1", "X1": "X2", "X2": "X3", "X3": "X0", "DOUT": "X1"}
    for name in columns:
        x = nmos_x[name]
        width = nmos_widths[name]
        mos(top, "nmos", width, x, NMOS_TOP - width)
        kit.rect(top, "Metal1", x + LEFT - 0.08, VSS_RAIL[1], x + LEFT + 0.08, NMOS_TOP - width)
        via1(top, drain_x[name], NMOS_TOP - width / 2)
        kit.rect(top, "Metal1", x + 0.515, NMOS_TOP - width, x + 0.805, NMOS_TOP + 0.1)  # Metal1 area on narrow drains
        net = nmos_gates[name]
        gate_line(top, x + GATE, NMOS_TOP + 0.18, GATE_TRACKS[net])
        gate_taps[net].append(x + GATE)

    # GATE TRACKS
    for net, taps in gate_taps.items():
        y = GATE_TRACKS[net]
        kit.rect(top, "Metal1", min(taps) - 0.15, y - TRACK / 2, max(taps) + 0.15, y + TRACK / 2)
        via1(top, drain_x[net], y)

    # VSS RAIL AND SUBSTRATE TAPS
    kit.rect(top, "Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    rail_middle = sum(VSS_RAIL) / 2
    for name in columns:
        tap = kit.pcell(layout, "ptap1", w="0.5u", l="0.5u")
        kit.place(top, tap, nmos_x[name] - 0.95, rail_middle - 0.25)

    # WRITE STACKS
    # Each node's strobe device has its source on the drain of a data device below it, whose gate runs
    # down to the D or DB track and whose source rises to the VSS rail left of the strobe device.
    stb_x = nmos_x["X0"] - 1.3
    data_y = {"D": D_TRACK, "DB": DB_TRACK}
    data_gates = {"D": [], "DB": []}
    for name in NODES:
        x = nmos_x[name]
        mos(top, "nmos", 1.0, x, WRITE_TOP - 1.0)
        via1(top, drain_x[name], WRITE_TOP - 0.5)
        kit.rect(top, "GatPoly", x + GATE - 0.065, STB_STRIP[0], x + GATE + 0.065, WRITE_TOP - 1.0)

        data_x = x + LEFT - RIGHT
        mos(top, "nmos", 1.0, data_x, DATA_TOP - 1.0)
        kit.rect(top, "Metal1", x + LEFT - 0.08, DATA_TOP - 0.5, x + LEFT + 0.08, WRITE_TOP - 1.0)
        source = data_x + LEFT
        kit.rect(top, "Metal1", source - 0.08, DATA_TOP - 1.0, source + 0.08, VSS_RAIL[0])
        net = WRITE_DATA[name]
        gate = data_x + GATE
        kit.rect(top, "GatPoly", gate - 0.065, data_y[net], gate + 0.065, DATA_TOP - 1.0)
        kit.via(top, gate, data_y[net], "GatPoly", "Metal1", 1, 1)
        kit.via1(top, gate, data_y[net])
        data_gates[net].append(gate)

    # STB STRIP
    kit.rect(top, "GatPoly", stb_x - 0.15, STB_STRIP[0], nmos_x["X3"] + GATE + 0.2, STB_STRIP[1])
    kit.via(top, stb_x, sum(STB_STRIP) / 2, "GatPoly", "Metal1", 1, 1)
    kit.rect(top, "Metal1", stb_x - 0.25, STB_STRIP[0] - 0.05, stb_x + 0.25, STB_STRIP[1] + 0.05)

    # DRAIN VERTICALS
    for name in columns:
        bottom = WRITE_TOP - 0.5 if name in NODES else NMOS_TOP - nmos_widths[name] / 2
        x = drain_x[name]
        kit.rect(top, "Metal2", x - 0.1, bottom, x + 0.1, PMOS_BOTTOM + 0.15)

    # D AND DB TRACKS
    for net, y in data_y.items():
        kit.rect(top, "Metal2", stb_x - 0.25, y - 0.15, max(data_gates[net]) + 0.15, y + 0.15)

    # PORTS
    kit.label(top, "Metal1", "VDD", left + 0.3, sum(VDD_RAIL) / 2)
    kit.label(top, "Metal1", "VSS", left + 0.3, rail_middle)
    kit.label(top, "Metal1", "STB", stb_x, sum(STB_STRIP) / 2)
    kit.label(top, "Metal2", "D", stb_x, D_TRACK)
    kit.label(top, "Metal2", "DB", stb_x, DB_TRACK)
    kit.label(top, "Metal2", "DOUT", drain_x["DOUT"], (NMOS_TOP + PMOS_BOTTOM) / 2)
    return top

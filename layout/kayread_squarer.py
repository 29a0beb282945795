import kit

# Every device conducts along x. NMOS devices hang from N_TOP and PMOS devices stand on P_BOT, and each pin
# that leaves a device rises into the channel between them to a Metal3 track, on Metal2 from the NMOS row and
# on Metal4 from the PMOS row, so the pins of the two rows never meet. Rails and the links between stacked
# devices run on Metal1 beyond the rows, and a net written with a leading ~ is such a link.
#
# The balance switches and the NOR stacks take BAL and BAL_N from lines beyond the rows, so that the release
# edge does not run through the channel beside O, R, G, X and H.

# ROWS
N_TOP = 0.0
SWITCH_TOP = -2.6  # SAE switches under the gain stages
SAE_LINE = -4.1  # poly line joining the switch gates
BAL_LINE = -3.2  # Metal3 under the NMOS row
S_BAR = (-4.75, -4.45)  # common source of the pair and the tail
ST_BAR = (-5.45, -5.15)  # tail to its switch
VSS_RAIL = (-7.0, -6.0)
GATE_REACH = 0.45  # gate contacts sit this far into the channel
FAR_REACH = 0.25  # far-side gate contacts sit beside their Activ, this far beyond its edge

# CHANNEL
# Tracks from the bottom. A track holds nets that never overlap along x. O, R, G, X, H and K have an empty
# or a static track on either side wherever they run. The two sides of each balance switch go to tracks
# near opposite rows, so that their pins run side by side only briefly.
TRACK_BOTTOM = 0.7
TRACK_PITCH = 0.6
TRACKS = [["SAE"], ["ISQ", "Q", "BAL"], ["C2", "BAL_N"], ["P", "H"], ["C1", "SAEB"], ["R", "K"], ["DB"],
          ["L"], ["O", "D"], ["G", "X"]]
TRACK_Y = {net: TRACK_BOTTOM + index * TRACK_PITCH for index, nets in enumerate(TRACKS) for net in nets}
P_BOT = TRACK_BOTTOM + (len(TRACKS) - 1) * TRACK_PITCH + 1.2
BAL_N_LINE = P_BOT + 2.9  # Metal2 over the PMOS row
BAL_TOP = P_BOT + 2.3  # Metal3 over the NOR stacks, joined to BAL_LINE at the right edge
VDD_RAIL = (P_BOT + 8.5, P_BOT + 9.5)
LINE = 0.29  # Metal2, Metal3 and Metal4 lines, as wide as the via pads
COLUMN = 0.6  # least pitch of pin columns in one row
LOAD_GATE_OFFSET = 0.75  # contact of the load gates, left of the outer P drain

# MIM
# The bottom plate (G) takes Via4 on its margin, the top plate (X) leaves on TopMetal1 to a TopVia1 beside it.
MIM_SIDE = 3.6
MIM_BOTTOM = P_BOT + 2.1
PLATE_MARGIN = 0.6
ISLAND_GAP = 0.6


class Device:
    def __init__(self, name, kind, width, length, left, gate, right, gate_column="left", far=None, jog=0.0,
                 clear=COLUMN, fingers=1, gate_gap=COLUMN):
        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.nets = {"left": left, "gate": gate, "right": right}
        self.gate_column = gate_column  # None when the gate is contacted on the far side only
        self.far = far  # side of the far-side gate contact, if any
        self.jog = jog  # the right pin moves this far right on Metal1, away from the left pin
        self.clear = clear  # least pitch from the pin columns of the device to its left
        self.fingers = fingers  # with two, the right net is the middle stripe and the left net both outer ones
        self.pitch = length + 0.38  # stripe to stripe
        self.gate_gap = gate_gap  # gate column to the nearest pin
        self.row = "P" if kind == "pmos" else "N"
        self.x = 0.0

    def stripe(self, side):
        return self.x + (0.15 if side == "left" else 0.15 + self.pitch)

    def stripes(self, side):
        if side == "left":
            return [self.x + 0.15 + index * 2 * self.pitch for index in range(self.fingers // 2 + 1)]
        return [self.stripe("right")]

    def gates(self):
        return [(self.x + 0.34 + index * self.pitch, self.x + 0.34 + index * self.pitch + self.length)
                for index in range(self.fingers)]

    def pin(self, side):
        return self.stripe(side) + (self.jog if side == "right" else 0.0)

    def end(self):
        return self.x + 0.3 + self.fingers * self.pitch

    def gate_centre(self):
        return self.x + 0.34 + self.length / 2

    def gate_x(self):
        if self.gate_column == "centre":
            return self.gate_centre()
        if self.gate_column == "left":
            return self.stripe("left") - self.gate_gap
        return self.pin("right") + self.gate_gap

    def far_x(self):
        return self.x - 0.35 if self.far == "left" else self.end() + 0.35

    def height(self):
        return self.width / self.fingers

    def bottom(self):
        return P_BOT if self.row == "P" else (SWITCH_TOP if self.row == "S" else N_TOP) - self.height()

    def top(self):
        return self.bottom() + self.height()

    def columns(self):
        """Pin columns that rise to the channel, as (x, net)."""
        found = []
        rail = "VDD" if self.row == "P" else "VSS"
        for side in ("left", "right"):
            net = self.nets[side]
            if not net.startswith("~") and net != rail:
                found.append((self.pin(side), net))
        if self.nets["gate"] is not None and self.gate_column is not None:
            found.append((self.gate_x(), self.nets["gate"]))
        return found

    def zone(self):
        """Extent of the gate-zone Metal1, from the gate contact to the gate column."""
        if self.nets["gate"] is None or self.gate_column is None:
            return None
        ends = (self.gate_x(), self.gate_centre())
        return min(ends) - 0.15, max(ends) + 0.15


def nmos(name, width, length, left, gate, right, gate_column="left", **options):
    return Device(name, "nmos", width, length, left, gate, right, gate_column, **options)


def pmos(name, width, length, left, gate, right, gate_column="left", **options):
    return Device(name, "pmos", width, length, left, gate, right, gate_column, **options)


class Row:
    """Places devices left to right, keeping Activ, pin columns and gate-zone Metal1 of neighbours apart."""

    def __init__(self, gap):
        self.gap = gap
        self.edge = None
        self.columns = []
        self.zone = None
        self.placed = []

    def place(self, devices, least=None):
        for device in devices:
            device.x = 0.0
            offsets = [] if least is None else [least]
            if self.edge is not None:
                # a far contact on the left needs room beside the neighbour's rail stripe
                offsets.append(self.edge + (0.8 if device.far == "left" else self.gap))
            for own, _ in device.columns():
                offsets += [other + device.clear - own for other in self.columns]
            if device.zone() is not None and self.zone is not None:
                offsets.append(self.zone + 0.3 - device.zone()[0])
            device.x = max(offsets) if offsets else 0.0
            self.edge = device.end()
            if device.jog:
                self.edge = max(self.edge, device.pin("right") + 0.15)
            if device.far == "right":
                self.edge = max(self.edge, device.far_x() + 0.15)
            self.columns = [x for x, _ in device.columns()]
            self.zone = device.zone()[1] if device.zone() is not None else self.zone
            self.placed.append(device)
            least = None
        return self

    def reserve(self, x):
        self.columns.append(x)

    def reach(self):
        return max([self.edge] + self.columns + ([self.zone] if self.zone is not None else []))


# PLACEMENT

def plan():
    nmos_row = Row(0.5)
    pmos_row = Row(0.6)

    # INPUT PAIR, BAAB BETWEEN THE TAIL HALVES
    # XM1 keeps its two fingers round one O drain in the middle, and XM2 is drawn as two single fingers in
    # parallel on either side, so the two share their centroid while O carries one drain only. The tail is
    # split the same way to the two ends, and the loads above are mirrored: XMPM in the middle, the halves
    # of XMPD at its sides.
    master = nmos("XMQ", 1, 1, "VSS", "ISQ", "ISQ", "centre")
    tail_left = nmos("XMT_1", 4, 1, "~ST", "ISQ", "~S", "centre")
    pair = [nmos("XM2_1", 4, 1, "P", "C2", "~S"), nmos("XM1", 8, 1, "~S", "C1", "O", fingers=2),
            nmos("XM2_2", 4, 1, "~S", "C2", "P", "right")]
    tail_right = nmos("XMT_2", 4, 1, "~S", "ISQ", "~ST", "centre")
    tail_switch = nmos("XMTS", 4, 0.13, "~ST", "SAE", "VSS")
    equalisers_n = [nmos("XMEQON", 0.5, 0.13, "O", "BAL", "L", None, far="left", jog=0.6),
                    nmos("XMEQPN", 0.5, 0.13, "P", "BAL", "L", None, far="left", jog=0.6)]
    nmos_row.place([master, tail_left] + pair + [tail_right, tail_switch] + equalisers_n)

    # The loads are placed from zero, then moved as one over the centre of the pair.
    loads = [pmos("XMPD_1", 8, 0.5, "P", None, "VDD"), pmos("XMPM", 16, 0.5, "VDD", None, "O", fingers=2),
             pmos("XMPD_2", 8, 0.5, "VDD", None, "P")]
    pmos_row.place(loads + [pmos("XMPU", 0.3, 2, "O", "SAE", "VDD", "centre"),
                            pmos("XMPUP", 0.3, 2, "P", "SAE", "VDD", "centre"),
                            pmos("XMPUL", 0.3, 2, "L", "SAE", "VDD", "centre"),
                            pmos("XMEQOP", 0.5, 0.13, "O", "BAL_N", "L", None, far="left", jog=0.6),
                            pmos("XMEQPP", 0.5, 0.13, "P", "BAL_N", "L", None, far="left", jog=0.6)])
    shift = pair[1].stripe("right") - loads[1].stripe("right")
    for device in pmos_row.placed:
        device.x += shift
    pmos_row.edge += shift
    pmos_row.columns = [x + shift for x in pmos_row.columns]
    pmos_row.zone += shift

    # GAIN STAGES
    # R, replica and G side by side in both rows, each NMOS over its SAE switch. The column left of the
    # stages carries the switches' gate line up to the SAE track.
    riser = max(nmos_row.reach(), pmos_row.reach()) + COLUMN
    nmos_row.reserve(riser)
    stages_n = [nmos("XMRS", 2, 0.25, "~RS", "Q", "R"), nmos("XMRQN", 2, 0.25, "~RQ", "Q", "Q", clear=1.2),
                nmos("XMGN", 2, 0.25, "~GS", "R", "G", clear=1.2, gate_gap=1.0)]
    stages_p = [pmos("XMR", 4, 0.25, "VDD", "O", "R"), pmos("XMRQ", 4, 0.25, "VDD", "P", "Q"),
                pmos("XMGP", 4, 0.25, "VDD", "L", "G")]
    nmos_row.place(stages_n, riser)
    for upper, lower in zip(stages_p, stages_n):
        upper.x = lower.x
    pmos_row.edge = stages_p[-1].end()
    pmos_row.columns = [x for x, _ in stages_p[-1].columns()]
    pmos_row.zone = stages_p[-1].zone()[1]
    switches = []
    for stage, name, node in zip(stages_n, ("XMRSS", "XMRQS", "XMGS"), ("~RS", "~RQ", "~GS")):
        switch = nmos(name, 1, 0.13, node, None, "VSS")
        switch.row = "S"
        switch.x = stage.x
        switches.append(switch)
    least = max(nmos_row.reach(), pmos_row.reach())
    nmos_row.place([nmos("XMEQRN", 0.3, 0.13, "Q", "BAL", "R", None, far="left", jog=1.0),
                    nmos("XMEQGN", 0.3, 0.13, "Q", "BAL", "G", None, far="left", jog=0.6, clear=1.4),
                    nmos("XMRZ", 0.3, 0.13, "VSS", "SAEB", "R")], least)
    pmos_row.place([pmos("XMEQRP", 0.6, 0.13, "Q", "BAL_N", "R", None, far="left", jog=1.0),
                    pmos("XMEQGP", 0.6, 0.13, "Q", "BAL_N", "G", None, far="left", jog=0.6, clear=1.4),
                    pmos("XMGU", 0.3, 2, "VDD", "SAE", "G", "centre")], least)
    plate_via = pmos_row.placed[-1].stripe("right")

    # SAE AND BAL INVERTERS
    # XMBIP's gate is contacted at both ends, which joins the BAL_N line to the short BAL_N track here.
    least = max(nmos_row.reach(), pmos_row.reach())
    nmos_row.place([nmos("XMIN", 0.3, 0.13, "VSS", "SAE", "SAEB"), nmos("XMBIN", 0.3, 0.13, "VSS", "BAL_N", "BAL")],
                   least)
    pmos_row.place([pmos("XMIP", 0.3, 0.13, "VDD", "SAE", "SAEB"),
                    pmos("XMBIP", 0.3, 0.13, "VDD", "BAL_N", "BAL", far="right")], least)

    # H STAGE
    # X pins gather on the left of the stage and H pins on the right. The H side of each X switch joins
    # its inverter's drain on Metal2 beyond the row. XMXU's drain takes the drop from the top plate, so it
    # waits until it clears the MIM.
    least = max(nmos_row.reach(), pmos_row.reach())
    island_least = plate_via + PLATE_MARGIN / 2 + MIM_SIDE + PLATE_MARGIN + ISLAND_GAP + 0.31
    nmos_row.place([nmos("XMEQHN", 0.3, 0.13, "X", "BAL", "~H", None, far="left"),
                    nmos("XMHN", 0.3, 1, "VSS", "X", "H")], least)
    pmos_row.place([pmos("XMXU", 0.3, 2, "VDD", "SAE", "X", "centre")], max(least, island_least - 2.53))
    island_x = pmos_row.placed[-1].stripe("right")
    pmos_row.place([pmos("XMEQHP", 0.3, 0.13, "X", "BAL_N", "~H", None, far="left"),
                    pmos("XMHP", 0.5, 1, "VDD", "X", "H")])

    # DB GATE, K INVERTER, D GATE
    # H runs on to the DB gate and the K inverter, K on to the D gate, so the two overlap over the inverter
    # alone. The wider clearances keep the H, K and D pins apart, because each of those couplings is
    # multiplied by the gain between the two nodes.
    least = max(nmos_row.reach(), pmos_row.reach())
    nmos_row.place([nmos("XMBN1", 2, 0.13, "VSS", "H", "DB", gate_gap=1.2),
                    nmos("XMBN2", 1, 0.13, "DB", "BAL", "VSS", None, far="left"),
                    nmos("XMKN", 0.3, 1, "VSS", "H", "K", clear=2.2, gate_gap=1.2),
                    nmos("XMDN1", 2, 0.13, "VSS", "K", "D", jog=0.6),
                    nmos("XMDN2", 1, 0.13, "D", "BAL", "VSS", None, far="left")], least)
    pmos_row.place([pmos("XMBP2", 1, 0.13, "DB", "H", "~DBPA", "right", clear=1.6, gate_gap=1.2),
                    pmos("XMBP1", 1, 0.13, "~DBPA", "BAL", "VDD", None, far="left"),
                    pmos("XMKP", 1, 0.25, "VDD", "H", "K", clear=2.2, gate_gap=1.2),
                    pmos("XMDP1", 1, 0.13, "VDD", "BAL", "~DPA", None, far="left"),
                    pmos("XMDP2", 1, 0.13, "~DPA", "K", "D", gate_gap=1.0)], least)

    rows = nmos_row.placed + stages_p + pmos_row.placed
    placed = {device.name: device for device in rows + switches}
    landings = {}
    for device in rows:
        for x, net in device.columns():
            landings.setdefault(net, []).append(x)
    landings["SAE"].append(riser)
    load_gate = loads[0].stripe("left") - LOAD_GATE_OFFSET
    landings["L"].append(load_gate)
    spans = {net: (min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.4)) for net, xs in landings.items()}
    for nets in TRACKS:
        ordered = sorted(nets, key=lambda net: spans[net][0])
        for first, second in zip(ordered, ordered[1:]):
            if spans[first][1] + 0.3 > spans[second][0]:
                raise RuntimeError(f"{first} and {second} overlap on their track")
    return {
        "devices": placed, "rows": rows, "switches": switches, "loads": loads, "pair": pair, "spans": spans,
        "riser": riser, "plate_via": plate_via, "island_x": island_x, "load_gate": load_gate,
        "left": min(min(device.x for device in rows), riser, load_gate) - 1.0,
        "edge": max(nmos_row.reach(), pmos_row.reach()) + 0.8,
        "right": max(nmos_row.reach() + 0.8, pmos_row.reach() + 0.8, island_x + 0.82) + 1.0,
    }


# DRAWING HELPERS

def stripe_to(cell, x, y1, y2):
    kit.rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def vertical(cell, layer, x, y1, y2):
    kit.rect(cell, layer, x - LINE / 2, y1, x + LINE / 2, y2)


def pads(cell, x, y, layers):
    """Pads under a stacked via, since the stack's own are below the minimum area."""
    for layer in layers:
        if layer == "Metal1":
            kit.rect(cell, layer, x - 0.15, y - 0.18, x + 0.15, y + 0.18)
        else:
            kit.rect(cell, layer, x - LINE / 2, y - 0.26, x + LINE / 2, y + 0.26)


def nmos_riser(cell, x, y, net):
    kit.via(cell, x, y, "Metal1", "Metal2")
    track = TRACK_Y[net]
    vertical(cell, "Metal2", x, y - 0.25, track + 0.1)
    kit.via(cell, x, track, "Metal2", "Metal3")


def pmos_drop(cell, x, y, net, top=None):
    kit.via(cell, x, y, "Metal1", "Metal4")
    pads(cell, x, y, ("Metal2", "Metal3"))
    track = TRACK_Y[net]
    vertical(cell, "Metal4", x, track - 0.1, (top if top is not None else y) + 0.1)
    kit.via(cell, x, track, "Metal3", "Metal4")


def gate_contact(cell, device):
    """Poly out of the gate into the channel, its contact, and a Metal1 jog to the gate column."""
    centre = device.gate_centre()
    fingers = device.gates()
    if device.row == "P":
        y = P_BOT - GATE_REACH
        for low, high in fingers:
            kit.rect(cell, "GatPoly", low, y - 0.15, high, P_BOT)
    else:
        y = N_TOP + GATE_REACH
        for low, high in fingers:
            kit.rect(cell, "GatPoly", low, N_TOP, high, y + 0.15)
    kit.rect(cell, "GatPoly", fingers[0][0], y - 0.15, fingers[-1][1], y + 0.15)
    kit.via(cell, centre, y, "GatPoly", "Metal1")
    column = device.gate_x()
    if abs(column - centre) < 1e-6:
        kit.rect(cell, "Metal1", centre - 0.15, y - 0.18, centre + 0.15, y + 0.18)
    else:
        kit.rect(cell, "Metal1", min(column, centre) - 0.13, y - 0.13, max(column, centre) + 0.13, y + 0.13)
    return column, y


def far_gate(cell, device):
    """Poly out of the far end of the gate, turned at once to a contact beside the device, on to its line."""
    low = device.x + 0.34
    high = low + device.length
    x = device.far_x()
    y = device.top() + FAR_REACH if device.row == "P" else device.bottom() - FAR_REACH
    kit.rect(cell, "GatPoly", min(x - 0.15, low), y - 0.15, max(x + 0.15, high), y + 0.15)
    pads(cell, x, y, ("Metal1", "Metal2"))
    if device.row == "N":
        kit.via(cell, x, y, "GatPoly", "Metal3")
        vertical(cell, "Metal3", x, BAL_LINE, y + 0.1)
    elif device.nets["gate"] == "BAL":
        kit.via(cell, x, y, "GatPoly", "Metal3")
        vertical(cell, "Metal3", x, y - 0.1, BAL_TOP)
    else:
        kit.via(cell, x, y, "GatPoly", "Metal2")
        vertical(cell, "Metal2", x, y - 0.1, BAL_N_LINE)
    return x


def draw_device(cell, device, drops):
    pcell = kit.pcell(cell.layout(), device.kind, w=f"{device.width}u", l=f"{device.length}u", ng=device.fingers)
    kit.place(cell, pcell, device.x, device.bottom())
    rail = "VDD" if device.row == "P" else "VSS"
    reach = min(0.3, device.height() / 2)

    # source and drain
    for side in ("left", "right"):
        net = device.nets[side]
        x = device.stripe(side)
        if net == rail and device.row == "P":
            for x in device.stripes(side):
                stripe_to(cell, x, device.top(), VDD_RAIL[0] + 0.1)
        elif net == rail:
            for x in device.stripes(side):
                stripe_to(cell, x, VSS_RAIL[1] - 0.1, device.bottom())
        elif not net.startswith("~"):
            y = P_BOT + reach if device.row == "P" else N_TOP - reach
            kit.rect(cell, "Metal1", x - 0.12, y - 0.2, x + 0.12, y + 0.2)
            if side == "right" and device.jog:
                x = device.pin(side)
                kit.rect(cell, "Metal1", device.stripe(side), y - 0.13, x + 0.145, y + 0.13)
            if device.row == "P":
                pmos_drop(cell, x, y, net, drops.get((device.name, side)))
            else:
                nmos_riser(cell, x, y, net)

    # gate
    net = device.nets["gate"]
    if net is not None and device.gate_column is not None:
        column, y = gate_contact(cell, device)
        if device.row == "P":
            pmos_drop(cell, column, y, net)
        else:
            nmos_riser(cell, column, y, net)


def bridge(cell, first, second, level, side="left", layer="Metal1"):
    """From the right stripe of first to the given stripe of second, beyond the rows at level."""
    x1 = first.stripe("right")
    x2 = second.stripe(side)
    edges = (first.top(), second.top()) if first.row == "P" else (first.bottom(), second.bottom())
    for x, edge in zip((x1, x2), edges):
        stripe_to(cell, x, edge, level)
        if layer == "Metal2":
            kit.via(cell, x, level, "Metal1", "Metal2")
    if layer == "Metal2":
        kit.rect(cell, "Metal2", x1 - LINE / 2, level - LINE / 2, x2 + LINE / 2, level + LINE / 2)
    else:
        kit.rect(cell, "Metal1", x1 - 0.08, level - 0.13, x2 + 0.08, level + 0.13)


# TOP CELL

def draw(layout):
    top = layout.create_cell("kayread_squarer")
    found = plan()
    devices = found["devices"]
    spans = found["spans"]
    riser = found["riser"]
    left = found["left"]
    right = found["right"]

    # DEVICES AND PINS
    drops = {("XMGU", "right"): MIM_BOTTOM - PLATE_MARGIN / 2, ("XMXU", "right"): MIM_BOTTOM + 0.95}
    for device in devices.values():
        draw_device(top, device, drops)

    # TRACKS
    for net, (x1, x2) in spans.items():
        y = TRACK_Y[net]
        kit.rect(top, "Metal3", x1, y - LINE / 2, x2, y + LINE / 2)

    # BAL AND BAL_N LINES
    # BAL reaches the NOR stacks beyond both rows, under the NMOS row from its line and over the PMOS row
    # from a second line that the right edge joins to the first, so that no BAL wire crosses the channel
    # near H. XMBIN's drain drops to the lower line as well as rising to its track.
    far = {"N": [], "P": [], "top": []}
    for device in devices.values():
        if device.far is not None:
            line = "top" if device.row == "P" and device.nets["gate"] == "BAL" else device.row
            far[line].append(far_gate(top, device))
    inverter = devices["XMBIN"]
    x = inverter.stripe("right")
    stripe_to(top, x, BAL_LINE, inverter.bottom())
    kit.via(top, x, BAL_LINE, "Metal1", "Metal3")
    pads(top, x, BAL_LINE, ("Metal2",))
    far["N"].append(x)
    edge = found["edge"]
    vertical(top, "Metal2", edge, BAL_LINE - 0.1, BAL_TOP + 0.1)
    for y in (BAL_LINE, BAL_TOP):
        kit.via(top, edge, y, "Metal2", "Metal3")
    far["N"].append(edge)
    far["top"].append(edge)
    for line, layer, y in (("N", "Metal3", BAL_LINE), ("top", "Metal3", BAL_TOP), ("P", "Metal2", BAL_N_LINE)):
        kit.rect(top, layer, min(far[line]) - LINE / 2, y - LINE / 2, max(far[line]) + LINE / 2, y + LINE / 2)

    # COMMON SOURCE AND TAIL
    pair = found["pair"]
    tail_left, tail_right, tail_switch = devices["XMT_1"], devices["XMT_2"], devices["XMTS"]
    sources = [(tail_left, "right"), (pair[0], "right"), (pair[1], "left"), (pair[2], "left"), (tail_right, "left")]
    for device, side in sources:
        for x in device.stripes(side):
            stripe_to(top, x, S_BAR[0], device.bottom())
    kit.rect(top, "Metal1", tail_left.stripe("right") - 0.08, S_BAR[0], tail_right.stripe("left") + 0.08, S_BAR[1])
    for device, side in ((tail_left, "left"), (tail_right, "right"), (tail_switch, "left")):
        stripe_to(top, device.stripe(side), ST_BAR[0], device.bottom())
    kit.rect(top, "Metal1", tail_left.stripe("left") - 0.08, ST_BAR[0], tail_switch.stripe("left") + 0.08, ST_BAR[1])

    # LOAD GATES
    # One poly line runs under the four load fingers and on to its contact left of the loads, which drops to L.
    loads = found["loads"]
    gate_y = P_BOT - GATE_REACH
    load_gate = found["load_gate"]
    fingers = [finger for device in loads for finger in device.gates()]
    kit.rect(top, "GatPoly", load_gate - 0.15, gate_y - 0.15, loads[-1].stripe("right") + 0.15, gate_y + 0.15)
    for low, high in fingers:
        kit.rect(top, "GatPoly", low, gate_y, high, P_BOT)
    kit.via(top, load_gate, gate_y, "GatPoly", "Metal1")
    kit.rect(top, "Metal1", load_gate - 0.15, gate_y - 0.18, load_gate + 0.15, gate_y + 0.18)
    pmos_drop(top, load_gate, gate_y, "L")

    # STAGE SWITCHES
    switches = found["switches"]
    for stage, switch in zip((devices["XMRS"], devices["XMRQN"], devices["XMGN"]), switches):
        stripe_to(top, stage.stripe("left"), switch.top(), stage.bottom())
        low, high = switch.gates()[0]
        kit.rect(top, "GatPoly", low, SAE_LINE, high, switch.bottom())
    kit.rect(top, "GatPoly", riser - 0.15, SAE_LINE - 0.15, switches[-1].x + 0.47, SAE_LINE + 0.15)
    kit.via(top, riser, SAE_LINE, "GatPoly", "Metal1")
    kit.rect(top, "Metal1", riser - 0.15, SAE_LINE - 0.18, riser + 0.15, SAE_LINE + 0.18)
    nmos_riser(top, riser, SAE_LINE, "SAE")

    # LINKS BEYOND THE ROWS
    bridge(top, devices["XMDP1"], devices["XMDP2"], P_BOT + 1.9)
    bridge(top, devices["XMBP2"], devices["XMBP1"], P_BOT + 1.9)
    bridge(top, devices["XMEQHP"], devices["XMHP"], P_BOT + 0.95, "right", "Metal2")
    bridge(top, devices["XMEQHN"], devices["XMHN"], N_TOP - 0.95, "right", "Metal2")

    # MIM
    plate_via = found["plate_via"]
    island_x = found["island_x"]
    mim_x = plate_via + PLATE_MARGIN / 2
    kit.place(top, kit.pcell(layout, "cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u"), mim_x, MIM_BOTTOM)
    kit.via(top, plate_via, MIM_BOTTOM - PLATE_MARGIN / 2, "Metal4", "Metal5")
    island_y = MIM_BOTTOM + MIM_SIDE / 2
    kit.rect(top, "Metal5", island_x - 0.31, MIM_BOTTOM + 0.7, island_x + 0.31, island_y + 0.31)
    kit.via(top, island_x, island_y, "Metal5", "TopMetal1")
    kit.via(top, island_x, MIM_BOTTOM + 0.95, "Metal4", "Metal5")
    kit.rect(top, "TopMetal1", mim_x + 0.54, island_y - 0.82, island_x + 0.82, island_y + 0.82)

    # RAILS, WELL AND TIES
    kit.rect(top, "Metal1", left, VDD_RAIL[0], right, VDD_RAIL[1])
    kit.rect(top, "Metal1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    length = f"{right - left - 1.0:.2f}u"
    kit.place(top, kit.pcell(layout, "ntap1", w="1u", l=length), left + 0.5, sum(VDD_RAIL) / 2 + 0.5, rotation=270)
    kit.place(top, kit.pcell(layout, "ptap1", w="1u", l=length), left + 0.5, sum(VSS_RAIL) / 2 + 0.5, rotation=270)
    kit.rect(top, "NWell", left, P_BOT - 0.8, right, VDD_RAIL[1] + 0.3)
    pmos_rows = [device for device in found["rows"] if device.row == "P"]
    kit.rect(top, "pSD", min(device.x for device in pmos_rows) - 0.3, P_BOT - 0.3,
             max(device.end() for device in pmos_rows) + 0.3, P_BOT + 8.3)

    # PORTS
    kit.label(top, "Metal1", "VDD", left + 0.5, sum(VDD_RAIL) / 2)
    kit.label(top, "Metal1", "VSS", left + 0.5, sum(VSS_RAIL) / 2)
    kit.label(top, "Metal2", "BAL_N", min(far["P"]), BAL_N_LINE)
    for net in ("C1", "C2", "ISQ", "SAE", "D", "DB"):
        kit.label(top, "Metal3", net, spans[net][0] + 0.1, TRACK_Y[net])
    return top

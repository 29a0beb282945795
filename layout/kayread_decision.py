import pathlib
import re

import kit

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "kayread_decision.spice"

# Side 2 is drawn right of the axis at x = 0, and side 1 is its mirror image, device for device and wire
# for wire. The shared devices sit in a centre block on the axis. NMOS devices hang from N_TOP and PMOS
# devices stand on P_BOT. Every pin goes into the channel between the rows, on Metal2 from the NMOS row
# and on Metal4 from the PMOS row, to a Metal3 track of its net.
#
# Sizes and nets are read from the schematic, so a resize is a rerun. A device added there must be given
# a place below, or the script stops.

# NETS AND DEVICES OF THE TWO SIDES
MIRROR_NETS = {"G1": "G2", "A1": "A2", "F1": "F2", "C1": "C2", "D": "DB", "DPS": "BPS"}
MIRROR_NETS.update({value: key for key, value in MIRROR_NETS.items()})
SIDE_ONE = {"G1", "A1", "F1", "C1", "D", "DPS"}
MIRROR_DEVICES = {"XMLN2": "XMLN1", "XMH2N": "XMH1N", "XMI2N": "XMI1N", "XMF2": "XMF1", "XMBN1": "XMDN1",
                  "XMBN2": "XMDN2", "XMLP2": "XMLP1", "XMH2P": "XMH1P", "XMI2P": "XMI1P", "XMBP2": "XMDP2",
                  "XMBP1": "XMDP1", "XCC2": "XCC1"}

# PLACES
FEED = "feed"  # a column that takes its net through the PMOS row to the logic group

# Rows left to right, as (device, net on its left contact, gate column). The gate column lies "left",
# "right" or on "both" sides beyond the contacts, or with None over a long gate or over the contact on the
# rail. The rows of side 2 run from the axis outwards.
SIDE_N = [("XMLN2", "FL", "left"), ("XMH2N", "A2", "left"), ("XMI2N", "A2", "left"), ("XMF2", "F2", None),
          ("XMBN1", "VSS", None), ("XMBN2", "DB", None)]
SIDE_P = [("XMLP2", "HL", "left"), ("XMH2P", "A2", "right"), ("XMI2P", "A2", None), ("XMBP2", "DB", "left"),
          ("XMBP1", "BPS", None)]
# The join and its inverter are in the centre block too, so that BAL and JD load and kick the two sides
# alike. Both ends of each row are BAL pins, so the cross-coupled gate lines have the same neighbour on
# either side.
#
# The G1-G2 switch sits on the axis with a gate column on each side, and the next columns out carry STBN in
# the NMOS row and STBX in the PMOS row on both sides, so G1 and G2 have the same neighbours. GJB runs on the
# switch's own gate columns, down to its track and up to the logic group, and GJ comes down on a feed
# further out.
CENTRE_N = [("XMJDN", "VSS", None), ("XMSDN", "STBD", None), ("XMSXN", "STBX", None), ("XMGN", "G1", "both"),
            ("XMSN", "STBN", None), ("XMLF", "FL", None), ("XMBN", "VSS", None)]
CENTRE_P = [("XMJD", "VDD", None), ("XMJ", "SN", "right"), (FEED, "GJ", None), ("XMSDP", "STBD", None),
            ("XMGP", "G1", "both"), ("XMSXP", "STBX", None), ("XMLH", "HL", None), ("XMSP", "VDD", None),
            ("XMBP", "VDD", None)]
AXIS = {"XMGN", "XMGP", "XMCJ"}
PLATE_DROP = ("XMI2P", "gate")  # column that the top plate of XCC2 comes down on
RISERS = {("XMBP", "gate"), ("XMGP", "gate")}  # columns that go on up to the logic group

# LOGIC GROUP
# The PRE inverter, the ARM latch and the join gates stand above the VDD rail between the capacitors, drawn
# the same way and mirrored, so the rail is shared. The feeds and risers cross its PMOS row, which keeps
# clear of them. The series nodes of the NOR pull-ups are joined on Metal1 over the row and take no column.
#
# The collector join sits on the axis of that row, where GJB, its gate, rises from the G1-G2 switch. C1 and C2
# come in on Metal5 from the bottom plates.
BRIDGED = {"ARMP1", "ARMP2", "GPS"}
PLATED = {"C1", "C2"}
LOGIC_N = [("XMPN", "PRE", None), ("XMR1N1", "VSS", None), ("XMR1N2", "ARM", None), ("XMGJN", "VSS", None),
           ("XMR2N2", "VSS", None), ("XMR2N1", "ARMB", None), ("XMG1N1", "VSS", None), ("XMG1N2", "GJ", None)]
LOGIC_P = [("XMPP", "PRE", None), ("XMR1P1", "VDD", None), ("XMR1P2", "ARMP1", None), ("XMGJP", "VDD", None),
           ("XMCJ", "C1", "both"), ("XMR2P2", "ARMB", None), ("XMR2P1", "ARMP2", None), ("XMG1P1", "VDD", None),
           ("XMG1P2", "GPS", None)]
LOGIC_ORDER = ["PRE_N", "PRE", "ARM", "ARMB", "BAL_N", "GJ", "GJB"]
LOGIC_TOP = []
LOGIC_PORTS = ["PRE_N"]
STRAP = 0.6  # Metal2 straps from the logic group's VSS rail down to the block's, at both ends

# CHANNEL
# Tracks fill from the NMOS row upwards in TRACK_ORDER and from the PMOS row downwards in TOP_ORDER, a
# side's pair on one track. A list takes tracks of its own, one an item.
#
# G and A have a track by each row, joined by one column on each, far from each other, because the
# coupling between them is multiplied by the inverter's gain. One track for each net put 5.8 fF between
# A1 and G1.
#
# A1X and A2X carry the latch's cross-coupling over the axis, a track apart to keep A1 and A2 from
# loading each other. Their outer neighbours must not move during a read, because the release or the
# strobe would then kick A1 and A2 apart, so SAE runs on two tracks to take both places. BAL and BAL_N
# there gave 1.9 mV of threshold at typical.
#
# The G1-G2 switch's own columns meet on G1T and G2T, pads side by side on one track, and nothing else of
# G crosses the centre block. GJB runs low and GJ high, so the switch's gate columns screen its G columns
# from the strobe lines over the whole channel.
LINKS = {"G2": ("XMI2P", "gate"), "A2": ("XMLN2", "right")}
FLIP = {"left": "right", "right": "left"}
TRACK_ORDER = [("F1", "F2"), ("G1", "G2"), ("A1", "A2"), ["SAE", "A1X", "", "A2X", "SAE2"], "BAL", "BAL_N", "FL",
               "STB", "STBN", "STBX", "STBD", ("D", "DB"), "JD", "GJB", ("G1T", "G2T")]
TOP_ORDER = [("G1P", "G2P"), ("A1P", "A2P"), "HL", ("DPS", "BPS"), "SN", "SNR", "GJ"]
DOUBLED = {"SAE": "SAE2"}
PORT_TRACKS = ["SAE", "BAL_N", "STB", "D", "DB", "SN", "SNR"]
N_TOP = 0.0
GATE_REACH = 0.45  # gate contacts sit this far into the channel
TRACK_BOTTOM = 1.0
TRACK_PITCH = 0.6
TRACK_GAP = 0.4  # between two nets on one track
P_CLEAR = 1.3  # top track to P_BOT, under the PMOS gate contacts' pads
LINE = 0.29  # Metal2, Metal3 and Metal4 lines, as wide as the via pads
COLUMN = 0.6  # least pitch of pin columns of two devices
PITCH = 0.5  # least pitch of the lines of one device
PAD = 0.25  # Metal3 beyond a via for the minimum area
GAP = 0.4  # Activ to Activ in a row
CLEARANCE = 2.0  # centre block to the latch, since BAL, BAL_N and JD there move at release
RAIL_GAP = 0.7  # widest device to its rail
GRID = 0.01  # where the logic rows start

# BRIDGE
# G1 and G2 reach the switch on one track under the VSS rail, where nothing moves and nothing crosses. It
# ends on the hold switches' G contacts and on the switch's, whose columns go down through the NMOS row.
BRIDGE = ("XMH2N", "right")
BRIDGE_GAP = 0.6  # VSS rail to the bridge track

# MIM
MIM_GAP = 2.0  # between the two capacitors
PLATE_MARGIN = 0.6  # bottom plate beyond the MIM
ISLAND_GAP = 0.6  # bottom plate to the Metal5 island under the top-plate via


# SCHEMATIC

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    number = re.match(r"[-+0-9.e]+", text).group(0)
    suffix = text[len(number):].lower()
    return float(number) * scale.get(suffix[:1], 1e6)


def schematic():
    lines = []
    for raw in SCHEMATIC.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices = {}
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nets": positional[:-1], "model": positional[-1], "w": value(params["w"]),
                             "l": value(params["l"]), "ng": int(params.get("ng", "1"))}
    return devices


# DEVICES

class Device:
    def __init__(self, name, entry, left, gate_at):
        kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
        if entry["model"] not in kinds or entry["ng"] != 1:
            raise RuntimeError(f"{name}: only single-finger lv MOS are drawn in the rows")
        drain, gate, source, _ = entry["nets"]
        if left not in (drain, source):
            raise RuntimeError(f"{name} has no contact on {left}")
        self.name = name
        self.kind = kinds[entry["model"]]
        self.row = "P" if self.kind == "pmos" else "N"
        self.width = entry["w"]
        self.length = entry["l"]
        self.nets = {"left": left, "right": source if left == drain else drain, "gate": gate}
        self.rail = "VDD" if self.row == "P" else "VSS"
        self.x = 0.0
        if gate_at is None:
            if self.stripe("right") - self.gate_centre() >= PITCH:
                gate_at = "centre"
            elif not self.pinned("left"):
                gate_at = "left rail"
            elif not self.pinned("right"):
                gate_at = "right rail"
            else:
                raise RuntimeError(f"{name} needs a gate column")
        self.gate_at = gate_at  # left, right, both, centre, left rail or right rail

    def pinned(self, side):
        """Whether the contact goes into the channel, rather than to the rail, a bridge or a plate."""
        return self.nets[side] != self.rail and self.nets[side] not in BRIDGED | PLATED

    def span(self):
        return 0.68 + self.length

    def stripe(self, side):
        return self.x + (0.15 if side == "left" else 0.53 + self.length)

    def gate_centre(self):
        return self.x + 0.34 + self.length / 2

    def gate_xs(self):
        if self.gate_at == "centre":
            return [self.gate_centre()]
        if self.gate_at in ("left rail", "right rail"):
            return [self.stripe(self.gate_at.split()[0])]
        found = []
        if self.gate_at in ("left", "both"):
            found.append(self.stripe("left") - COLUMN)
        if self.gate_at in ("right", "both"):
            found.append(self.stripe("right") + COLUMN)
        return found

    def columns(self):
        """Pins that go into the channel, as (x, net, kind)."""
        found = [(self.stripe(side), self.nets[side], side) for side in ("left", "right") if self.pinned(side)]
        return found + [(x, self.nets["gate"], "gate") for x in self.gate_xs()]

    def zone(self):
        """Gate contact Metal1, from the contact to its columns."""
        ends = self.gate_xs() + [self.gate_centre()]
        return min(ends) - 0.15, max(ends) + 0.15

    def extent(self):
        xs = [self.x, self.x + self.span()] + [x for x, _, _ in self.columns()] + list(self.zone())
        return min(xs), max(xs)

    def mirrored(self, name, entry):
        """The partner on the other side of the axis, which must be this device's mirror image."""
        mirror = {net: MIRROR_NETS.get(net, net) for net in self.nets.values()}
        flipped = {"left": "right", "right": "left", "left rail": "right rail", "right rail": "left rail"}
        partner = Device(name, entry, mirror[self.nets["right"]], flipped.get(self.gate_at, self.gate_at))
        if (partner.width, partner.length, partner.kind) != (self.width, self.length, self.kind):
            raise RuntimeError(f"{name} differs in size from {self.name}")
        if partner.nets != {"left": mirror[self.nets["right"]], "right": mirror[self.nets["left"]],
                            "gate": mirror[self.nets["gate"]]}:
            raise RuntimeError(f"{name} is not wired as the mirror of {self.name}")
        partner.x = -(self.x + self.span())
        return partner


class Feed:
    """A Metal4 column with no device, from a track up through the PMOS row."""

    def __init__(self, net, x=0.0):
        self.name = f"{FEED} {net}"
        self.row = "P"
        self.net = net
        self.x = x

    def columns(self):
        return [(self.x, self.net, FEED)]

    def extent(self):
        return self.x, self.x


class Row:
    """Packs devices left to right, keeping Activ, pin columns and gate-contact Metal1 apart, and the pin
    columns clear of the reserved ones."""

    def __init__(self, edge=None, column=None, zone=None, reserved=()):
        self.edge = edge
        self.column = column
        self.zone = zone
        self.reserved = list(reserved)

    def place(self, device):
        if isinstance(device, Feed):
            device.x = 0.0 if self.column is None else self.column + COLUMN
            self.column = device.x
            return
        device.x = 0.0
        offsets = []
        if self.edge is not None:
            offsets.append(self.edge + GAP)
        if self.column is not None:
            offsets.append(self.column + COLUMN - min(x for x, _, _ in device.columns()))
        if self.zone is not None:
            offsets.append(self.zone + 0.3 - device.zone()[0])
        device.x = max(offsets) if offsets else 0.0
        while True:
            clash = [mark for mark in self.reserved for x, _, _ in device.columns() if abs(x - mark) < COLUMN - 1e-6]
            if not clash:
                break
            device.x += max(clash) + COLUMN - min(x for x, _, _ in device.columns())
        self.edge = device.x + device.span()
        self.column = max(x for x, _, _ in device.columns())
        self.zone = device.zone()[1]

    def place_left(self, device):
        """The same, right to left, where the state is that of the device to the right."""
        device.x = 0.0
        columns = [x for x, _, _ in device.columns()]
        device.x = min(self.edge - GAP - device.span(), self.column - COLUMN - max(columns),
                       self.zone - 0.3 - device.zone()[1])
        while True:
            clash = [mark for mark in self.reserved for x, _, _ in device.columns() if abs(x - mark) < COLUMN - 1e-6]
            if not clash:
                break
            device.x -= max(x for x, _, _ in device.columns()) - (min(clash) - COLUMN)
        self.edge = device.x
        self.column = min(x for x, _, _ in device.columns())
        self.zone = device.zone()[0]


def build(devices, specs):
    return [Feed(left) if name == FEED else Device(name, devices[name], left, gate_at)
            for name, left, gate_at in specs]


def drawn(placed):
    return [device for device in placed if isinstance(device, Device)]


# PLACEMENT

def centred(placed, reserved):
    """Packs a row about the axis, clear of the reserved columns."""
    start = 0.0
    for _ in range(4):
        packer = Row(start - GAP, reserved=reserved)
        for device in placed:
            packer.place(device)
        low = min(device.extent()[0] for device in placed)
        high = max(device.extent()[1] for device in placed)
        start = round((start - (low + high) / 2) / GRID) * GRID
    return placed


def around(placed, reserved):
    """Packs a row outwards from its device on the axis, clear of the reserved columns."""
    middle = next(index for index, device in enumerate(placed) if device.name in AXIS)
    axis = placed[middle]
    axis.x = 0.0
    axis.x = -axis.gate_centre()
    columns = [x for x, _, _ in axis.columns()]
    packer = Row(axis.x + axis.span(), max(columns), axis.zone()[1], reserved)
    for device in placed[middle + 1:]:
        packer.place(device)
    packer = Row(axis.x, min(columns), axis.zone()[0], reserved)
    for device in reversed(placed[:middle]):
        packer.place_left(device)
    return placed


def plan():
    devices = schematic()
    rows = {}
    for row, centre_specs, side_specs in (("N", CENTRE_N, SIDE_N), ("P", CENTRE_P, SIDE_P)):
        # centre block, with the G1-G2 switch on the axis
        centre = build(devices, centre_specs)
        packer = Row()
        for device in centre:
            packer.place(device)
        middle = next(device for device in centre if device.name in AXIS).gate_centre()
        for device in centre:
            device.x -= middle

        # side 2 from the centre block outwards, clear of its mirror too
        reach = max(max(abs(x) for x in device.extent()) for device in centre)
        reach += CLEARANCE
        packer = Row(reach, reach, reach)
        side = build(devices, side_specs)
        for device in side:
            packer.place(device)
        mirror = [device.mirrored(MIRROR_DEVICES[device.name], devices[MIRROR_DEVICES[device.name]])
                  for device in side]
        rows[row] = centre + side + mirror

    # logic group, whose PMOS row the feeds and risers cross
    crossings = [Feed(net, x) for device in rows["P"] for x, net, kind in device.columns()
                 if kind == FEED or (device.name, kind) in RISERS]
    logic = {"N": centred(build(devices, LOGIC_N), ()),
             "P": around(build(devices, LOGIC_P), [feed.x for feed in crossings]) + crossings}

    # every device is drawn exactly once
    names = [device.name for group in (rows, logic) for row in group.values() for device in drawn(row)]
    capacitors = [name for name, entry in devices.items() if entry["model"] == "cap_cmim"]
    missing = set(devices) - set(names) - set(capacitors)
    if missing or len(names) != len(set(names)):
        raise RuntimeError(f"not placed: {sorted(missing)}")
    return devices, rows, logic


# CHANNEL ROUTING

def stack(order, spans):
    """First-fit of the groups in order onto tracks, numbered from the first track filled."""
    tracks = []
    closed = set()
    index = {}
    for entry in order:
        entry = entry if isinstance(entry, list) else [entry]
        items = [[group for group in (item if isinstance(item, tuple) else (item,)) if group in spans]
                 for item in entry]
        if len(entry) > 1:
            for groups in items:
                tracks.append(list(groups))
                closed.add(len(tracks) - 1)
                index.update({group: len(tracks) - 1 for group in groups})
            continue
        groups = items[0]
        if not groups:
            continue
        number = 0
        while True:
            if number == len(tracks):
                tracks.append([])
            taken = tracks[number]
            if number not in closed and all(
                    spans[group][1] + TRACK_GAP <= spans[other][0] or spans[other][1] + TRACK_GAP <= spans[group][0]
                    for group in groups for other in taken):
                taken.extend(groups)
                index.update({group: number for group in groups})
                break
            number += 1
    return index, len(tracks)


def channel(rows, bottom_order, top_order):
    """Pin columns, their groups and the tracks that the groups run on."""
    columns = []
    for row, placed in rows.items():
        for device in placed:
            for x, net, kind in device.columns():
                columns.append({"x": x, "net": net, "row": row, "kind": kind, "device": device, "groups": [net]})

    # inverter nodes: a track by each row, joined by one column
    links = dict(LINKS)
    links.update({MIRROR_NETS[net]: (MIRROR_DEVICES[name], FLIP.get(kind, kind))
                  for net, (name, kind) in LINKS.items()})
    for column in columns:
        net = column["net"]
        if net in links:
            if column["row"] == "P":
                column["groups"] = [net + "P"]
            if (column["device"].name, column["kind"]) == links[net]:
                column["groups"] = [net, net + "P"]

    # G1-G2 switch: its PMOS and NMOS columns meet on a pad of their own
    for column in columns:
        if column["device"].name in AXIS and column["net"] in links:
            column["groups"] = [column["net"] + "T"]

    # cross-coupling: a pin of a side's net on the other side joins a track of its own, which the side's
    # link also reaches
    for column in columns:
        net = column["net"]
        if net in MIRROR_NETS and (column["x"] < 0) != (net in SIDE_ONE):
            column["groups"] = [net + "X"]
    for net in MIRROR_NETS:
        if any(column["groups"] == [net + "X"] for column in columns):
            link = next(column for column in columns if (column["device"].name, column["kind"]) == links[net])
            link["groups"].append(net + "X")

    for column in columns:
        if column["net"] in DOUBLED:
            column["groups"].append(DOUBLED[column["net"]])

    spans = {}
    for column in columns:
        for group in column["groups"]:
            low, high = spans.get(group, (column["x"], column["x"]))
            spans[group] = (min(low, column["x"]), max(high, column["x"]))
    spans = {group: (low - 0.2, max(high + 0.2, low + 0.4)) for group, (low, high) in spans.items()}

    # The switch's pads sit 0.51 um apart on one track, so each ends at its via and takes its minimum area
    # outwards.
    for column in columns:
        if column["groups"] in (["G1T"], ["G2T"]):
            side = 1 if column["x"] > 0 else -1
            ends = (column["x"] - side * LINE / 2, column["x"] + side * (LINE / 2 + PAD))
            spans[column["groups"][0]] = (min(ends), max(ends))

    listed = {group for order in (bottom_order, top_order) for entry in order
              for item in (entry if isinstance(entry, list) else [entry])
              for group in (item if isinstance(item, tuple) else (item,))}
    if set(spans) - listed:
        raise RuntimeError(f"no place in the track orders for {sorted(set(spans) - listed)}")
    bottom, low_count = stack(bottom_order, spans)
    top, high_count = stack(top_order, spans)
    count = low_count + high_count
    track_y = {group: TRACK_BOTTOM + number * TRACK_PITCH for group, number in bottom.items()}
    track_y.update({group: TRACK_BOTTOM + (count - 1 - number) * TRACK_PITCH for group, number in top.items()})
    return columns, spans, track_y, count


# DRAWING HELPERS

def stripe_to(cell, x, y1, y2):
    kit.rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def vertical(cell, layer, x, y1, y2):
    kit.rect(cell, layer, x - LINE / 2, min(y1, y2), x + LINE / 2, max(y1, y2))


def pads(cell, x, y, layers):
    """Pads under a stacked via, since the stack's own are below the minimum area."""
    for layer in layers:
        if layer == "Metal1":
            kit.rect(cell, layer, x - 0.15, y - 0.18, x + 0.15, y + 0.18)
        else:
            kit.rect(cell, layer, x - LINE / 2, y - 0.26, x + LINE / 2, y + 0.26)


def pin_y(column, p_bot):
    device = column["device"]
    if column["kind"] == "gate":
        return p_bot - GATE_REACH if column["row"] == "P" else N_TOP + GATE_REACH
    reach = min(0.3, device.width / 2)
    return p_bot + reach if column["row"] == "P" else N_TOP - reach


def frame(rows, count):
    """PMOS row bottom and rails for a channel of count tracks."""
    p_bot = TRACK_BOTTOM + (count - 1) * TRACK_PITCH + P_CLEAR
    n_width = max(device.width for device in drawn(rows["N"]))
    p_width = max(device.width for device in drawn(rows["P"]))
    rails = {"VSS": (N_TOP - n_width - RAIL_GAP - 1.0, N_TOP - n_width - RAIL_GAP),
             "VDD": (p_bot + p_width + RAIL_GAP, p_bot + p_width + RAIL_GAP + 1.0)}
    return p_bot, rails


def draw_device(cell, device, p_bot, rails):
    pcell = kit.pcell(cell.layout(), device.kind, w=f"{device.width}u", l=f"{device.length}u", ng=1)
    bottom = p_bot if device.row == "P" else N_TOP - device.width
    top = bottom + device.width
    kit.place(cell, pcell, device.x, bottom)

    # rail contacts
    for side in ("left", "right"):
        if device.nets[side] != device.rail:
            continue
        x = device.stripe(side)
        if device.row == "P":
            stripe_to(cell, x, top, rails["VDD"][0] + 0.1)
        else:
            stripe_to(cell, x, rails["VSS"][1] - 0.1, bottom)

    # gate contact in the channel
    centre = device.gate_centre()
    low = device.x + 0.34
    high = low + device.length
    if device.row == "P":
        y = p_bot - GATE_REACH
        kit.rect(cell, "GatPoly", low, y - 0.15, high, p_bot)
    else:
        y = N_TOP + GATE_REACH
        kit.rect(cell, "GatPoly", low, N_TOP, high, y + 0.15)
    kit.via(cell, centre, y, "GatPoly", "Metal1")
    ends = device.gate_xs() + [centre]
    if max(ends) - min(ends) < 1e-6:
        kit.rect(cell, "Metal1", centre - 0.15, y - 0.18, centre + 0.15, y + 0.18)
    else:
        kit.rect(cell, "Metal1", min(ends) - 0.13, y - 0.13, max(ends) + 0.13, y + 0.13)


def draw_column(cell, column, track_y, p_bot, top=None, bottom=None):
    """Via from the pin, the line to its tracks and a via on each. A PMOS line may go on up to top, an NMOS
    line down to a Metal3 track at bottom, and a feed has no pin."""
    x = column["x"]
    ys = [track_y[group] for group in column["groups"]]
    if column["kind"] == FEED:
        vertical(cell, "Metal4", x, min(ys) - 0.1, top + 0.1)
        for track in ys:
            kit.via(cell, x, track, "Metal3", "Metal4")
        return
    y = pin_y(column, p_bot)
    if column["kind"] != "gate":
        kit.rect(cell, "Metal1", x - 0.12, y - 0.2, x + 0.12, y + 0.2)
    if column["row"] == "N":
        kit.via(cell, x, y, "Metal1", "Metal2")
        vertical(cell, "Metal2", x, (y - 0.25 if bottom is None else bottom - 0.1), max(ys) + 0.1)
        for track in ys + ([bottom] if bottom is not None else []):
            kit.via(cell, x, track, "Metal2", "Metal3")
    else:
        kit.via(cell, x, y, "Metal1", "Metal4")
        pads(cell, x, y, ("Metal2", "Metal3"))
        vertical(cell, "Metal4", x, min(ys) - 0.1, (top if top is not None else y) + 0.1)
        for track in ys:
            kit.via(cell, x, track, "Metal3", "Metal4")


def draw_rows(cell, rows, spans, track_y, p_bot, rails):
    """Devices, tracks and the PMOS implant of one two-row group."""
    for placed in rows.values():
        for device in drawn(placed):
            draw_device(cell, device, p_bot, rails)
    for group, (x1, x2) in spans.items():
        y = track_y[group]
        kit.rect(cell, "Metal3", x1, y - LINE / 2, x2, y + LINE / 2)

    # bridges over the PMOS row
    pmos = drawn(rows["P"])
    p_width = max(device.width for device in pmos)
    bridge_y = p_bot + p_width + 0.3
    for net in BRIDGED:
        stripes = [(device.stripe(side), device) for device in pmos for side in ("left", "right")
                   if device.nets[side] == net]
        if not stripes:
            continue
        if len(stripes) != 2:
            raise RuntimeError(f"{net} must join exactly two contacts")
        for x, device in stripes:
            stripe_to(cell, x, p_bot + device.width, bridge_y + 0.1)
        (x1, _), (x2, _) = stripes
        kit.rect(cell, "Metal1", min(x1, x2) - 0.08, bridge_y - 0.1, max(x1, x2) + 0.08, bridge_y + 0.1)
    kit.rect(cell, "pSD", min(device.x for device in pmos) - 0.3, p_bot - 0.3,
             max(device.x + device.span() for device in pmos) + 0.3, p_bot + p_width + 0.3)


def capacitor(cell, entry, mim_x, mim_y, drop_x, rail_top, minus_net):
    """MIM with its top plate taken down on drop_x and a Metal4 pad on its bottom plate."""
    layout = cell.layout()
    width, length = entry["w"], entry["l"]
    kit.place(cell, kit.pcell(layout, "cmim", w=f"{width}u", l=f"{length}u"), mim_x, mim_y)

    # top plate to an island under it, since TopVia1 may not sit over the MIM
    island_y = mim_y - PLATE_MARGIN - ISLAND_GAP - 0.31
    kit.via(cell, drop_x, island_y, "Metal5", "TopMetal1")
    kit.rect(cell, "TopMetal1", drop_x - 0.82, island_y, drop_x + 0.82, mim_y + 1.0)
    kit.via(cell, drop_x, rail_top + 0.6, "Metal4", "Metal5")
    kit.rect(cell, "Metal5", drop_x - 0.31, rail_top + 0.5, drop_x + 0.31, island_y)

    # bottom plate
    corner = mim_x + width + PLATE_MARGIN / 2 if mim_x > 0 else mim_x - PLATE_MARGIN / 2
    kit.via(cell, corner, mim_y + 0.6, "Metal4", "Metal5")
    vertical(cell, "Metal4", corner, mim_y + 0.3, mim_y + 0.9)
    kit.label(cell, "Metal4", minus_net, corner, mim_y + 0.6)


# TOP CELL

def draw(layout):
    top = layout.create_cell("kayread_decision")
    devices, rows, logic = plan()
    columns, spans, track_y, count = channel(rows, TRACK_ORDER, TOP_ORDER)
    p_bot, rails = frame(rows, count)

    # LOGIC GROUP
    # Drawn upright in a cell of its own and placed mirrored, with its VDD rail on the block's.
    logic_columns, logic_spans, logic_track_y, logic_count = channel(logic, LOGIC_ORDER, LOGIC_TOP)
    logic_bot, logic_rails = frame(logic, logic_count)
    group = layout.create_cell("kayread_decision_logic")
    draw_rows(group, logic, logic_spans, logic_track_y, logic_bot, logic_rails)
    for column in logic_columns:
        draw_column(group, column, logic_track_y, logic_bot, logic_rails["VDD"][1])
    lift = rails["VDD"][0] + logic_rails["VDD"][1]
    kit.place(top, group, 0.0, lift, mirror=True)
    logic_reach = max(max(abs(x) for x in device.extent()) for placed in logic.values() for device in placed)
    logic_reach = max([logic_reach] + [max(abs(low), abs(high)) for low, high in logic_spans.values()])

    # CAPACITORS
    # The top plate comes down on the inverter's gate column, and the MIM sits over it where it can. The
    # bottom plates stay clear of the logic group.
    drop = next(column for column in columns
                if column["device"].name == PLATE_DROP[0] and column["kind"] == PLATE_DROP[1])
    mim_y = rails["VDD"][1] + 0.6 + 0.31 + ISLAND_GAP + PLATE_MARGIN + 0.6
    partner = MIRROR_DEVICES["XCC2"]
    width = devices["XCC2"]["w"]
    if devices[partner]["w"] != width or devices[partner]["l"] != devices["XCC2"]["l"]:
        raise RuntimeError("XCC1 and XCC2 differ in size")
    mim_x = max(MIM_GAP / 2 + PLATE_MARGIN, drop["x"] - width / 2, logic_reach + 2 * PLATE_MARGIN)
    if not mim_x + 1.2 <= drop["x"] <= mim_x + width - 1.2:
        raise RuntimeError("the top plate's drop column is not under its MIM")
    for name, sign, net in (("XCC2", 1, drop["net"]), ("XCC1", -1, MIRROR_NETS[drop["net"]])):
        plus, minus = devices[name]["nets"]
        if plus != net:
            raise RuntimeError(f"{name}'s top plate is not on {net}")
        x = mim_x if sign > 0 else -mim_x - width
        capacitor(top, devices[name], x, mim_y, sign * drop["x"], rails["VDD"][1], minus)

    # COLLECTOR JOIN
    # Each contact goes up a via stack to a Metal5 strap from its capacitor's bottom plate.
    join = next(device for device in drawn(logic["P"]) if set(device.nets.values()) & PLATED)
    low = max(lift - logic_bot - join.width, mim_y - PLATE_MARGIN)
    high = lift - logic_bot
    if high - low < 1.0:
        raise RuntimeError(f"{join.name} is not beside the bottom plates")
    strap_y = (low + high) / 2
    for side, name in (("left", "XCC1"), ("right", "XCC2")):
        if join.nets[side] != devices[name]["nets"][1]:
            raise RuntimeError(f"{join.name} does not join the bottom plates side for side")
        x = join.stripe(side)
        plate = mim_x - PLATE_MARGIN + 0.3
        kit.via(top, x, strap_y, "Metal1", "Metal5", rows=2)
        pads(top, x, strap_y, ("Metal2", "Metal3", "Metal4"))
        kit.rect(top, "Metal5", x - 0.1 if x < 0 else x + 0.1, strap_y - 0.3, plate if x > 0 else -plate,
                 strap_y + 0.3)

    # DEVICES AND PIN COLUMNS
    draw_rows(top, rows, spans, track_y, p_bot, rails)
    bridge_y = rails["VSS"][0] - BRIDGE_GAP
    ends = {BRIDGE, (MIRROR_DEVICES[BRIDGE[0]], FLIP[BRIDGE[1]])}
    bridge = {}
    for column in columns:
        on_plate = column["device"].name in (PLATE_DROP[0], MIRROR_DEVICES[PLATE_DROP[0]]) \
            and column["kind"] == PLATE_DROP[1]
        rising = column["kind"] == FEED or (column["device"].name, column["kind"]) in RISERS
        reach = rails["VDD"][1] + 0.6 if on_plate else rails["VDD"][1] if rising else None
        falling = column["row"] == "N" and ((column["device"].name, column["kind"]) in ends
                                            or column["groups"] in (["G1T"], ["G2T"]))
        if falling:
            bridge.setdefault(column["net"], []).append(column["x"])
        draw_column(top, column, track_y, p_bot, reach, bridge_y if falling else None)

    # BRIDGE
    if sorted(bridge) != ["G1", "G2"] or any(len(xs) != 2 for xs in bridge.values()):
        raise RuntimeError(f"the bridge must join two G1 and two G2 contacts, not {bridge}")
    for xs in bridge.values():
        kit.rect(top, "Metal3", min(xs) - LINE / 2, bridge_y - LINE / 2, max(xs) + LINE / 2, bridge_y + LINE / 2)

    # RAILS, WELL AND TIES
    # The logic group's VSS rail runs the full width and comes down to the block's on a strap at each end.
    everything = [device.extent() for placed in rows.values() for device in placed]
    left = min(min(low for low, _ in everything), -mim_x - width - PLATE_MARGIN) - 1.0
    right = max(max(high for _, high in everything), mim_x + width + PLATE_MARGIN) + 1.0
    length = f"{right - left - 1.0:.2f}u"
    logic_vss = tuple(sorted(lift - y for y in logic_rails["VSS"]))
    for tap, (low, high) in (("ntap1", rails["VDD"]), ("ptap1", rails["VSS"]), ("ptap1", logic_vss)):
        kit.rect(top, "Metal1", left, low, right, high)
        kit.place(top, kit.pcell(layout, tap, w="1u", l=length), left + 0.5, (low + high) / 2 + 0.5, rotation=270)
    for x in (left + 0.2 + STRAP / 2, right - 0.2 - STRAP / 2):
        kit.rect(top, "Metal2", x - STRAP / 2, rails["VSS"][0], x + STRAP / 2, logic_vss[1])
        for low, high in (rails["VSS"], logic_vss):
            kit.via(top, x, (low + high) / 2, "Metal1", "Metal2", rows=2)
    logic_p_top = lift - logic_bot + 0.4
    kit.rect(top, "NWell", left, p_bot - 0.4, right, logic_p_top)

    # PORTS
    kit.label(top, "Metal1", "VDD", left + 0.5, sum(rails["VDD"]) / 2)
    kit.label(top, "Metal1", "VSS", left + 0.5, sum(rails["VSS"]) / 2)
    for net in PORT_TRACKS:
        kit.label(top, "Metal3", net, spans[net][0] + 0.1, track_y[net])
    for net in LOGIC_PORTS:
        kit.label(top, "Metal3", net, logic_spans[net][0] + 0.1, lift - logic_track_y[net])
    return top

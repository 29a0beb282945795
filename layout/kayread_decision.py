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
# Rows left to right, as (device, net on its left contact, gate column). The gate column lies "left" or
# "right" beyond the contacts, or with None over a long gate or over the contact on the rail. The rows of
# side 2 run from the axis outwards.
SIDE_N = [("XMLN2", "FL", "left"), ("XMH2N", "A2", "left"), ("XMI2N", "A2", "left"), ("XMF2", "F2", None),
          ("XMBN1", "VSS", None), ("XMBN2", "DB", None)]
SIDE_P = [("XMLP2", "HL", "left"), ("XMH2P", "A2", "right"), ("XMI2P", "A2", None), ("XMBP2", "DB", "left"),
          ("XMBP1", "BPS", None)]
# The join and its inverter are in the centre block too, so that BAL and JD load and kick the two sides
# alike. Both ends of each row are BAL pins, so the cross-coupled gate lines have the same neighbour on
# either side.
CENTRE_N = [("XMJDN", "VSS", None), ("XMSDN", "STBD", None), ("XMSXN", "STBX", None), ("XMLF", "FL", None),
            ("XMSN", "VSS", None), ("XMBN", "VSS", None)]
CENTRE_P = [("XMJD", "VDD", None), ("XMJ", "SN", "right"), ("XMSDP", "STBD", None), ("XMSXP", "STBX", None),
            ("XMLH", "HL", None), ("XMSP", "VDD", None), ("XMBP", "VDD", None)]
PLATE_DROP = ("XMI2P", "gate")  # column that the top plate of XCC2 comes down on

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
LINKS = {"G2": ("XMI2P", "gate"), "A2": ("XMLN2", "right")}
FLIP = {"left": "right", "right": "left"}
TRACK_ORDER = [("F1", "F2"), ("G1", "G2"), ("A1", "A2"), ["SAE", "A1X", "", "A2X", "SAE2"], "BAL", "BAL_N", "FL",
               "STB", "STBN", "STBX", "STBD", ("D", "DB"), "JD"]
TOP_ORDER = [("G1P", "G2P"), ("A1P", "A2P"), "HL", ("DPS", "BPS"), "SN", "SNR"]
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
GAP = 0.4  # Activ to Activ in a row
CLEARANCE = 2.0  # centre block to the latch, since BAL, BAL_N and JD there move at release
RAIL_GAP = 0.7  # widest device to its rail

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
            elif self.rail in (self.nets["left"], self.nets["right"]):
                gate_at = "left rail" if self.nets["left"] == self.rail else "right rail"
            else:
                raise RuntimeError(f"{name} needs a gate column")
        self.gate_at = gate_at  # left, right, centre, left rail or right rail

    def span(self):
        return 0.68 + self.length

    def stripe(self, side):
        return self.x + (0.15 if side == "left" else 0.53 + self.length)

    def gate_centre(self):
        return self.x + 0.34 + self.length / 2

    def gate_x(self):
        if self.gate_at == "centre":
            return self.gate_centre()
        if self.gate_at in ("left rail", "right rail"):
            return self.stripe(self.gate_at.split()[0])
        if self.gate_at == "left":
            return self.stripe("left") - COLUMN
        return self.stripe("right") + COLUMN

    def columns(self):
        """Pins that go into the channel, as (x, net, kind)."""
        found = [(self.stripe(side), self.nets[side], side) for side in ("left", "right")
                 if self.nets[side] != self.rail]
        return found + [(self.gate_x(), self.nets["gate"], "gate")]

    def zone(self):
        """Gate contact Metal1, from the contact to its column."""
        ends = (self.gate_x(), self.gate_centre())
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


class Row:
    """Packs devices left to right, keeping Activ, pin columns and gate-contact Metal1 apart."""

    def __init__(self, edge=None, column=None, zone=None):
        self.edge = edge
        self.column = column
        self.zone = zone

    def place(self, device):
        device.x = 0.0
        offsets = []
        if self.edge is not None:
            offsets.append(self.edge + GAP)
        if self.column is not None:
            offsets.append(self.column + COLUMN - min(x for x, _, _ in device.columns()))
        if self.zone is not None:
            offsets.append(self.zone + 0.3 - device.zone()[0])
        device.x = max(offsets) if offsets else 0.0
        self.edge = device.x + device.span()
        self.column = max(x for x, _, _ in device.columns())
        self.zone = device.zone()[1]


def build(devices, specs):
    return [Device(name, devices[name], left, gate_at) for name, left, gate_at in specs]


# PLACEMENT

def plan():
    devices = schematic()
    rows = {}
    for row, centre_specs, side_specs in (("N", CENTRE_N, SIDE_N), ("P", CENTRE_P, SIDE_P)):
        # centre block on the axis
        centre = build(devices, centre_specs)
        packer = Row()
        for device in centre:
            packer.place(device)
        low = min(device.extent()[0] for device in centre)
        high = max(device.extent()[1] for device in centre)
        for device in centre:
            device.x -= (low + high) / 2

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

    # every device is drawn exactly once
    drawn = [device.name for row in rows.values() for device in row]
    capacitors = [name for name, entry in devices.items() if entry["model"] == "cap_cmim"]
    missing = set(devices) - set(drawn) - set(capacitors)
    if missing or len(drawn) != len(set(drawn)):
        raise RuntimeError(f"not placed: {sorted(missing)}")
    return devices, rows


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


def channel(rows):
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

    listed = {group for order in (TRACK_ORDER, TOP_ORDER) for entry in order
              for item in (entry if isinstance(entry, list) else [entry])
              for group in (item if isinstance(item, tuple) else (item,))}
    if set(spans) - listed:
        raise RuntimeError(f"no place in TRACK_ORDER or TOP_ORDER for {sorted(set(spans) - listed)}")
    bottom, low_count = stack(TRACK_ORDER, spans)
    top, high_count = stack(TOP_ORDER, spans)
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
    column = device.gate_x()
    if abs(column - centre) < 1e-6:
        kit.rect(cell, "Metal1", centre - 0.15, y - 0.18, centre + 0.15, y + 0.18)
    else:
        kit.rect(cell, "Metal1", min(column, centre) - 0.13, y - 0.13, max(column, centre) + 0.13, y + 0.13)


def draw_column(cell, column, track_y, p_bot, top=None):
    """Via from the pin, the line to its tracks and a via on each. A PMOS line may go on up to top."""
    x = column["x"]
    y = pin_y(column, p_bot)
    ys = [track_y[group] for group in column["groups"]]
    if column["kind"] != "gate":
        kit.rect(cell, "Metal1", x - 0.12, y - 0.2, x + 0.12, y + 0.2)
    if column["row"] == "N":
        kit.via(cell, x, y, "Metal1", "Metal2")
        vertical(cell, "Metal2", x, y - 0.25, max(ys) + 0.1)
        for track in ys:
            kit.via(cell, x, track, "Metal2", "Metal3")
    else:
        kit.via(cell, x, y, "Metal1", "Metal4")
        pads(cell, x, y, ("Metal2", "Metal3"))
        vertical(cell, "Metal4", x, min(ys) - 0.1, (top if top is not None else y) + 0.1)
        for track in ys:
            kit.via(cell, x, track, "Metal3", "Metal4")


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
    devices, rows = plan()
    columns, spans, track_y, count = channel(rows)
    p_bot = TRACK_BOTTOM + (count - 1) * TRACK_PITCH + P_CLEAR
    n_width = max(device.width for device in rows["N"])
    p_width = max(device.width for device in rows["P"])
    rails = {"VSS": (N_TOP - n_width - RAIL_GAP - 1.0, N_TOP - n_width - RAIL_GAP),
             "VDD": (p_bot + p_width + RAIL_GAP, p_bot + p_width + RAIL_GAP + 1.0)}

    # CAPACITORS
    # The top plate comes down on the inverter's gate column, and the MIM sits over it where it can.
    drop = next(column for column in columns
                if column["device"].name == PLATE_DROP[0] and column["kind"] == PLATE_DROP[1])
    mim_y = rails["VDD"][1] + 0.6 + 0.31 + ISLAND_GAP + PLATE_MARGIN + 0.6
    partner = MIRROR_DEVICES["XCC2"]
    width = devices["XCC2"]["w"]
    if devices[partner]["w"] != width or devices[partner]["l"] != devices["XCC2"]["l"]:
        raise RuntimeError("XCC1 and XCC2 differ in size")
    mim_x = max(MIM_GAP / 2 + PLATE_MARGIN, drop["x"] - width / 2)
    if not mim_x + 1.2 <= drop["x"] <= mim_x + width - 1.2:
        raise RuntimeError("the top plate's drop column is not under its MIM")
    for name, sign, net in (("XCC2", 1, drop["net"]), ("XCC1", -1, MIRROR_NETS[drop["net"]])):
        plus, minus = devices[name]["nets"]
        if plus != net:
            raise RuntimeError(f"{name}'s top plate is not on {net}")
        x = mim_x if sign > 0 else -mim_x - width
        capacitor(top, devices[name], x, mim_y, sign * drop["x"], rails["VDD"][1], minus)

    # DEVICES AND PIN COLUMNS
    for placed in rows.values():
        for device in placed:
            draw_device(top, device, p_bot, rails)
    for column in columns:
        on_plate = column["device"].name in (PLATE_DROP[0], MIRROR_DEVICES[PLATE_DROP[0]]) \
            and column["kind"] == PLATE_DROP[1]
        draw_column(top, column, track_y, p_bot, rails["VDD"][1] + 0.6 if on_plate else None)

    # TRACKS
    for group, (x1, x2) in spans.items():
        y = track_y[group]
        kit.rect(top, "Metal3", x1, y - LINE / 2, x2, y + LINE / 2)

    # RAILS, WELL AND TIES
    everything = [device.extent() for placed in rows.values() for device in placed]
    left = min(min(low for low, _ in everything), -mim_x - width - PLATE_MARGIN) - 1.0
    right = max(max(high for _, high in everything), mim_x + width + PLATE_MARGIN) + 1.0
    length = f"{right - left - 1.0:.2f}u"
    for net, tap in (("VDD", "ntap1"), ("VSS", "ptap1")):
        low, high = rails[net]
        kit.rect(top, "Metal1", left, low, right, high)
        kit.place(top, kit.pcell(layout, tap, w="1u", l=length), left + 0.5, (low + high) / 2 + 0.5, rotation=270)
    kit.rect(top, "NWell", left, p_bot - 0.4, right, rails["VDD"][1] + 0.3)
    pmos = rows["P"]
    kit.rect(top, "pSD", min(device.x for device in pmos) - 0.3, p_bot - 0.3,
             max(device.x + device.span() for device in pmos) + 0.3, p_bot + p_width + 0.3)

    # PORTS
    kit.label(top, "Metal1", "VDD", left + 0.5, sum(rails["VDD"]) / 2)
    kit.label(top, "Metal1", "VSS", left + 0.5, sum(rails["VSS"]) / 2)
    for net in PORT_TRACKS:
        kit.label(top, "Metal3", net, spans[net][0] + 0.1, track_y[net])
    return top

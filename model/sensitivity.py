"""Perturbed trip reads: the decision's change at the latch firing for a small known change of one device."""

import dataclasses
import pathlib
import re

from model import kayread_model as km
from tools import offset_budget, trip_search

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL_SIDE = "kayread_sense_path_cell"
CORE = "circuits/kayread_core.spice"
SUPPLIES = {"vdd", "vss"}
NPN = "npn13g2"
CAPACITOR = "cap_cmim"

# NEUTRALISERS
# The kit draws the npn13G2 area, which scales its junction capacitance, but the corner models without
# mismatch take no area, so the reads add a capacitor beside the 32 neutralisers of one side instead.
NEUTRALISER_COUNT = 32
NEUTRALISER_FARADS = 0.25 * (2.36e-15 + 1.53e-15)   # cbco and cjc of one Nx=1 device at zero bias
NEUTRALISER_STEP = 0.02                             # of one side's neutralising capacitance

GATE_OFFSET = 1e-3              # V in series with a gate, or with the 32 bases of one side of the pair
LOAD_STEP = 0.005               # of a resistor's length

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$")


class SensitivityError(km.ModelError):
    """A netlist or a read that the perturbed runs cannot use."""


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise SensitivityError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# NETLIST DEVICES

@dataclasses.dataclass(frozen=True)
class Device:
    cell: str
    instance: str
    model: str
    nodes: tuple                # lower case, in card order
    w: float                    # m, 0 for an npn13G2, which takes Nx
    l: float
    line: int

    @property
    def gate(self):
        """The gate of a MOS, the base of an npn13G2 (collector, base, emitter, substrate)."""
        return self.nodes[1]

    @property
    def channel(self):
        return frozenset((self.nodes[0], self.nodes[2]))


def devices(text, source="netlist"):
    """Every kit MOS, resistor, MIM capacitor and npn13G2 of the netlist, with the subcircuit that holds it."""
    found = []
    cells = []
    for first, last, card in offset_budget.cards(text.split("\n"), source):
        lower = card.lower()
        if lower.startswith(".subckt"):
            cells.append(card.split()[1].lower())
            continue
        if lower.startswith(".ends"):
            if not cells:
                raise SensitivityError(f"{source}:{first + 1}: .ends outside a subcircuit")
            cells.pop()
            continue
        if not lower.startswith("x"):
            continue
        words = offset_budget.positional(card)
        model = words[-1].lower()
        if model not in offset_budget.MOS and model not in ("rppd", "rhigh", CAPACITOR, NPN):
            continue
        if first != last:
            raise SensitivityError(f"{source}:{first + 1}: {words[0]} runs over several lines")
        nodes = tuple(node.lower() for node in words[1:-1])
        if len(nodes) != offset_budget.TERMINALS[model]:
            raise SensitivityError(f"{source}:{first + 1}: {words[0]} has {len(nodes)} nodes, "
                                   f"{offset_budget.TERMINALS[model]} wanted")
        params = dict(word.lower().split("=", 1) for word in card.split() if "=" in word)
        if model == NPN:
            w = l = 0.0
        elif "w" not in params or "l" not in params:
            raise SensitivityError(f"{source}:{first + 1}: {words[0]} has no w or no l")
        else:
            w, l = spice_number(params["w"]), spice_number(params["l"])
        found.append(Device(cells[-1] if cells else "", words[0].lower(), model, nodes, w, l, first))
    return found


def mos(found, cell, model, gate, channel):
    """The fingers of one MOS, picked by gate and by the two nets of its channel."""
    picked = [device for device in found if device.cell == cell and device.model == model
              and device.gate == gate and device.channel == frozenset(channel)]
    if not picked:
        raise SensitivityError(f"no {model} in {cell} with gate {gate} between {' and '.join(sorted(channel))}")
    return picked


def npn(found, cell, collector, base):
    """The npn13G2 instances with one collector and base and an emitter of their own (not the neutralisers)."""
    picked = [device for device in found if device.cell == cell and device.model == NPN
              and device.nodes[0] == collector and device.nodes[1] == base and device.nodes[2] != base]
    if not picked:
        raise SensitivityError(f"no npn13G2 in {cell} from base {base} to collector {collector}")
    return picked


def capacitor(found, cell, plus, minus):
    """The one MIM capacitor of a cell between two nets, top plate (PLUS) first."""
    picked = [device for device in found if device.cell == cell and device.model == CAPACITOR
              and device.nodes == (plus, minus)]
    if len(picked) != 1:
        raise SensitivityError(f"{len(picked)} cap_cmim in {cell} from {plus} to {minus}, one wanted")
    return picked[0]


def chain(found, cell, model, start, stop=SUPPLIES):
    """The resistor segments in series from net start to a supply."""
    picked = []
    reached = {start}
    for _ in range(len(found)):
        more = [device for device in found if device.cell == cell and device.model == model
                and device not in picked and reached & set(device.nodes[:2])]
        if not more:
            break
        picked += more
        for device in more:
            reached |= set(device.nodes[:2]) - stop
    if not picked:
        raise SensitivityError(f"no {model} in {cell} from {start}")
    ends = [node for device in picked for node in device.nodes[:2] if node in stop]
    if len(ends) != 1:
        raise SensitivityError(f"the {model} chain from {start} in {cell} does not end on one supply")
    return picked


# PERTURBED COPIES
# A MOS is perturbed by a source in series with its gate, which moves its threshold as delvto does, and the
# pair by a source in series with the bases of one side's 32 devices, which moves their Vbe. A width change
# scales the current at every bias instead.

@dataclasses.dataclass
class Perturbation:
    name: str
    devices: list               # the fingers or segments of one device, or one side's npn13G2
    amount: float               # V of gate or base offset, a fraction of l for a resistor
    renamed: str = ""           # a copy under this name holds the change

    @property
    def cell(self):
        return self.devices[0].cell

    @property
    def offset(self):
        return self.devices[0].model in offset_budget.MOS or self.devices[0].model == NPN

    @property
    def unit(self):
        """The sensitivity's unit: mV of threshold or Vbe, % of resistance."""
        return 1e3 * self.amount if self.offset else 100 * self.amount


def scaled(card, key, factor):
    pattern = re.compile(rf"(\s{key}=)(\S+)", re.IGNORECASE)
    match = pattern.search(card)
    if not match:
        raise SensitivityError(f"no {key}= on {card.split()[0]}")
    value = spice_number(match.group(2)) * factor
    return card[:match.start(2)] + f"{value:.9g}" + card[match.end(2):]


def gate_moved(card, gate):
    """The card with its second node, a MOS gate or an npn13G2 base, moved to a net of its own."""
    words = card.split()
    if words[2].lower() != gate:
        raise SensitivityError(f"{words[0]} has no gate {gate}")
    words[2] = f"{gate}_offset"
    return " ".join(words)


def subcircuit_lines(lines, cell):
    start = [number for number, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise SensitivityError(f"{len(start)} definitions of {cell}")
    for number in range(start[0], len(lines)):
        if lines[number].lower().startswith(".ends"):
            return start[0], number
    raise SensitivityError(f"{cell} has no .ends")


def perturb(text, change):
    """The netlist with the change, on a renamed copy of its subcircuit if the change asks for one."""
    lines = text.split("\n")
    targets = {device.line for device in change.devices}
    if any(device.cell != change.cell for device in change.devices):
        raise SensitivityError(f"{change.name} spans two subcircuits")
    first, last = subcircuit_lines(lines, change.cell)
    if not all(first < number < last for number in targets):
        raise SensitivityError(f"{change.name} lies outside {change.cell}")
    device = change.devices[0]
    if change.offset:
        if len({finger.gate for finger in change.devices}) != 1:
            raise SensitivityError(f"the devices of {change.name} have different gates")
        edit = lambda card: gate_moved(card, device.gate)
        added = [f"VOFFSET {device.gate}_offset {device.gate} {change.amount:.6g}"]
    else:
        edit = lambda card: scaled(card, "l", 1 + change.amount)
        added = []
    body = [edit(lines[number]) if number in targets else lines[number] for number in range(first, last)]
    body += added
    if not change.renamed:
        return "\n".join(lines[:first] + body + lines[last:])
    words = body[0].split()
    body[0] = " ".join([words[0], change.renamed] + words[2:])
    return "\n".join(lines + [""] + body + [f".ends {change.renamed}"])


def added_capacitor(text, cell, first, second, farads):
    """The netlist with one capacitor added inside a subcircuit."""
    lines = text.split("\n")
    _, last = subcircuit_lines(lines, cell)
    return "\n".join(lines[:last] + [f"CPERTURBED {first} {second} {farads:.6g}"] + lines[last:])


def core_placing(core_text, instance, cell):
    """The core with one instance placed from another subcircuit."""
    lines = core_text.split("\n")
    found = [number for number, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise SensitivityError(f"{len(found)} placements of {instance} in the core")
    words = lines[found[0]].split(";", 1)[0].split()
    lines[found[0]] = " ".join(words[:-1] + [cell])
    return "\n".join(lines)


# THE PLAN
# Each perturbation is read where it acts. A device ahead of the coupling capacitors moves the collectors, so
# its reading is the collectors' change from release to firing ("collectors"). A device of the decision chain
# acts behind them, so its reading is the latch input at the firing ("latch"), referred to the collectors by
# the chain gain of the nominal read and the read 1% above. The kit sigma is that of the devices the read
# stands for: by gm/Id held in a read ("gm"), by threshold alone for switches ("threshold"), or the pair's
# analytic Vbe sigma ("pair").

@dataclasses.dataclass
class Planned:
    change: Perturbation
    group: str
    reading: str                # "collectors" or "latch"
    counted: list               # the devices whose kit sigma the read stands for, perturbed one first
    kind: str                   # "gm", "threshold" or "pair"


def plan(netlist_text):
    """The perturbations, each with its group, its reading and the devices whose kit sigma it stands for."""
    found = devices(netlist_text)
    sense, pair, decision = "kayread_sense_path", "kayread_pair", "kayread_decision"
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"

    def pick(cell, model, gate, channel):
        return mos(found, cell, model, gate, channel)

    # The reference copy of the sense path is taken at the cell copy's sensitivity, the two sides being matched.
    sink = pick(sense, nmos, "vstand", ("x", "vss"))
    clamp = pick(sense, nmos, "vclamp", ("x", "sn"))
    load = chain(found, sense, "rppd", "sn")
    collector = chain(found, pair, "rppd", "c1")
    bases = npn(found, pair, "c1", "b1")
    npn(found, pair, "c2", "b2")
    inverter_n = pick(decision, nmos, "g1", ("a1", "f1"))
    inverter_p = pick(decision, pmos, "g1", ("a1", "vdd"))
    hold_n = pick(decision, nmos, "bal", ("g1", "a1"))
    hold_p = pick(decision, pmos, "bal_n", ("g1", "a1"))
    return [
        Planned(Perturbation("pair_bases", bases, GATE_OFFSET), "pair", "collectors", [], "pair"),
        Planned(Perturbation("sink", sink, GATE_OFFSET, CELL_SIDE), "front_end", "collectors", [sink, sink], "gm"),
        Planned(Perturbation("clamp", clamp, GATE_OFFSET, CELL_SIDE), "front_end", "collectors", [clamp, clamp],
                "gm"),
        Planned(Perturbation("sense_load", load, LOAD_STEP, CELL_SIDE), "front_end", "collectors", [load, load],
                "gm"),
        Planned(Perturbation("collector_load", collector, LOAD_STEP), "collector_loads", "collectors",
                [collector, chain(found, pair, "rppd", "c2")], "gm"),
        Planned(Perturbation("inverter_n", inverter_n, GATE_OFFSET), "inverters", "latch",
                [inverter_n, pick(decision, nmos, "g2", ("a2", "f2"))], "gm"),
        Planned(Perturbation("inverter_p", inverter_p, GATE_OFFSET), "inverters", "latch",
                [inverter_p, pick(decision, pmos, "g2", ("a2", "vdd"))], "gm"),
        Planned(Perturbation("hold_n", hold_n, GATE_OFFSET), "hold_switches", "latch",
                [hold_n, pick(decision, nmos, "bal", ("g2", "a2"))], "threshold"),
        Planned(Perturbation("hold_p", hold_p, GATE_OFFSET), "hold_switches", "latch",
                [hold_p, pick(decision, pmos, "bal_n", ("g2", "a2"))], "threshold"),
    ]


def latch_devices(netlist_text):
    """The cross-coupled pair: (XMLN1, XMLN2), (XMLP1, XMLP2), each side's device first."""
    found = devices(netlist_text)
    decision = "kayread_decision"
    nmos = [mos(found, decision, "sg13_lv_nmos", "a2", ("a1", "fl")),
            mos(found, decision, "sg13_lv_nmos", "a1", ("a2", "fl"))]
    pmos = [mos(found, decision, "sg13_lv_pmos", "a2", ("a1", "hl")),
            mos(found, decision, "sg13_lv_pmos", "a1", ("a2", "hl"))]
    return nmos, pmos


def coupling(netlist_text):
    """The two coupling capacitors, from C1 to G1 and from C2 to G2."""
    found = devices(netlist_text)
    return capacitor(found, "kayread_decision", "g1", "c1"), capacitor(found, "kayread_decision", "g2", "c2")


def coupling_capacitance(netlist_text, area_density):
    """C_c of the kit's MIM at the run's density, the two capacitors being drawn alike."""
    first, second = coupling(netlist_text)
    if (first.w, first.l) != (second.w, second.l):
        raise SensitivityError("the two coupling capacitors differ in size")
    return km.mim_capacitance(first.w, first.l, area_density)


# THE READS

FIGURES = ["dout_hist_v", "latch_in_v", "coll_rel_v", "coll_fire_v"]


@dataclasses.dataclass
class Fire:
    latch_in: float             # V, A2 - A1 when the latch fires
    collectors: float           # V, the collectors' change from release to firing


def read_body():
    """The trip read's own deck after its title, which prints the figures at the firing."""
    return trip_search.complete_deck((ROOT / trip_search.READ_DECK).read_text(), trip_search.READ_DECK)


def read(folder, name, header, netlist, includes, resistance, history, vdd):
    text = (f"* perturbed read {name} at {resistance:.6g} Ohm\n" + header + "\n" + netlist + "\n"
            + "".join(f".include {path}\n" for path in includes)
            + trip_search.history_params(resistance, history) + read_body())
    try:
        figures = trip_search.parse_figures(trip_search.run_deck(folder, name, text), FIGURES)
        trip_search.judge_history(figures, vdd, name, history)
    except trip_search.SearchError as error:
        raise SensitivityError(f"read {name}: {error}") from error
    return Fire(figures["latch_in_v"], figures["coll_fire_v"] - figures["coll_rel_v"])


class Runner:
    """The nominal read at the trip, one read 1% of cell resistance above it, and the perturbed reads."""

    def __init__(self, folder, header, netlist, history, vdd):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        trip_search.spiceinit(self.folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).read_text()
        self.includes = trip_search.read_path_includes()
        self.history = history
        self.vdd = vdd

    def plain(self, name, resistance):
        return read(self.folder, name, self.header, self.netlist, self.includes, resistance, self.history, self.vdd)

    def neutraliser(self, resistance, farads):
        netlist = added_capacitor(self.netlist, "kayread_pair", "c2", "b1", farads)
        return read(self.folder, "neutraliser", self.header, netlist, self.includes, resistance, self.history, self.vdd)

    def perturbed(self, change, resistance):
        netlist = perturb(self.netlist, change)
        includes = self.includes
        if change.renamed:
            core = self.folder / f"{change.name}_core.spice"
            core.write_text(core_placing((ROOT / CORE).read_text(), "XCELL", change.renamed))
            includes = [core if path == ROOT / CORE else path for path in includes]
            if core not in includes:
                raise SensitivityError(f"the read path does not include {CORE}")
        return read(self.folder, change.name, self.header, netlist, includes, resistance, self.history, self.vdd)


@dataclasses.dataclass
class Measured:
    found: list                 # km.Sensitivity of each source
    per_pct: float              # V at the bases at firing for 1% of cell conductance
    chain_gain: float           # latch input per volt of collectors' change at firing


def latch_sensitivity(netlist_text, latch_operating, chain_gain, gain):
    """The latch's own offset, which no read shows, as a Sensitivity per mV at the inverter outputs.

    An estimate from the kit's coefficients, not a read: each device's kit sigma at its gm/Id with the latch
    held at its balance point (STB high, inverters held), combined by the NMOS and PMOS gm and referred to the
    bases through the chain gain and the pair gain.
    """
    nmos, pmos = latch_devices(netlist_text)
    sigma = km.latch_offset_mv([km.device_sigma(device, latch_operating) for device in nmos],
                               [km.device_sigma(device, latch_operating) for device in pmos],
                               km.total_gm(nmos[0], latch_operating), km.total_gm(pmos[0], latch_operating))
    return km.Sensitivity("latch_devices", "latch", km.chain_referred(1e-3, chain_gain, gain), sigma)


def measure(runner, trip, gain, temp_c, operating, latch_operating, step=1.01, run=trip_search.concurrently):
    """Sensitivities at the trip, input-referred at the firing, with the slope per 1% of conductance and the
    chain gain of the nominal read and the read 1% above. run takes the reads, which do not wait on each other,
    as calls of no argument and returns their results in order."""
    planned = plan(runner.netlist)
    side = NEUTRALISER_COUNT * NEUTRALISER_FARADS
    reads = run([lambda: runner.plain("nominal", trip), lambda: runner.plain("above", trip * step)]
                + [lambda change=item.change: runner.perturbed(change, trip) for item in planned]
                + [lambda: runner.neutraliser(trip, NEUTRALISER_STEP * side)])
    nominal, above, neutralised = reads[0], reads[1], reads[-1]
    conductance_pct = 100 * (1 / step - 1)
    moved = above.collectors - nominal.collectors
    if moved == 0:
        raise SensitivityError("the read 1% above the trip did not move the collectors at firing")
    per_pct = moved / gain / conductance_pct
    chain_gain = (above.latch_in - nominal.latch_in) / moved
    if not chain_gain > 0:
        raise SensitivityError(f"the latch input falls as the collectors' change at firing rises "
                               f"(chain gain {chain_gain:.4g})")

    found = []
    for item, read in zip(planned, reads[2:-1]):
        if item.reading == "collectors":
            referred = (read.collectors - nominal.collectors) / gain
        else:
            referred = km.chain_referred(read.latch_in - nominal.latch_in, chain_gain, gain)
        if item.kind == "pair":
            sigma = 1e3 * km.pair_offset(temp_c)
        elif item.kind == "threshold":
            sigma = km.switches_sigma(item.counted)
        else:
            sigma = km.devices_sigma(item.counted, operating)
        found.append(km.Sensitivity(item.change.name, item.group, referred / item.change.unit, sigma))

    # the reference resistor against a cell of the same conductance on the matched side
    reference = chain(devices(runner.netlist), "kayread_reference", "rhigh", "rc")
    found.append(km.Sensitivity("reference", "front_end", per_pct, km.devices_sigma([reference], operating)))

    volts_per_pct = (neutralised.collectors - nominal.collectors) / gain / (100 * NEUTRALISER_STEP)
    area_pct = 100 * km.NPN_AREA_SIGMA / NEUTRALISER_COUNT ** 0.5
    found.append(km.Sensitivity("neutraliser", "neutralisers", volts_per_pct, area_pct * 2 ** 0.5))

    found.append(latch_sensitivity(runner.netlist, latch_operating, chain_gain, gain))
    return Measured(found, per_pct, chain_gain)


# OPERATING POINTS

LATCH_PREFIX = "latch_operating"

def queries(device_lists, placements, prefix="operating"):
    """ngspice lines that print gm and Id of each MOS finger of the lists, each line opening with prefix."""
    lines = []
    names = []
    for fingers in device_lists:
        for device in fingers:
            if device.cell not in placements:
                raise SensitivityError(f"no placement of {device.cell} in the model's front end")
            path = f"{placements[device.cell]}.{device.instance}"
            if path in names or device.model not in offset_budget.MOS:
                continue
            names.append(path)
            index = f"{prefix}_{len(names)}"
            vector = f"@n.{path}.n{device.model}"
            lines += [f"let gm_{index} = {vector}[gm]", f"let id_{index} = {vector}[ids]",
                      f'echo "{prefix} {device.cell}.{device.instance} $&gm_{index} $&id_{index}"']
    return "\n".join(lines)


def opvar_lines(netlist_text, placements):
    """The queries of every MOS whose kit sigma a perturbed read takes by gm/Id, held in a read."""
    return queries([fingers for item in plan(netlist_text) if item.kind == "gm" for fingers in item.counted],
                   placements)


def latch_opvar_lines(netlist_text, placements):
    """The queries of the latch's four devices, at its balance point with STB high."""
    nmos, pmos = latch_devices(netlist_text)
    return queries(nmos + pmos, placements, LATCH_PREFIX)


def parse_operating(text, prefix="operating"):
    """gm and Id of each queried MOS, by cell.instance, from the lines that start with prefix."""
    values = {}
    for line in text.splitlines():
        if line.split()[:1] != [prefix]:
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SensitivityError(f"operating-point line not read: {line!r}")
        try:
            gm, current = float(fields[2]), abs(float(fields[3]))
        except ValueError as error:
            raise SensitivityError(f"operating-point line not read: {line!r}") from error
        if not gm > 0 or not current > 0:
            raise SensitivityError(f"operating-point line with no current: {line!r}")
        values[fields[1]] = (gm, current)
    if not values:
        raise SensitivityError(f"the operating-point run printed no gm and Id ({prefix})")
    return values

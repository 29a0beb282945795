"""Perturbed trip reads: the release figure's change for a small known change of one device."""

import dataclasses
import pathlib
import re

from model import kayread_model as km
from tools import offset_budget, trip_search

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL_SIDE = "kayread_sense_path_cell"
CORE = "circuits/kayread_core.spice"
SQUARER_NODE = "xdut.xcore.xsqr.g"
SQUARER_DELAYS = [0.25e-9 * step for step in range(1, 20)]     # after release, all before the STB fall
DECISION_SWING = 20e-3
SUPPLIES = {"vdd", "vss"}

# NEUTRALISERS
# The kit draws the npn13G2 area, which scales its junction capacitance, but the corner models without
# mismatch take no area, so the reads add a capacitor beside the 32 neutralisers of one side instead.
NEUTRALISER_COUNT = 32
NEUTRALISER_FARADS = 0.25 * (2.36e-15 + 1.53e-15)   # cbco and cjc of one Nx=1 device at zero bias
NEUTRALISER_STEP = 0.02                             # of one side's neutralising capacitance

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
    w: float                    # m
    l: float
    line: int

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return frozenset((self.nodes[0], self.nodes[2]))


def devices(text, source="netlist"):
    """Every kit MOS and resistor of the netlist, with the subcircuit that holds it."""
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
        if model not in offset_budget.MOS and model not in ("rppd", "rhigh"):
            continue
        if first != last:
            raise SensitivityError(f"{source}:{first + 1}: {words[0]} runs over several lines")
        params = dict(word.lower().split("=", 1) for word in card.split() if "=" in word)
        if "w" not in params or "l" not in params:
            raise SensitivityError(f"{source}:{first + 1}: {words[0]} has no w or no l")
        found.append(Device(cells[-1] if cells else "", words[0].lower(), model,
                            tuple(node.lower() for node in words[1:-1]),
                            spice_number(params["w"]), spice_number(params["l"]), first))
    return found


def mos(found, cell, model, gate, channel):
    """The fingers of one MOS, picked by gate and by the two nets of its channel."""
    picked = [device for device in found if device.cell == cell and device.model == model
              and device.gate == gate and device.channel == frozenset(channel)]
    if not picked:
        raise SensitivityError(f"no {model} in {cell} with gate {gate} between {' and '.join(sorted(channel))}")
    return picked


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
# A MOS is perturbed by a source in series with its gate, which moves its threshold as delvto does. A width
# change scales the current at every bias instead. The clamp sits in weak inversion while held but runs far
# stronger through the bitline's recharge, so through gm/Id a width change there stood for twice its threshold.

@dataclasses.dataclass
class Perturbation:
    name: str
    devices: list               # the fingers or segments of one device
    amount: float               # V of gate offset for a MOS, a fraction of l for a resistor
    renamed: str = ""           # a copy under this name holds the change

    @property
    def cell(self):
        return self.devices[0].cell

    @property
    def unit(self):
        """The sensitivity's unit: mV of threshold for a MOS, % of resistance for a resistor."""
        return 1e3 * self.amount if self.devices[0].model in offset_budget.MOS else 100 * self.amount


def scaled(card, key, factor):
    pattern = re.compile(rf"(\s{key}=)(\S+)", re.IGNORECASE)
    match = pattern.search(card)
    if not match:
        raise SensitivityError(f"no {key}= on {card.split()[0]}")
    value = spice_number(match.group(2)) * factor
    return card[:match.start(2)] + f"{value:.9g}" + card[match.end(2):]


def gate_moved(card, gate):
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
    if device.model in offset_budget.MOS:
        if len({finger.gate for finger in change.devices}) != 1:
            raise SensitivityError(f"the fingers of {change.name} have different gates")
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


# THE READS

# The squarer's offsets are read on its threshold-set output (G) once the read 1% above the trip has moved G
# by DECISION_SWING more than the nominal read, about where such a read is decided. The later stages'
# share falls with the reading time, so a fixed time would overstate them at skew_fs, where the squarer is slowest.
EXTRA_SAVE = f"save v({SQUARER_NODE})"
EXTRA_MEASURES = [f"meas tran squarer_rel_v find v({SQUARER_NODE}) at=$&t_release"]
for index, delay in enumerate(SQUARER_DELAYS):
    EXTRA_MEASURES += [f"let t_seen_{index} = t_release + {delay:.6g}",
                       f"meas tran squarer_{index:02d}_v find v({SQUARER_NODE}) at=$&t_seen_{index}"]
SQUARER_FIGURES = [f"squarer_{index:02d}_v" for index in range(len(SQUARER_DELAYS))]
FIGURES = ["coll_rel_v", "squarer_rel_v"] + SQUARER_FIGURES


def read_body():
    """The trip read's own deck, with the squarer's stage output read at each delay after release."""
    body = (ROOT / "benches/trip_read.sp").read_text().split("\n", 1)[1]
    lines = body.split("\n")
    tran = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(tran) != 1 or len(ends) != 1:
        raise SensitivityError("the trip read deck has no single tran line and .endc")
    lines = lines[:tran[0]] + [EXTRA_SAVE] + lines[tran[0]:ends[0]] + EXTRA_MEASURES + lines[ends[0]:]
    return "\n".join(lines)


@dataclasses.dataclass
class Release:
    collectors: float           # V at release
    squarer: list               # V, the stage output's move since release at each of SQUARER_DELAYS


def read(folder, name, header, netlist, includes, resistance, neighbours):
    text = (f"* perturbed read {name} at {resistance:.6g} Ohm\n" + header + "\n" + netlist + "\n"
            + "".join(f".include {path}\n" for path in includes)
            + f".param rcell={resistance:.6g} rnb={neighbours:.6g}\n" + read_body())
    try:
        figures = trip_search.parse_figures(trip_search.run_deck(folder, name, text), FIGURES)
    except trip_search.SearchError as error:
        raise SensitivityError(f"read {name}: {error}") from error
    return Release(figures["coll_rel_v"],
                   [figures[figure] - figures["squarer_rel_v"] for figure in SQUARER_FIGURES])


def reading_point(nominal, above, swing=DECISION_SWING):
    """Index into SQUARER_DELAYS, interpolated, where the two reads' stage outputs first part by swing."""
    apart = [abs(high - low) for low, high in zip(nominal, above)]
    for index, value in enumerate(apart):
        if value >= swing:
            if index == 0:
                return 0.0
            return index - 1 + (swing - apart[index - 1]) / (value - apart[index - 1])
    raise SensitivityError(f"the read 1% above the trip moved the squarer by only {max(apart) * 1e3:.1f} mV")


def at_point(values, point):
    index = min(int(point), len(values) - 2)
    fraction = point - index
    return values[index] + fraction * (values[index + 1] - values[index])


def delay_at(point):
    return at_point(SQUARER_DELAYS, point)


def plan(netlist_text):
    """The perturbations, each with its group and the devices whose kit sigma it stands for."""
    found = devices(netlist_text)
    sense, pair, squarer = "kayread_sense_path", "kayread_pair", "kayread_squarer"
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"

    def pick(cell, model, gate, channel):
        return mos(found, cell, model, gate, channel)

    # The reference copy of the sense path is taken at the cell copy's sensitivity, the two sides being matched.
    offset = 1e-3
    sink = pick(sense, nmos, "vstand", ("x", "vss"))
    clamp = pick(sense, nmos, "vclamp", ("x", "sn"))
    load = chain(found, sense, "rppd", "sn")
    collector = chain(found, pair, "rppd", "c1")
    first = pick(squarer, nmos, "c1", ("o", "s"))
    stage_r = pick(squarer, pmos, "o", ("r", "vdd"))
    stage_g = pick(squarer, pmos, "l", ("g", "vdd"))
    return [
        (Perturbation("sink", sink, offset, CELL_SIDE), "front_end", [sink, sink]),
        (Perturbation("clamp", clamp, offset, CELL_SIDE), "front_end", [clamp, clamp]),
        (Perturbation("sense_load", load, 0.005, CELL_SIDE), "front_end", [load, load]),
        (Perturbation("collector_load", collector, 0.005), "collector_loads",
         [collector, chain(found, pair, "rppd", "c2")]),
        (Perturbation("squarer_input", first, offset), "squarer_first",
         [first, pick(squarer, nmos, "c2", ("p", "s")),
          pick(squarer, pmos, "l", ("o", "vdd")), pick(squarer, pmos, "l", ("p", "vdd"))]),
        (Perturbation("squarer_r", stage_r, offset), "squarer_later",
         [stage_r, pick(squarer, nmos, "q", ("r", "rs")),
          pick(squarer, pmos, "p", ("q", "vdd")), pick(squarer, nmos, "q", ("q", "rq"))]),
        (Perturbation("squarer_g", stage_g, offset), "squarer_later",
         [stage_g, pick(squarer, nmos, "r", ("g", "gs"))]),
    ]


class Runner:
    """The nominal read at the trip, one read 1% of cell resistance above it, and the perturbed reads."""

    def __init__(self, folder, header, netlist, neighbours):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        trip_search.spiceinit(self.folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).read_text()
        self.includes = trip_search.read_path_includes()
        self.neighbours = neighbours

    def plain(self, name, resistance):
        return read(self.folder, name, self.header, self.netlist, self.includes, resistance, self.neighbours)

    def neutraliser(self, resistance, farads):
        netlist = added_capacitor(self.netlist, "kayread_pair", "c2", "b1", farads)
        return read(self.folder, "neutraliser", self.header, netlist, self.includes, resistance, self.neighbours)

    def perturbed(self, change, resistance):
        netlist = perturb(self.netlist, change)
        includes = self.includes
        if change.renamed:
            core = self.folder / f"{change.name}_core.spice"
            core.write_text(core_placing((ROOT / CORE).read_text(), "XCELL", change.renamed))
            includes = [core if path == ROOT / CORE else path for path in includes]
            if core not in includes:
                raise SensitivityError(f"the read path does not include {CORE}")
        return read(self.folder, change.name, self.header, netlist, includes, resistance, self.neighbours)


def measure(runner, trip, gain, operating, step=1.01):
    """Sensitivities at the trip, input-referred at release, the release slope per 1% of conductance, and
    the delay after release at which the squarer's output is read."""
    nominal = runner.plain("nominal", trip)
    above = runner.plain("above", trip * step)
    conductance_pct = 100 * (1 / step - 1)
    if above.collectors == nominal.collectors:
        raise SensitivityError("the read 1% above the trip did not move the collectors")
    point = reading_point(nominal.squarer, above.squarer)
    seen = at_point(nominal.squarer, point)
    per_pct = (above.collectors - nominal.collectors) / gain / conductance_pct
    squarer_per_volt = (at_point(above.squarer, point) - seen) / (above.collectors - nominal.collectors)

    found = []
    for change, group, counted in plan(runner.netlist):
        moved = runner.perturbed(change, trip)
        if group.startswith("squarer"):
            collectors = (at_point(moved.squarer, point) - seen) / squarer_per_volt
        else:
            collectors = moved.collectors - nominal.collectors
        sigma = km.devices_sigma(counted, operating)
        found.append(km.Sensitivity(change.name, group, collectors / gain / change.unit, sigma))

    # the reference resistor against a cell of the same conductance on the matched side
    reference = chain(devices(runner.netlist), "kayread_reference", "rhigh", "rc")
    found.append(km.Sensitivity("reference", "front_end", per_pct, km.devices_sigma([reference], operating)))

    side = NEUTRALISER_COUNT * NEUTRALISER_FARADS
    moved = runner.neutraliser(trip, NEUTRALISER_STEP * side)
    volts_per_pct = (moved.collectors - nominal.collectors) / gain / (100 * NEUTRALISER_STEP)
    area_pct = 100 * km.NPN_AREA_SIGMA / NEUTRALISER_COUNT ** 0.5
    found.append(km.Sensitivity("neutraliser", "neutralisers", volts_per_pct, area_pct * 2 ** 0.5))
    return found, per_pct, delay_at(point)


def opvar_lines(netlist_text, placements):
    """ngspice lines that print gm and Id of every MOS that a perturbation counts, held in a read."""
    lines = []
    names = []
    for _, _, counted in plan(netlist_text):
        for fingers in counted:
            for device in fingers:
                path = f"{placements[device.cell]}.{device.instance}"
                if path not in names:
                    names.append(path)
                    if device.model in offset_budget.MOS:
                        index = len(names)
                        prefix = f"@n.{path}.n{device.model}"
                        lines += [f"let gm_{index} = {prefix}[gm]", f"let id_{index} = {prefix}[ids]",
                                  f'echo "operating {device.cell}.{device.instance} $&gm_{index} $&id_{index}"']
    return "\n".join(lines)


def parse_operating(text):
    """gm and Id of each queried MOS, by cell.instance."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("operating "):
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
        raise SensitivityError("the operating-point run printed no gm and Id")
    return values

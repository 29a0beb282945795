"""Trip resistance of one mismatch sample, found on latched DOUT."""

import collections
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# NOMINAL TRIP BY CORNER
# Means over the locked seeds after each history, drawn blocks extracted. The first history's search starts at
# its own, and each later one at the trip before it times the ratio of the two.
NOMINAL_AFTER = {"typical": {"unprogrammed": 489e3, "programmed": 488e3},
                 "slow": {"unprogrammed": 720e3, "programmed": 712e3},
                 "fast": {"unprogrammed": 302e3, "programmed": 316e3},
                 "skew_sf": {"unprogrammed": 568e3, "programmed": 567e3},
                 "skew_fs": {"unprogrammed": 399e3, "programmed": 406e3}}
NOMINAL_TRIP = {corner: trips["unprogrammed"] for corner, trips in NOMINAL_AFTER.items()}

# SEARCH LIMITS
FIRST_SPAN = 0.10      # first reads at the nominal conductance +-10%
CONFIRM_STEP = 0.01    # confirming reads either side of an estimate
RESOLUTION = 1.02      # a 1 and a 0 this close end the bisection
LINEAR_LIMIT = 0.15    # V, latch input still linear in cell conductance
MAX_READS = 12

OPEN_CELL = 1e9
PROGRAMMED_CELL = 50e3
UNPROGRAMMED_CELL = 10e6

# READS BEFORE THE PROBE
# Each probe is read straight after a read of another cell. The unselected cells are open after an
# unprogrammed read and programmed after a programmed one. bit is what the history read must give.
History = collections.namedtuple("History", "name cell neighbours bit")
HISTORIES = (History("unprogrammed", UNPROGRAMMED_CELL, OPEN_CELL, 0),
             History("programmed", PROGRAMMED_CELL, PROGRAMMED_CELL, 1))
# The second history's first reads lie either side of the first history's trip, so close that a 1 and a 0 there
# end its search.
SECOND_SPAN = 0.0099

# a decided read, its latch input (A2 - A1) and collector change from release to firing in volts
Read = collections.namedtuple("Read", "resistance bit latch_in fire")


class SearchError(Exception):
    """The search could not bracket or close on a trip."""


class FailedRead(SearchError):
    """A read that gave no bit: the latch undecided at the STB fall, or DOUT between the rails."""


class NoChainGain(SearchError):
    """Too few reads with the latch input in its linear range to give the chain gain."""


def nominal_trip(corner=None):
    """The nominal trip of a sign-off corner, by default the one that SIGNOFF_CORNER names."""
    corner = os.environ.get("SIGNOFF_CORNER") if corner is None else corner
    if corner is None:
        raise SearchError("no corner for the nominal trip: SIGNOFF_CORNER is not set")
    if corner not in NOMINAL_TRIP:
        raise SearchError(f"no nominal trip for corner {corner!r}; the corners are {', '.join(NOMINAL_TRIP)}")
    return NOMINAL_TRIP[corner]


# ESTIMATES

def interpolate(first, second):
    """Cell resistance where a figure crosses zero, linear in cell conductance.

    Each argument is (resistance, figure).
    """
    (r1, d1), (r2, d2) = first, second
    if d1 == d2:
        return None
    g1, g2 = 1 / r1, 1 / r2
    g0 = g1 - d1 * (g2 - g1) / (d2 - d1)
    return 1 / g0 if g0 > 0 else None


def estimate(first, second):
    """The trip estimated from two reads, at the zero of the latch input."""
    # A latch input past the linear limit has saturated. The collector change at firing stays linear over the
    # whole window, so its zero gives that estimate instead.
    if abs(first.latch_in) <= LINEAR_LIMIT and abs(second.latch_in) <= LINEAR_LIMIT:
        name, values = "latch input", (first.latch_in, second.latch_in)
    else:
        name, values = "collector change at firing", (first.fire, second.fire)
    where = f"between {first.resistance / 1e3:.2f} and {second.resistance / 1e3:.2f} kOhm"
    if first.resistance == second.resistance:
        raise SearchError(f"two reads at {first.resistance / 1e3:.2f} kOhm give no estimate")
    slope = (values[1] - values[0]) / (1 / second.resistance - 1 / first.resistance)
    if not slope > 0:
        raise SearchError(f"the {name} does not rise with cell conductance {where} "
                          f"({values[0] * 1e3:.3f} and {values[1] * 1e3:.3f} mV)")
    guess = interpolate((first.resistance, values[0]), (second.resistance, values[1]))
    if guess is None:
        raise SearchError(f"the {name} {where} crosses zero at no positive conductance")
    return guess


def bracket(reads):
    """The highest resistance read as 1 and the lowest read as 0, either None while missing."""
    ones = [read for read in reads if read.bit == 1]
    zeros = [read for read in reads if read.bit == 0]
    below = max(ones, key=lambda read: read.resistance) if ones else None
    above = min(zeros, key=lambda read: read.resistance) if zeros else None
    if below and above and below.resistance >= above.resistance:
        raise SearchError(f"reads not monotonic: 1 at {below.resistance / 1e3:.2f} kOhm, "
                          f"0 at {above.resistance / 1e3:.2f} kOhm")
    return below, above


def nearest_pair(reads):
    """The two reads that the second estimate rests on.

    These are the nearest 1 and 0 with their latch inputs in the linear range, or else the nearest 1 and 0.
    While no read gave one of the bits, the two reads nearest to the missing side are taken.
    """
    below, above = bracket(reads)
    if below is None or above is None:
        ordered = sorted(reads, key=lambda read: read.resistance, reverse=below is None)
        return ordered[-2:]
    linear = [read for read in reads if abs(read.latch_in) <= LINEAR_LIMIT]
    linear_below, linear_above = bracket(linear)
    if linear_below and linear_above:
        return linear_below, linear_above
    return below, above


# THE SEARCH

def find_trip(read, nominal=None, report=None, max_reads=MAX_READS, span=FIRST_SPAN):
    """The cell resistance at which DOUT flips from 1 to 0.

    read(r) returns (bit, latch input, collector change at firing), or raises FailedRead, which ends the
    search. A programmed cell (low R) reads 1. nominal defaults to the nominal trip of SIGNOFF_CORNER.
    The first two reads lie at the nominal conductance +-span, and end the search if they are a 1 and a 0 within
    RESOLUTION, with the estimate between them.
    Returns (trip, reads). report, a dict if given, receives the final bracket's width in percent and the reads.
    """
    nominal = nominal_trip() if nominal is None else nominal
    if not (isinstance(nominal, (int, float)) and 0 < nominal < math.inf):
        raise SearchError(f"nominal trip {nominal!r} is not a resistance")
    reads = []

    def take(resistance):
        if not 0 < resistance < math.inf:
            raise SearchError(f"no read at {resistance!r} Ohm")
        if len(reads) >= max_reads:
            raise SearchError(f"no trip within {max_reads} reads")
        bit, latch_in, fire = read(resistance)
        where = f"read at {resistance / 1e3:.2f} kOhm"
        if bit not in (0, 1):
            raise SearchError(f"{where} gave bit {bit!r}")
        try:
            latch_in, fire = float(latch_in), float(fire)
        except (TypeError, ValueError):
            raise SearchError(f"{where} gave latch input {latch_in!r} and collector change {fire!r}") from None
        if not (math.isfinite(latch_in) and math.isfinite(fire)):
            raise SearchError(f"{where} gave latch input {latch_in} and collector change {fire}")
        if latch_in * (1 if bit else -1) < -LINEAR_LIMIT:
            raise SearchError(f"{where} gave {bit} with the latch input at {latch_in * 1e3:.1f} mV")
        reads.append(Read(resistance, bit, latch_in, fire))
        bracket(reads)
        return bit

    def implied(resistance):
        below, above = bracket(reads)
        if below and resistance <= below.resistance:
            return 1
        if above and resistance >= above.resistance:
            return 0
        return None

    def confirms(guess):
        for resistance, wanted in ((guess * (1 - CONFIRM_STEP), 1), (guess * (1 + CONFIRM_STEP), 0)):
            bit = implied(resistance)
            if (take(resistance) if bit is None else bit) != wanted:
                return False
        return True

    def done(trip):
        below, above = bracket(reads)
        if report is not None:
            report["bracket_pct"] = 100 * (above.resistance / below.resistance - 1)
            report["reads"] = list(reads)
        return trip, len(reads)

    # FIRST ESTIMATE
    if not (isinstance(span, (int, float)) and 0 < span < 1):
        raise SearchError(f"first span {span!r} is not a fraction")
    take(nominal / (1 + span))
    take(nominal / (1 - span))
    guess = estimate(*reads)
    below, above = bracket(reads)
    if below and above and above.resistance / below.resistance <= RESOLUTION:
        return done(min(max(guess, below.resistance), above.resistance))
    if confirms(guess):
        return done(guess)

    # SECOND ESTIMATE
    # An estimate outside the bracket of the reads so far is not confirmed, since a trip there would
    # contradict a read already taken.
    guess = estimate(*nearest_pair(reads))
    below, above = bracket(reads)
    inside = (below is None or guess > below.resistance) and (above is None or guess < above.resistance)
    if inside and confirms(guess):
        return done(guess)

    # BISECTION
    outward = (1 + max(span, FIRST_SPAN)) / (1 - max(span, FIRST_SPAN))
    while True:
        below, above = bracket(reads)
        if below is None:
            take(min(read.resistance for read in reads) / outward)
        elif above is None:
            take(max(read.resistance for read in reads) * outward)
        elif above.resistance / below.resistance <= RESOLUTION:
            return done(math.sqrt(below.resistance * above.resistance))
        else:
            take(2 / (1 / below.resistance + 1 / above.resistance))


# FIGURES AT FIRING

def fire_at_trip(reads, trip, gain):
    """Collector change at firing, interpolated in cell conductance to the trip and referred to the bases.

    The two reads are the bracket's own: the highest resistance read as 1 and the lowest read as 0.
    """
    below, above = bracket(reads)
    if below is None or above is None:
        raise SearchError("no 1 and 0 around the trip")
    g1, g2 = 1 / below.resistance, 1 / above.resistance
    fraction = (1 / trip - g1) / (g2 - g1)
    return (below.fire + fraction * (above.fire - below.fire)) / gain


def fire_per_pct(reads, trip, gain):
    """Change of the base-referred collector change at firing for 1% of cell conductance at the trip.

    Taken from the first two reads, linear in conductance.
    """
    if len(reads) < 2:
        raise SearchError("two reads needed for the slope at firing")
    first, second = reads[:2]
    slope = (second.fire - first.fire) / (1 / second.resistance - 1 / first.resistance)
    return slope * 0.01 / trip / gain


def chain_gain(reads):
    """Latch input per volt of collector change at firing.

    Taken from the two reads farthest apart in cell conductance with the latch input in its linear range.
    """
    linear = [read for read in reads if abs(read.latch_in) <= LINEAR_LIMIT]
    if len(linear) < 2:
        raise NoChainGain(f"{len(linear)} of {len(reads)} reads had the latch input within "
                          f"{LINEAR_LIMIT * 1e3:.0f} mV, two are needed")
    low = min(linear, key=lambda read: read.resistance)
    high = max(linear, key=lambda read: read.resistance)
    if low.fire == high.fire:
        raise NoChainGain(f"the reads at {low.resistance / 1e3:.2f} and {high.resistance / 1e3:.2f} kOhm "
                          f"had the same collector change")
    gain = (low.latch_in - high.latch_in) / (low.fire - high.fire)
    if not gain > 0:
        raise SearchError(f"the latch input falls as the collector change at firing rises (chain gain {gain:.3g})")
    return gain


# ONE READ IN NGSPICE

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


def parse_figures(text, names):
    found = {}
    garbled = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        name = line.split("=", 1)[0].strip()
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
        elif "=" in line and name in names:
            garbled.setdefault(name, line.strip())
    missing = [name for name in names if name not in found]
    if missing:
        unparsed = "".join(f", {name} printed as {garbled[name]!r}" for name in missing if name in garbled)
        raise SearchError(f"read printed no {', '.join(missing)}{unparsed}")
    return found


def parse_repeated(text, name, count):
    """Every value printed under one name, in the order printed; exactly count of them."""
    values = []
    for line in text.splitlines():
        if line.split("=", 1)[0].strip() != name:
            continue
        match = FIGURE.match(line)
        if not match:
            raise SearchError(f"unparsed line {line.strip()!r}")
        values.append(float(match.group(2)))
    if len(values) != count:
        raise SearchError(f"{len(values)} values of {name}, {count} wanted")
    return values


def parse_read(text):
    """The figures of one trip read, each printed exactly once as a number."""
    figures = {}
    missing = []
    for name in READ_FIGURES:
        printed = [line for line in text.splitlines() if "=" in line and line.split("=", 1)[0].strip() == name]
        if not printed:
            missing.append(name)
            continue
        if len(printed) > 1:
            raise SearchError(f"read printed {name} {len(printed)} times")
        match = FIGURE.match(printed[0])
        if not match:
            raise SearchError(f"unparsed figure {printed[0].strip()!r}")
        figures[name] = float(match.group(2))
    if missing:
        raise SearchError(f"read printed no {', '.join(missing)}")
    return figures


def spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


READ_PATH_INCLUDES = ["circuits/kayread_core.spice", "circuits/kayread_read_path.spice",
                      "benches/kayread_bitline.spice", "benches/kayread_control_buffers.spice",
                      "benches/kayread_ibias_source.spice"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
READ_DECK = "benches/trip_read.sp"


def read_path_includes():
    """The read path above its leaf cells, its bench-side fixtures and the kit's standard cells."""
    return [ROOT / path for path in READ_PATH_INCLUDES] + [pathlib.Path(os.environ["PDK_ROOT"]) / STDCELLS]


def compose_deck(deck, header, netlist, includes=None, params=None):
    """A bench deck on a run's own header and cells, its own .include lines replaced by the read path's.

    String parameters replace $NAME in the body, numbers become .param lines.
    """
    params = params or {}
    includes = read_path_includes() if includes is None else includes
    title, body = (ROOT / deck).read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    for key, value in params.items():
        if isinstance(value, str):
            body = body.replace(f"${key}", value)
    return (title + "\n" + header + "\n" + netlist + "\n"
            + "".join(f".include {path}\n" for path in includes)
            + "".join(f".param {key}={value:.6g}\n" for key, value in params.items()
                      if isinstance(value, float))
            + body + "\n")


def pair_gain(folder, header, netlist, includes=None):
    """gm*Rc of the pair from benches/pair_gain.sp, on the header and cells of the run that asks for it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    stdout = run_deck(folder, "run", compose_deck("benches/pair_gain.sp", header, netlist, includes))
    gain = parse_figures(stdout, ["gain"])["gain"]
    if not math.isfinite(gain) or gain <= 0:
        raise SearchError(f"pair gain of {gain} from {folder}")
    return gain


def error_lines(text, count=3):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return ", with no error output"
    return ", its error output begins: " + " / ".join(lines[:count])


# The extracted npn13G2 has been seen to stop in its operating point on a NaN from its temperature limit
# and then to run through the same deck on a second try, and to stop a 1e-3 run on a timestep too small that a
# 1e-4 run passes. A deck that stops is run once more, without its own looser tolerance and step.
ATTEMPTS = 2
STRICT_STEP = "100p"
OWN_TOLERANCE = re.compile(r"^\.option reltol=\S+[ \t]*\n", re.MULTILINE)
TRANSIENT = re.compile(r"^([ \t]*tran[ \t]+)\S+", re.MULTILINE)


def strict(text):
    """A deck with its own looser tolerance line dropped, so that the header's holds, and each transient's step
    at 100 ps, which is also its largest step where it names none. The header's option line, which sets more
    than the tolerance, stays."""
    return TRANSIENT.sub(lambda match: match.group(1) + STRICT_STEP, OWN_TOLERANCE.sub("", text))


def ngspice(folder, name, text, attempts=ATTEMPTS):
    """Write NAME.sp into the folder, run it in ngspice batch mode beside NAME.log, and return stdout and stderr.

    A run that stops is run again, up to attempts runs in all, and each stop is printed with its cause.
    """
    folder = pathlib.Path(folder)
    deck = f"{folder.name}/{name}.sp"
    try:
        (folder / f"{name}.sp").write_text(text)
    except OSError as error:
        raise SearchError(f"{deck}: {error}") from None
    for attempt in range(1, attempts + 1):
        if attempt > 1:
            (folder / f"{name}.sp").write_text(strict(text))
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                  errors="replace")
            (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        except OSError as error:
            raise SearchError(f"{deck}: {error}") from None
        if done.returncode == 0:
            return done.stdout, done.stderr
        stop = f"ngspice failed on {deck} (exit {done.returncode}){error_lines(done.stderr)}"
        if attempt < attempts:
            print(f"{stop}; run {attempt} of {attempts}, running it again at the header's tolerance", flush=True)
    raise SearchError(stop)


# DECKS SIDE BY SIDE
# A bench whose decks do not wait on each other runs up to this many ngspice processes at once, each on one
# thread. Sign-off runs each corner as its own process, so four keeps two corners on the machine's 8 cores.
DECK_WORKERS = 4


def concurrently(calls, workers=DECK_WORKERS):
    """The results of calls, each a function of no argument, in their order, up to workers of them at a time.

    Every call runs to its end; then the first error in the calls' order is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def run_deck(folder, name, text):
    """Write NAME.sp into the folder, run it in ngspice batch mode beside NAME.log, and return its output."""
    return ngspice(folder, name, text)[0]


def complete_deck(text, source):
    """A deck's body after its title line, refused if its control section or a read figure is missing."""
    lines = [line.strip().lower() for line in text.splitlines()]
    body = text.split("\n", 1)[1] if "\n" in text else ""
    wanted = [".control", ".endc", ".end"]
    missing = [card for card in wanted if card not in lines]
    missing += [name for name in READ_FIGURES if not re.search(rf"\b{name}\b", body)]
    if missing:
        raise SearchError(f"{source} is incomplete: no {', '.join(missing)}")
    return body


def complete_cells(text, source):
    opened = len(re.findall(r"(?im)^\s*\.subckt\b", text))
    closed = len(re.findall(r"(?im)^\s*\.ends\b", text))
    if not opened or opened != closed:
        raise SearchError(f"{source} is incomplete: {opened} .subckt and {closed} .ends lines")
    return text


class NgspiceRead:
    """One timed read of the read path at a cell resistance, straight after a history read, in its own folder.

    Each read is kept in records as a Read, and printed after label, which tells apart searches that run side by
    side.
    """

    def __init__(self, folder, header, netlist, history, vdd, includes=None, gain=None, label=""):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).read_text()
        self.includes = read_path_includes() if includes is None else list(includes)
        self.body = complete_deck((ROOT / READ_DECK).read_text(), READ_DECK)
        self.history = history
        self.vdd = vdd
        self.gain = gain
        self.label = label
        self.count = 0
        self.records = []
        self.cells = None
        spiceinit(self.folder)

    def included(self):
        """The include lines of every read, with the working tree's files copied in at the first read."""
        # The working tree can be edited or checked out while a long run lasts. Its files are copied into the
        # decks once per sample, so that every read of the sample simulates one circuit and none meets a file
        # half written. The kit's files and the run's own copies stay as .include lines.
        if self.cells is None:
            folder = self.folder.resolve()
            parts = []
            for path in map(pathlib.Path, self.includes):
                place = path.resolve()
                if place.is_relative_to(ROOT) and not place.is_relative_to(folder):
                    try:
                        text = path.read_text()
                    except OSError as error:
                        raise SearchError(f"{path} not read: {error}") from None
                    parts.append(f"* {path}\n" + complete_cells(text, path) + "\n")
                else:
                    parts.append(f".include {path}\n")
            self.cells = "".join(parts)
        return self.cells

    def simulate(self, resistance):
        """The figures of one read, judged by nobody."""
        self.count += 1
        name = f"read_{self.count:02d}"
        text = (f"* trip read {self.count} at {resistance:.6g} Ohm\n"
                + self.header + "\n" + self.netlist + "\n" + self.included()
                + history_params(resistance, self.history)
                + self.body)
        stdout, stderr = ngspice(self.folder, name, text)
        try:
            return parse_read(stdout)
        except SearchError as error:
            raise SearchError(f"{self.folder.name}/{name}.sp: {error}{error_lines(stderr)}") from None

    def __call__(self, resistance):
        figures = self.simulate(resistance)
        judge_history(figures, self.vdd, self.count, self.history)
        bit = judge_read(figures, self.vdd, self.count, resistance)
        fire = figures["coll_fire_v"] - figures["coll_rel_v"]
        self.records.append(Read(resistance, bit, figures["latch_in_v"], fire))
        referred = f" ({fire / self.gain * 1e3:.4f} mV at the bases)" if self.gain else ""
        print(f"{self.label}read {self.count}: rcell = {resistance / 1e3:.2f} k, bit {bit}, "
              f"latch input {figures['latch_in_v'] * 1e3:.2f} mV, "
              f"collectors {fire * 1e3:.3f} mV at firing{referred}", flush=True)
        return bit, figures["latch_in_v"], fire


READ_FIGURES = ["dout_hist_v", "latch_in_v", "coll_rel_v", "coll_fire_v", "diff_v", "dout_v", "output_high_v"]


def history_params(resistance, history):
    """The .param line of a probe at a resistance after a history read."""
    return f".param rcell={resistance:.6g} rhist={history.cell:.6g} rnb={history.neighbours:.6g}\n"


def judge_history(figures, vdd, count, history):
    """A history read that did not give its own bit at the access time is a FailedRead."""
    level = figures["dout_hist_v"]
    bit = 1 if level > vdd / 2 else 0
    if 0.1 * vdd < level < 0.9 * vdd or bit != history.bit:
        raise FailedRead(f"read {count}: the history read of {history.cell / 1e3:.6g} kOhm left DOUT at "
                         f"{level:.3f} V, not {history.bit}")


def judge_read(figures, vdd, count, resistance):
    """The bit of one trip read, or a FailedRead naming the read and what was undecided."""
    where = f"read {count} at {resistance / 1e3:.2f} kOhm"
    highest = figures["output_high_v"]
    if not highest > vdd / 2:
        raise FailedRead(f"{where}: neither D nor DB high at the STB fall (highest {highest:.3f} V)")
    level = figures["dout_v"]
    if 0.1 * vdd < level < 0.9 * vdd:
        raise FailedRead(f"{where}: DOUT undecided at {level:.3f} V at the access time")
    return 1 if level > vdd / 2 else 0


def history_ratio(before, after, corner=None):
    """The nominal trip after one history over that after another, at SIGNOFF_CORNER, or 1 off the table."""
    corner = os.environ.get("SIGNOFF_CORNER") if corner is None else corner
    nominal = NOMINAL_AFTER.get(corner, {})
    if before.name in nominal and after.name in nominal:
        return nominal[after.name] / nominal[before.name]
    return 1.0


def search_after(folder, header, netlist, history, vdd, gain, includes, nominal, span):
    """The trip after one history, with its figures at the latch firing, printed under that history's name."""
    print(f"after a {history.cell / 1e3:.6g} kOhm read, unselected cells at {history.neighbours / 1e3:.6g} kOhm",
          flush=True)
    read = NgspiceRead(folder, header, netlist, history, vdd, includes=includes, gain=gain)
    report = {}
    trip, reads = find_trip(read, nominal=nominal, report=report, span=span)
    fire = fire_at_trip(read.records, trip, gain)
    per_pct = fire_per_pct(read.records, trip, gain)
    try:
        chain, no_chain = chain_gain(read.records), None
    except NoChainGain as error:
        chain, no_chain = None, str(error)
    name = history.name
    print(f"trip_kohm = {trip / 1e3:.2f}")
    print(f"trip_after_{name}_kohm = {trip / 1e3:.2f}")
    print(f"reads_after_{name} = {reads}")
    print(f"bracket_after_{name}_pct = {report['bracket_pct']:.3f}")
    print(f"fire_in_after_{name}_mv = {fire * 1e3:.4f}")
    if chain is None:
        print(f"chain gain after the {name} read not given: {no_chain}")
    else:
        print(f"chain_gain_after_{name} = {chain:.3f}")
    print(f"fire_in_after_{name}_mv_per_pct = {per_pct * 1e3:.4f}", flush=True)
    return trip


def search(folder, header, netlist, vdd, includes=None, nominal=None, histories=HISTORIES):
    """The trip search of one sample after each history, printed as the trip bench prints it.

    The first history's search starts at nominal, by default the nominal trip of SIGNOFF_CORNER, and each later
    one at the trip before it. Returns 0, or 1 after naming what failed.
    """
    folder = pathlib.Path(folder)
    trips = {}
    try:
        nominal = nominal_trip() if nominal is None else nominal
        print(f"nominal trip {nominal / 1e3:.6g} kOhm", flush=True)
        gain = pair_gain(folder / "pair_gain", pathlib.Path(header).read_text(), pathlib.Path(netlist).read_text(),
                         includes)
        print(f"pair_gain = {gain:.4f}", flush=True)
        start, span = nominal, FIRST_SPAN
        for index, history in enumerate(histories):
            if index:
                start = trips[histories[index - 1].name] * history_ratio(histories[index - 1], history)
            where = folder / f"after_{history.name}"
            where.mkdir(parents=True, exist_ok=True)
            trips[history.name] = search_after(where, header, netlist, history, vdd, gain, includes, start, span)
            span = SECOND_SPAN
    except SearchError as error:
        print(f"trip search failed: {error}", file=sys.stderr)
        return 1
    if "unprogrammed" in trips and "programmed" in trips:
        shift = 100 * (trips["unprogrammed"] / trips["programmed"] - 1)
        print(f"trip_history_shift_pct = {shift:.2f}")
    return 0


def main():
    return search(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    sys.exit(main())

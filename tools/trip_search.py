"""Trip resistance of one mismatch sample, found on latched DOUT."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SEARCH LIMITS
FIRST_LOW = 250e3      # the specification's window, read first
FIRST_HIGH = 800e3
START_STEP = 0.02      # bracket around the interpolated trip
RESOLUTION = 1.01      # reads 1% apart must differ
MAX_READS = 24

OPEN_CELL = 1e9
PROGRAMMED_CELL = 50e3


class SearchError(Exception):
    """The search could not bracket or close on a trip."""


class FailedRead(SearchError):
    """A read that gave no bit: the squarer undecided at the STB fall, or DOUT between the rails."""


def interpolate(first, second):
    """Cell resistance where the base differential crosses zero, linear in cell conductance.

    Each argument is (resistance, differential).
    """
    (r1, d1), (r2, d2) = first, second
    if d1 == d2:
        return None
    g1, g2 = 1 / r1, 1 / r2
    g0 = g1 - d1 * (g2 - g1) / (d2 - d1)
    return 1 / g0 if g0 > 0 else None


def find_trip(read, low=FIRST_LOW, high=FIRST_HIGH, step=START_STEP,
              resolution=RESOLUTION, max_reads=MAX_READS, report=None):
    """Bracket and bisect the cell resistance at which DOUT flips from 1 to 0.

    read(r) returns (bit, differential), or raises FailedRead. A programmed cell (low R) reads 1.
    A failed read is never a bit. Failed reads mark the stretch where the squarer does not decide in
    time, and the search closes the decided reads on that stretch from both sides to the resolution.
    Returns (trip, reads), trip being the geometric centre of the last bracket of decided reads; report,
    a dict if given, receives the bracket's width in percent.
    """
    results = {}
    failed = []

    def take(resistance):
        if len(results) + len(failed) >= max_reads:
            raise SearchError(f"no trip within {max_reads} reads")
        try:
            bit, differential = read(resistance)
        except FailedRead as error:
            print(f"failed read, no bit: {error}", flush=True)
            failed.append(resistance)
            return None
        if bit not in (0, 1):
            raise SearchError(f"read at {resistance:.4g} gave bit {bit!r}")
        results[resistance] = (bit, differential)
        return bit

    def bracket():
        ones = [r for r, (bit, _) in results.items() if bit == 1]
        zeros = [r for r, (bit, _) in results.items() if bit == 0]
        below = max(ones) if ones else None
        above = min(zeros) if zeros else None
        if below is not None and above is not None and below >= above:
            raise SearchError(f"reads not monotonic: 1 at {below:.4g}, 0 at {above:.4g}")
        return below, above

    def done(below, above):
        if report is not None:
            report["bracket_pct"] = 100 * (above / below - 1)
        return math.sqrt(below * above), len(results) + len(failed)

    take(low)
    take(high)
    guess = None
    if low in results and high in results:
        guess = interpolate((low, results[low][1]), (high, results[high][1]))
    if guess is None or not math.isfinite(guess):
        guess = math.sqrt(low * high)

    # BRACKET
    below, above = bracket()
    if below is None or above is None:
        span = 1.5
        while below is None or above is None:
            tried = list(results) + failed
            take(min(tried) / span if below is None else max(tried) * span)
            below, above = bracket()
    else:
        for candidate in (guess * (1 - step), guess * (1 + step)):
            if below < candidate < above:
                take(candidate)
                below, above = bracket()

    # BISECT
    # Inside a bracket that holds failed reads, each undecided stretch is narrowed from both ends until
    # decided reads lie within the resolution of it.
    while True:
        inside = [r for r in failed if below < r < above]
        if not inside:
            if above / below <= resolution:
                return done(below, above)
            candidate = math.sqrt(below * above)
        elif min(inside) / below > resolution:
            candidate = math.sqrt(below * min(inside))
        elif above / max(inside) > resolution:
            candidate = math.sqrt(max(inside) * above)
        else:
            return done(below, above)
        take(candidate)
        below, above = bracket()


# ONE READ IN NGSPICE

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError(f"read printed no {', '.join(missing)}")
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


def spiceinit(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


READ_PATH_INCLUDES = ["circuits/kayread_core.spice", "circuits/kayread_read_path.spice",
                      "benches/kayread_bitline.spice", "benches/kayread_control_buffers.spice",
                      "benches/kayread_ibias_source.spice"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def run_deck(folder, name, text):
    """Write NAME.sp into the folder, run it in ngspice batch mode beside NAME.log, and return its output."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SearchError(f"ngspice failed on {folder.name}/{name}.sp (exit {done.returncode})")
    return done.stdout


class NgspiceRead:
    """One timed read of the read path at a cell resistance, in its own folder.

    Each read is kept in records as (resistance, bit, base differential at STB, collector differential at
    release), in volts.
    """

    def __init__(self, folder, header, netlist, neighbours, vdd, includes=None, gain=None):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).read_text()
        self.includes = read_path_includes() if includes is None else list(includes)
        self.body = (ROOT / "benches/trip_read.sp").read_text().split("\n", 1)[1]
        self.neighbours = neighbours
        self.vdd = vdd
        self.gain = gain
        self.count = 0
        self.records = []
        spiceinit(self.folder)

    def simulate(self, resistance):
        """The figures of one read, judged by nobody."""
        self.count += 1
        text = (f"* trip read {self.count} at {resistance:.6g} Ohm\n"
                + self.header + "\n" + self.netlist + "\n"
                + "".join(f".include {path}\n" for path in self.includes)
                + f".param rcell={resistance:.6g} rnb={self.neighbours:.6g}\n"
                + self.body)
        stdout = run_deck(self.folder, f"read_{self.count:02d}", text)
        return parse_figures(stdout, READ_FIGURES)

    def __call__(self, resistance):
        figures = self.simulate(resistance)
        bit = judge_read(figures, self.vdd, self.count, resistance)
        self.records.append((resistance, bit, figures["diff_v"], figures["coll_rel_v"]))
        referred = f" ({figures['coll_rel_v'] / self.gain * 1e3:.3f} mV at the bases)" if self.gain else ""
        print(f"read {self.count}: rcell = {resistance / 1e3:.2f} k, bit {bit}, "
              f"base {figures['diff_v'] * 1e3:.3f} mV at STB, "
              f"collectors {figures['coll_rel_v'] * 1e3:.3f} mV at release{referred}", flush=True)
        return bit, figures["diff_v"]


READ_FIGURES = ["dout_v", "diff_v", "coll_rel_v", "output_high_v"]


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


# COLLECTORS AT RELEASE

def release_at_trip(records, trip, gain):
    """Input-referred collector differential at release, interpolated in cell conductance to the trip.

    The two reads are the bracket's own: the highest resistance that read 1 and the lowest that read 0.
    """
    ones = [record for record in records if record[1] == 1]
    zeros = [record for record in records if record[1] == 0]
    if not ones or not zeros:
        raise SearchError("no bracket of a 1 and a 0 around the trip")
    below = max(ones, key=lambda record: record[0])
    above = min(zeros, key=lambda record: record[0])
    g1, g2 = 1 / below[0], 1 / above[0]
    fraction = (1 / trip - g1) / (g2 - g1)
    return (below[3] + fraction * (above[3] - below[3])) / gain


def release_per_pct(records, trip, gain):
    """Change of the input-referred collector differential at release for 1% of cell conductance at the trip.

    Taken from the first two reads, linear in conductance.
    """
    if len(records) < 2:
        raise SearchError("two reads needed for the release slope")
    (r1, _, _, c1), (r2, _, _, c2) = records[:2]
    slope = (c2 - c1) / (1 / r2 - 1 / r1)
    return slope * 0.01 / trip / gain


def neighbours_for(temp):
    """Unselected cells that push the trip toward the nearer limit.

    Hot, rhigh is low and the trip sits near the lower limit, where leakage would help it: open cells.
    Cold, the trip sits near the upper limit, where programmed cells' leakage pushes it further up.
    """
    return OPEN_CELL if temp > 27 else PROGRAMMED_CELL


def search(folder, header, netlist, neighbours, vdd, includes=None):
    """The trip search of one sample, with its figures at the release, printed as the trip bench prints them.

    Returns 0, or 1 after naming what failed.
    """
    folder = pathlib.Path(folder)
    print(f"unselected cells at {neighbours / 1e3:.6g} kOhm", flush=True)
    try:
        gain = pair_gain(folder / "pair_gain", pathlib.Path(header).read_text(), pathlib.Path(netlist).read_text(),
                         includes)
        read = NgspiceRead(folder, header, netlist, neighbours, vdd, includes=includes, gain=gain)
        report = {}
        trip, reads = find_trip(read, report=report)
        release = release_at_trip(read.records, trip, gain)
        per_pct = release_per_pct(read.records, trip, gain)
    except SearchError as error:
        print(f"trip search failed: {error}", file=sys.stderr)
        return 1
    print(f"trip_kohm = {trip / 1e3:.2f}")
    print(f"trip_reads = {reads}")
    print(f"trip_bracket_pct = {report['bracket_pct']:.3f}")
    print(f"pair_gain = {gain:.4f}")
    print(f"release_in_mv = {release * 1e3:.4f}")
    print(f"release_in_mv_per_pct = {per_pct * 1e3:.4f}")
    return 0


def main():
    neighbours = float(os.environ.get("SIGNOFF_RNB", neighbours_for(float(os.environ["SIGNOFF_TEMP"]))))
    return search(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  neighbours, float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the Kayread benches, from the waveforms each deck writes into its run folder."""

import os
import pathlib
import sys

from tools import trip_search, waveform
from tools.trip_search import SearchError
from tools.waveform import MeasureError

# 50 k, 1 M, 10 M, 200 k, 200 k, 10 M, 1 M, 50 k
PATTERN_OHMS = [50e3, 1e6, 10e6, 200e3, 200e3, 10e6, 1e6, 50e3]
PROGRAMMED_MAX = 480e3  # below the reference a cell reads 1

POWERDOWN_WINDOW = 100e-9

LATCH_OUTPUTS = ["v(xdut.xcore.d)", "v(xdut.xcore.db)"]


def expected_bit(ohms):
    return 1 if ohms < PROGRAMMED_MAX else 0


# PAIR GAIN OF THE SAME RUN

def run_header(deck_text):
    """The corner and sample lines that signoff puts ahead of the cells in a run's deck."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            if index < 2:
                break
            return "\n".join(lines[:index]) + "\n"
    raise MeasureError("the run's deck has no header ahead of its cells")


def same_run_gain(folder):
    """benches/pair_gain.sp on the header and cells of the deck run in the folder.

    The header comes from the run's own deck, because signoff names a header file for a post but writes
    none beside a deck run.
    """
    try:
        header = run_header((folder / "run.sp").read_text())
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return trip_search.pair_gain(folder / "pair_gain", header, netlist)
    except (OSError, SearchError) as error:
        raise MeasureError(f"no pair gain: {error}") from error


def run_figures(folder, name, count):
    try:
        return trip_search.parse_repeated((folder / "run.log").read_text(), name, count)
    except (OSError, SearchError) as error:
        raise MeasureError(f"run.log: {error}") from error


def worst_margin(values, bits):
    """Smallest collector differential in the direction of each read's own cell."""
    if len(values) != len(bits):
        raise MeasureError(f"{len(values)} differentials for {len(bits)} reads")
    return min(value if bit == 1 else -value for value, bit in zip(values, bits))


# BENCHES

def pattern(folder, vdd, gain):
    names = ["v(dout)", "v(valid)", "v(stb)"] + LATCH_OUTPUTS
    data = waveform.read_wrdata(folder / "pattern.data", names)
    bits, failures = waveform.read_bits(data["time"], data["v(dout)"], data["v(valid)"], vdd,
                                        data["v(stb)"], [data[name] for name in LATCH_OUTPUTS])
    expected = [expected_bit(ohms) for ohms in PATTERN_OHMS]
    for index, reason in failures:
        print(f"read {index + 1} of {len(bits)} (cell {index}) failed: {reason}")
    print("bits read: " + "".join("x" if bit is None else str(bit) for bit in bits))
    correct = waveform.bits_correct(bits, expected)
    fired = [value / gain for value in run_figures(folder, "coll_fire_mv", len(PATTERN_OHMS))]
    return {"bits_correct": correct, "pair_gain": gain, "fire_in_mv": fired,
            "worst_fire_in_mv": worst_margin(fired, expected)}


def settle(folder, gain):
    fired = run_figures(folder, "coll_fire_mv", 1)[0]
    return {"pair_gain": gain, "fire_in_mv": fired / gain}


def access(folder, vdd, rcell):
    names = ["v(read_en)", "v(dout)", "v(stb)", "v(bal_n)"] + LATCH_OUTPUTS
    data = waveform.read_wrdata(folder / "access.data", names)
    time, read_en = data["time"], data["v(read_en)"]
    seconds = waveform.access_time(time, read_en, data["v(dout)"], vdd, expect=expected_bit(rcell))
    # The latch pulls D and DB low again when STB falls, so the read ends there.
    margin = waveform.decision_margin(time, read_en, [data[name] for name in LATCH_OUTPUTS],
                                      data["v(stb)"], vdd, balance=data["v(stb)"])
    return {"access_ns": seconds * 1e9, "decision_before_stb_fall_ns": margin * 1e9}


def active(folder, vdd):
    data = waveform.read_wrdata(folder / "active.data", ["i(vdd)", "v(valid)"])
    valid = waveform.crossings(data["time"], data["v(valid)"], vdd / 2, +1)
    if len(valid) < 3:
        raise MeasureError(f"{len(valid)} reads in the active run, three wanted")
    # whole read periods between the first and the last valid edge
    amps = -waveform.mean_between(data["time"], data["i(vdd)"], valid[0], valid[-1])
    return {"idd_ua": amps * 1e6, "reads_averaged": len(valid) - 1}


def powerdown(folder, vdd):
    data = waveform.read_wrdata(folder / "powerdown.data", ["i(vdd)", "v(en)"])
    time = data["time"]
    falls = waveform.crossings(time, data["v(en)"], vdd / 2, -1)
    if not falls:
        raise MeasureError("EN never falls")
    stop = time[-1]
    if stop - falls[-1] < 1e-6 + POWERDOWN_WINDOW:
        raise MeasureError(f"only {(stop - falls[-1]) * 1e9:.0f} ns in power-down, 1100 ns wanted")
    amps = -waveform.mean_between(time, data["i(vdd)"], stop - POWERDOWN_WINDOW, stop)
    return {"idd_na": amps * 1e9}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tools.posts BENCH", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = argv[1]
    try:
        if bench == "pattern":
            figures = pattern(folder, vdd, same_run_gain(folder))
        elif bench == "settle":
            figures = settle(folder, same_run_gain(folder))
        elif bench == "access":
            figures = access(folder, vdd, float(os.environ["SIGNOFF_RCELL"]))
        elif bench == "active":
            figures = active(folder, vdd)
        elif bench == "powerdown":
            figures = powerdown(folder, vdd)
        else:
            print(f"no bench {bench}", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

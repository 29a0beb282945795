"""Waveform measurements for the Kayread benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# WRDATA FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the names asked for, plus 'time'.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")

    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not a number")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for name, key in zip(names, wanted):
        columns[name] = table[:, header.index(key)]
    return columns


# CROSSINGS

def crossings(time, value, level, edge, after=-math.inf):
    """Times where value crosses level on a rising (+1) or falling (-1) edge, after a given time."""
    if edge not in (1, -1):
        raise ValueError("edge must be +1 or -1")
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if rising != (edge == 1):
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at > after:
            found.append(at)
    return found


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not start < stop:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


# READ FIGURES

def output_high(level, vdd):
    return level > vdd / 2


def strobe_falls(time, strobe, vdd, after=-math.inf):
    """Falling edge of each strobe pulse that rises after the given time."""
    falls = []
    for rise in crossings(time, strobe, vdd / 2, +1, after=after):
        later = crossings(time, strobe, vdd / 2, -1, after=rise)
        if not later:
            raise MeasureError(f"the strobe that rises at {rise * 1e9:.2f} ns never falls")
        falls.append(later[0])
    return falls


def read_bits(time, dout, valid, vdd, strobe, outputs):
    """DOUT as read 1 ns after each valid rise, with the squarer outputs checked at the strobe's fall.

    Returns (bits, failures): a failed read stands as None in bits and as (index, reason) in failures.
    Each read has exactly one strobe pulse, and read k is paired with the k-th one.
    """
    rises = crossings(time, valid, vdd / 2, +1)
    falls = strobe_falls(time, strobe, vdd)
    if len(falls) != len(rises):
        raise MeasureError(f"{len(falls)} strobes for {len(rises)} valid pulses")
    bits, failures = [], []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        highest = max(value_at(time, output, fall) for output in outputs)
        level = value_at(time, dout, rise + 1e-9)
        if not output_high(highest, vdd):
            reason = f"neither D nor DB high at the STB fall ({fall * 1e9:.2f} ns, highest {highest:.3f} V)"
        elif 0.1 * vdd < level < 0.9 * vdd:
            reason = f"DOUT undecided ({level:.3f} V) at {(rise + 1e-9) * 1e9:.2f} ns"
        else:
            bits.append(1 if level > vdd / 2 else 0)
            continue
        bits.append(None)
        failures.append((index, reason))
    return bits, failures


def bits_correct(read, expected):
    """Count of reads equal to the expected pattern; a failed read (None) is not correct.

    A missing or extra read is an error.
    """
    if len(read) != len(expected):
        raise MeasureError(f"{len(read)} reads for a pattern of {len(expected)}")
    return sum(1 for got, want in zip(read, expected) if got is not None and got == want)


def access_time(time, read_en, dout, vdd, expect, edge_index=-1):
    """Read enable to DOUT crossing VDD/2 in the expected direction.

    The timed read is the one started by the chosen rising edge of read_en (the last by default).
    DOUT must start within 10% of the opposite rail, so that only the read's own crossing is timed.
    """
    starts = crossings(time, read_en, vdd / 2, +1)
    if not starts:
        raise MeasureError("read_en never rises")
    start = starts[edge_index]

    before = value_at(time, dout, start)
    if expect == 1 and before > 0.1 * vdd:
        raise MeasureError(f"DOUT is at {before:.3f} V, not low, when the read to 1 starts")
    if expect == 0 and before < 0.9 * vdd:
        raise MeasureError(f"DOUT is at {before:.3f} V, not high, when the read to 0 starts")

    edge = +1 if expect == 1 else -1
    after = crossings(time, dout, vdd / 2, edge, after=start)
    if not after:
        raise MeasureError("DOUT never crosses in the expected direction")
    return after[0] - start


def decision_margin(time, read_en, outputs, strobe, vdd, balance=None):
    """STB fall less the last crossing of any squarer output in the read, negative for a late decision.

    The read is the one started by the last rising edge of read_en. It ends where the squarer is balanced
    again (BAL_N falling after the strobe rises), because the balance pulls both outputs low and that fall
    is no decision. Without a balance signal it ends with the run. An output that never crosses within the
    read decided at the read_en edge.
    """
    starts = crossings(time, read_en, vdd / 2, +1)
    if not starts:
        raise MeasureError("read_en never rises")
    start = starts[-1]
    strobes = crossings(time, strobe, vdd / 2, +1, after=start)
    if not strobes:
        raise MeasureError("no strobe after the last read_en edge")
    fall = strobe_falls(time, strobe, vdd, after=start)[0]

    highest = max(value_at(time, output, fall) for output in outputs)
    if not output_high(highest, vdd):
        raise MeasureError(f"neither output is high at the STB fall (highest {highest:.3f} V)")

    end = math.inf
    if balance is not None:
        rebalance = crossings(time, balance, vdd / 2, -1, after=strobes[0])
        if rebalance:
            end = rebalance[0]

    decided = start
    for output in outputs:
        for edge in (+1, -1):
            moves = [at for at in crossings(time, output, vdd / 2, edge, after=start) if at < end]
            if moves:
                decided = max(decided, moves[-1])
    return fall - decided

"""Figures of the Kayread benches, from the waveforms each deck writes into its run folder."""

import os
import pathlib
import sys

from tools import waveform
from tools.waveform import MeasureError

# 50 k, 1 M, 10 M, 200 k, 200 k, 10 M, 1 M, 50 k
PATTERN_OHMS = [50e3, 1e6, 10e6, 200e3, 200e3, 10e6, 1e6, 50e3]
PROGRAMMED_MAX = 480e3  # below the reference a cell reads 1

POWERDOWN_WINDOW = 100e-9


def expected_bit(ohms):
    return 1 if ohms < PROGRAMMED_MAX else 0


def pattern(folder, vdd):
    data = waveform.read_wrdata(folder / "pattern.data", ["v(dout)", "v(valid)"])
    bits = waveform.read_bits(data["time"], data["v(dout)"], data["v(valid)"], vdd)
    expected = [expected_bit(ohms) for ohms in PATTERN_OHMS]
    print("bits read: " + "".join(str(bit) for bit in bits))
    return {"bits_correct": waveform.bits_correct(bits, expected)}


def access(folder, vdd, rcell):
    names = ["v(read_en)", "v(dout)", "v(stb)", "v(xdut.xcore.d)", "v(xdut.xcore.db)"]
    data = waveform.read_wrdata(folder / "access.data", names)
    time, read_en = data["time"], data["v(read_en)"]
    seconds = waveform.access_time(time, read_en, data["v(dout)"], vdd, expect=expected_bit(rcell))
    margin = waveform.decision_margin(time, read_en, [data["v(xdut.xcore.d)"], data["v(xdut.xcore.db)"]],
                                      data["v(stb)"], vdd)
    return {"access_ns": seconds * 1e9, "decision_before_stb_ns": margin * 1e9}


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
            figures = pattern(folder, vdd)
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
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

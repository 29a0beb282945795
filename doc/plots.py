"""Generates the datasheet's plots in doc/plots/ from a sign-off run of signoff/kayread.toml.

    python3 doc/plots.py [RUN]      RUN defaults to build/signoff/kayread

The trip plot also takes the 300-sample slow run of make trip-300 when build/trip-300 holds one.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import waveform  # noqa: E402
OUT = ROOT / "doc/plots"
CORNERS = ["typical", "slow", "fast", "skew_sf", "skew_fs"]
TRIP_LIMITS_KOHM = (250, 800)

# the timed read of the access bench starts at the second read_en edge
TIMED_READ_NS = 558
HISTORY_ROWS = [("trip_after_unprogrammed", "after a 10 MOhm read"), ("trip_after_programmed", "after a 50 kOhm read")]
HISTORY_COLOURS = {"trip_after_unprogrammed": "C0", "trip_after_programmed": "C1"}
READ_NAMES = ["v(read_en)", "v(dout)", "v(stb)", "v(xdut.xcore.d)", "v(xdut.xcore.db)", "v(bl)",
              "v(xdut.xcore.sn)", "v(xdut.xcore.snr)", "v(xdut.xcore.c1)", "v(xdut.xcore.c2)"]


def trip_samples(values_csv, name):
    samples = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == name:
                corner = row["where"].split()[0]
                samples.setdefault(corner, []).append(float(row["value"]))
    if not samples:
        raise SystemExit(f"{values_csv}: no {name} values")
    return samples


def plot_trip(run):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    long_run = ROOT / "build/trip-300/spec/values.csv"
    for shift, (name, label) in zip((-0.15, 0.15), HISTORY_ROWS):
        samples = trip_samples(run / "spec/values.csv", name)
        for index, corner in enumerate(CORNERS):
            values = samples.get(corner)
            if not values:
                raise SystemExit(f"no {name} samples at {corner}")
            axes.plot([index + shift] * len(values), values, "o", color=HISTORY_COLOURS[name], alpha=0.5,
                      markersize=4, label=label if index == 0 else None)
        if long_run.exists():
            slow = trip_samples(long_run, name).get("slow", [])
            axes.plot([len(CORNERS) + shift] * len(slow), slow, "o", color=HISTORY_COLOURS[name], alpha=0.3,
                      markersize=3)
    axes.legend(loc="upper right", fontsize=8)
    for limit in TRIP_LIMITS_KOHM:
        axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
    labels = CORNERS + (["slow, 300"] if long_run.exists() else [])
    axes.set_xticks(range(len(labels)), labels)
    axes.set_ylabel("trip resistance (kOhm)")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "trip_corners.png", dpi=110)


def plot_read(run, corner="slow"):
    figure, axes = plt.subplots(4, 2, figsize=(8, 7), sharex=True)
    for column, rcell in enumerate(["200000.0", "1000000.0"]):
        folder = run / f"spec/access/{corner}_rcell_{rcell}"
        data = waveform.read_wrdata(folder / "access.data", READ_NAMES)
        time = data["time"] * 1e9 - TIMED_READ_NS
        keep = (time > -2) & (time < 40)
        time = time[keep]

        def trace(row, name, label, **style):
            axes[row, column].plot(time, data[name][keep], label=label, **style)

        trace(0, "v(bl)", "BL")
        differential = 1e3 * (data["v(xdut.xcore.snr)"] - data["v(xdut.xcore.sn)"])[keep]
        axes[1, column].plot(time, differential, label="SNR - SN")
        axes[1, column].axhline(0, color="black", linewidth=0.5)
        axes[1, column].set_ylim(-15, 40)
        trace(2, "v(xdut.xcore.c1)", "C1")
        trace(2, "v(xdut.xcore.c2)", "C2")
        trace(3, "v(xdut.xcore.d)", "D")
        trace(3, "v(xdut.xcore.db)", "DB")
        trace(3, "v(dout)", "DOUT")
        trace(3, "v(stb)", "STB", color="black", linestyle="--", linewidth=1)
        axes[0, column].set_title(f"{float(rcell) / 1e3:.0f} kOhm cell at {corner}")
        axes[3, column].set_xlabel("time from read_en (ns)")
    for row, label in enumerate(["bitline (V)", "bases (mV)", "collectors (V)", "logic (V)"]):
        axes[row, 0].set_ylabel(label)
        axes[row, 1].legend(fontsize=7, loc="upper left")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "read_slow.png", dpi=100)


def main():
    run = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/kayread"
    OUT.mkdir(parents=True, exist_ok=True)
    plot_trip(run)
    plot_read(run)


if __name__ == "__main__":
    main()

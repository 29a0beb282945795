"""Writes the wrdata cases of the waveform tests; the .data files beside it are its output."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
VDD = 1.2


def write(name, header, rows):
    with open(HERE / name, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    # DOUT rises 33 ns after read_en; one valid pulse from 45 to 50 ns
    time = np.linspace(0, 80e-9, 801)
    read_en = np.where(time > 10e-9, VDD, 0.0)
    dout = np.clip((time - 42e-9) / 2e-9, 0, 1) * VDD
    valid = np.where((time > 45e-9) & (time < 50e-9), VDD, 0.0)
    header = ["time", "v(read_en)", "v(dout)", "v(valid)"]
    rows = list(zip(time, read_en, dout, valid))
    write("read_rising.data", header, rows)

    garbled = HERE / "garbled.data"
    write("garbled.data", header, rows[:40])
    lines = garbled.read_text().splitlines()
    lines[30] = " 2.95e-09 0.0 garbage 0.0"
    garbled.write_text("\n".join(lines) + "\n")

    write("missing_column.data", ["time", "v(read_en)", "v(other)", "v(valid)"], rows[:40])


if __name__ == "__main__":
    main()

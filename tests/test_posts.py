import numpy as np
import pytest

from tools import posts
from tools.waveform import MeasureError

VDD = 1.2


def write(folder, name, columns):
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def pulses(time, starts, width, high=VDD):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = high
    return wave


def pattern_waves(bits):
    time = np.arange(0, 400e-9, 0.05e-9)
    starts = [35e-9 + 40e-9 * index for index in range(len(bits))]
    valid = pulses(time, starts, 5e-9)
    dout = np.zeros_like(time)
    for index, bit in enumerate(bits):
        dout[time >= 33e-9 + 40e-9 * index] = VDD * bit
    return {"time": time, "v(dout)": dout, "v(valid)": valid}


def test_pattern_all_correct(tmp_path):
    write(tmp_path, "pattern.data", pattern_waves([1, 0, 0, 1, 1, 0, 0, 1]))
    assert posts.pattern(tmp_path, VDD) == {"bits_correct": 8}


def test_pattern_one_wrong_either_way(tmp_path):
    write(tmp_path, "pattern.data", pattern_waves([1, 1, 0, 1, 1, 0, 0, 1]))
    assert posts.pattern(tmp_path, VDD)["bits_correct"] == 7
    write(tmp_path, "pattern.data", pattern_waves([1, 0, 0, 0, 1, 0, 0, 1]))
    assert posts.pattern(tmp_path, VDD)["bits_correct"] == 7


def test_pattern_with_a_read_missing_fails(tmp_path):
    write(tmp_path, "pattern.data", pattern_waves([1, 0, 0, 1, 1, 0, 0]))
    with pytest.raises(MeasureError, match="7 reads"):
        posts.pattern(tmp_path, VDD)


def test_access_reads_expected_direction_from_cell(tmp_path):
    time = np.arange(0, 100e-9, 0.01e-9)
    read_en = pulses(time, [20e-9], 60e-9)
    falling = np.where(time < 55e-9, VDD, 0.0)
    strobe = pulses(time, [52e-9], 3e-9)
    d = np.where(time < 40e-9, VDD, 0.0)
    write(tmp_path, "access.data", {"time": time, "v(read_en)": read_en, "v(dout)": falling, "v(stb)": strobe,
                                    "v(xdut.xcore.d)": d, "v(xdut.xcore.db)": VDD - d})
    figures = posts.access(tmp_path, VDD, 1e6)
    assert figures["access_ns"] == pytest.approx(35.0, abs=0.02)
    assert figures["decision_before_stb_ns"] == pytest.approx(12.0, abs=0.02)
    with pytest.raises(MeasureError):
        posts.access(tmp_path, VDD, 200e3)


def test_active_mean_over_whole_reads(tmp_path):
    time = np.arange(0, 200e-9, 0.01e-9)
    valid = pulses(time, [35e-9, 75e-9, 115e-9, 155e-9], 5e-9)
    # 100 uA for 4 ns of every 40 ns on 20 uA: mean 28 uA
    current = -(20e-6 + pulses(time, [50e-9, 90e-9, 130e-9], 4e-9, high=80e-6))
    write(tmp_path, "active.data", {"time": time, "i(vdd)": current, "v(valid)": valid})
    figures = posts.active(tmp_path, VDD)
    assert figures["idd_ua"] == pytest.approx(28.0, rel=0.01)
    assert figures["reads_averaged"] == 3


def test_powerdown_needs_a_microsecond(tmp_path):
    time = np.arange(0, 1.5e-6, 1e-9)
    en = np.where(time < 0.3e-6, VDD, 0.0)
    current = -np.where(time < 0.3e-6, 30e-6, 120e-9)
    write(tmp_path, "powerdown.data", {"time": time, "i(vdd)": current, "v(en)": en})
    assert posts.powerdown(tmp_path, VDD)["idd_na"] == pytest.approx(120.0, rel=0.01)
    short = time < 1.2e-6
    write(tmp_path, "powerdown.data", {"time": time[short], "i(vdd)": current[short], "v(en)": en[short]})
    with pytest.raises(MeasureError, match="power-down"):
        posts.powerdown(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        posts.active(tmp_path, VDD)

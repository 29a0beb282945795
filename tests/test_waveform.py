import pathlib

import numpy as np
import pytest

from tools import waveform
from tools.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


def ramp(start, stop, low, high, time):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


# WRDATA

def test_reads_named_columns():
    data = waveform.read_wrdata(CASES / "read_rising.data", ["v(read_en)", "v(dout)"])
    assert len(data["time"]) == 801
    assert data["v(dout)"][-1] == pytest.approx(VDD)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        waveform.read_wrdata(CASES / "garbled.data", ["v(dout)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        waveform.read_wrdata(CASES / "missing_column.data", ["v(dout)"])


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read_wrdata(CASES / "absent.data", ["v(dout)"])


# CROSSINGS

def test_crossing_edges_are_told_apart():
    time = np.linspace(0, 10, 1001)
    value = ramp(2, 3, 0, 1, time) - ramp(6, 8, 0, 1, time)
    assert waveform.crossings(time, value, 0.5, +1) == pytest.approx([2.5])
    assert waveform.crossings(time, value, 0.5, -1) == pytest.approx([7.0])
    assert waveform.crossings(time, value, 0.5, -1, after=7.5) == []


def test_mean_of_known_pulse():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 20e-9) & (time < 40e-9), 60e-6, 10e-6)
    assert waveform.mean_between(time, current, 0, 100e-9) == pytest.approx(20e-6, rel=0.01)


# ACCESS TIME

def test_access_time_known_answer():
    data = waveform.read_wrdata(CASES / "read_rising.data", ["v(read_en)", "v(dout)"])
    ns = waveform.access_time(data["time"], data["v(read_en)"], data["v(dout)"], VDD, expect=1) * 1e9
    assert ns == pytest.approx(33.0, abs=0.05)


def test_access_time_of_falling_read():
    time = np.linspace(0, 80e-9, 8001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    dout = ramp(35e-9, 37e-9, VDD, 0, time)
    assert waveform.access_time(time, read_en, dout, VDD, expect=0) == pytest.approx(25.95e-9, abs=0.01e-9)


def test_dout_already_high_fails():
    time = np.linspace(0, 80e-9, 801)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    dout = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="not low"):
        waveform.access_time(time, read_en, dout, VDD, expect=1)


def test_crossing_in_wrong_direction_is_not_timed():
    time = np.linspace(0, 80e-9, 801)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    dout = ramp(40e-9, 41e-9, VDD, 0, time)
    with pytest.raises(MeasureError, match="not low"):
        waveform.access_time(time, read_en, dout, VDD, expect=1)
    with pytest.raises(MeasureError, match="never crosses"):
        waveform.access_time(time, read_en, np.full_like(time, VDD), VDD, expect=0)


def test_timed_edge_is_the_last_read_enable():
    time = np.linspace(0, 200e-9, 20001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time) - ramp(50e-9, 50.1e-9, 0, VDD, time) \
        + ramp(100e-9, 100.1e-9, 0, VDD, time)
    dout = ramp(40e-9, 41e-9, VDD, 0, time) + ramp(134e-9, 135e-9, 0, VDD, time)
    assert waveform.access_time(time, read_en, dout, VDD, expect=1) == pytest.approx(34.45e-9, abs=0.01e-9)


# PATTERN

def test_bits_read_at_each_valid():
    time = np.linspace(0, 100e-9, 10001)
    valid = ramp(20e-9, 20.1e-9, 0, VDD, time) - ramp(25e-9, 25.1e-9, 0, VDD, time) \
        + ramp(60e-9, 60.1e-9, 0, VDD, time) - ramp(65e-9, 65.1e-9, 0, VDD, time)
    dout = ramp(10e-9, 11e-9, 0, VDD, time) - ramp(50e-9, 51e-9, 0, VDD, time)
    assert waveform.read_bits(time, dout, valid, VDD) == [1, 0]


def test_undecided_dout_fails():
    time = np.linspace(0, 100e-9, 1001)
    valid = ramp(20e-9, 20.1e-9, 0, VDD, time)
    dout = np.full_like(time, VDD / 2)
    with pytest.raises(MeasureError, match="undecided"):
        waveform.read_bits(time, dout, valid, VDD)


def test_bits_correct_counts_and_refuses_short_pattern():
    assert waveform.bits_correct([1, 0, 0, 1], [1, 0, 1, 1]) == 3
    assert waveform.bits_correct([1, 0, 1, 1], [1, 0, 0, 1]) == 3
    with pytest.raises(MeasureError, match="3 reads"):
        waveform.bits_correct([1, 0, 0], [1, 0, 0, 1])


# SQUARER DECISION

def test_decision_margin_takes_the_later_output():
    time = np.linspace(0, 100e-9, 10001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    strobe = ramp(43e-9, 43.1e-9, 0, VDD, time)
    early = ramp(20e-9, 20.2e-9, VDD, 0, time)
    late = ramp(30e-9, 30.2e-9, 0, VDD, time)
    for outputs in ([early, late], [late, early]):
        margin = waveform.decision_margin(time, read_en, outputs, strobe, VDD)
        assert margin == pytest.approx(43.05e-9 - 30.1e-9, abs=0.01e-9)


def test_decision_after_strobe_is_not_counted_as_before():
    time = np.linspace(0, 100e-9, 10001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    strobe = ramp(43e-9, 43.1e-9, 0, VDD, time)
    late = ramp(50e-9, 50.2e-9, 0, VDD, time)
    assert waveform.decision_margin(time, read_en, [late], strobe, VDD) == pytest.approx(43.05e-9 - 10.05e-9, abs=0.01e-9)


def test_decision_without_strobe_fails():
    time = np.linspace(0, 100e-9, 1001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    with pytest.raises(MeasureError, match="no strobe"):
        waveform.decision_margin(time, read_en, [read_en], np.zeros_like(time), VDD)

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

def pattern_read(bits, d_high=None):
    """Reads 40 ns apart: STB 32.5 to 35 ns, valid from 35 ns, DOUT settled by 34 ns, D or DB high from 31 ns."""
    time = np.arange(0, 40e-9 * len(bits) + 10e-9, 0.02e-9)
    valid = np.zeros_like(time)
    strobe = np.zeros_like(time)
    dout = np.zeros_like(time)
    d = np.zeros_like(time)
    db = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = 40e-9 * index
        valid += ramp(start + 35e-9, start + 35.1e-9, 0, VDD, time) - ramp(start + 39e-9, start + 39.1e-9, 0, VDD, time)
        strobe += ramp(start + 32.5e-9, start + 32.6e-9, 0, VDD, time) \
            - ramp(start + 35e-9, start + 35.1e-9, 0, VDD, time)
        dout[time >= start + 34e-9] = VDD * bit
        window = (time >= start + 31e-9) & (time < start + 36e-9)
        high = VDD if d_high is None else d_high[index]
        (d if bit else db)[window] = high
    return time, dout, valid, strobe, [d, db]


def test_bits_read_at_each_valid():
    time, dout, valid, strobe, outputs = pattern_read([1, 0, 0, 1])
    assert waveform.read_bits(time, dout, valid, VDD, strobe, outputs) == ([1, 0, 0, 1], [])


def test_undecided_dout_is_a_failed_read():
    time, dout, valid, strobe, outputs = pattern_read([1, 0, 1])
    dout[(time > 80e-9) & (time < 120e-9)] = VDD / 2
    bits, failures = waveform.read_bits(time, dout, valid, VDD, strobe, outputs)
    assert bits == [1, 0, None]
    assert [index for index, _ in failures] == [2]
    assert "DOUT undecided" in failures[0][1]


def test_read_with_neither_output_high_fails_whatever_dout_says():
    time, dout, valid, strobe, outputs = pattern_read([1, 0, 1, 0], d_high=[VDD, 0.4, VDD, VDD])
    bits, failures = waveform.read_bits(time, dout, valid, VDD, strobe, outputs)
    assert bits == [1, None, 1, 0]
    assert failures[0][0] == 1 and "neither D nor DB" in failures[0][1]


def test_output_high_only_until_the_strobe_falls_is_not_enough():
    time, dout, valid, strobe, (d, db) = pattern_read([1])
    d[time >= 34.9e-9] = 0.0
    bits, failures = waveform.read_bits(time, dout, valid, VDD, strobe, [d, db])
    assert bits == [None] and "neither" in failures[0][1]


def test_strobe_count_must_match_the_reads():
    time, dout, valid, strobe, outputs = pattern_read([1, 0])
    strobe[time > 40e-9] = 0.0
    with pytest.raises(MeasureError, match="1 strobes for 2"):
        waveform.read_bits(time, dout, valid, VDD, strobe, outputs)


def test_bits_correct_counts_and_refuses_short_pattern():
    assert waveform.bits_correct([1, 0, 0, 1], [1, 0, 1, 1]) == 3
    assert waveform.bits_correct([1, 0, 1, 1], [1, 0, 0, 1]) == 3
    with pytest.raises(MeasureError, match="3 reads"):
        waveform.bits_correct([1, 0, 0], [1, 0, 0, 1])


def test_failed_read_is_never_correct():
    assert waveform.bits_correct([1, None, 0, 1], [1, 0, 0, 1]) == 3
    assert waveform.bits_correct([None, None], [0, 1]) == 0


# SQUARER DECISION
# Strobe from 43 to 46 ns, so its fall crosses VDD/2 at 46.05 ns.

def decision_waves():
    time = np.linspace(0, 100e-9, 10001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    strobe = ramp(43e-9, 43.1e-9, 0, VDD, time) - ramp(46e-9, 46.1e-9, 0, VDD, time)
    return time, read_en, strobe


def test_decision_margin_takes_the_later_output():
    time, read_en, strobe = decision_waves()
    early = ramp(20e-9, 20.2e-9, VDD, 0, time)
    late = ramp(30e-9, 30.2e-9, 0, VDD, time)
    for outputs in ([early, late], [late, early]):
        margin = waveform.decision_margin(time, read_en, outputs, strobe, VDD)
        assert margin == pytest.approx(46.05e-9 - 30.1e-9, abs=0.01e-9)


def test_decision_after_strobe_fall_is_negative():
    time, read_en, strobe = decision_waves()
    d = ramp(46.95e-9, 47.15e-9, 0, VDD, time)
    db = ramp(30e-9, 30.2e-9, 0, VDD, time) - d
    for outputs in ([d, db], [db, d]):
        margin = waveform.decision_margin(time, read_en, outputs, strobe, VDD)
        assert margin == pytest.approx(-1e-9, abs=0.01e-9)


def test_decision_between_strobe_edges_counts_against_the_fall():
    time, read_en, strobe = decision_waves()
    late = ramp(44e-9, 44.2e-9, 0, VDD, time)
    margin = waveform.decision_margin(time, read_en, [late, np.zeros_like(time)], strobe, VDD)
    assert margin == pytest.approx(46.05e-9 - 44.1e-9, abs=0.01e-9)


def test_balance_after_the_read_is_no_decision():
    time, read_en, strobe = decision_waves()
    balance = VDD - ramp(46e-9, 46.1e-9, 0, VDD, time)
    d = ramp(30e-9, 30.2e-9, 0, VDD, time) - ramp(46.5e-9, 46.7e-9, 0, VDD, time)
    db = np.zeros_like(time)
    margin = waveform.decision_margin(time, read_en, [d, db], strobe, VDD, balance=balance)
    assert margin == pytest.approx(46.05e-9 - 30.1e-9, abs=0.01e-9)
    unbounded = waveform.decision_margin(time, read_en, [d, db], strobe, VDD)
    assert unbounded == pytest.approx(46.05e-9 - 46.6e-9, abs=0.01e-9)


def test_decision_with_neither_output_high_at_strobe_fall_fails():
    time, read_en, strobe = decision_waves()
    d = ramp(30e-9, 30.2e-9, 0, VDD, time) - ramp(45e-9, 45.2e-9, 0, VDD, time)
    with pytest.raises(MeasureError, match="neither output"):
        waveform.decision_margin(time, read_en, [d, np.zeros_like(time)], strobe, VDD)


def test_strobe_that_never_falls_fails():
    time, read_en, _ = decision_waves()
    strobe = ramp(43e-9, 43.1e-9, 0, VDD, time)
    with pytest.raises(MeasureError, match="never falls"):
        waveform.decision_margin(time, read_en, [np.full_like(time, VDD)], strobe, VDD)


def test_decision_without_strobe_fails():
    time = np.linspace(0, 100e-9, 1001)
    read_en = ramp(10e-9, 10.1e-9, 0, VDD, time)
    with pytest.raises(MeasureError, match="no strobe"):
        waveform.decision_margin(time, read_en, [read_en], np.zeros_like(time), VDD)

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


def pattern_waves(bits, undecided=()):
    """Reads 40 ns apart, DOUT set at 33 ns, STB from 32.5 to 35 ns, valid from 35 ns, D or DB from 31 ns."""
    time = np.arange(0, 400e-9, 0.05e-9)
    starts = [35e-9 + 40e-9 * index for index in range(len(bits))]
    valid = pulses(time, starts, 5e-9)
    strobe = pulses(time, [start - 2.5e-9 for start in starts], 2.5e-9)
    dout = np.zeros_like(time)
    d = np.zeros_like(time)
    db = np.zeros_like(time)
    for index, bit in enumerate(bits):
        dout[time >= 33e-9 + 40e-9 * index] = VDD * bit
        if index not in undecided:
            (d if bit else db)[(time >= 31e-9 + 40e-9 * index) & (time < 37e-9 + 40e-9 * index)] = VDD
    return {"time": time, "v(dout)": dout, "v(valid)": valid, "v(stb)": strobe, "v(xdut.xcore.d)": d,
            "v(xdut.xcore.db)": db}


# eight collector changes at the latch firing, in mV, 10 mV for every 1 and -10 mV for every 0 but the fourth
FIRE_MV = [20.0, -10.0, -10.0, 12.0, 10.0, -10.0, -10.0, 10.0]


def write_pattern_run(folder, bits, undecided=(), fired=FIRE_MV):
    write(folder, "pattern.data", pattern_waves(bits, undecided))
    lines = ["No. of Data Rows : 8451"]
    for value in fired:
        lines += [f"t_release           =  5.3e-07", f"latch_in_mv         =  {value * 20:.6e}",
                  f"coll_fire_mv = {value:.6e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_pattern_all_correct(tmp_path):
    write_pattern_run(tmp_path, [1, 0, 0, 1, 1, 0, 0, 1])
    figures = posts.pattern(tmp_path, VDD, 8.0)
    assert figures["bits_correct"] == 8
    assert figures["fire_in_mv"] == pytest.approx([value / 8 for value in FIRE_MV])
    assert figures["worst_fire_in_mv"] == pytest.approx(10 / 8)


def test_pattern_one_wrong_either_way(tmp_path):
    write_pattern_run(tmp_path, [1, 1, 0, 1, 1, 0, 0, 1])
    assert posts.pattern(tmp_path, VDD, 8.0)["bits_correct"] == 7
    write_pattern_run(tmp_path, [1, 0, 0, 0, 1, 0, 0, 1])
    assert posts.pattern(tmp_path, VDD, 8.0)["bits_correct"] == 7


def test_pattern_undecided_read_is_printed_and_not_counted(tmp_path, capsys):
    write_pattern_run(tmp_path, [1, 0, 0, 1, 1, 0, 0, 1], undecided=(5,))
    assert posts.pattern(tmp_path, VDD, 8.0)["bits_correct"] == 7
    printed = capsys.readouterr().out
    assert "read 6 of 8 (cell 5) failed: neither D nor DB" in printed
    assert "bits read: 10011x01" in printed


def test_pattern_with_a_read_missing_fails(tmp_path):
    write_pattern_run(tmp_path, [1, 0, 0, 1, 1, 0, 0, 1])
    write(tmp_path, "pattern.data", pattern_waves([1, 0, 0, 1, 1, 0, 0]))
    with pytest.raises(MeasureError, match="7 reads"):
        posts.pattern(tmp_path, VDD, 8.0)


def test_pattern_needs_every_firing_figure(tmp_path):
    write_pattern_run(tmp_path, [1, 0, 0, 1, 1, 0, 0, 1], fired=FIRE_MV[:7])
    with pytest.raises(MeasureError, match="7 values of coll_fire_mv"):
        posts.pattern(tmp_path, VDD, 8.0)
    write_pattern_run(tmp_path, [1, 0, 0, 1, 1, 0, 0, 1])
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("1.200000e+01", "1.2e+0x1"))
    with pytest.raises(MeasureError, match="unparsed"):
        posts.pattern(tmp_path, VDD, 8.0)


def test_pattern_without_the_strobe_fails(tmp_path):
    write_pattern_run(tmp_path, [1, 0, 0, 1, 1, 0, 0, 1])
    waves = pattern_waves([1, 0, 0, 1, 1, 0, 0, 1])
    del waves["v(stb)"]
    write(tmp_path, "pattern.data", waves)
    with pytest.raises(MeasureError, match=r"no column v\(stb\)"):
        posts.pattern(tmp_path, VDD, 8.0)


def test_worst_margin_follows_each_reads_direction():
    assert posts.worst_margin([3.0, -1.0], [1, 0]) == 1.0
    assert posts.worst_margin([1.0, -3.0], [1, 0]) == 1.0
    assert posts.worst_margin([-0.5, -3.0], [1, 0]) == -0.5
    with pytest.raises(MeasureError):
        posts.worst_margin([1.0], [1, 0])


def test_settle_refers_the_collectors_to_the_bases(tmp_path):
    (tmp_path / "run.log").write_text("coll_fire_mv = -1.943345e+01\ncoll_held_mv = -39.2\n")
    assert posts.settle(tmp_path, 8.0)["fire_in_mv"] == pytest.approx(-19.43345 / 8)
    (tmp_path / "run.log").write_text("coll_held_mv = -39.2\n")
    with pytest.raises(MeasureError, match="0 values"):
        posts.settle(tmp_path, 8.0)


DECK = """* run at ss, 1.14 V, -40 C
.lib /kit/cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.14
.include cells.spice
.subckt kayread_core VDD VSS
"""


def test_run_header_is_what_precedes_the_cells():
    assert posts.run_header(DECK) == "\n".join(DECK.splitlines()[:4]) + "\n"
    with pytest.raises(MeasureError, match="no header"):
        posts.run_header(DECK.replace(".include cells.spice", ".include other.spice"))
    with pytest.raises(MeasureError, match="no header"):
        posts.run_header("* title\n.include cells.spice\n")


def test_access_reads_expected_direction_from_cell(tmp_path):
    time = np.arange(0, 100e-9, 0.01e-9)
    read_en = pulses(time, [20e-9], 60e-9)
    falling = np.where(time < 55e-9, VDD, 0.0)
    strobe = pulses(time, [52e-9], 3e-9)
    balance = VDD - pulses(time, [55e-9], 40e-9)
    d = np.where(time < 40e-9, VDD, 0.0)
    db = np.where((time >= 40e-9) & (time < 55.5e-9), VDD, 0.0)
    write(tmp_path, "access.data", {"time": time, "v(read_en)": read_en, "v(dout)": falling, "v(stb)": strobe,
                                    "v(bal_n)": balance, "v(xdut.xcore.d)": d, "v(xdut.xcore.db)": db})
    figures = posts.access(tmp_path, VDD, 1e6)
    assert figures["access_ns"] == pytest.approx(35.0, abs=0.02)
    assert figures["decision_before_stb_fall_ns"] == pytest.approx(15.0, abs=0.02)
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

import math

import pytest

from tools import trip_search
from tools.trip_search import FailedRead, SearchError


class Cell:
    """A read that flips at a known resistance, with a base differential offset from the flip."""

    def __init__(self, trip, offset=0.0, slope=1e-6 * 43.5e3):
        self.trip, self.offset, self.slope = trip, offset, slope
        self.reads = []

    def __call__(self, resistance):
        self.reads.append(resistance)
        differential = self.slope * 0.25 * (1 / resistance - 1 / self.trip) + self.offset
        return (1 if resistance < self.trip else 0), differential


@pytest.mark.parametrize("trip", [300e3, 480e3, 697e3])
def test_finds_known_trip_within_one_percent(trip):
    found, reads = trip_search.find_trip(Cell(trip))
    assert found == pytest.approx(trip, rel=0.01)
    assert reads <= 8


def test_offset_after_the_bases_still_found():
    # the differential says 480k but the latch flips at 520k
    cell = Cell(520e3, offset=0.2e-3)
    found, _ = trip_search.find_trip(cell)
    assert found == pytest.approx(520e3, rel=0.01)


def test_bracket_is_tight():
    cell = Cell(456e3)
    found, _ = trip_search.find_trip(cell)
    ones = [r for r in cell.reads if r < 456e3]
    zeros = [r for r in cell.reads if r > 456e3]
    assert min(zeros) / max(ones) <= 1.01


def test_trip_outside_the_window_is_reported():
    found, _ = trip_search.find_trip(Cell(900e3))
    assert found == pytest.approx(900e3, rel=0.01)
    found, _ = trip_search.find_trip(Cell(200e3))
    assert found == pytest.approx(200e3, rel=0.01)


def test_inverted_read_fails():
    def inverted(resistance):
        return (0 if resistance < 480e3 else 1), 0.0
    with pytest.raises(SearchError, match="monotonic"):
        trip_search.find_trip(inverted)


def test_stuck_read_runs_out_of_reads():
    with pytest.raises(SearchError, match="no trip"):
        trip_search.find_trip(lambda resistance: (1, 1e-3))


def test_interpolation_in_conductance():
    assert trip_search.interpolate((250e3, -1.0), (1e6, 1.0)) == pytest.approx(400e3)
    assert trip_search.interpolate((1e6, 1.0), (250e3, -1.0)) == pytest.approx(400e3)


def test_parse_figures_needs_every_name():
    text = "noise\ndout_v = 1.19\ndiff_v = -2.5e-3\n"
    assert trip_search.parse_figures(text, ["dout_v", "diff_v"]) == {"dout_v": 1.19, "diff_v": -2.5e-3}
    with pytest.raises(SearchError, match="diff_v"):
        trip_search.parse_figures("dout_v = 1.19\n", ["dout_v", "diff_v"])


def test_neighbours_follow_the_nearer_limit():
    assert trip_search.neighbours_for(125) == trip_search.OPEN_CELL
    assert trip_search.neighbours_for(-40) == trip_search.PROGRAMMED_CELL
    assert trip_search.neighbours_for(27) == trip_search.PROGRAMMED_CELL


# READ JUDGEMENT

def read_figures(**changes):
    figures = {"dout_v": 1.14, "diff_v": 2e-3, "coll_rel_v": 12e-3, "output_high_v": 1.13}
    figures.update(changes)
    return figures


def test_read_bit_from_dout():
    assert trip_search.judge_read(read_figures(), 1.14, 3, 500e3) == 1
    assert trip_search.judge_read(read_figures(dout_v=0.01), 1.14, 3, 500e3) == 0


def test_read_with_neither_output_high_is_a_failed_read():
    with pytest.raises(FailedRead, match=r"read 4 at 612.50 kOhm: neither D nor DB high"):
        trip_search.judge_read(read_figures(output_high_v=0.5), 1.14, 4, 612.5e3)


def test_read_with_dout_undecided_is_a_failed_read():
    with pytest.raises(FailedRead, match=r"read 2 at 800.00 kOhm: DOUT undecided at 0.570 V"):
        trip_search.judge_read(read_figures(dout_v=0.57), 1.14, 2, 800e3)


class DeadBand(Cell):
    """A cell whose reads between two resistances around the flip give no bit."""

    def __init__(self, trip, band, upper=None):
        super().__init__(trip)
        self.lower, self.upper = trip * (1 - band), trip * (1 + (band if upper is None else upper))
        self.failed = []

    def __call__(self, resistance):
        if self.lower < resistance < self.upper:
            self.reads.append(resistance)
            self.failed.append(resistance)
            raise FailedRead(f"read at {resistance / 1e3:.2f} kOhm: neither D nor DB high")
        return super().__call__(resistance)

    def decided(self):
        return [r for r in self.reads if r not in self.failed]


@pytest.mark.parametrize("trip", [300e3, 517e3, 697e3])
def test_failed_read_near_the_flip_is_no_bit(trip):
    cell = DeadBand(trip, band=0.004)
    report = {}
    found, reads = trip_search.find_trip(cell, report=report)
    assert cell.failed
    assert reads == len(cell.reads)
    below = max(r for r in cell.decided() if r < trip)
    above = min(r for r in cell.decided() if r > trip)
    assert found == pytest.approx(math.sqrt(below * above))
    assert report["bracket_pct"] == pytest.approx(100 * (above / below - 1))
    assert found == pytest.approx(trip, rel=0.01)


@pytest.mark.parametrize("band, upper", [(0.03, None), (0.01, 0.04), (0.04, 0.005), (0.035, 0.035)])
def test_band_wider_than_the_resolution_ends_on_its_bracket(band, upper):
    cell = DeadBand(517e3, band, upper)
    report = {}
    found, _ = trip_search.find_trip(cell, report=report)
    below = max(r for r in cell.decided() if r < 517e3)
    above = min(r for r in cell.decided() if r > 517e3)
    assert cell.lower / 1.011 < below <= cell.lower and cell.upper <= above < cell.upper * 1.011
    assert below < found < above
    assert report["bracket_pct"] > 100 * (cell.upper / cell.lower - 1)
    assert report["bracket_pct"] < 4 * 100 * (cell.upper / cell.lower - 1)


def test_failed_read_at_a_window_edge():
    cell = DeadBand(801e3, band=0.004)
    found, _ = trip_search.find_trip(cell)
    assert 800e3 in cell.failed
    assert found == pytest.approx(801e3, rel=0.011)


def test_reads_that_never_decide_run_out():
    def never(resistance):
        raise FailedRead("neither D nor DB high")
    with pytest.raises(SearchError, match="no trip within 24 reads"):
        trip_search.find_trip(never)


def test_other_search_errors_stop_find_trip():
    def read(resistance):
        if resistance > 700e3:
            raise SearchError(f"read at {resistance / 1e3:.2f} kOhm: DOUT undecided")
        return 1, 1e-3
    with pytest.raises(SearchError, match="800.00 kOhm"):
        trip_search.find_trip(read)


# COLLECTORS AT RELEASE
# Records are (resistance, bit, base, collectors); the collectors here are 8 mV per uS of cell conductance
# above 2 uS, with a gain of 8.

def release_records(order):
    return [(resistance, 1 if resistance < 500e3 else 0, 0.0, 8e-3 * (1e6 / resistance - 2)) for resistance in order]


def test_release_interpolated_to_the_trip():
    records = release_records([250e3, 800e3, 490e3, 505e3, 400e3, 700e3])
    release = trip_search.release_at_trip(records, 500e3, 8.0)
    assert release == pytest.approx(0.0, abs=1e-9)
    assert trip_search.release_at_trip(records, 1e6 / 2.01, 8.0) == pytest.approx(1e-3 * 0.01, rel=0.05)


def test_release_uses_the_bracket_in_either_order():
    # a far read with a wild collector figure must not move the answer
    first = release_records([250e3, 800e3, 495e3, 502e3]) + [(300e3, 1, 0.0, 1.0), (900e3, 0, 0.0, -1.0)]
    second = list(reversed(first))
    for records in (first, second):
        assert trip_search.release_at_trip(records, 1e6 / 2.004, 8.0) == pytest.approx(4e-6, rel=0.02)


def test_release_needs_a_bracket():
    with pytest.raises(SearchError, match="bracket"):
        trip_search.release_at_trip(release_records([250e3, 400e3]), 500e3, 8.0)


def test_release_slope_from_the_first_two_reads():
    records = release_records([250e3, 800e3, 490e3, 505e3]) + [(510e3, 0, 0.0, 5.0)]
    # 8 mV per uS over a gain of 8 is 1 mV per uS at the bases; 1% of 2 uS is 0.02 uS
    assert trip_search.release_per_pct(records, 500e3, 8.0) == pytest.approx(0.02e-3)
    assert trip_search.release_per_pct(records, 500e3, 4.0) == pytest.approx(0.04e-3)
    swapped = [records[1], records[0]] + records[2:]
    assert trip_search.release_per_pct(swapped, 500e3, 8.0) == pytest.approx(0.02e-3)
    with pytest.raises(SearchError):
        trip_search.release_per_pct(records[:1], 500e3, 8.0)


# PRINTED FIGURES AND DECKS

def test_repeated_figures_in_order():
    text = "coll_rel_mv         =  -1.9e+01\nt_release = 5e-07\ncoll_rel_mv = 2.5\n"
    assert trip_search.parse_repeated(text, "coll_rel_mv", 2) == [-19.0, 2.5]
    with pytest.raises(SearchError, match="2 values of coll_rel_mv, 3 wanted"):
        trip_search.parse_repeated(text, "coll_rel_mv", 3)
    with pytest.raises(SearchError, match="unparsed"):
        trip_search.parse_repeated(text.replace("2.5", "2.5 mV"), "coll_rel_mv", 2)


def test_composed_deck_drops_its_own_includes():
    text = trip_search.compose_deck("benches/pair_gain.sp", "* corner\n.temp -40", "* cells",
                                    includes=["/a/b.spice"], params={"rcell": 5e5})
    lines = text.splitlines()
    assert lines[0].startswith("Kayread pair")
    assert [line for line in lines if line.startswith(".include")] == [".include /a/b.spice"]
    assert ".param rcell=500000" in lines
    assert lines.index(".temp -40") < lines.index(".include /a/b.spice")


def test_read_includes_default_to_the_read_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    plain = trip_search.NgspiceRead(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 50e3, 1.14)
    assert plain.includes == trip_search.read_path_includes()
    own = trip_search.NgspiceRead(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 50e3, 1.14,
                                  includes=[tmp_path / "core.spice"])
    assert own.includes == [tmp_path / "core.spice"]


# NEAR-TRIP READS

def test_rail_distance_takes_the_nearer_rail():
    from tools import near_trip
    assert near_trip.rail_distance(0.02, 1.2) == pytest.approx(0.02)
    assert near_trip.rail_distance(1.15, 1.2) == pytest.approx(0.05)
    assert near_trip.rail_distance(0.6, 1.2) == pytest.approx(0.6)

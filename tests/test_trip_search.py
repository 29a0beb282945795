import math

import pytest

from tools import trip_search
from tools.trip_search import SearchError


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

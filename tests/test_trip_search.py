import math
import os
import pathlib
import random

import pytest

from tools import trip_search
from tools.trip_search import FailedRead, History, Read, SearchError

CASES = pathlib.Path(__file__).parent / "cases"
CONFIRMED_PCT = 100 * (1.01 / 0.99 - 1)
UNPROGRAMMED, PROGRAMMED = trip_search.HISTORIES


class Cell:
    """A read path with a known trip.

    The collector change at firing crosses zero at zero_r and is linear in cell conductance unless bent. The
    latch input follows it through the chain gain, less a collector offset, and saturates at swing when one is
    given. The latch reads 1 above its own offset.
    """

    def __init__(self, zero_r, chain=20.0, per_conductance=0.02, swing=None, latch_offset=0.0,
                 collector_offset=0.0, bend=0.0):
        self.zero_r, self.chain, self.per_conductance, self.swing = zero_r, chain, per_conductance, swing
        self.latch_offset, self.collector_offset, self.bend = latch_offset, collector_offset, bend
        self.reads = []

    def fire(self, resistance):
        excess = self.zero_r / resistance - 1
        return self.per_conductance * (excess + self.bend * excess ** 2)

    def latch_in(self, resistance):
        linear = self.chain * (self.fire(resistance) - self.collector_offset)
        return linear if self.swing is None else self.swing * math.tanh(linear / self.swing)

    @property
    def trip(self):
        target = self.latch_offset if self.swing is None else self.swing * math.atanh(self.latch_offset / self.swing)
        fire = target / self.chain + self.collector_offset
        ratio = fire / self.per_conductance
        excess = ratio if not self.bend else (math.sqrt(1 + 4 * self.bend * ratio) - 1) / (2 * self.bend)
        return self.zero_r / (1 + excess)

    def bit(self, resistance):
        return 1 if self.latch_in(resistance) > self.latch_offset else 0

    def __call__(self, resistance):
        self.reads.append(resistance)
        return self.bit(resistance), self.latch_in(resistance), self.fire(resistance)


def ones_and_zeros(cell):
    return ([r for r in cell.reads if cell.bit(r) == 1], [r for r in cell.reads if cell.bit(r) == 0])


# THE SEARCH ON A KNOWN TRIP

@pytest.mark.parametrize("trip, nominal", [(300e3, 290e3), (480e3, 470e3), (697e3, 680e3), (440e3, 470e3)])
def test_linear_latch_confirms_in_four_reads(trip, nominal):
    cell = Cell(trip)
    report = {}
    found, reads = trip_search.find_trip(cell, nominal, report=report)
    assert found == pytest.approx(trip, rel=1e-9)
    assert reads == 4 == len(cell.reads)
    assert cell.reads[:2] == pytest.approx([nominal / 1.1, nominal / 0.9])
    assert cell.reads[2:] == pytest.approx([trip * 0.99, trip * 1.01])
    assert report["bracket_pct"] == pytest.approx(CONFIRMED_PCT)
    assert [read.resistance for read in report["reads"]] == cell.reads


def test_confirmation_implied_by_a_first_read_is_not_read_again():
    cell = Cell(430e3)
    report = {}
    found, reads = trip_search.find_trip(cell, 470e3, report=report)
    assert found == pytest.approx(430e3, rel=1e-9)
    assert reads == 3
    assert cell.reads == pytest.approx([470e3 / 1.1, 470e3 / 0.9, 430e3 * 1.01])
    assert report["bracket_pct"] == pytest.approx(100 * (430e3 * 1.01 / (470e3 / 1.1) - 1))


def test_saturated_latch_estimates_on_the_collectors():
    # the latch zero interpolated between the saturated first reads would miss by 4%
    cell = Cell(450e3, chain=1000.0, swing=0.6)
    assert abs(cell.latch_in(470e3 / 1.1)) > 0.15 and abs(cell.latch_in(470e3 / 0.9)) > 0.15
    latch_guess = trip_search.interpolate((470e3 / 1.1, cell.latch_in(470e3 / 1.1)),
                                          (470e3 / 0.9, cell.latch_in(470e3 / 0.9)))
    assert abs(latch_guess / 450e3 - 1) > 0.03
    found, reads = trip_search.find_trip(cell, 470e3)
    assert found == pytest.approx(450e3, rel=1e-9)
    assert reads == 4


def test_one_saturated_read_puts_the_estimate_on_the_collectors():
    # the collector change crosses zero a quarter of the way from 2.5 uS to 2 uS, the latch input half way
    on_collectors = 1 / (0.75 / 400e3 + 0.25 / 500e3)
    on_latch = 1 / (0.5 / 400e3 + 0.5 / 500e3)
    for low, high in [(0.16, -0.1), (0.1, -0.16), (0.1, -0.1)]:
        pair = (Read(400e3, 1, low, 1e-3), Read(500e3, 0, high, -3e-3))
        wanted = on_latch if max(abs(low), abs(high)) <= 0.15 else on_collectors
        for order in (pair, pair[::-1]):
            assert trip_search.estimate(*order) == pytest.approx(wanted)


def test_linear_limit_is_inclusive():
    # both at 150 mV: still linear, so the latch input decides the estimate
    guess = trip_search.estimate(Read(400e3, 1, 0.15, 1e-3), Read(500e3, 0, -0.15, -3e-3))
    assert guess == pytest.approx(1 / (0.5 / 400e3 + 0.5 / 500e3))


@pytest.mark.parametrize("offset", [6e-3, -6e-3, 12e-3, -20e-3])
def test_chain_offset_fails_the_first_confirmation_and_is_bisected(offset):
    cell = Cell(470e3, latch_offset=offset)
    report = {}
    found, reads = trip_search.find_trip(cell, 470e3, report=report)
    ones, zeros = ones_and_zeros(cell)
    below, above = max(ones), min(zeros)
    assert reads > 4 and reads == len(cell.reads) <= trip_search.MAX_READS
    assert below < cell.trip < above
    assert above / below <= 1.02
    assert found == pytest.approx(math.sqrt(below * above))
    assert found == pytest.approx(cell.trip, rel=0.01)
    assert report["bracket_pct"] == pytest.approx(100 * (above / below - 1))
    assert report["bracket_pct"] <= 2.0


def test_offset_bisection_is_in_conductance():
    cell = Cell(470e3, latch_offset=6e-3)
    trip_search.find_trip(cell, 470e3)
    # reads 427.3 k (1), 522.2 k (0), 465.3 k (0 against 1), then the first bisection between the nearest 1 and 0
    assert cell.reads[3] == pytest.approx(2 / (1.1 / 470e3 + 1 / 465.3e3), rel=1e-4)


def test_second_estimate_confirms_on_a_bent_latch_input():
    # the first estimate misses the bent curve by 3%; the second rests on the failed confirming read
    cell = Cell(470e3, bend=3.0)
    report = {}
    found, reads = trip_search.find_trip(cell, 470e3, report=report)
    assert cell.trip == pytest.approx(470e3)
    assert cell.reads[2] == pytest.approx(0.99 / 0.97 * 470e3, rel=1e-3)
    assert reads == 5
    assert found == pytest.approx(cell.trip, rel=0.01)
    assert found * 0.99 < cell.trip < found * 1.01
    assert report["bracket_pct"] == pytest.approx(CONFIRMED_PCT)


def test_second_estimate_outside_the_bracket_is_not_confirmed():
    # the read at 1.01 times the first estimate sits off the line, so the second estimate falls below it
    reads = []

    def read(resistance):
        reads.append(resistance)
        latch_in = 0.4 * (470e3 / resistance - 1)
        if abs(resistance / (470e3 * 1.01) - 1) < 1e-6:
            latch_in = -2e-3
        return (1 if resistance < 476e3 else 0), latch_in, latch_in / 20
    found, count = trip_search.find_trip(read, 470e3)
    below = max(r for r in reads if r < 476e3)
    above = min(r for r in reads if r > 476e3)
    assert below == pytest.approx(470e3 * 1.01)
    assert below < found < above and above / below <= 1.02
    assert found == pytest.approx(476e3, rel=0.01)


def test_collector_offset_on_a_saturated_latch_is_bisected():
    cell = Cell(470e3, chain=200.0, swing=0.6, collector_offset=-6e-4)
    found, reads = trip_search.find_trip(cell, 470e3)
    assert cell.trip / 470e3 > 1.025
    assert 4 < reads <= trip_search.MAX_READS
    assert found == pytest.approx(cell.trip, rel=0.01)


def test_trip_outside_the_first_reads_is_extrapolated():
    for trip in (250e3, 380e3, 900e3):
        cell = Cell(trip)
        found, reads = trip_search.find_trip(cell, 470e3)
        assert found == pytest.approx(trip, rel=1e-9)
        assert reads == 4


@pytest.mark.parametrize("zero_r, offset", [(800e3, -0.01), (250e3, 0.01)])
def test_trip_beyond_every_read_steps_outward(zero_r, offset):
    cell = Cell(zero_r, swing=0.6, latch_offset=offset)
    found, reads = trip_search.find_trip(cell, 470e3)
    ones, zeros = ones_and_zeros(cell)
    assert found == pytest.approx(cell.trip, rel=0.01)
    assert max(ones) < cell.trip < min(zeros) and min(zeros) / max(ones) <= 1.02
    assert any(r > zero_r * 1.1 or r < zero_r / 1.1 for r in cell.reads[4:])
    assert reads <= trip_search.MAX_READS


def test_average_reads_over_a_spread_of_samples():
    generator = random.Random(30)
    counts = []
    for _ in range(200):
        cell = Cell(470e3 * math.exp(generator.gauss(0, 0.08)), swing=0.6,
                    latch_offset=generator.gauss(0, 1.5e-3))
        found, reads = trip_search.find_trip(cell, 470e3)
        assert found == pytest.approx(cell.trip, rel=0.01)
        counts.append(reads)
    assert sum(counts) / len(counts) <= 5
    assert counts.count(4) > len(counts) / 2


def test_default_nominal_follows_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    cell = Cell(300e3)
    trip_search.find_trip(cell)
    assert cell.reads[:2] == pytest.approx([302e3 / 1.1, 302e3 / 0.9])
    assert trip_search.nominal_trip("slow") == 720e3
    assert trip_search.nominal_trip("skew_fs") == 399e3


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    with pytest.raises(SearchError, match="no nominal trip for corner 'ff_hot'"):
        trip_search.find_trip(Cell(300e3))
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SearchError, match="SIGNOFF_CORNER"):
        trip_search.nominal_trip()


@pytest.mark.parametrize("span", [0.03, 0.2])
def test_first_reads_lie_the_span_either_side_of_the_nominal(span):
    cell = Cell(480e3)
    found, reads = trip_search.find_trip(cell, 500e3, span=span)
    assert cell.reads[:2] == pytest.approx([500e3 / (1 + span), 500e3 / (1 - span)])
    assert found == pytest.approx(480e3, rel=1e-9)
    assert reads == 4


# SEARCHES THAT MUST FAIL

def test_swapped_bits_are_not_monotonic():
    def swapped(resistance):
        bit, latch_in, fire = Cell(470e3)(resistance)
        return 1 - bit, latch_in, fire
    with pytest.raises(SearchError, match="monotonic"):
        trip_search.find_trip(swapped, 470e3)


def test_swapped_latch_input_fails():
    def swapped(resistance):
        bit, latch_in, fire = Cell(470e3)(resistance)
        return bit, -latch_in, fire
    with pytest.raises(SearchError, match="latch input does not rise"):
        trip_search.find_trip(swapped, 470e3)


def test_saturated_latch_input_against_its_bit_fails():
    def swapped(resistance):
        bit, latch_in, fire = Cell(470e3, chain=200.0, swing=0.6)(resistance)
        return bit, -latch_in, fire
    with pytest.raises(SearchError, match=r"gave 1 with the latch input at -\d+"):
        trip_search.find_trip(swapped, 470e3)


def test_swapped_collectors_fail_on_a_saturated_latch():
    def swapped(resistance):
        bit, latch_in, fire = Cell(470e3, chain=200.0, swing=0.6)(resistance)
        return bit, latch_in, -fire
    with pytest.raises(SearchError, match="collector change at firing does not rise"):
        trip_search.find_trip(swapped, 470e3)


def test_failed_read_fails_the_search():
    cell = Cell(470e3)

    def read(resistance):
        if len(cell.reads) == 2:
            raise FailedRead(f"read 3 at {resistance / 1e3:.2f} kOhm: neither D nor DB high at the STB fall")
        return cell(resistance)
    with pytest.raises(FailedRead, match="read 3 at 465.30 kOhm: neither D nor DB high"):
        trip_search.find_trip(read, 470e3)


def test_zero_below_a_one_is_not_monotonic():
    # the latch input is right, only the bits of the first two reads disagree with it
    def read(resistance):
        latch_in = 0.4 * (470e3 / resistance - 1)
        return (0 if resistance < 470e3 else 1), latch_in, latch_in / 20
    with pytest.raises(SearchError, match="not monotonic: 1 at 522.22 kOhm, 0 at 427.27 kOhm"):
        trip_search.find_trip(read, 470e3)


def test_stuck_read_runs_out_of_reads():
    cell = Cell(470e3, swing=0.14, latch_offset=-0.149)
    with pytest.raises(SearchError, match="no trip within 12 reads"):
        trip_search.find_trip(cell, 470e3)
    assert len(cell.reads) == 12


def test_read_cap_is_a_count():
    needed = trip_search.find_trip(Cell(470e3, latch_offset=6e-3), 470e3)[1]
    assert needed == 6
    assert trip_search.find_trip(Cell(470e3, latch_offset=6e-3), 470e3, max_reads=needed)[1] == needed
    with pytest.raises(SearchError, match=f"no trip within {needed - 1} reads"):
        trip_search.find_trip(Cell(470e3, latch_offset=6e-3), 470e3, max_reads=needed - 1)


@pytest.mark.parametrize("result, match", [((2, 0.01, 1e-3), "gave bit 2"),
                                           ((1, math.nan, 1e-3), "latch input nan"),
                                           ((1, 0.01, math.inf), "collector change inf"),
                                           ((1, None, 1e-3), "latch input None")])
def test_garbled_read_fails(result, match):
    with pytest.raises(SearchError, match=match):
        trip_search.find_trip(lambda resistance: result, 470e3)


def test_other_search_errors_stop_find_trip():
    def read(resistance):
        if resistance > 500e3:
            raise SearchError(f"read at {resistance / 1e3:.2f} kOhm printed no latch_in_v")
        return 1, 0.05, 1e-3
    with pytest.raises(SearchError, match="522.22 kOhm printed no latch_in_v"):
        trip_search.find_trip(read, 470e3)


def test_bad_nominal_fails():
    for nominal in (0.0, -470e3, math.nan, math.inf):
        with pytest.raises(SearchError, match="not a resistance"):
            trip_search.find_trip(Cell(470e3), nominal)


@pytest.mark.parametrize("span", [0.0, 1.0, -0.1, 1.5, math.nan])
def test_span_that_is_no_fraction_fails(span):
    cell = Cell(470e3)
    with pytest.raises(SearchError, match=r"first span .* is not a fraction"):
        trip_search.find_trip(cell, 470e3, span=span)
    assert cell.reads == []


def test_interpolation_in_conductance():
    assert trip_search.interpolate((250e3, -1.0), (1e6, 1.0)) == pytest.approx(400e3)
    assert trip_search.interpolate((1e6, 1.0), (250e3, -1.0)) == pytest.approx(400e3)


def test_estimate_at_no_positive_conductance_fails():
    with pytest.raises(SearchError, match="no positive conductance"):
        trip_search.estimate(Read(400e3, 1, 0.10, 1e-3), Read(500e3, 1, 0.09, 0.9e-3))


# PICKING READS, IN EITHER ORDER

def test_bracket_takes_the_nearest_one_and_zero_in_any_order():
    reads = [Read(300e3, 1, 0.1, 0), Read(470e3, 1, 0.0, 0), Read(440e3, 1, 0.0, 0),
             Read(480e3, 0, 0.0, 0), Read(600e3, 0, 0.0, 0), Read(520e3, 0, 0.0, 0)]
    for order in (reads, list(reversed(reads))):
        below, above = trip_search.bracket(order)
        assert (below.resistance, above.resistance) == (470e3, 480e3)
    with pytest.raises(SearchError, match="not monotonic: 1 at 490.00 kOhm, 0 at 480.00 kOhm"):
        trip_search.bracket(reads + [Read(490e3, 1, 0.0, 0)])
    with pytest.raises(SearchError, match="not monotonic"):
        trip_search.bracket([Read(480e3, 0, 0.0, 0), Read(480e3, 1, 0.0, 0)])


def test_second_pair_prefers_linear_reads_in_any_order():
    reads = [Read(400e3, 1, 0.5, 5e-3), Read(560e3, 0, -0.5, -5e-3), Read(465e3, 1, 0.08, 1e-3),
             Read(475e3, 0, -0.2, 0.2e-3), Read(490e3, 0, -0.05, -0.5e-3)]
    for order in (reads, list(reversed(reads))):
        pair = trip_search.nearest_pair(order)
        assert sorted(read.resistance for read in pair) == [465e3, 490e3]
    saturated = [Read(400e3, 1, 0.5, 5e-3), Read(470e3, 1, 0.3, 2e-3), Read(480e3, 0, -0.4, -1e-3),
                 Read(560e3, 0, -0.5, -5e-3)]
    for order in (saturated, list(reversed(saturated))):
        assert sorted(read.resistance for read in trip_search.nearest_pair(order)) == [470e3, 480e3]


def test_second_pair_without_a_zero_takes_the_highest_reads():
    reads = [Read(300e3, 1, 0.5, 5e-3), Read(520e3, 1, 0.1, 1e-3), Read(500e3, 1, 0.12, 1.2e-3)]
    for order in (reads, list(reversed(reads))):
        assert sorted(read.resistance for read in trip_search.nearest_pair(order)) == [500e3, 520e3]
    reads = [Read(900e3, 0, -0.5, -5e-3), Read(600e3, 0, -0.1, -1e-3), Read(620e3, 0, -0.12, -1.2e-3)]
    for order in (reads, list(reversed(reads))):
        assert sorted(read.resistance for read in trip_search.nearest_pair(order)) == [600e3, 620e3]


# FIGURES AT FIRING
# Reads of a cell whose collector change at firing is 8 mV per uS of cell conductance above 2 uS, with a pair
# gain of 8 and a chain gain of 25.

def firing_reads(order, trip=500e3):
    reads = []
    for resistance in order:
        fire = 8e-3 * (1e6 / resistance - 2)
        reads.append(Read(resistance, 1 if resistance < trip else 0, max(-0.6, min(0.6, 25 * fire)), fire))
    return reads


def test_fire_interpolated_to_the_trip():
    reads = firing_reads([470e3 / 1.1, 470e3 / 0.9, 495e3, 505e3])
    assert trip_search.fire_at_trip(reads, 500e3, 8.0) == pytest.approx(0.0, abs=1e-12)
    assert trip_search.fire_at_trip(reads, 1e6 / 2.01, 8.0) == pytest.approx(1e-3 * 0.01, rel=1e-6)
    assert trip_search.fire_at_trip(reads, 1e6 / 2.01, 4.0) == pytest.approx(2e-3 * 0.01, rel=1e-6)


def test_fire_uses_the_bracket_in_either_order():
    # a far read with a wild collector figure must not move the answer
    first = firing_reads([470e3 / 1.1, 470e3 / 0.9, 495e3, 502e3]) + [Read(300e3, 1, 0.6, 1.0),
                                                                       Read(900e3, 0, -0.6, -1.0)]
    for reads in (first, list(reversed(first))):
        assert trip_search.fire_at_trip(reads, 1e6 / 2.004, 8.0) == pytest.approx(4e-6, rel=1e-6)


def test_fire_needs_a_bracket():
    with pytest.raises(SearchError, match="no 1 and 0"):
        trip_search.fire_at_trip(firing_reads([250e3, 400e3]), 500e3, 8.0)


def test_fire_slope_from_the_first_two_reads():
    reads = firing_reads([470e3 / 1.1, 470e3 / 0.9, 495e3, 505e3]) + [Read(510e3, 0, 0.0, 5.0)]
    # 8 mV per uS over a gain of 8 is 1 mV per uS at the bases; 1% of 2 uS is 0.02 uS
    assert trip_search.fire_per_pct(reads, 500e3, 8.0) == pytest.approx(0.02e-3)
    assert trip_search.fire_per_pct(reads, 500e3, 4.0) == pytest.approx(0.04e-3)
    assert trip_search.fire_per_pct(reads, 250e3, 8.0) == pytest.approx(0.04e-3)
    swapped = [reads[1], reads[0]] + reads[2:]
    assert trip_search.fire_per_pct(swapped, 500e3, 8.0) == pytest.approx(0.02e-3)
    with pytest.raises(SearchError):
        trip_search.fire_per_pct(reads[:1], 500e3, 8.0)


def test_chain_gain_from_the_widest_linear_reads():
    reads = firing_reads([300e3, 460e3, 495e3, 505e3, 560e3, 900e3])
    # 300 k and 900 k saturate; a bent read inside the range is not one of the two picked
    reads.append(Read(498e3, 1, 0.1, 0.0))
    for order in (reads, list(reversed(reads))):
        assert trip_search.chain_gain(order) == pytest.approx(25.0)


def test_chain_gain_missing_is_said_not_zero():
    reads = firing_reads([300e3, 900e3, 495e3])
    with pytest.raises(trip_search.NoChainGain, match="1 of 3 reads had the latch input within 150 mV"):
        trip_search.chain_gain(reads)
    with pytest.raises(trip_search.NoChainGain, match="same collector change"):
        trip_search.chain_gain([Read(490e3, 1, 0.01, 1e-3), Read(510e3, 0, -0.01, 1e-3)])


def test_inverted_chain_gain_fails():
    with pytest.raises(SearchError, match="latch input falls"):
        trip_search.chain_gain([Read(490e3, 1, -0.01, 1e-3), Read(510e3, 0, 0.01, -1e-3)])


# PRINTED FIGURES AND DECKS

def test_parse_figures_needs_every_name():
    text = "noise\ndout_v = 1.19\ndiff_v = -2.5e-3\n"
    assert trip_search.parse_figures(text, ["dout_v", "diff_v"]) == {"dout_v": 1.19, "diff_v": -2.5e-3}
    with pytest.raises(SearchError, match="diff_v"):
        trip_search.parse_figures("dout_v = 1.19\n", ["dout_v", "diff_v"])
    with pytest.raises(SearchError, match=r"no diff_v, diff_v printed as 'diff_v = nan'"):
        trip_search.parse_figures("dout_v = 1.19\ndiff_v = nan\n", ["dout_v", "diff_v"])
    with pytest.raises(SearchError, match="no gain"):
        trip_search.parse_figures("gain = -\n", ["gain"])


def test_repeated_figures_in_order():
    text = "coll_rel_mv         =  -1.9e+01\nt_release = 5e-07\ncoll_rel_mv = 2.5\n"
    assert trip_search.parse_repeated(text, "coll_rel_mv", 2) == [-19.0, 2.5]
    with pytest.raises(SearchError, match="2 values of coll_rel_mv, 3 wanted"):
        trip_search.parse_repeated(text, "coll_rel_mv", 3)
    with pytest.raises(SearchError, match="unparsed"):
        trip_search.parse_repeated(text.replace("2.5", "2.5 mV"), "coll_rel_mv", 2)
    with pytest.raises(SearchError, match="unparsed"):
        trip_search.parse_repeated(text.replace("2.5", "e"), "coll_rel_mv", 2)


def stand_in_output():
    return (CASES / "trip_read_stand_in.out").read_text()


def test_read_figures_as_ngspice_prints_them():
    figures = trip_search.parse_read(stand_in_output())
    assert figures == pytest.approx({"dout_hist_v": 0.01, "latch_in_v": 0.0875, "coll_rel_v": 0.01,
                                     "coll_fire_v": 0.0225, "diff_v": 2.1e-3, "dout_v": 1.19,
                                     "output_high_v": 1.2})


def test_stand_in_prints_what_the_trip_read_prints():
    for deck in ("benches/trip_read.sp", "tests/cases/trip_read_stand_in.sp"):
        text = (trip_search.ROOT / deck).read_text()
        assert [name for name in trip_search.READ_FIGURES if name not in text] == []
    assert trip_search.READ_FIGURES == ["dout_hist_v", "latch_in_v", "coll_rel_v", "coll_fire_v", "diff_v",
                                        "dout_v", "output_high_v"]


@pytest.mark.parametrize("change, match", [
    (("latch_in_v          =  8.750000e-02\n", ""), "printed no latch_in_v"),
    (("dout_hist_v         =  1.000000e-02\n", ""), "printed no dout_hist_v"),
    (("dout_hist_v         =  1.000000e-02", "dout_hist_v = 1.0e-02V"), "unparsed figure 'dout_hist_v"),
    (("8.750000e-02", "nan"), r"unparsed figure 'latch_in_v\s+=\s+nan'"),
    (("output_high_v = 1.2", "output_high_v = "), "unparsed figure 'output_high_v ='"),
    (("2.250000e-02", "2.25.0e-02"), "unparsed figure 'coll_fire_v"),
    (("dout_v              =  1.190000e+00\n", "dout_v = 1.19\ndout_v = 0.01\n"), "printed dout_v 2 times"),
])
def test_read_with_a_missing_or_garbled_figure_fails(change, match):
    text = stand_in_output()
    assert change[0] in text
    with pytest.raises(SearchError, match=match):
        trip_search.parse_read(text.replace(*change))


def test_failed_measure_is_a_missing_figure():
    text = stand_in_output().replace("latch_in_v          =  8.750000e-02",
                                     " meas tran latch_in_v find latch_in at=7.705e-08 failed!")
    with pytest.raises(SearchError, match="printed no latch_in_v"):
        trip_search.parse_read(text)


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
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    plain = trip_search.NgspiceRead(tmp_path, header, cells, PROGRAMMED, 1.14)
    assert plain.includes == trip_search.read_path_includes()
    own = trip_search.NgspiceRead(tmp_path, header, cells, PROGRAMMED, 1.14, includes=[tmp_path / "core.spice"])
    assert own.includes == [tmp_path / "core.spice"]


# NGSPICE RUNS THAT STOP

def fake_ngspice(folder, monkeypatch, script):
    """An ngspice on PATH that runs a shell script in place of the simulation."""
    tools = folder / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def reader(tmp_path, monkeypatch, includes=None, history=UNPROGRAMMED):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n.temp 125\n")
    (tmp_path / "cells.spice").write_text(".subckt kayread_pair a b\n.ends\n")
    folder = tmp_path / "0001"
    folder.mkdir()
    return trip_search.NgspiceRead(folder, tmp_path / "header.spice", tmp_path / "cells.spice", history, 1.32,
                                   includes=includes or [], gain=5.0)


def test_ngspice_stop_names_the_deck_and_its_first_errors(tmp_path, monkeypatch):
    # a cell missing from the run's netlist: the log ends on "incomplete or empty netlist", the cause is first
    errors = CASES / "trip_read_unknown_subckt.err"
    fake_ngspice(tmp_path, monkeypatch, f'echo "Circuit: * trip read 1"\ncat {errors} >&2\nexit 1\n')
    read = reader(tmp_path, monkeypatch)
    with pytest.raises(SearchError) as caught:
        read(290e3)
    message = str(caught.value)
    assert message.startswith("ngspice failed on 0001/read_01.sp (exit 1), its error output begins: "
                              "Error: unknown subckt: xdut.xcore.xdec ")
    assert message.endswith("kayread_decision / in line no. 318 from file read_01.sp / "
                            "Simulation interrupted due to error!")
    assert "empty netlist" not in message
    assert "incomplete or empty netlist" in (tmp_path / "0001" / "read_01.log").read_text()


def test_ngspice_stop_without_error_output_says_so(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 139\n")
    read = reader(tmp_path, monkeypatch)
    with pytest.raises(SearchError, match=r"read_01.sp \(exit 139\), with no error output"):
        read(290e3)


def test_ngspice_stop_is_run_again_once(tmp_path, monkeypatch, capsys):
    # stops on the first run and reads through on the second, as the extracted pair has done
    fake_ngspice(tmp_path, monkeypatch,
                 'if [ -f stopped ]; then cat ' + str(CASES / "trip_read_stand_in.out") + '; exit 0; fi\n'
                 'touch stopped\necho "The temperature limiting function received NaN." >&2\nexit 1\n')
    read = reader(tmp_path, monkeypatch)
    bit, latch_in, fire = read(290e3)
    assert bit in (0, 1)
    printed = capsys.readouterr().out
    assert "ngspice failed on 0001/read_01.sp (exit 1)" in printed
    assert "run 1 of 2, running it again" in printed


def test_strict_deck_puts_back_the_tolerance_and_step():
    loose = "* deck\n.option reltol=1e-3\ntran 500p 80n\nmeas tran x find v(a) at=200p\n"
    assert trip_search.strict(loose) == "* deck\ntran 100p 80n\nmeas tran x find v(a) at=200p\n"
    assert trip_search.strict("tran 100p 80n\n") == "tran 100p 80n\n"
    # the header's option line stays, and every transient of a control section is tightened
    header = ".option seed=1 reltol=1e-4 method=gear\n"
    deck = header + ".option reltol=2e-3\n.control\n  tran 1n 192n\ntran 500p 80n\n"
    assert trip_search.strict(deck) == header + ".control\n  tran 100p 192n\ntran 100p 80n\n"


def test_second_run_is_the_strict_deck(tmp_path, monkeypatch):
    # each run keeps a copy of the deck that it was given
    fake_ngspice(tmp_path, monkeypatch, 'n=$(ls run_*.sp 2>/dev/null | wc -l)\ncp "$2" run_$n.sp\nexit 1\n')
    (tmp_path / "decks").mkdir()
    with pytest.raises(SearchError):
        trip_search.ngspice(tmp_path / "decks", "deck", "* deck\n.option reltol=1e-3\ntran 500p 80n\n")
    assert (tmp_path / "decks" / "run_0.sp").read_text() == "* deck\n.option reltol=1e-3\ntran 500p 80n\n"
    assert (tmp_path / "decks" / "run_1.sp").read_text() == "* deck\ntran 100p 80n\n"


def test_ngspice_stopping_twice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo run >> runs.txt\necho "Error: no DC point" >&2\nexit 1\n')
    read = reader(tmp_path, monkeypatch)
    with pytest.raises(SearchError, match=r"read_01.sp \(exit 1\), its error output begins: Error: no DC point"):
        read(290e3)
    assert (tmp_path / "0001" / "runs.txt").read_text().count("run") == 2


def test_read_missing_a_figure_names_the_deck_and_the_errors(tmp_path, monkeypatch):
    partial = tmp_path / "partial.out"
    partial.write_text(stand_in_output().replace("latch_in_v          =  8.750000e-02\n", ""))
    fake_ngspice(tmp_path, monkeypatch,
                 f'cat {partial}\necho "Error: measure  latch_in_v  :  out of interval" >&2\nexit 0\n')
    read = reader(tmp_path, monkeypatch)
    with pytest.raises(SearchError, match=r"0001/read_01.sp: read printed no latch_in_v, its error output "
                                          r"begins: Error: measure  latch_in_v"):
        read(290e3)


def test_read_through_ngspice_output(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, f"cat {CASES / 'trip_read_stand_in.out'}\n")
    read = reader(tmp_path, monkeypatch)
    assert read(290e3) == (1, pytest.approx(0.0875), pytest.approx(0.0125))
    assert read.records == [Read(290e3, 1, pytest.approx(0.0875), pytest.approx(0.0125))]
    assert capsys.readouterr().out == ("read 1: rcell = 290.00 k, bit 1, latch input 87.50 mV, "
                                       "collectors 12.500 mV at firing (2.5000 mV at the bases)\n")
    deck = (tmp_path / "0001" / "read_01.sp").read_text()
    assert deck.startswith("* trip read 1 at 290000 Ohm\n* header\n.temp 125\n\n.subckt kayread_pair")
    assert ".param rcell=290000 rhist=1e+07 rnb=1e+09\n" in deck
    assert deck.rstrip().endswith(".end")


def wrong_history_output(tmp_path, level):
    text = stand_in_output().replace("dout_hist_v         =  1.000000e-02", f"dout_hist_v = {level}")
    assert f"dout_hist_v = {level}" in text
    path = tmp_path / "wrong_history.out"
    path.write_text(text)
    return path


def test_history_read_with_the_wrong_bit_fails_the_search(tmp_path, monkeypatch, capsys):
    # DOUT at 1.31 V after the unprogrammed read, which must give 0
    fake_ngspice(tmp_path, monkeypatch, f"cat {wrong_history_output(tmp_path, 1.31)}\n")
    read = reader(tmp_path, monkeypatch)
    with pytest.raises(FailedRead, match=r"^read 1: the history read of 10000 kOhm left DOUT at 1.310 V, not 0$"):
        trip_search.find_trip(read, 470e3)
    assert read.records == [] and read.count == 1
    assert capsys.readouterr().out == ""


def test_programmed_history_must_give_1(tmp_path, monkeypatch):
    # the stand-in's history read leaves DOUT at 10 mV, right after an unprogrammed read, wrong after a programmed one
    fake_ngspice(tmp_path, monkeypatch, f"cat {CASES / 'trip_read_stand_in.out'}\n")
    read = reader(tmp_path, monkeypatch, history=PROGRAMMED)
    with pytest.raises(FailedRead, match="the history read of 50 kOhm left DOUT at 0.010 V, not 1"):
        read(290e3)
    deck = (tmp_path / "0001" / "read_01.sp").read_text()
    assert ".param rcell=290000 rhist=50000 rnb=50000\n" in deck


def test_search_through_ngspice_fails_on_a_wrong_history_read(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, f"cat {wrong_history_output(tmp_path, 1.31)}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(trip_search, "pair_gain", lambda folder, header, netlist, includes: 5.0)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    status = trip_search.search(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.32, includes=[],
                                nominal=470e3)
    assert status == 1
    captured = capsys.readouterr()
    assert "trip search failed: read 1: the history read of 10000 kOhm left DOUT at 1.310 V, not 0" in captured.err
    assert "trip_kohm" not in captured.out
    assert (tmp_path / "after_unprogrammed" / "read_01.sp").is_file()
    assert not (tmp_path / "after_programmed").exists()


def test_working_tree_files_are_copied_into_each_read(tmp_path, tmp_path_factory, monkeypatch):
    # tmp_path stands for the working tree once the reader is made
    fake_ngspice(tmp_path, monkeypatch, f"cat {CASES / 'trip_read_stand_in.out'}\n")
    tree = tmp_path / "circuits" / "kayread_core.spice"
    tree.parent.mkdir()
    tree.write_text(".subckt kayread_core a\nXPAIR a kayread_pair\n.ends kayread_core\n")
    kit = tmp_path_factory.mktemp("kit") / "sg13g2_stdcell.spice"
    kit.write_text(".subckt kit_cell a\n.ends\n")
    copy = tmp_path / "0001" / "budget" / "kayread_bitline.spice"
    read = reader(tmp_path, monkeypatch, includes=[tree, kit, copy])
    monkeypatch.setattr(trip_search, "ROOT", tmp_path.resolve())
    read(290e3)
    tree.write_text("")
    read(300e3)
    for name in ("read_01.sp", "read_02.sp"):
        deck = (tmp_path / "0001" / name).read_text()
        assert f"* {tree}\n.subckt kayread_core a\nXPAIR a kayread_pair\n.ends kayread_core\n" in deck
        assert [line for line in deck.splitlines() if line.startswith(".include")] == [f".include {kit}",
                                                                                       f".include {copy}"]


def test_half_written_include_fails_before_ngspice(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo ran > ran.txt\n")
    half = tmp_path / "circuits" / "kayread_core.spice"
    half.parent.mkdir()
    half.write_text(".subckt kayread_core VDD VSS\nXPAIR VDD VSS kayread_pair\n")
    read = reader(tmp_path, monkeypatch, includes=[half])
    monkeypatch.setattr(trip_search, "ROOT", tmp_path.resolve())
    with pytest.raises(SearchError, match=r"kayread_core.spice is incomplete: 1 .subckt and 0 .ends lines"):
        read(290e3)
    assert not (tmp_path / "0001" / "ran.txt").exists()
    half.write_text("")
    with pytest.raises(SearchError, match=r"incomplete: 0 .subckt and 0 .ends lines"):
        read.included()
    half.unlink()
    with pytest.raises(SearchError, match=r"kayread_core.spice not read: .*No such file"):
        read.included()


def test_truncated_read_deck_is_refused(tmp_path, monkeypatch):
    text = (trip_search.ROOT / trip_search.READ_DECK).read_text()
    cut = text[:text.index(".control")]
    with pytest.raises(SearchError, match=r"benches/trip_read.sp is incomplete: no .control, .endc, .end, "
                                          r"dout_hist_v, latch_in_v"):
        trip_search.complete_deck(cut, "benches/trip_read.sp")
    with pytest.raises(SearchError, match="incomplete: no .endc, .end"):
        trip_search.complete_deck(text[:text.index(".endc")], "benches/trip_read.sp")
    assert trip_search.complete_deck(text, "x") == text.split("\n", 1)[1]


def test_unwritable_deck_fails_as_a_search_error(tmp_path):
    missing = tmp_path / "gone"
    with pytest.raises(SearchError, match="gone/read_01.sp: .*No such file"):
        trip_search.ngspice(missing, "read_01", "* deck\n.end\n")


# READ JUDGEMENT

def read_figures(**changes):
    figures = {"dout_hist_v": 0.01, "dout_v": 1.14, "diff_v": 2e-3, "latch_in_v": 0.05, "coll_rel_v": 12e-3,
               "coll_fire_v": 14e-3, "output_high_v": 1.13}
    figures.update(changes)
    return figures


def test_read_bit_from_dout():
    assert trip_search.judge_read(read_figures(), 1.14, 3, 500e3) == 1
    assert trip_search.judge_read(read_figures(dout_v=0.01), 1.14, 3, 500e3) == 0
    assert trip_search.judge_read(read_figures(dout_v=1.14 * 0.9), 1.14, 3, 500e3) == 1
    assert trip_search.judge_read(read_figures(dout_v=1.14 * 0.1), 1.14, 3, 500e3) == 0


def test_read_with_neither_output_high_is_a_failed_read():
    with pytest.raises(FailedRead, match=r"read 4 at 612.50 kOhm: neither D nor DB high"):
        trip_search.judge_read(read_figures(output_high_v=0.5), 1.14, 4, 612.5e3)
    with pytest.raises(FailedRead, match="neither D nor DB high"):
        trip_search.judge_read(read_figures(output_high_v=0.57), 1.14, 4, 612.5e3)


def test_read_with_dout_undecided_is_a_failed_read():
    with pytest.raises(FailedRead, match=r"read 2 at 800.00 kOhm: DOUT undecided at 0.570 V"):
        trip_search.judge_read(read_figures(dout_v=0.57), 1.14, 2, 800e3)
    for level in (0.12, 1.14 * 0.85):
        with pytest.raises(FailedRead, match="DOUT undecided"):
            trip_search.judge_read(read_figures(dout_v=level), 1.14, 2, 800e3)


# HISTORY READS

def test_each_history_has_its_own_unselected_cells():
    # open cells beside an unprogrammed history, programmed ones beside a programmed history
    assert trip_search.HISTORIES == (History("unprogrammed", 10e6, 1e9, 0), History("programmed", 50e3, 50e3, 1))
    assert UNPROGRAMMED.neighbours == trip_search.OPEN_CELL
    assert PROGRAMMED.neighbours == trip_search.PROGRAMMED_CELL


def test_history_params_name_the_probe_the_history_and_the_unselected_cells():
    assert trip_search.history_params(290e3, UNPROGRAMMED) == ".param rcell=290000 rhist=1e+07 rnb=1e+09\n"
    assert trip_search.history_params(512.5e3, PROGRAMMED) == ".param rcell=512500 rhist=50000 rnb=50000\n"
    # a history whose cell and unselected cells differ, so a swap shows
    assert (trip_search.history_params(1e6, History("spread", 2e6, 300e3, 0))
            == ".param rcell=1e+06 rhist=2e+06 rnb=300000\n")


def test_history_read_giving_its_own_bit_passes():
    for level in (0.0, 0.01, 1.14 * 0.1):
        assert trip_search.judge_history(read_figures(dout_hist_v=level), 1.14, 3, UNPROGRAMMED) is None
    for level in (1.14, 1.14 * 0.9):
        assert trip_search.judge_history(read_figures(dout_hist_v=level), 1.14, 3, PROGRAMMED) is None


@pytest.mark.parametrize("history, level, match", [
    (UNPROGRAMMED, 1.13, "read 5: the history read of 10000 kOhm left DOUT at 1.130 V, not 0"),
    (UNPROGRAMMED, 1.14 * 0.9, "left DOUT at 1.026 V, not 0"),
    (PROGRAMMED, 0.01, "read 5: the history read of 50 kOhm left DOUT at 0.010 V, not 1"),
    (PROGRAMMED, 0.0, "left DOUT at 0.000 V, not 1"),
])
def test_history_read_with_the_wrong_bit_fails(history, level, match):
    with pytest.raises(FailedRead, match=match):
        trip_search.judge_history(read_figures(dout_hist_v=level), 1.14, 5, history)


@pytest.mark.parametrize("history", trip_search.HISTORIES, ids=lambda history: history.name)
def test_history_read_left_undecided_fails(history):
    # levels either side of half the supply, so an undecided DOUT fails even when it leans to the history's bit
    for level in (0.12, 0.57, 0.6, 1.14 * 0.85):
        with pytest.raises(FailedRead, match=f"left DOUT at {level:.3f} V, not {history.bit}"):
            trip_search.judge_history(read_figures(dout_hist_v=level), 1.14, 2, history)


def test_history_judged_apart_from_the_probe():
    # the probe's own DOUT and latch outputs do not stand in for the history read
    figures = read_figures(dout_hist_v=1.14, dout_v=0.0)
    with pytest.raises(FailedRead, match="not 0"):
        trip_search.judge_history(figures, 1.14, 1, UNPROGRAMMED)
    assert trip_search.judge_read(figures, 1.14, 1, 500e3) == 0


# THE BENCH ON A STAND-IN READ PATH

class StandInRead:
    """NgspiceRead's interface on a known cell for each history, with no ngspice."""

    cells = {}
    made = []

    def __init__(self, folder, header, netlist, history, vdd, includes=None, gain=None):
        self.folder, self.history, self.vdd, self.gain = pathlib.Path(folder), history, vdd, gain
        self.cell = StandInRead.cells[history.name]
        self.records = []
        StandInRead.made.append(self)

    def __call__(self, resistance):
        bit, latch_in, fire = self.cell(resistance)
        self.records.append(Read(resistance, bit, latch_in, fire))
        return bit, latch_in, fire


def bench(monkeypatch, tmp_path, cells, corner="typical", nominal=None, histories=trip_search.HISTORIES):
    """The trip bench on stand-in reads; cells maps a history's name to its cell, or is one cell for all."""
    if not isinstance(cells, dict):
        cells = {history.name: cells for history in trip_search.HISTORIES}
    StandInRead.cells = cells
    StandInRead.made = []
    monkeypatch.setattr(trip_search, "NgspiceRead", StandInRead)
    monkeypatch.setattr(trip_search, "pair_gain", lambda folder, header, netlist, includes: 5.0)
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    return trip_search.search(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, nominal=nominal,
                              histories=histories)


def starting(name, printed):
    return [line for line in printed if line.startswith(name)]


def test_bench_prints_the_figures_at_firing(monkeypatch, tmp_path, capsys):
    # latch zero 2% of conductance above the collector zero: 0.4 mV of collector change at the trip
    cells = {"unprogrammed": Cell(480e3, chain=20.0, per_conductance=0.02, collector_offset=4e-4),
             "programmed": Cell(500e3, chain=20.0, per_conductance=0.02, collector_offset=4e-4)}
    assert bench(monkeypatch, tmp_path, cells) == 0
    printed = capsys.readouterr().out.splitlines()
    assert cells["unprogrammed"].trip == pytest.approx(480e3 / 1.02)
    assert cells["programmed"].trip == pytest.approx(500e3 / 1.02)
    assert "nominal trip 489 kOhm" in printed
    assert starting("pair_gain", printed) == ["pair_gain = 5.0000"]
    for name, cell in cells.items():
        per_pct = 0.02 * 0.01 * cell.zero_r / cell.trip / 5.0
        for line in (f"trip_after_{name}_kohm = {cell.trip / 1e3:.2f}", f"reads_after_{name} = 4",
                     f"bracket_after_{name}_pct = {CONFIRMED_PCT:.3f}", f"fire_in_after_{name}_mv = 0.0800",
                     f"chain_gain_after_{name} = 20.000", f"fire_in_after_{name}_mv_per_pct = {per_pct * 1e3:.4f}"):
            assert line in printed
        assert f"fire_in_after_{name}_mv_per_pct = {per_pct * 1e3:.4f}" == f"fire_in_after_{name}_mv_per_pct = 0.0408"


def test_bench_says_when_the_chain_gain_is_missing(monkeypatch, tmp_path, capsys):
    # every read saturated, the confirming ones too
    cells = {"unprogrammed": Cell(470e3, chain=3000.0, swing=0.6), "programmed": Cell(500e3, chain=3000.0, swing=0.6)}
    assert abs(cells["unprogrammed"].latch_in(470e3 * 0.99)) > 0.15
    assert abs(cells["programmed"].latch_in(500e3 * 0.99)) > 0.15
    assert bench(monkeypatch, tmp_path, cells) == 0
    printed = capsys.readouterr().out.splitlines()
    for name in ("unprogrammed", "programmed"):
        assert (f"chain gain after the {name} read not given: 0 of 4 reads had the latch input within 150 mV, "
                f"two are needed") in printed
    assert not starting("chain_gain", printed)
    assert starting("trip_kohm", printed) == ["trip_kohm = 470.00", "trip_kohm = 500.00"]


def test_bench_fails_on_a_failed_read(monkeypatch, tmp_path, capsys):
    def failing(resistance):
        raise FailedRead(f"read 1 at {resistance / 1e3:.2f} kOhm: DOUT undecided at 0.600 V at the access time")
    assert bench(monkeypatch, tmp_path, failing, corner="fast") == 1
    captured = capsys.readouterr()
    assert "trip search failed: read 1 at 274.55 kOhm: DOUT undecided" in captured.err
    assert "trip_kohm" not in captured.out


def test_bench_fails_on_an_unknown_corner(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, Cell(470e3), corner="nominal") == 1
    assert "trip search failed: no nominal trip for corner 'nominal'" in capsys.readouterr().err


def test_bench_takes_a_given_nominal(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, Cell(600e3), corner=None, nominal=610e3) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "nominal trip 610 kOhm" in printed and "trip_kohm = 600.00" in printed
    span = trip_search.FIRST_SPAN
    assert StandInRead.made[0].cell.reads[:2] == pytest.approx([610e3 / (1 + span), 610e3 / (1 - span)])


# HISTORIES IN TURN
# Two cells 4% apart, so the shift between the histories' trips has a known size and sign.

@pytest.mark.parametrize("unprogrammed, programmed, shift", [(480e3, 500e3, "-4.00"), (500e3, 480e3, "4.17")])
def test_bench_reads_after_each_history_in_turn(monkeypatch, tmp_path, capsys, unprogrammed, programmed, shift):
    cells = {"unprogrammed": Cell(unprogrammed), "programmed": Cell(programmed)}
    assert bench(monkeypatch, tmp_path, cells) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [read.history for read in StandInRead.made] == list(trip_search.HISTORIES)
    assert [read.folder for read in StandInRead.made] == [tmp_path / "after_unprogrammed",
                                                          tmp_path / "after_programmed"]
    assert all(read.folder.is_dir() and read.gain == 5.0 and read.vdd == 1.2 for read in StandInRead.made)

    # the first from the nominal trip, the second from the first's trip and closer
    first, second = trip_search.FIRST_SPAN, trip_search.SECOND_SPAN
    assert 0 < second < first
    ratio = 488 / 489  # typical, programmed over unprogrammed
    assert cells["unprogrammed"].reads[:2] == pytest.approx([489e3 / (1 + first), 489e3 / (1 - first)])
    assert cells["programmed"].reads[:2] == pytest.approx([unprogrammed * ratio / (1 + second),
                                                           unprogrammed * ratio / (1 - second)])

    assert starting("trip_kohm", printed) == [f"trip_kohm = {unprogrammed / 1e3:.2f}",
                                              f"trip_kohm = {programmed / 1e3:.2f}"]
    assert f"trip_after_unprogrammed_kohm = {unprogrammed / 1e3:.2f}" in printed
    assert f"trip_after_programmed_kohm = {programmed / 1e3:.2f}" in printed
    assert starting("trip_history_shift_pct", printed) == [f"trip_history_shift_pct = {shift}"]
    assert printed.index("after a 10000 kOhm read, unselected cells at 1e+06 kOhm") < printed.index(
        f"trip_after_unprogrammed_kohm = {unprogrammed / 1e3:.2f}") < printed.index(
        "after a 50 kOhm read, unselected cells at 50 kOhm") < printed.index(
        f"trip_after_programmed_kohm = {programmed / 1e3:.2f}")


def test_shift_is_unprogrammed_over_programmed_in_either_order_of_search(monkeypatch, tmp_path, capsys):
    cells = {"unprogrammed": Cell(480e3), "programmed": Cell(500e3)}
    histories = trip_search.HISTORIES[::-1]
    assert bench(monkeypatch, tmp_path, cells, histories=histories) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [read.history.name for read in StandInRead.made] == ["programmed", "unprogrammed"]
    first, second = trip_search.FIRST_SPAN, trip_search.SECOND_SPAN
    ratio = 489 / 488  # typical, unprogrammed over programmed
    assert cells["programmed"].reads[:2] == pytest.approx([489e3 / (1 + first), 489e3 / (1 - first)])
    assert cells["unprogrammed"].reads[:2] == pytest.approx([500e3 * ratio / (1 + second),
                                                             500e3 * ratio / (1 - second)])
    assert starting("trip_kohm", printed) == ["trip_kohm = 500.00", "trip_kohm = 480.00"]
    assert starting("trip_history_shift_pct", printed) == ["trip_history_shift_pct = -4.00"]


@pytest.mark.parametrize("history", trip_search.HISTORIES, ids=lambda history: history.name)
def test_bench_after_one_history_prints_no_shift(monkeypatch, tmp_path, capsys, history):
    assert bench(monkeypatch, tmp_path, Cell(480e3), histories=(history,)) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [read.history for read in StandInRead.made] == [history]
    assert starting("trip_kohm", printed) == ["trip_kohm = 480.00"]
    assert starting("trip_after_", printed) == [f"trip_after_{history.name}_kohm = 480.00"]
    assert not starting("trip_history_shift_pct", printed)
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith("after_")] == [f"after_{history.name}"]


def test_failed_second_search_fails_the_bench(monkeypatch, tmp_path, capsys):
    def failing(resistance):
        raise FailedRead(f"read 1 at {resistance / 1e3:.2f} kOhm: neither D nor DB high at the STB fall")
    assert bench(monkeypatch, tmp_path, {"unprogrammed": Cell(480e3), "programmed": failing}) == 1
    captured = capsys.readouterr()
    span = trip_search.SECOND_SPAN
    assert (f"trip search failed: read 1 at {480 * 488 / 489 / (1 + span):.2f} kOhm: neither D nor DB high"
            in captured.err)
    assert "trip_after_unprogrammed_kohm = 480.00" in captured.out
    assert "trip_after_programmed" not in captured.out and "trip_history_shift_pct" not in captured.out


@pytest.mark.parametrize("corner, ratio", [("slow", 712 / 720), ("fast", 316 / 302), ("nokit_corner", 1.0)])
def test_history_ratio_by_corner_in_both_orders(corner, ratio):
    unprogrammed, programmed = trip_search.HISTORIES
    assert trip_search.history_ratio(unprogrammed, programmed, corner) == pytest.approx(ratio)
    assert trip_search.history_ratio(programmed, unprogrammed, corner) == pytest.approx(1 / ratio)


# NEAR-TRIP READS

def test_rail_distance_takes_the_nearer_rail():
    from tools import near_trip
    assert near_trip.rail_distance(0.02, 1.2) == pytest.approx(0.02)
    assert near_trip.rail_distance(1.15, 1.2) == pytest.approx(0.05)
    assert near_trip.rail_distance(0.6, 1.2) == pytest.approx(0.6)


def test_labelled_read_prints_its_label(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, f"cat {CASES / 'trip_read_stand_in.out'}\n")
    read = reader(tmp_path, monkeypatch)
    read.label = "after unprogrammed, "
    read(290e3)
    assert capsys.readouterr().out.startswith("after unprogrammed, read 1: rcell = 290.00 k, bit 1")


def test_concurrently_keeps_the_calls_order():
    import time

    def call(value, wait):
        def run():
            time.sleep(wait)
            return value
        return run

    # the first call ends last, so an answer in order of ending would come back reversed
    assert trip_search.concurrently([call(3, 0.2), call(1, 0.0), call(2, 0.1)], workers=3) == [3, 1, 2]
    assert trip_search.concurrently([call(3, 0.2), call(1, 0.0), call(2, 0.1)], workers=1) == [3, 1, 2]


def test_concurrently_raises_the_first_error_in_order_after_every_call():
    ended = []

    def fails(text, wait):
        def run():
            import time
            time.sleep(wait)
            ended.append(text)
            raise SearchError(text)
        return run

    with pytest.raises(SearchError, match="^first$"):
        trip_search.concurrently([fails("first", 0.2), fails("second", 0.0), lambda: ended.append("ok")],
                                 workers=3)
    assert sorted(ended) == ["first", "ok", "second"]


def test_concurrently_with_no_calls():
    assert trip_search.concurrently([]) == []

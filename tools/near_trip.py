"""Reads one percent either side of a mismatch sample's trip after an unprogrammed read: the latch decided and
DOUT at a rail."""

import os
import pathlib
import sys

from tools import trip_search

STEP = 1.01


def rail_distance(level, vdd):
    """How far DOUT sits from the nearer rail, in volts."""
    return min(abs(level), abs(vdd - level))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    history = trip_search.HISTORIES[0]
    try:
        nominal = trip_search.nominal_trip()
        read = trip_search.NgspiceRead(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       history, vdd)
        trip, _ = trip_search.find_trip(read, nominal=nominal)
        near = {"below": read.simulate(trip / STEP), "above": read.simulate(trip * STEP)}
        for figures in near.values():
            trip_search.judge_history(figures, vdd, read.count, history)
    except trip_search.SearchError as error:
        print(f"near-trip reads failed: {error}", file=sys.stderr)
        return 1

    print(f"nominal trip {nominal / 1e3:.6g} kOhm")
    print(f"each read straight after a {history.cell / 1e3:.6g} kOhm read")
    print(f"trip_kohm = {trip / 1e3:.2f}")
    decided = 0
    worst_rail = 0.0
    for side, figures in near.items():
        high = figures["output_high_v"]
        level = figures["dout_v"]
        decided += high > vdd / 2
        worst_rail = max(worst_rail, rail_distance(level, vdd))
        print(f"{side}_output_high_v = {high:.4f}")
        print(f"{side}_dout_v = {level:.4f}")
    print(f"decided_reads = {decided}")
    print(f"dout_from_rail_v = {worst_rail:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

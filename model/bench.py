"""Model bench: block runs at the corner that sign-off sets, the model on them, and the transistor trip."""

import os
import pathlib
import sys

import numpy as np

from model import kayread_model as km
from model import sensitivity
from tools import trip_search

ROOT = pathlib.Path(__file__).resolve().parent.parent

FRONT_END_CELLS = (200e3, 300e3, 450e3, 650e3, 1e6)
FRONT_END_FIELDS = 10           # rcell vcell bl blref ibl iref sn snr c1 c2
PLACEMENTS = {"kayread_sense_path": "xcell", "kayread_pair": "xpair", "kayread_squarer": "xsqr"}
PROGRAMMED_BEFORE = 50e3        # worst history for the 1 M edge
OPEN_BEFORE = 10e6              # worst history for the 200 k edge


class Runner:
    """Runs one block deck of the model in its own folder, on the corner's header and cells."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).read_text()
        self.includes = trip_search.read_path_includes()

    def __call__(self, name, deck, params, circuit=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        trip_search.spiceinit(folder)
        includes = self.includes + ([ROOT / circuit] if circuit else [])
        text = trip_search.compose_deck(deck, self.header, self.netlist, includes, params)
        return trip_search.run_deck(folder, "run", text)

    def pair_gain(self):
        return trip_search.pair_gain(self.folder / "pair_gain", self.header, self.netlist, self.includes)


def parse_front_end(text, vdd):
    rows = []
    for line in text.splitlines():
        if line.startswith("front_end "):
            fields = line.split()[1:]
            if len(fields) != FRONT_END_FIELDS:
                raise km.ModelError(f"front-end line with {len(fields)} fields: {line!r}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise km.ModelError(f"front-end line not read: {line!r}") from error
    if not rows:
        raise km.ModelError("the front-end run printed no operating point")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise km.ModelError("the front-end run printed a value that is not a number")
    fe = km.FrontEnd(vdd=vdd, rcell=table[:, 0], vcell=table[:, 1], ibl=table[:, 4], iref=table[:, 5],
                     vsn=table[:, 6], vsnr=table[:, 7])
    fe.check()
    return fe


def figure(text, name):
    return trip_search.parse_figures(text, [name])[name]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    neighbours = trip_search.neighbours_for(temp)
    run = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    circuit = "model/decks/front_end.spice"

    try:
        # BLOCK RUNS
        cells = " ".join(f"{value:.6g}" for value in FRONT_END_CELLS)
        text = run("front_end", "model/decks/front_end_dc.sp",
                   {"rcells": cells, "rcell": FRONT_END_CELLS[0], "rnb": neighbours}, circuit)
        front_end = parse_front_end(text, vdd)
        sink_gm = figure(text, "sink_gm_over_id")
        guess = km.trip_resistance(front_end)
        queries = sensitivity.opvar_lines(run.netlist, PLACEMENTS)
        operating = sensitivity.parse_operating(
            run("operating_point", "model/decks/operating_point.sp",
                {"opvars": queries, "rcell": guess, "rnb": neighbours}, circuit))

        noise = figure(run("noise", "model/decks/front_end_noise.sp", {"rcell": guess, "rnb": neighbours},
                           circuit), "noise_collectors_uv") * 1e-6
        gain = run.pair_gain()
        after_programmed = run("after_programmed", "model/decks/two_reads.sp",
                               {"rfirst": PROGRAMMED_BEFORE, "rsecond": km.UNPROGRAMMED_EDGE, "rnb": neighbours})
        after_open = run("after_open", "model/decks/two_reads.sp",
                         {"rfirst": OPEN_BEFORE, "rsecond": km.PROGRAMMED_EDGE, "rnb": neighbours})
        settled_programmed = figure(after_programmed, "coll_release_settled_pct") / 100
        settled_open = figure(after_open, "coll_release_settled_pct") / 100
        printed = ["base_stb_settled_pct", "diff_stb_mv", "coll_rel_mv"]
        reads = {label: trip_search.parse_figures(text, printed)
                 for label, text in (("1m", after_programmed), ("200k", after_open))}
        model_trip = km.trip_resistance(front_end)
    except (km.ModelError, trip_search.SearchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # MODEL FIGURES
    # Printed ahead of the transistor trip, so that a failed search still leaves them in the log.
    fe = front_end
    print(f"unselected cells at {neighbours / 1e3:.6g} kOhm")
    print(f"clamp_v = {km.cell_voltage(fe, model_trip):.4f}")
    print(f"reference_na = {km.reference_current(fe) * 1e9:.2f}")
    print(f"leakage_na = {km.leakage(fe) * 1e9:.3f}")
    print(f"transresistance_kohm = {km.transresistance(fe) / 1e3:.2f}")
    print(f"pair_gain = {gain:.3f}")
    print(f"sink_gm_over_id = {sink_gm:.2f}")
    print(f"base_stb_settled_1m_pct = {reads['1m']['base_stb_settled_pct']:.1f}")
    print(f"base_stb_settled_200k_pct = {reads['200k']['base_stb_settled_pct']:.1f}")
    print(f"coll_release_settled_1m_pct = {settled_programmed * 100:.1f}")
    print(f"coll_release_settled_200k_pct = {settled_open * 100:.1f}")
    print(f"stb_1m_mv = {reads['1m']['diff_stb_mv']:.3f}")
    print(f"stb_200k_mv = {reads['200k']['diff_stb_mv']:.3f}")
    print(f"release_1m_in_mv = {reads['1m']['coll_rel_mv'] / gain:.3f}")
    print(f"release_200k_in_mv = {reads['200k']['coll_rel_mv'] / gain:.3f}")
    print(f"model_trip_kohm = {model_trip / 1e3:.2f}", flush=True)

    # TRANSISTOR TRIP, MISMATCH OFF
    try:
        (folder / "trip").mkdir(exist_ok=True)
        read = trip_search.NgspiceRead(folder / "trip", os.environ["SIGNOFF_HEADER"],
                                       os.environ["SIGNOFF_NETLIST"], neighbours, vdd)
        transistor_trip, trip_reads = trip_search.find_trip(read)
    except trip_search.SearchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"transistor_trip_kohm = {transistor_trip / 1e3:.2f}")
    print(f"transistor_trip_reads = {trip_reads}")
    print(f"trip_error_pct = {km.trip_error_pct(model_trip, transistor_trip):.2f}", flush=True)

    # OFFSET FROM PERTURBED READS AT THE TRANSISTOR TRIP
    try:
        runner = sensitivity.Runner(folder / "perturbed", os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], neighbours)
        found, per_pct, reading_delay = sensitivity.measure(runner, transistor_trip, gain, operating)
        corner = km.Corner(front_end=front_end, temp_c=temp, sink_gm_over_id=sink_gm, pair_gain=gain,
                           settled_after_programmed=settled_programmed, settled_after_open=settled_open,
                           noise_collectors_v=noise, sensitivities=found, release_per_pct=per_pct)
        result = km.evaluate(corner)
        terms = km.group_terms(corner)
    except km.ModelError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"release_in_mv_per_pct = {per_pct * 1e3:.4f}")
    print(f"squarer_read_ns = {reading_delay * 1e9:.2f}")
    for item in found:
        print(f"sensitivity_{item.name}_uv = {item.volts_per_unit * 1e6:.3f}")
        print(f"kit_sigma_{item.name} = {item.sigma:.4f}")
        print(f"offset_{item.name}_mv = {item.term * 1e3:.4f}")
    for group, term in terms.items():
        print(f"offset_{group}_mv = {term * 1e3:.4f}")
        print(f"trip_sigma_{group}_kohm = {km.trip_sigma(term, per_pct, transistor_trip) / 1e3:.2f}")
    print(f"trip_sigma_kohm = {km.trip_sigma(result.offset, per_pct, transistor_trip) / 1e3:.2f}")
    print(f"offset_mv = {result.offset * 1e3:.3f}")
    print(f"noise_estimate_mv = {result.noise * 1e3:.3f}")
    print(f"sigma_mv = {result.sigma * 1e3:.3f}")
    print(f"margin_200k_mv = {result.margin_programmed * 1e3:.3f}")
    print(f"margin_1m_mv = {result.margin_unprogrammed * 1e3:.3f}")
    print(f"fail_200k_ppm = {result.fail_programmed * 1e6:.4g}")
    print(f"fail_1m_ppm = {result.fail_unprogrammed * 1e6:.4g}")
    print(f"fail_ppm = {result.fail * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

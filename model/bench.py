"""Model bench: block runs at the corner that sign-off sets, the model on them, and the transistor trip."""

import math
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
PLACEMENTS = {"kayread_sense_path": "xcell", "kayread_pair": "xpair", "kayread_decision": "xdec"}
EDGES = (("1m", km.UNPROGRAMMED_EDGE), ("200k", km.PROGRAMMED_EDGE))
LATCH_BALANCE_LIMIT = 1e-3      # V between the latch's sides at its balance point
# Figures of the second read of model/decks/two_reads.sp, each printed once as a number.
TWO_READS_FIGURES = ["coll_fire_mv", "base_fire_settled_pct", "coll_fire_settled_pct", "coupling_divider",
                     "chain_gain", "residual_pct"]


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
    """One figure printed as a number, or a ModelError naming it."""
    try:
        value = trip_search.parse_figures(text, [name])[name]
    except trip_search.SearchError as error:
        raise km.ModelError(str(error)) from None
    if not math.isfinite(value):
        raise km.ModelError(f"{name} printed as {value}")
    return value


def parse_two_reads(text):
    """The figures of model/decks/two_reads.sp's second read, each once and finite."""
    try:
        figures = {name: value for name, value in trip_search.parse_figures(text, TWO_READS_FIGURES).items()}
    except trip_search.SearchError as error:
        raise km.ModelError(f"two reads: {error}") from None
    for name in TWO_READS_FIGURES:
        printed = [line for line in text.splitlines() if line.split("=", 1)[0].strip() == name]
        if len(printed) != 1:
            raise km.ModelError(f"two reads printed {name} {len(printed)} times")
        if not math.isfinite(figures[name]):
            raise km.ModelError(f"two reads printed {name} as {figures[name]}")
    return figures


def parse_latch_balance(text, limit=LATCH_BALANCE_LIMIT):
    """The latch's sides at its balance point must agree, or the gm read there is of a latched state."""
    balance = figure(text, "latch_balance_mv") * 1e-3
    if abs(balance) > limit:
        raise km.ModelError(f"the latch's operating point is not balanced: A2 - A1 = {balance * 1e3:.3f} mV")
    return balance


def inverter_input(coupling, dividers):
    """C_in from the smaller of the coupling dividers of the two edge reads: the larger input, and the larger
    kT/C."""
    return km.inverter_input(coupling, min(dividers))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    histories = trip_search.HISTORIES
    first = histories[0]
    run = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    circuit = "model/decks/front_end.spice"

    try:
        # BLOCK RUNS
        # The front end is solved with the unselected cells of each history, so each history has its own
        # model trip. The operating point, noise and perturbed reads are taken after the first history. Each
        # edge cell is read straight after each history cell, its unselected cells as that history's. These
        # runs wait on none of each other and run side by side.
        cells = " ".join(f"{value:.6g}" for value in FRONT_END_CELLS)
        pairs = [(label, edge, history) for history in histories for label, edge in EDGES]
        results = trip_search.concurrently(
            [lambda history=history: run(f"front_end_after_{history.name}", "model/decks/front_end_dc.sp",
                                         {"rcells": cells, "rcell": FRONT_END_CELLS[0], "rnb": history.neighbours},
                                         circuit) for history in histories]
            + [run.pair_gain]
            + [lambda label=label, edge=edge, history=history:
               run(f"{label}_after_{history.name}", "model/decks/two_reads.sp",
                   {"rfirst": history.cell, "rsecond": edge, "rnb": history.neighbours})
               for label, edge, history in pairs])
        front_ends = {history.name: parse_front_end(text, vdd) for history, text in zip(histories, results)}
        sink_gm = figure(results[0], "sink_gm_over_id")
        gain = results[len(histories)]
        reads = {(label, history.name): parse_two_reads(text)
                 for (label, _, history), text in zip(pairs, results[len(histories) + 1:])}
        model_trips = {name: km.trip_resistance(fe) for name, fe in front_ends.items()}
        model_trip = model_trips[first.name]
        # the operating point and the noise at the first history's model trip
        text, noise_text = trip_search.concurrently([
            lambda: run("operating_point", "model/decks/operating_point.sp",
                        {"opvars": sensitivity.opvar_lines(run.netlist, PLACEMENTS),
                         "latchvars": sensitivity.latch_opvar_lines(run.netlist, PLACEMENTS),
                         "rcell": model_trip, "rnb": first.neighbours}, circuit),
            lambda: run("noise", "model/decks/front_end_noise.sp", {"rcell": model_trip, "rnb": first.neighbours},
                        circuit)])
        operating = sensitivity.parse_operating(text)
        latch_operating = sensitivity.parse_operating(text, sensitivity.LATCH_PREFIX)
        latch_balance = parse_latch_balance(text)
        noise = figure(noise_text, "noise_collectors_uv") * 1e-6

        # COUPLING AND ITS kT/C
        density = km.mim_area_density(run.header)
        coupling = sensitivity.coupling_capacitance(run.netlist, density)
        inverter = inverter_input(coupling, [figures["coupling_divider"] for figures in reads.values()])
        kt_c = km.kt_c_collectors(temp, coupling, inverter)
    except (km.ModelError, trip_search.SearchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # MODEL FIGURES
    # Printed ahead of the transistor trip, so that a failed search still leaves them in the log.
    fe = front_ends[first.name]
    print(f"clamp_v = {km.cell_voltage(fe, model_trip):.4f}")
    print(f"reference_na = {km.reference_current(fe) * 1e9:.2f}")
    print(f"pair_gain = {gain:.3f}")
    print(f"sink_gm_over_id = {sink_gm:.2f}")
    print(f"latch_balance_mv = {latch_balance * 1e3:.4f}")
    for history in histories:
        name = history.name
        print(f"after a {history.cell / 1e3:.6g} kOhm read, unselected cells at {history.neighbours / 1e3:.6g} kOhm")
        print(f"leakage_after_{name}_na = {km.leakage(front_ends[name]) * 1e9:.3f}")
        print(f"transresistance_after_{name}_kohm = {km.transresistance(front_ends[name]) / 1e3:.2f}")
        for label, _ in EDGES:
            figures = reads[label, name]
            print(f"base_fire_settled_{label}_after_{name}_pct = {figures['base_fire_settled_pct']:.1f}")
            print(f"coll_fire_settled_{label}_after_{name}_pct = {figures['coll_fire_settled_pct']:.1f}")
            print(f"fire_{label}_after_{name}_in_mv = {figures['coll_fire_mv'] / gain:.3f}")
            print(f"coupling_divider_{label}_after_{name} = {figures['coupling_divider']:.4f}")
            print(f"chain_gain_{label}_after_{name} = {figures['chain_gain']:.3f}")
            print(f"residual_{label}_after_{name}_pct = {figures['residual_pct']:.2f}")
        print(f"model_trip_after_{name}_kohm = {model_trips[name] / 1e3:.2f}")
    print(f"mim_density_ff_per_um2 = {density * 1e3:.4f}")
    print(f"coupling_ff = {coupling * 1e15:.2f}")
    print(f"inverter_input_ff = {inverter * 1e15:.2f}")
    print(f"kt_c_coll_mv = {kt_c * 1e3:.4f}")
    print(f"kt_c_mv = {kt_c / gain * 1e3:.4f}", flush=True)

    # TRANSISTOR TRIP, MISMATCH OFF
    # Each search reads straight after its history and starts its two reads either side of that model trip.
    # The two searches run side by side.
    def search(history):
        where = folder / f"trip_after_{history.name}"
        where.mkdir(exist_ok=True)
        read = trip_search.NgspiceRead(where, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], history,
                                       vdd, gain=gain, label=f"after {history.name}, ")
        return trip_search.find_trip(read, nominal=model_trips[history.name])

    transistor_trips = {}
    try:
        found = trip_search.concurrently([lambda history=history: search(history) for history in histories])
    except (km.ModelError, trip_search.SearchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for history, (trip, count) in zip(histories, found):
        transistor_trips[history.name] = trip
        error = km.trip_error_pct(model_trips[history.name], trip)
        print(f"transistor_trip_after_{history.name}_kohm = {trip / 1e3:.2f}")
        print(f"transistor_trip_reads_after_{history.name} = {count}")
        print(f"trip_error_after_{history.name}_pct = {error:.2f}")
        print(f"trip_error_pct = {error:.2f}", flush=True)

    # OFFSET FROM PERTURBED READS AT THE TRANSISTOR TRIP
    try:
        runner = sensitivity.Runner(folder / "perturbed", os.environ["SIGNOFF_HEADER"],
                                    os.environ["SIGNOFF_NETLIST"], first, vdd)
        measured = sensitivity.measure(runner, transistor_trips[first.name], gain, temp, operating, latch_operating)
        results = {}
        for history in histories:
            corner = km.Corner(front_end=front_ends[history.name], temp_c=temp, sink_gm_over_id=sink_gm,
                               pair_gain=gain, settled_1m=reads["1m", history.name]["coll_fire_settled_pct"] / 100,
                               settled_200k=reads["200k", history.name]["coll_fire_settled_pct"] / 100,
                               noise_collectors_v=noise, coupling_farads=coupling, inverter_farads=inverter,
                               sensitivities=measured.found, fire_per_pct=measured.per_pct,
                               chain_gain=measured.chain_gain)
            results[history.name] = km.evaluate(corner)
            if history is first:
                terms = km.group_terms(corner)
    except km.ModelError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    per_pct = measured.per_pct
    trip = transistor_trips[first.name]
    result = results[first.name]
    print(f"chain_gain = {measured.chain_gain:.3f}")
    print(f"fire_in_mv_per_pct = {per_pct * 1e3:.4f}")
    # Each source's figures under its own name, then each group's; no source is named as a group.
    for item in measured.found:
        print(f"sensitivity_{item.name}_uv = {item.volts_per_unit * 1e6:.3f}")
        print(f"kit_sigma_{item.name} = {item.sigma:.4f}")
        print(f"offset_{item.name}_mv = {item.term * 1e3:.4f}")
    pair = next(item for item in measured.found if item.group == "pair")
    print(f"pair_fraction_pct = {100 * pair.volts_per_unit / 1e-3:.2f}")
    for group, term in terms.items():
        print(f"offset_{group}_mv = {term * 1e3:.4f}")
        print(f"trip_sigma_{group}_kohm = {km.trip_sigma(term, per_pct, trip) / 1e3:.2f}")
    print(f"trip_sigma_kohm = {km.trip_sigma(result.offset, per_pct, trip) / 1e3:.2f}")
    print(f"offset_mv = {result.offset * 1e3:.3f}")
    # ngspice's devices make no noise in a transient: the noise is an estimate, the collectors' .noise of the
    # frozen circuit and the kT/C that the hold switches sample, both referred to the bases through gm Rc.
    print(f"noise_collectors_mv = {noise * 1e3:.4f}")
    print(f"noise_estimate_mv = {result.noise * 1e3:.3f}")
    print(f"sigma_mv = {result.sigma * 1e3:.3f}")
    for name, each in results.items():
        print(f"margin_200k_after_{name}_mv = {each.margin_programmed * 1e3:.3f}")
        print(f"margin_1m_after_{name}_mv = {each.margin_unprogrammed * 1e3:.3f}")
    print(f"fail_200k_ppm = {max(each.fail_programmed for each in results.values()) * 1e6:.4g}")
    print(f"fail_1m_ppm = {max(each.fail_unprogrammed for each in results.values()) * 1e6:.4g}")
    print(f"fail_ppm = {max(each.fail for each in results.values()) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

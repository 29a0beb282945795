import pathlib
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import constants

from model import bench
from model import kayread_model as km
from model import sensitivity
from tools import trip_search

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
LOAD = 40e3
STAND = 0.6e-6
IREF = 0.5e-6


def front_end(leak=0.0, vcell=0.25, rcells=(200e3, 400e3, 1e6)):
    rcell = np.array(rcells)
    vcell = np.broadcast_to(np.asarray(vcell, float), rcell.shape)
    icell = vcell / rcell
    return km.FrontEnd(vdd=VDD, rcell=rcell, vcell=vcell, ibl=icell + leak, iref=np.full(len(rcell), IREF),
                       vsn=VDD - LOAD * (icell + leak + STAND), vsnr=np.full(len(rcell), VDD - LOAD * (IREF + STAND)))


def sensitivities(volts=1e-4, sigma=1.0):
    return [km.Sensitivity(group, group, volts, sigma) for group in km.GROUP_ORDER]


def corner(**changes):
    values = dict(front_end=front_end(), temp_c=-40.0, sink_gm_over_id=12.0, pair_gain=8.0,
                  settled_1m=0.7, settled_200k=0.75, noise_collectors_v=1e-3,
                  coupling_farads=100e-15, inverter_farads=30e-15, sensitivities=sensitivities(),
                  fire_per_pct=80e-6, chain_gain=20.0)
    values.update(changes)
    return km.Corner(**values)


# TRIP RESISTANCE

def test_trip_is_clamp_level_over_reference_current():
    assert km.trip_resistance(front_end()) == pytest.approx(500e3, rel=1e-9)


def test_leakage_raises_the_trip():
    fe = front_end(leak=0.1e-6)
    assert km.leakage(fe) == pytest.approx(0.1e-6)
    assert km.trip_resistance(fe) == pytest.approx(0.25 / 0.4e-6, rel=1e-9)


def test_trip_follows_the_clamp_level_at_the_trip():
    fe = front_end(vcell=[0.24, 0.25, 0.26])
    rtrip = km.trip_resistance(fe)
    assert km.cell_voltage(fe, rtrip) / rtrip == pytest.approx(IREF, rel=1e-6)
    assert 400e3 < rtrip < 1e6


def test_no_trip_when_leakage_beats_the_reference():
    with pytest.raises(km.ModelError):
        km.trip_resistance(front_end(leak=0.6e-6))


# MARGINS AT THE FIRING

def test_transresistance_is_the_load():
    assert km.transresistance(front_end()) == pytest.approx(LOAD, rel=1e-9)


def test_differential_sign_and_size():
    fe = front_end()
    assert km.final_differential(fe, 200e3) == pytest.approx(LOAD * (1.25e-6 - IREF))
    assert km.final_differential(fe, 1e6) == pytest.approx(LOAD * (0.25e-6 - IREF))
    assert km.fire_differential(fe, 1e6, 0.5) == pytest.approx(0.5 * LOAD * (0.25e-6 - IREF))


def test_margins_are_the_fire_fraction_of_the_final_differential():
    result = km.evaluate(corner())
    assert result.trip == pytest.approx(500e3)
    assert result.margin_programmed == pytest.approx(0.75 * LOAD * 0.75e-6)     # 22.5 mV, 200 k after 10 M
    assert result.margin_unprogrammed == pytest.approx(0.7 * LOAD * 0.25e-6)    # 7 mV, 1 M after 50 k


def test_margins_follow_the_fire_fraction_of_each_edge():
    base = km.evaluate(corner(settled_1m=0.5, settled_200k=0.6))
    halved = km.evaluate(corner(settled_1m=0.25, settled_200k=0.6))
    assert halved.margin_unprogrammed == pytest.approx(base.margin_unprogrammed / 2)
    assert halved.margin_programmed == pytest.approx(base.margin_programmed)
    assert halved.fail_unprogrammed > base.fail_unprogrammed
    assert halved.trip == base.trip


def test_negative_fraction_gives_a_negative_margin():
    # the 1 M read still points toward 1 at the firing: -0.3 of its final -10 mV is +3 mV toward the wrong bit
    result = km.evaluate(corner(settled_1m=-0.3))
    assert result.margin_unprogrammed == pytest.approx(-0.3 * LOAD * 0.25e-6)
    assert result.fail == result.fail_unprogrammed > 0.5


# OFFSET AT THE BASES

def test_pair_offset_against_the_budget():
    assert km.pair_offset(-40) == pytest.approx(0.50e-3, rel=0.02)
    assert km.pair_offset(125) == pytest.approx(0.86e-3, rel=0.02)
    assert km.pair_offset(-40, devices=8) == pytest.approx(2 * km.pair_offset(-40))


class Finger:
    def __init__(self, instance, model, w, l, cell="kayread_sense_path"):
        self.cell, self.instance, self.model, self.w, self.l = cell, instance, model, w, l


def test_sink_threshold_sigma():
    # 3.9 mV um over the root of 90 um2, and the current terms of factuo, dw and dl through gm/Id
    current = np.sqrt((0.005 / np.sqrt(90)) ** 2 + (4e-9 / 3e-6) ** 2 + (2e-9 / 30e-6) ** 2)
    expected = np.hypot(3.9 / np.sqrt(90), 1e3 * current / 12.7)
    assert km.mos_sigma_mv("sg13_lv_nmos", 3e-6, 30e-6, 12.7) == pytest.approx(expected)
    assert km.mos_sigma_mv("sg13_lv_nmos", 3e-6, 30e-6, 1e9) == pytest.approx(3.9 / np.sqrt(90))
    assert km.mos_sigma_mv("sg13_lv_pmos", 3e-6, 30e-6, 1e9) == pytest.approx(2.2 / np.sqrt(90))


def test_threshold_sigma_of_a_switch():
    assert km.threshold_sigma_mv("sg13_lv_nmos", 1e-6, 0.13e-6) == pytest.approx(3.9 / np.sqrt(0.13))
    assert km.threshold_sigma_mv("sg13_lv_pmos", 1e-6, 0.13e-6) == pytest.approx(2.2 / np.sqrt(0.13))


def test_switches_sigma_root_sums_the_two_sides_and_weights_fingers_by_width():
    one = [Finger("a", "sg13_lv_nmos", 1e-6, 0.13e-6)]
    halves = [Finger("b", "sg13_lv_nmos", 0.5e-6, 0.13e-6), Finger("c", "sg13_lv_nmos", 0.5e-6, 0.13e-6)]
    whole = 3.9 / np.sqrt(0.13)
    assert km.switches_sigma([one]) == pytest.approx(whole)
    assert km.switches_sigma([halves]) == pytest.approx(whole)
    assert km.switches_sigma([one, halves]) == pytest.approx(np.sqrt(2) * whole)
    with pytest.raises(km.ModelError):
        km.switches_sigma([[Finger("r", "rppd", 1e-6, 1e-6)]])


def test_resistor_sigmas():
    sheet, width = 5 / np.sqrt(0.5 * 148.2), 100 * 0.01 / np.sqrt(148.2) / 0.5
    length = 100 * 0.01 / np.sqrt(0.5) / 148.2
    assert km.resistor_sigma_pct("rhigh", 0.5e-6, 148.2e-6) == pytest.approx(np.sqrt(sheet ** 2 + width ** 2
                                                                                    + length ** 2))
    assert km.resistor_sigma_pct("rppd", 1e-6, 61e-6) < km.resistor_sigma_pct("rppd", 1e-6, 30e-6)


def test_fingers_and_segments_average_their_draws():
    operating = {"kayread_sense_path.a": (20e-6, 1e-6), "kayread_sense_path.b": (20e-6, 1e-6)}
    one = km.mos_sigma_mv("sg13_lv_nmos", 10e-6, 1e-6, 20.0)
    pair = [Finger("a", "sg13_lv_nmos", 10e-6, 1e-6), Finger("b", "sg13_lv_nmos", 10e-6, 1e-6)]
    assert km.device_sigma(pair, operating) == pytest.approx(one / np.sqrt(2))
    segments = [Finger(name, "rppd", 1e-6, 38.5e-6) for name in "abcd"]
    assert km.device_sigma(segments, {}) == pytest.approx(km.resistor_sigma_pct("rppd", 1e-6, 38.5e-6) / 2)


def test_devices_are_referred_to_the_perturbed_gate_by_gm():
    operating = {"kayread_decision.n": (40e-6, 2e-6), "kayread_decision.p": (20e-6, 2e-6)}
    nmos = [Finger("n", "sg13_lv_nmos", 4e-6, 1e-6, "kayread_decision")]
    pmos = [Finger("p", "sg13_lv_pmos", 4e-6, 1e-6, "kayread_decision")]
    both = km.devices_sigma([nmos, pmos], operating)
    assert both == pytest.approx(np.hypot(km.device_sigma(nmos, operating), km.device_sigma(pmos, operating) / 2))
    other = km.devices_sigma([pmos, nmos], operating)
    assert other == pytest.approx(np.hypot(km.device_sigma(pmos, operating), 2 * km.device_sigma(nmos, operating)))


def test_device_without_gm_fails():
    with pytest.raises(km.ModelError):
        km.device_sigma([Finger("a", "sg13_lv_nmos", 1e-6, 1e-6)], {})
    with pytest.raises(km.ModelError):
        km.device_sigma([Finger("a", "npn13g2", 1e-6, 1e-6)], {})


def test_latch_offset_combines_the_two_types_by_their_gm():
    # NMOS 3 and 4 mV root-sum to 5, PMOS 6 and 8 to 10; gm 2:1 gives sqrt(10^2 + 10^2) / 3
    assert km.latch_offset_mv([3.0, 4.0], [6.0, 8.0], 2e-4, 1e-4) == pytest.approx(np.sqrt(200) / 3)
    # the gm swapped weights the larger PMOS sigma twice: sqrt(5^2 + 20^2) / 3
    assert km.latch_offset_mv([3.0, 4.0], [6.0, 8.0], 1e-4, 2e-4) == pytest.approx(np.sqrt(425) / 3)
    assert km.latch_offset_mv([3.0, 4.0], [0.0, 0.0], 1e-4, 1e-4) == pytest.approx(2.5)


@pytest.mark.parametrize("gm", [0.0, -1e-4, float("nan"), "1e-4x"])
def test_latch_offset_without_gm_fails(gm):
    with pytest.raises(km.ModelError):
        km.latch_offset_mv([3.0], [3.0], gm, 1e-4)


def test_chain_referral_divides_by_chain_and_pair_gain():
    # 1.6 mV at the latch input, chain gain 20 and gm Rc 8: 80 uV at the collectors, 10 uV at the bases
    assert km.chain_referred(1.6e-3, 20.0, 8.0) == pytest.approx(10e-6)
    assert km.chain_referred(-1.6e-3, 10.0, 8.0) == pytest.approx(-20e-6)
    for chain, gain in ((0.0, 8.0), (-20.0, 8.0), (20.0, float("nan"))):
        with pytest.raises(km.ModelError):
            km.chain_referred(1.6e-3, chain, gain)


def test_group_terms_add_in_quadrature_in_their_order():
    items = [km.Sensitivity("sink", "front_end", 3e-4, 1.0), km.Sensitivity("clamp", "front_end", -2e-4, 2.0)]
    items += [km.Sensitivity(group, group, 1e-4, 1.0) for group in reversed(km.GROUP_ORDER) if group != "front_end"]
    terms = km.group_terms(corner(sensitivities=items))
    assert terms["front_end"] == pytest.approx(5e-4)
    assert terms["latch"] == pytest.approx(1e-4)
    assert list(terms) == list(km.GROUP_ORDER)
    assert km.offset_sigma(corner(sensitivities=items)) == pytest.approx(np.sqrt(6 * 1e-8 + 25e-8))


def test_pair_term_is_its_fraction_of_the_kit_sigma():
    # 22% of the pair's offset reaches the firing: 0.22 mV at the bases for each mV of Vbe
    pair = km.Sensitivity("pair", "pair", -0.22e-3, 1e3 * km.pair_offset(-40))
    assert pair.term == pytest.approx(0.22 * km.pair_offset(-40))


def test_trip_sigma_of_a_term():
    # 0.8 mV at 0.08 mV per % is 10% of a 690 k trip
    assert km.trip_sigma(0.8e-3, 0.08e-3, 690e3) == pytest.approx(69e3)
    assert km.trip_sigma(0.8e-3, -0.08e-3, 690e3) == pytest.approx(69e3)


# NOISE

def test_kt_c_at_the_collectors():
    # 100 fF coupling into 30 fF of inverter at -40 C: sqrt(2 k 233.15 K 130 fF) / 100 fF = 0.2893 mV
    assert km.kt_c_collectors(-40, 100e-15, 30e-15) == pytest.approx(0.2893e-3, rel=1e-3)
    assert km.kt_c_collectors(-40, 100e-15, 0.0) == pytest.approx(np.sqrt(2 * constants.k * 233.15 / 100e-15))
    assert km.kt_c_collectors(125, 100e-15, 30e-15) == pytest.approx(
        0.2893e-3 * np.sqrt(398.15 / 233.15), rel=1e-3)


def test_inverter_input_from_the_coupling_divider():
    assert km.inverter_input(100e-15, 0.8) == pytest.approx(25e-15, rel=1e-6, abs=0)
    assert km.inverter_input(100e-15, 1.0) == 0.0
    for divider in (0.0, -0.5, 1.2, float("nan")):
        with pytest.raises(km.ModelError):
            km.inverter_input(100e-15, divider)


def test_inverter_input_takes_the_smaller_divider_in_both_orders():
    assert bench.inverter_input(100e-15, [0.8, 0.9]) == pytest.approx(25e-15, rel=1e-6, abs=0)
    assert bench.inverter_input(100e-15, [0.9, 0.8]) == pytest.approx(25e-15, rel=1e-6, abs=0)


def test_mim_capacitance_of_the_kit():
    # 8 um by 8 um at 1.5 fF/um2 and 40 aF/um of its 32 um perimeter
    assert km.mim_capacitance(8e-6, 8e-6, 1.5e-3) == pytest.approx(96e-15 + 1.28e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("section, density", [("cap_typ", 1.5e-3), ("cap_wcs", 1.65e-3), ("cap_bcs", 1.35e-3),
                                              ("cap_typ_mismatch", 1.5e-3)])
def test_mim_density_from_the_header(section, density):
    header = f"* slow\n.lib /pdk/models/cornerCAP.lib {section}\n.lib /pdk/models/cornerRES.lib res_wcs\n"
    assert km.mim_area_density(header) == pytest.approx(density)


@pytest.mark.parametrize("header", ["* no capacitor corner\n", ".lib /pdk/cornerCAP.lib cap_odd\n",
                                    ".lib /pdk/cornerCAP.lib cap_typ\n.lib /pdk/cornerCAP.lib cap_wcs\n"])
def test_mim_density_missing_or_unknown_fails(header):
    with pytest.raises(km.ModelError):
        km.mim_area_density(header)


def test_noise_adds_the_kt_c_to_the_collectors_and_divides_by_the_gain():
    result = km.evaluate(corner())
    expected = np.hypot(1e-3, km.kt_c_collectors(-40, 100e-15, 30e-15)) / 8
    assert result.noise == pytest.approx(expected)
    assert km.evaluate(corner(pair_gain=4.0)).noise == pytest.approx(2 * expected)


# FAILURE

def test_failure_probability():
    assert km.failure_probability(3e-3, 1e-3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert km.failure_probability(-3e-3, 1e-3) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_trip_error_both_ways():
    assert km.trip_error_pct(110e3, 100e3) == pytest.approx(10)
    assert km.trip_error_pct(90e3, 100e3) == pytest.approx(10)


def test_fail_is_the_worse_edge_in_both_orders():
    low = km.Result(1, 1, 1, 1, 1, 1e-9, 1e-6)
    high = km.Result(1, 1, 1, 1, 1, 1e-6, 1e-9)
    assert low.fail == 1e-6
    assert high.fail == 1e-6


def test_worse_settling_gives_the_worse_failure():
    slow_one = km.evaluate(corner(settled_1m=0.3))
    slow_other = km.evaluate(corner(settled_200k=0.1))
    assert slow_one.fail == slow_one.fail_unprogrammed
    assert slow_other.fail == slow_other.fail_programmed


# MISSING OR GARBLED RESULTS

@pytest.mark.parametrize("changes", [dict(sensitivities=[item for item in sensitivities() if item.group != "latch"]),
                                     dict(sensitivities=[item for item in sensitivities() if item.group != "pair"]),
                                     dict(sensitivities=sensitivities() + [km.Sensitivity("x", "squarer", 1, 1)]),
                                     dict(sensitivities=sensitivities(volts=float("nan"))),
                                     dict(sensitivities=sensitivities(sigma=0.0)),
                                     dict(fire_per_pct=0.0), dict(chain_gain=0.0), dict(chain_gain=-20.0)])
def test_evaluate_fails_on_bad_sensitivities(changes):
    with pytest.raises(km.ModelError):
        km.evaluate(corner(**changes))


@pytest.mark.parametrize("changes", [dict(pair_gain=float("nan")), dict(pair_gain=0.0),
                                     dict(settled_200k=2.0), dict(settled_1m=-1.6),
                                     dict(settled_200k=float("nan")),
                                     dict(noise_collectors_v=float("inf")), dict(coupling_farads=0.0),
                                     dict(coupling_farads="100f"), dict(inverter_farads=-1e-15)])
def test_evaluate_fails_on_bad_block_results(changes):
    with pytest.raises(km.ModelError):
        km.evaluate(corner(**changes))


LINE = "front_end 200000 0.25 0.25 0.27 1.25e-06 3.8e-07 1.06 1.099 1.09 0.85"


def test_front_end_parse():
    fe = bench.parse_front_end(LINE + "\n" + LINE.replace("200000", "1000000").replace("1.25e-06", "2.5e-07"),
                               1.14)
    assert list(fe.rcell) == [200e3, 1e6]
    assert fe.iref[0] == pytest.approx(3.8e-7)


@pytest.mark.parametrize("text", ["", "no operating point\n", LINE + " 7\n" + LINE,
                                  LINE.replace("0.25 0.25", "0.25 nan") + "\n" + LINE.replace("200000", "1e6"),
                                  LINE.replace("1.06", "1.0x6") + "\n" + LINE.replace("200000", "1e6"),
                                  LINE])
def test_front_end_parse_fails_on_bad_output(text):
    with pytest.raises(km.ModelError):
        bench.parse_front_end(text, 1.14)


TWO_READS = (CASES / "model_two_reads.out").read_text()


def test_two_reads_parse():
    figures = bench.parse_two_reads(TWO_READS)
    assert figures["coll_fire_settled_pct"] == pytest.approx(69.8142)
    assert figures["coll_fire_mv"] == pytest.approx(-30.2531)
    assert figures["coupling_divider"] == pytest.approx(0.873968)
    assert figures["chain_gain"] == pytest.approx(20.496)
    assert figures["residual_pct"] == pytest.approx(15.4948)
    assert set(figures) == set(bench.TWO_READS_FIGURES)


def without(name):
    return "\n".join(line for line in TWO_READS.splitlines() if not line.startswith(name + " "))


@pytest.mark.parametrize("text", [without("coll_fire_settled_pct"), without("coupling_divider"), "",
                                  TWO_READS.replace("coll_fire_settled_pct = 69.8142", "coll_fire_settled_pct = 69.8x"),
                                  TWO_READS.replace("chain_gain = 20.496", "chain_gain = nan"),
                                  TWO_READS.replace("residual_pct = 15.4948", "residual_pct = "),
                                  TWO_READS + "coll_fire_settled_pct = 50.0\n"])
def test_two_reads_parse_fails_on_missing_or_garbled_output(text):
    with pytest.raises(km.ModelError):
        bench.parse_two_reads(text)


def test_latch_balance():
    assert bench.parse_latch_balance("latch_balance_mv = 1.6e-08\n") == pytest.approx(1.6e-11, rel=1e-6, abs=0)
    for text in ("latch_balance_mv = 5.0\n", "latch_balance_mv = -5.0\n", "", "latch_balance_mv = 1e-3x\n"):
        with pytest.raises(km.ModelError):
            bench.parse_latch_balance(text)


def test_figure_missing_or_garbled_fails():
    assert bench.figure("noise_collectors_uv = 1291.4\n", "noise_collectors_uv") == pytest.approx(1291.4)
    for text in ("", "noise_collectors_uv = abc\n"):
        with pytest.raises(km.ModelError):
            bench.figure(text, "noise_collectors_uv")


# THE MODEL BENCH ON STAND-IN RUNS

def front_end_text(fe):
    rows = zip(fe.rcell, fe.vcell, fe.ibl, fe.iref, fe.vsn, fe.vsnr)
    return "".join(" ".join(["front_end"] + [f"{float(value):.17g}" for value in (r, v, v, v, ibl, iref, sn, snr)]
                            + ["0.9", "0.9"]) + "\n" for r, v, ibl, iref, sn, snr in rows)


class ModelRunner:
    """Runner's interface, giving each block run the text that the test sets for its name."""

    texts = {}
    made = []

    def __init__(self, folder, header, netlist):
        self.header = ".lib /pdk/models/cornerCAP.lib cap_typ\n"
        self.netlist = ""
        self.runs = []
        ModelRunner.made.append(self)

    def __call__(self, name, deck, params, circuit=None):
        self.runs.append((name, params))
        return ModelRunner.texts[name]

    def pair_gain(self):
        return 8.0


def model_bench(monkeypatch, tmp_path, settled):
    """bench.main on stand-in runs; settled maps (edge, history) to the edge read's settled percent.

    The transistor trip lies 2% above the model's after the unprogrammed history and 3% below it after the
    programmed one.
    """
    fronts = {"unprogrammed": front_end(), "programmed": front_end(leak=0.05e-6)}
    texts = {"operating_point": "latch_balance_mv = 0.0\n", "noise": "noise_collectors_uv = 1000\n"}
    for name, fe in fronts.items():
        texts[f"front_end_after_{name}"] = front_end_text(fe) + "sink_gm_over_id = 12.0\n"
    for (label, name), pct in settled.items():
        texts[f"{label}_after_{name}"] = TWO_READS.replace("coll_fire_settled_pct = 69.8142",
                                                           f"coll_fire_settled_pct = {pct}")
    ModelRunner.texts, ModelRunner.made = texts, []
    monkeypatch.setattr(bench, "Runner", ModelRunner)
    monkeypatch.setattr(sensitivity, "opvar_lines", lambda netlist, placements: "")
    monkeypatch.setattr(sensitivity, "latch_opvar_lines", lambda netlist, placements: "")
    monkeypatch.setattr(sensitivity, "parse_operating", lambda text, prefix=None: {})
    monkeypatch.setattr(sensitivity, "coupling_capacitance", lambda netlist, density: 100e-15)
    monkeypatch.setattr(sensitivity, "Runner", lambda folder, header, netlist, history, vdd: history)
    measured = SimpleNamespace(found=sensitivities(), per_pct=80e-6, chain_gain=20.0)
    monkeypatch.setattr(sensitivity, "measure", lambda runner, trip, *args: measured)
    monkeypatch.setattr(trip_search, "NgspiceRead",
                        lambda folder, header, netlist, history, vdd, gain=None, label="": history)
    monkeypatch.setattr(trip_search, "find_trip", lambda read, nominal: (nominal * (0.97 if read.bit else 1.02), 4))
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", VDD), ("SIGNOFF_TEMP", -40.0),
                        ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(name, str(value))
    status = bench.main()

    # the corner of each history as the bench should build it
    inverter = km.inverter_input(100e-15, bench.parse_two_reads(TWO_READS)["coupling_divider"])
    results = {name: km.evaluate(corner(front_end=bench.parse_front_end(texts[f"front_end_after_{name}"], VDD),
                                        settled_1m=settled["1m", name] / 100,
                                        settled_200k=settled["200k", name] / 100, inverter_farads=inverter))
               for name in fronts}
    return status, results


@pytest.mark.parametrize("worse", ["unprogrammed", "programmed"])
def test_model_bench_prints_the_worst_history(monkeypatch, tmp_path, capsys, worse):
    # the worse history has the slower 1 M read, the other the slower 200 k read
    better = "programmed" if worse == "unprogrammed" else "unprogrammed"
    settled = {("1m", worse): 12.0, ("200k", worse): 60.0, ("1m", better): 60.0, ("200k", better): 5.0}
    status, results = model_bench(monkeypatch, tmp_path, settled)
    assert status == 0
    printed = capsys.readouterr().out.splitlines()
    fails = {name: result.fail for name, result in results.items()}
    assert fails[worse] > 10 * fails[better] > 0
    assert results[better].fail_programmed > results[worse].fail_programmed
    assert f"fail_ppm = {fails[worse] * 1e6:.4g}" in printed
    assert f"fail_1m_ppm = {results[worse].fail_unprogrammed * 1e6:.4g}" in printed
    assert f"fail_200k_ppm = {results[better].fail_programmed * 1e6:.4g}" in printed
    for name, result in results.items():
        assert f"margin_1m_after_{name}_mv = {result.margin_unprogrammed * 1e3:.3f}" in printed
        assert f"margin_200k_after_{name}_mv = {result.margin_programmed * 1e3:.3f}" in printed

    # each history's runs carry its own cells
    runs = dict(ModelRunner.made[0].runs)
    for history in trip_search.HISTORIES:
        assert runs[f"front_end_after_{history.name}"]["rnb"] == history.neighbours
        for label, edge in bench.EDGES:
            assert runs[f"{label}_after_{history.name}"] == {"rfirst": history.cell, "rsecond": edge,
                                                             "rnb": history.neighbours}
    assert [line for line in printed if line.startswith("trip_error_pct")] == ["trip_error_pct = 1.96",
                                                                               "trip_error_pct = 3.09"]

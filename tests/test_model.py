import numpy as np
import pytest

from model import bench
from model import kayread_model as km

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
    return [km.Sensitivity(group, group, volts, sigma) for group in km.MEASURED_GROUPS]


def corner(**changes):
    values = dict(front_end=front_end(), temp_c=-40.0, sink_gm_over_id=12.0, pair_gain=8.0,
                  settled_after_programmed=0.7, settled_after_open=0.75, noise_collectors_v=1e-3,
                  sensitivities=sensitivities(), release_per_pct=80e-6)
    values.update(changes)
    return km.Corner(**values)


# KNOWN ANSWERS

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


def test_transresistance_is_the_load():
    assert km.transresistance(front_end()) == pytest.approx(LOAD, rel=1e-9)


def test_differential_sign_and_size():
    fe = front_end()
    assert km.final_differential(fe, 200e3) == pytest.approx(LOAD * (1.25e-6 - IREF))
    assert km.final_differential(fe, 1e6) == pytest.approx(LOAD * (0.25e-6 - IREF))
    assert km.release_differential(fe, 1e6, 0.5) == pytest.approx(0.5 * LOAD * (0.25e-6 - IREF))


def test_margin_is_the_collectors_at_release_over_the_gain():
    # collectors at release 24 mV and held 40 mV with a gain of 8: 3 mV of the held 5 mV at the bases
    fe = front_end()
    final = km.final_differential(fe, 200e3)
    held_collectors = 8.0 * final
    release_collectors = 0.6 * held_collectors
    assert km.release_differential(fe, 200e3, release_collectors / held_collectors) == \
        pytest.approx(release_collectors / 8.0)


def test_margins_follow_the_release_fraction_of_each_edge():
    base = km.evaluate(corner(settled_after_programmed=0.5, settled_after_open=0.6))
    halved = km.evaluate(corner(settled_after_programmed=0.25, settled_after_open=0.6))
    assert halved.margin_unprogrammed == pytest.approx(base.margin_unprogrammed / 2)
    assert halved.margin_programmed == pytest.approx(base.margin_programmed)
    assert halved.fail_unprogrammed > base.fail_unprogrammed
    assert halved.trip == base.trip


def test_pair_offset_against_the_budget():
    assert km.pair_offset(-40) == pytest.approx(0.50e-3, rel=0.02)
    assert km.pair_offset(125) == pytest.approx(0.86e-3, rel=0.02)
    assert km.pair_offset(-40, devices=8) == pytest.approx(2 * km.pair_offset(-40))


# KIT SIGMAS AND GROUP TERMS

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
    operating = {"kayread_squarer.n": (40e-6, 2e-6), "kayread_squarer.p": (20e-6, 2e-6)}
    nmos = [Finger("n", "sg13_lv_nmos", 4e-6, 1e-6, "kayread_squarer")]
    pmos = [Finger("p", "sg13_lv_pmos", 4e-6, 1e-6, "kayread_squarer")]
    both = km.devices_sigma([nmos, pmos], operating)
    assert both == pytest.approx(np.hypot(km.device_sigma(nmos, operating), km.device_sigma(pmos, operating) / 2))
    other = km.devices_sigma([pmos, nmos], operating)
    assert other == pytest.approx(np.hypot(km.device_sigma(pmos, operating), 2 * km.device_sigma(nmos, operating)))


def test_device_without_gm_fails():
    with pytest.raises(km.ModelError):
        km.device_sigma([Finger("a", "sg13_lv_nmos", 1e-6, 1e-6)], {})
    with pytest.raises(km.ModelError):
        km.device_sigma([Finger("a", "npn13g2", 1e-6, 1e-6)], {})


def test_group_terms_add_in_quadrature():
    items = [km.Sensitivity("sink", "front_end", 3e-4, 1.0), km.Sensitivity("clamp", "front_end", -2e-4, 2.0)]
    items += [km.Sensitivity(group, group, 1e-4, 1.0) for group in km.MEASURED_GROUPS if group != "front_end"]
    terms = km.group_terms(corner(sensitivities=items))
    assert terms["front_end"] == pytest.approx(5e-4)
    assert terms["pair"] == pytest.approx(km.pair_offset(-40))
    assert list(terms) == list(km.GROUP_ORDER)
    offset = km.offset_sigma(corner(sensitivities=items), 500e3)
    assert offset == pytest.approx(np.sqrt(km.pair_offset(-40) ** 2 + 25e-8 + 4e-8))


def test_trip_sigma_of_a_term():
    # 0.8 mV at 0.08 mV per % is 10% of a 690 k trip
    assert km.trip_sigma(0.8e-3, 0.08e-3, 690e3) == pytest.approx(69e3)
    assert km.trip_sigma(0.8e-3, -0.08e-3, 690e3) == pytest.approx(69e3)


@pytest.mark.parametrize("changes", [dict(sensitivities=sensitivities()[1:]),
                                     dict(sensitivities=sensitivities(volts=float("nan"))),
                                     dict(sensitivities=sensitivities(sigma=0.0)),
                                     dict(release_per_pct=0.0)])
def test_evaluate_fails_on_bad_sensitivities(changes):
    with pytest.raises(km.ModelError):
        km.evaluate(corner(**changes))


def test_failure_probability():
    assert km.failure_probability(3e-3, 1e-3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert km.failure_probability(-3e-3, 1e-3) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_trip_error_both_ways():
    assert km.trip_error_pct(110e3, 100e3) == pytest.approx(10)
    assert km.trip_error_pct(90e3, 100e3) == pytest.approx(10)


def test_evaluate_margins_are_positive_for_correct_reads():
    result = km.evaluate(corner())
    assert result.trip == pytest.approx(500e3)
    assert result.margin_programmed == pytest.approx(0.75 * LOAD * 0.75e-6)
    assert result.margin_unprogrammed == pytest.approx(0.7 * LOAD * 0.25e-6)
    assert result.noise == pytest.approx(1e-3 / 8)


# WORST OF TWO

def test_read_still_wrong_at_strobe_fails_more_than_half():
    result = km.evaluate(corner(settled_after_programmed=-0.3))
    assert result.margin_unprogrammed < 0
    assert result.fail == result.fail_unprogrammed > 0.5


def test_fail_is_the_worse_edge_in_both_orders():
    low = km.Result(1, 1, 1, 1, 1, 1e-9, 1e-6)
    high = km.Result(1, 1, 1, 1, 1, 1e-6, 1e-9)
    assert low.fail == 1e-6
    assert high.fail == 1e-6


def test_worse_settling_gives_the_worse_failure():
    slow_one = km.evaluate(corner(settled_after_programmed=0.3))
    slow_other = km.evaluate(corner(settled_after_open=0.1))
    assert slow_one.fail == slow_one.fail_unprogrammed
    assert slow_other.fail == slow_other.fail_programmed


# MISSING OR GARBLED RESULTS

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


@pytest.mark.parametrize("changes", [dict(pair_gain=float("nan")), dict(pair_gain=0.0),
                                     dict(settled_after_open=2.0), dict(settled_after_programmed=-1.6),
                                     dict(noise_collectors_v=float("inf"))])
def test_evaluate_fails_on_bad_block_results(changes):
    with pytest.raises(km.ModelError):
        km.evaluate(corner(**changes))


def test_no_trip_when_leakage_beats_the_reference():
    with pytest.raises(km.ModelError):
        km.trip_resistance(front_end(leak=0.6e-6))

import os
import pathlib

import pytest

from model import bench
from model import kayread_model as km
from model import sensitivity as sn
from tools import trip_search

CASES = pathlib.Path(__file__).parent / "cases"
CELLS = (CASES / "model_cells.spice").read_text()
CORE = (pathlib.Path(__file__).parent.parent / "circuits" / "kayread_core.spice").read_text()


def by_name(items):
    return {item.change.name: item for item in items}


def block(text, cell):
    return text[text.index(f".subckt {cell}"):text.index(f".ends {cell}")]


# NETLIST CARDS

@pytest.mark.parametrize("text, value", [("3u", 3e-6), ("38.5u", 38.5e-6), ("0.13U", 0.13e-6), ("1meg", 1e6),
                                         ("4e-06", 4e-6), ("2.5f", 2.5e-15)])
def test_spice_numbers(text, value):
    assert sn.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "3x", "1.2.3u"])
def test_spice_number_garbled(text):
    with pytest.raises(sn.SensitivityError):
        sn.spice_number(text)


def test_devices_carry_cell_nodes_and_size():
    found = {(device.cell, device.instance): device for device in sn.devices(CELLS)}
    sink = found[("kayread_sense_path", "x1")]
    assert sink.gate == "vstand" and sink.channel == {"x", "vss"}
    assert sink.w == pytest.approx(3e-6) and sink.l == pytest.approx(30e-6)
    assert found[("kayread_reference", "xrref")].model == "rhigh"
    coupling = found[("kayread_decision", "xcc1")]
    assert coupling.model == "cap_cmim" and coupling.nodes == ("g1", "c1") and coupling.w == pytest.approx(8e-6)


def test_npn_cards_are_read_with_their_base():
    found = {(device.cell, device.instance): device for device in sn.devices(CELLS)}
    device = found[("kayread_pair", "xq1_01")]
    assert device.model == "npn13g2" and device.nodes == ("c1", "b1", "e", "vss") and device.gate == "b1"
    assert found[("kayread_pair", "xn1_01")].nodes == ("c2", "b1", "b1", "vss")


def test_npn_picks_one_side_without_the_neutralisers():
    found = sn.devices(CELLS)
    assert [device.instance for device in sn.npn(found, "kayread_pair", "c1", "b1")] == ["xq1_01", "xq1_02",
                                                                                       "xq1_03"]
    assert len(sn.npn(found, "kayread_pair", "c2", "b2")) == 3
    with pytest.raises(sn.SensitivityError):
        sn.npn(found, "kayread_pair", "c2", "b1")       # only the neutraliser XN1_01, emitter on its base


@pytest.mark.parametrize("old, new", [("XQ1_02 C1 B1 E VSS npn13G2", "XQ1_02 C1 B1 VSS npn13G2"),
                                      ("XCC2 G2 C2 cap_cmim w=8u l=8u", "XCC2 G2 C2 cap_cmim w=8u"),
                                      ("XMI1N A1 G1 F1 VSS sg13_lv_nmos", "XMI1N A1 G1 F1 sg13_lv_nmos")])
def test_garbled_device_card_fails(old, new):
    assert old in CELLS
    with pytest.raises(sn.SensitivityError):
        sn.devices(CELLS.replace(old, new))


def test_fingers_picked_by_gate_and_channel():
    found = sn.devices(CELLS)
    clamp = sn.mos(found, "kayread_sense_path", "sg13_lv_nmos", "vclamp", ("x", "sn"))
    assert sorted(device.instance for device in clamp) == ["x10", "x6"]
    hold = sn.mos(found, "kayread_decision", "sg13_lv_nmos", "bal", ("g2", "a2"))
    assert sorted(device.instance for device in hold) == ["xmh2n", "xmh2n_2"]
    with pytest.raises(sn.SensitivityError):
        sn.mos(found, "kayread_sense_path", "sg13_lv_pmos", "vclamp", ("x", "sn"))


def test_chain_follows_segments_to_the_supply():
    found = sn.devices(CELLS)
    assert [device.instance for device in sn.chain(found, "kayread_sense_path", "rppd", "sn")] == ["x2", "x3"]
    assert [device.instance for device in sn.chain(found, "kayread_pair", "rppd", "c1")] == ["x10"]
    with pytest.raises(sn.SensitivityError):
        sn.chain(found, "kayread_pair", "rppd", "b1")


def test_chain_without_a_supply_fails():
    text = CELLS.replace("X3 VDD n1 VSS rppd", "X3 n2 n1 VSS rppd")
    with pytest.raises(sn.SensitivityError):
        sn.chain(sn.devices(text), "kayread_sense_path", "rppd", "sn")


def test_continued_device_card_fails():
    card = "X1 VSS VSTAND x VSS sg13_lv_nmos w=3u"
    text = CELLS.replace(card + " l=30u", card + "\n+ l=30u")
    with pytest.raises(sn.SensitivityError):
        sn.devices(text)


# COUPLING CAPACITORS

def test_coupling_capacitance_at_the_corner_density():
    # 8 um by 8 um at cap_wcs, 1.1 times 1.5 fF/um2, with 40 aF/um of perimeter
    assert sn.coupling_capacitance(CELLS, 1.65e-3) == pytest.approx(105.6e-15 + 1.28e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new", [("XCC2 G2 C2 cap_cmim w=8u l=8u", "XCC2 G2 C2 cap_cmim w=8u l=9u"),
                                      ("XCC2 G2 C2 cap_cmim w=8u l=8u", ""),
                                      ("XCC1 G1 C1 cap_cmim", "XCC1 C1 G1 cap_cmim")])
def test_coupling_unequal_or_missing_fails(old, new):
    with pytest.raises(sn.SensitivityError):
        sn.coupling_capacitance(CELLS.replace(old, new), 1.5e-3)


# THE PLAN

def test_plan_covers_every_group_with_the_latch_and_neutralisers_beside_it():
    items = sn.plan(CELLS)
    groups = {item.group for item in items}
    assert groups | {"neutralisers", "latch"} == set(km.GROUP_ORDER)
    named = by_name(items)
    assert named["sink"].change.renamed == sn.CELL_SIDE
    assert named["collector_load"].change.renamed == ""
    assert {name for name, item in named.items() if item.reading == "latch"} == {"inverter_n", "inverter_p",
                                                                                "hold_n", "hold_p"}
    assert named["pair_bases"].kind == "pair" and named["pair_bases"].reading == "collectors"
    assert named["hold_p"].kind == "threshold" and named["inverter_n"].kind == "gm"
    assert [device.instance for device in named["inverter_n"].counted[1]] == ["xmi2n"]
    assert [device.instance for device in named["inverter_p"].counted[1]] == ["xmi2p"]


@pytest.mark.parametrize("card", ["XMI1N A1 G1 F1 VSS", "XMI1P A1 G1 VDD VDD", "XMH1P G1 BAL_N A1 VDD",
                                  "XMI2N A2 G2 F2 VSS", "XQ1_01 C1 B1 E VSS", "X1 VSS VSTAND x VSS"])
def test_plan_fails_without_a_device(card):
    text = "\n".join(line for line in CELLS.split("\n") if not line.startswith(card))
    if card.startswith("XQ1"):
        text = "\n".join(line for line in text.split("\n") if not line.startswith("XQ1_"))
    with pytest.raises(sn.SensitivityError):
        sn.plan(text)


def test_latch_devices_each_side_first():
    nmos, pmos = sn.latch_devices(CELLS)
    assert [fingers[0].instance for fingers in nmos] == ["xmln1", "xmln2"]
    assert [fingers[0].instance for fingers in pmos] == ["xmlp1", "xmlp2"]
    with pytest.raises(sn.SensitivityError):
        sn.latch_devices(CELLS.replace("XMLP2 A2 A1 HL", "XMLP2 A2 A1 VDD"))


# PERTURBED COPIES

def test_base_offset_on_one_side_of_the_pair():
    change = by_name(sn.plan(CELLS))["pair_bases"].change
    text = sn.perturb(CELLS, change)
    pair = block(text, "kayread_pair")
    assert pair.count("C1 b1_offset E VSS npn13G2") == 3
    assert "XN1_01 C2 B1 B1 VSS" in pair
    assert "XQ2_01 C2 B2 E VSS" in pair
    assert "VOFFSET b1_offset b1 0.001" in pair
    assert change.unit == pytest.approx(1.0)
    assert len(text.split("\n")) == len(CELLS.split("\n")) + 1


def test_gate_offset_on_a_renamed_copy():
    change = by_name(sn.plan(CELLS))["clamp"].change
    text = sn.perturb(CELLS, change)
    assert text.startswith(CELLS)
    copy = text[len(CELLS):]
    assert ".subckt kayread_sense_path_cell VDD VSS BL SN" in copy
    assert copy.rstrip().endswith(".ends kayread_sense_path_cell")
    assert copy.count("vclamp_offset") == 3
    assert "VOFFSET vclamp_offset vclamp 0.001" in copy
    assert change.unit == pytest.approx(1.0)


def test_inverter_offset_moves_one_gate():
    change = by_name(sn.plan(CELLS))["inverter_n"].change
    decision = block(sn.perturb(CELLS, change), "kayread_decision")
    assert "XMI1N A1 g1_offset F1 VSS" in decision
    assert "XMI1P A1 G1 VDD VDD" in decision
    assert "XMH1N G1 BAL A1 VSS" in decision
    assert "VOFFSET g1_offset g1 0.001" in decision


def test_hold_switch_offset_moves_one_side():
    change = by_name(sn.plan(CELLS))["hold_n"].change
    decision = block(sn.perturb(CELLS, change), "kayread_decision")
    assert "XMH1N G1 bal_offset A1 VSS" in decision
    assert "XMH2N_2 G2 BAL A2 VSS" in decision
    assert "VOFFSET bal_offset bal 0.001" in decision


def test_resistor_scaled_in_place():
    change = by_name(sn.plan(CELLS))["collector_load"].change
    text = sn.perturb(CELLS, change)
    assert "X10 C1 VDD VSS rppd l=6.1305e-05 w=1u b=0" in text
    assert "X5 C2 VDD VSS rppd l=61u" in text
    assert len(text.split("\n")) == len(CELLS.split("\n"))
    assert change.unit == pytest.approx(0.5)


def test_core_places_the_cell_side_copy():
    core = sn.core_placing(CORE, "XCELL", sn.CELL_SIDE)
    placed = [line for line in core.split("\n") if line.startswith(("XCELL", "XREFP"))]
    assert placed[0].endswith(sn.CELL_SIDE)
    assert placed[1].split(";")[0].split()[-1] == "kayread_sense_path"
    with pytest.raises(sn.SensitivityError):
        sn.core_placing(CORE, "XNONE", sn.CELL_SIDE)


def test_added_capacitor_inside_the_pair():
    text = sn.added_capacitor(CELLS, "kayread_pair", "c2", "b1", 1e-15)
    assert "CPERTURBED c2 b1 1e-15" in block(text, "kayread_pair")


def test_read_body_prints_the_figures_at_firing():
    body = sn.read_body()
    for name in sn.FIGURES:
        assert f"meas tran {name} " in body


def test_reads_follow_the_runner_history(tmp_path, monkeypatch):
    # ngspice stands in as a script that prints the stand-in trip read's figures
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\ncat {CASES / 'trip_read_stand_in.out'}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    unprogrammed, programmed = trip_search.HISTORIES
    runner = sn.Runner(tmp_path / "unprogrammed", tmp_path / "header.spice", tmp_path / "cells.spice", unprogrammed,
                       1.2)
    fire = runner.plain("nominal", 400e3)
    assert fire.latch_in == pytest.approx(0.0875) and fire.collectors == pytest.approx(0.0125)
    deck = (tmp_path / "unprogrammed" / "nominal.sp").read_text()
    assert ".param rcell=400000 rhist=1e+07 rnb=1e+09\n" in deck

    # the stand-in's history read leaves DOUT low, which a programmed history must not
    runner = sn.Runner(tmp_path / "programmed", tmp_path / "header.spice", tmp_path / "cells.spice", programmed, 1.2)
    with pytest.raises(sn.SensitivityError, match="history read of 50 kOhm"):
        runner.plain("nominal", 400e3)
    assert ".param rcell=400000 rhist=50000 rnb=50000\n" in (tmp_path / "programmed" / "nominal.sp").read_text()


# GM/ID

def test_operating_parse():
    text = ("operating kayread_sense_path.x1 6.6E-06 5.5E-07\noperating kayread_decision.xmi1p 1E-05 -4E-07\n"
            "latch_operating kayread_decision.xmln1 1.0E-04 6.6E-06\n")
    values = sn.parse_operating(text)
    assert values["kayread_sense_path.x1"] == pytest.approx((6.6e-6, 5.5e-7))
    assert values["kayread_decision.xmi1p"] == pytest.approx((1e-5, 4e-7))
    assert "kayread_decision.xmln1" not in values
    latch = sn.parse_operating(text, sn.LATCH_PREFIX)
    assert list(latch) == ["kayread_decision.xmln1"]


@pytest.mark.parametrize("text", ["", "operating a.x1 1e-6\n", "operating a.x1 1e-6 0\n",
                                  "operating a.x1 1e-6 1e-7x\n", "operating a.x1 -1e-6 1e-7\n",
                                  "operating a.x1 nan 1e-7\n", "latch_operating a.x1 1e-6 1e-7\n"])
def test_operating_parse_fails(text):
    with pytest.raises(sn.SensitivityError):
        sn.parse_operating(text)


def test_queries_name_every_mos_counted_by_gm():
    lines = sn.opvar_lines(CELLS, bench.PLACEMENTS)
    assert "let gm_operating_1 = @n.xcell.x1.nsg13_lv_nmos[gm]" in lines
    assert "@n.xdec.xmi2p.nsg13_lv_pmos[ids]" in lines
    assert "xmh1n" not in lines                 # switches carry no current where they are held
    assert "rppd" not in lines and "xq1" not in lines
    latch = sn.latch_opvar_lines(CELLS, bench.PLACEMENTS)
    assert 'echo "latch_operating kayread_decision.xmlp2' in latch
    assert latch.count("echo") == 4


def test_queries_without_a_placement_fail():
    with pytest.raises(sn.SensitivityError):
        sn.opvar_lines(CELLS, {"kayread_sense_path": "xcell"})


# SENSITIVITIES FROM READS

NOMINAL = sn.Fire(latch_in=-3.0e-3, collectors=-0.1e-3)
ABOVE = sn.Fire(latch_in=-19.0e-3, collectors=-0.9e-3)       # chain gain 16 mV / 0.8 mV = 20


class FakeRunner:
    """Reads with known answers: gm Rc 8, chain gain 20, 0.8 mV of collectors for 1% of cell resistance."""

    def __init__(self, moved, nominal=NOMINAL, above=ABOVE):
        self.netlist = CELLS
        self.moved = moved
        self.names = []
        self.reads = {"nominal": nominal, "above": above}

    def plain(self, name, resistance):
        self.names.append(name)
        return self.reads[name]

    def perturbed(self, change, resistance):
        self.names.append(change.name)
        return self.moved.get(change.name, NOMINAL)

    def neutraliser(self, resistance, farads):
        self.names.append("neutraliser")
        assert farads == pytest.approx(sn.NEUTRALISER_STEP * sn.NEUTRALISER_COUNT * sn.NEUTRALISER_FARADS)
        return sn.Fire(NOMINAL.latch_in, NOMINAL.collectors + 0.32e-3)


OPERATING = {f"{device.cell}.{device.instance}": (20e-6, 1e-6) for device in sn.devices(CELLS)}
LATCH = {"kayread_decision.xmln1": (1e-4, 6.6e-6), "kayread_decision.xmln2": (1e-4, 6.6e-6),
         "kayread_decision.xmlp1": (0.5e-4, 6.4e-6), "kayread_decision.xmlp2": (0.5e-4, 6.4e-6)}


def fired(latch_in=0.0, collectors=0.0):
    return sn.Fire(NOMINAL.latch_in + latch_in, NOMINAL.collectors + collectors)


def test_measure_known_answers():
    runner = FakeRunner({"pair_bases": fired(-30e-3, -1.6e-3), "sink": fired(9e-3, 0.4e-3),
                         "sense_load": fired(0.0, 0.4e-3), "inverter_p": fired(1.6e-3, 0.05e-3),
                         "hold_n": fired(-0.8e-3, 0.0)})
    measured = sn.measure(runner, 680e3, 8.0, -40.0, OPERATING, LATCH)
    named = {item.name: item for item in measured.found}
    assert measured.chain_gain == pytest.approx(20.0)
    assert measured.per_pct == pytest.approx(-0.8e-3 / 8 / (100 * (1 / 1.01 - 1)))
    # ahead of the coupling: the collectors' change at firing over gm Rc, whatever the latch input did
    assert named["pair_bases"].volts_per_unit == pytest.approx(-0.2e-3)
    assert named["pair_bases"].term == pytest.approx(0.2 * km.pair_offset(-40))
    assert named["sink"].volts_per_unit == pytest.approx(0.05e-3)
    assert named["sense_load"].volts_per_unit == pytest.approx(0.4e-3 / 8 / 0.5)
    assert named["clamp"].volts_per_unit == 0
    # behind it: the latch input's change over chain gain and gm Rc, whatever the collectors did
    assert named["inverter_p"].volts_per_unit == pytest.approx(1.6e-3 / 20 / 8)
    assert named["hold_n"].volts_per_unit == pytest.approx(-0.8e-3 / 20 / 8)
    assert named["hold_n"].sigma == pytest.approx(2 ** 0.5 * 3.9 / 0.13 ** 0.5)
    assert named["neutraliser"].volts_per_unit == pytest.approx(0.32e-3 / 8 / 2)
    assert named["neutraliser"].sigma == pytest.approx(100 * 0.1 / 32 ** 0.5 * 2 ** 0.5)
    assert named["reference"].volts_per_unit == measured.per_pct
    assert named["reference"].sigma == pytest.approx(km.resistor_sigma_pct("rhigh", 0.5e-6, 148.2e-6))
    latch_sigma = km.latch_offset_mv([km.mos_sigma_mv("sg13_lv_nmos", 1e-6, 0.25e-6, 1e-4 / 6.6e-6)] * 2,
                                     [km.mos_sigma_mv("sg13_lv_pmos", 2e-6, 0.25e-6, 0.5e-4 / 6.4e-6)] * 2,
                                     1e-4, 0.5e-4)
    assert named["latch_devices"].sigma == pytest.approx(latch_sigma)
    assert named["latch_devices"].term == pytest.approx(latch_sigma * 1e-3 / 160)
    assert {item.group for item in measured.found} == set(km.GROUP_ORDER)
    # the bench prints offset_NAME_mv for each source and each group, so no source bears a group's name
    assert not {item.name for item in measured.found} & set(km.GROUP_ORDER)
    assert runner.names[:2] == ["nominal", "above"]


def test_measure_fails_when_the_step_moves_nothing():
    with pytest.raises(sn.SensitivityError):
        sn.measure(FakeRunner({}, above=NOMINAL), 680e3, 8.0, -40.0, OPERATING, LATCH)


def test_measure_fails_when_the_latch_input_runs_against_the_collectors():
    above = sn.Fire(latch_in=NOMINAL.latch_in + 16e-3, collectors=ABOVE.collectors)
    with pytest.raises(sn.SensitivityError):
        sn.measure(FakeRunner({}, above=above), 680e3, 8.0, -40.0, OPERATING, LATCH)


def test_measure_fails_without_gm():
    with pytest.raises(km.ModelError):
        sn.measure(FakeRunner({}), 680e3, 8.0, -40.0, {}, LATCH)
    with pytest.raises(km.ModelError):
        sn.measure(FakeRunner({}), 680e3, 8.0, -40.0, OPERATING, {})

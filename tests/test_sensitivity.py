import pathlib

import pytest

from model import kayread_model as km
from model import sensitivity as sn

CELLS = (pathlib.Path(__file__).parent / "cases" / "sensitivity_cells.spice").read_text()
CORE = (pathlib.Path(__file__).parent.parent / "circuits" / "kayread_core.spice").read_text()


def by_name(changes):
    return {change.name: (change, group, counted) for change, group, counted in changes}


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
    assert ("kayread_pair", "x16") not in found


def test_fingers_picked_by_gate_and_channel():
    found = sn.devices(CELLS)
    clamp = sn.mos(found, "kayread_sense_path", "sg13_lv_nmos", "vclamp", ("x", "sn"))
    assert sorted(device.instance for device in clamp) == ["x10", "x6"]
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


# PERTURBED COPIES

def test_plan_covers_every_measured_group():
    changes = sn.plan(CELLS)
    groups = {group for _, group, _ in changes}
    assert groups | {"neutralisers"} == set(km.MEASURED_GROUPS)
    named = by_name(changes)
    assert named["sink"][0].renamed == sn.CELL_SIDE
    assert named["collector_load"][0].renamed == ""
    assert len(named["squarer_input"][2]) == 4


def test_plan_fails_without_a_device():
    with pytest.raises(sn.SensitivityError):
        sn.plan(CELLS.replace("X29 g l VDD VDD", "X29 g l2 VDD VDD"))


def test_gate_offset_on_a_renamed_copy():
    change = by_name(sn.plan(CELLS))["clamp"][0]
    text = sn.perturb(CELLS, change)
    assert text.startswith(CELLS)
    copy = text[len(CELLS):]
    assert ".subckt kayread_sense_path_cell VDD VSS BL SN" in copy
    assert copy.rstrip().endswith(".ends kayread_sense_path_cell")
    assert copy.count("vclamp_offset") == 3
    assert "VOFFSET vclamp_offset vclamp 0.001" in copy
    assert change.unit == pytest.approx(1.0)


def test_resistor_scaled_in_place():
    change = by_name(sn.plan(CELLS))["collector_load"][0]
    text = sn.perturb(CELLS, change)
    assert "X10 C1 VDD VSS rppd l=6.1305e-05 w=1u b=0" in text
    assert "X5 C2 VDD VSS rppd l=61u" in text
    assert len(text.split("\n")) == len(CELLS.split("\n"))
    assert change.unit == pytest.approx(0.5)


def test_squarer_offset_stays_in_its_cell():
    change = by_name(sn.plan(CELLS))["squarer_input"][0]
    text = sn.perturb(CELLS, change)
    squarer = text[text.index(".subckt kayread_squarer"):text.index(".ends kayread_squarer")]
    assert "X4 o c1_offset s" in squarer and "X52 s c1_offset o" in squarer
    assert "VOFFSET c1_offset c1 0.001" in squarer
    assert "X26 s C2 p" in squarer


def test_core_places_the_cell_side_copy():
    core = sn.core_placing(CORE, "XCELL", sn.CELL_SIDE)
    placed = [line for line in core.split("\n") if line.startswith(("XCELL", "XREFP"))]
    assert placed[0].endswith(sn.CELL_SIDE)
    assert placed[1].split(";")[0].split()[-1] == "kayread_sense_path"
    with pytest.raises(sn.SensitivityError):
        sn.core_placing(CORE, "XNONE", sn.CELL_SIDE)


def test_added_capacitor_inside_the_pair():
    text = sn.added_capacitor(CELLS, "kayread_pair", "c2", "b1", 1e-15)
    pair = text[text.index(".subckt kayread_pair"):text.index(".ends kayread_pair")]
    assert "CPERTURBED c2 b1 1e-15" in pair


def test_read_body_measures_the_squarer_after_release():
    body = sn.read_body()
    lines = body.split("\n")
    assert lines.index(sn.EXTRA_SAVE) + 1 == next(n for n, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(sn.EXTRA_MEASURES[-1]) + 1 == lines.index(".endc")


# GM/ID

def test_operating_parse():
    text = "operating kayread_sense_path.x1 6.6E-06 5.5E-07\noperating kayread_squarer.x36 1E-05 -4E-07\n"
    values = sn.parse_operating(text)
    assert values["kayread_sense_path.x1"] == pytest.approx((6.6e-6, 5.5e-7))
    assert values["kayread_squarer.x36"] == pytest.approx((1e-5, 4e-7))


@pytest.mark.parametrize("text", ["", "operating a.x1 1e-6\n", "operating a.x1 1e-6 0\n",
                                  "operating a.x1 1e-6 1e-7x\n", "operating a.x1 -1e-6 1e-7\n"])
def test_operating_parse_fails(text):
    with pytest.raises(sn.SensitivityError):
        sn.parse_operating(text)


def test_queries_name_every_counted_mos():
    lines = sn.opvar_lines(CELLS, {"kayread_sense_path": "xcell", "kayread_pair": "xpair",
                                   "kayread_squarer": "xsqr"})
    assert "let gm_1 = @n.xcell.x1.nsg13_lv_nmos[gm]" in lines
    assert "@n.xsqr.x36.nsg13_lv_pmos[ids]" in lines
    assert "rppd" not in lines


# READING POINT OF THE SQUARER

def test_reading_point_interpolates_the_swing():
    nominal = [0.0] * 5
    above = [0.0, 5e-3, 10e-3, 30e-3, 60e-3]
    assert sn.reading_point(nominal, above) == pytest.approx(2.5)
    assert sn.reading_point(above, nominal) == pytest.approx(2.5)
    assert sn.at_point([1.0, 2.0, 4.0, 8.0, 16.0], 2.5) == pytest.approx(6.0)
    assert sn.delay_at(1.0) == pytest.approx(0.5e-9)


def test_reading_point_missing_swing_fails():
    with pytest.raises(sn.SensitivityError):
        sn.reading_point([0.0] * 5, [1e-3] * 5)


def test_read_figures_cover_every_delay():
    assert len(sn.SQUARER_FIGURES) == len(sn.SQUARER_DELAYS)
    assert max(sn.SQUARER_DELAYS) < 5e-9


# SENSITIVITIES FROM READS

COUNT = len(sn.SQUARER_DELAYS)
RAMP = [step * 1e-3 for step in range(COUNT)]          # nominal stage output, 1 mV a step; the 1% read 4 mV a step more


def squarer(extra_per_step):
    return [value + step * extra_per_step for step, value in enumerate(RAMP)]


class FakeRunner:
    """Reads with known answers: gain 8, 0.66 mV of collectors for 1% of cell resistance."""

    def __init__(self, moved):
        self.netlist = CELLS
        self.moved = moved
        self.names = []

    def plain(self, name, resistance):
        self.names.append(name)
        if name == "nominal":
            return sn.Release(0.3e-3, RAMP)
        return sn.Release(0.3e-3 - 0.66e-3, squarer(4e-3))

    def perturbed(self, change, resistance):
        self.names.append(change.name)
        return self.moved.get(change.name, sn.Release(0.3e-3, RAMP))

    def neutraliser(self, resistance, farads):
        self.names.append("neutraliser")
        assert farads == pytest.approx(sn.NEUTRALISER_STEP * sn.NEUTRALISER_COUNT * sn.NEUTRALISER_FARADS)
        return sn.Release(0.32e-3, RAMP)


OPERATING = {f"{device.cell}.{device.instance}": (20e-6, 1e-6) for device in sn.devices(CELLS)}


def test_measure_known_answers():
    # the squarer step that 0.5 mV of collectors would give, over the -0.66 mV of the 1% read
    first = squarer(-4e-3 * 0.5 / 0.66)
    runner = FakeRunner({"sink": sn.Release(1.1e-3, RAMP), "sense_load": sn.Release(0.7e-3, RAMP),
                         "squarer_input": sn.Release(0.3e-3, first)})
    found, per_pct, delay = sn.measure(runner, 680e3, 8.0, OPERATING)
    named = {item.name: item for item in found}
    assert delay == pytest.approx(sn.SQUARER_DELAYS[5])
    assert per_pct == pytest.approx(-0.66e-3 / 8 / (100 * (1 / 1.01 - 1)))
    assert named["sink"].volts_per_unit == pytest.approx(0.8e-3 / 8)
    assert named["sense_load"].volts_per_unit == pytest.approx(0.4e-3 / 8 / 0.5)
    assert named["squarer_input"].volts_per_unit == pytest.approx(0.5e-3 / 8)
    assert named["clamp"].volts_per_unit == 0
    assert named["neutraliser"].volts_per_unit == pytest.approx(0.02e-3 / 8 / 2)
    assert named["reference"].volts_per_unit == per_pct
    assert named["reference"].sigma == pytest.approx(km.resistor_sigma_pct("rhigh", 0.5e-6, 148.2e-6))
    assert named["neutraliser"].sigma == pytest.approx(100 * 0.1 / 32 ** 0.5 * 2 ** 0.5)
    assert runner.names[:2] == ["nominal", "above"]


def test_measure_fails_when_the_step_moves_nothing():
    runner = FakeRunner({})
    runner.plain = lambda name, resistance: sn.Release(0.3e-3, RAMP)
    with pytest.raises(sn.SensitivityError):
        sn.measure(runner, 680e3, 8.0, OPERATING)


def test_measure_fails_without_gm():
    with pytest.raises(km.ModelError):
        sn.measure(FakeRunner({}), 680e3, 8.0, {})

import math
import pathlib
import re
import tomllib

import pytest

from tools import near_trip, offset_budget, trip_search
from tools.offset_budget import BudgetError

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
CELLS = CASES / "budget_cells.spice"
EXTRACTED = CASES / "budget_decision_extracted.spice"
INPUT_JOIN = CASES / "budget_decision_input_join.spice"
CONFIG = ROOT / "budget" / "kayread_budget.toml"


def expected_groups(text):
    """Instance and group from the last word of the comment that follows each kit device of a case netlist."""
    expected = {}
    instance = None
    for line in text.splitlines():
        if line.upper().startswith("X"):
            instance = line.split()[0]
        match = re.search(r";.*?(\w+)\s*$", line)
        if match and instance:
            expected[instance] = match.group(1)
    return expected


def kit_devices(path):
    text = path.read_text()
    return offset_budget.kit_devices(text, path.name, known=offset_budget.subcircuits(text))


def placed(path):
    found = {}
    for _, instance, group in kit_devices(path):
        assert instance not in found
        found[instance] = group
    return found


# GROUPING

@pytest.mark.parametrize("case", [CELLS, EXTRACTED, INPUT_JOIN], ids=["cells", "extracted", "input_join"])
def test_every_device_in_its_known_group(case):
    assert placed(case) == expected_groups(case.read_text())


def counts_of(path):
    text = path.read_text()
    _, counts = offset_budget.switch_off(text, path.name, "all", known=offset_budget.subcircuits(text))
    return counts


def test_counts_per_group():
    assert counts_of(CELLS) == {"pair": 4, "coupling_inverters": 10, "clocked_latch": 10, "front_end": 4,
                                "tail_loads": 4, "dice_buffers": 1}


def test_extracted_decision_counts():
    counts = counts_of(EXTRACTED)
    assert counts["coupling_inverters"] == 17 and counts["clocked_latch"] == 20
    assert sum(counts.values()) == 37


def schematic_group(instance):
    """The group of a device of the decision schematic, by the instance names of its sections."""
    if re.fullmatch(r"XCC\d|XMI\d[PN]|XMH\d[PN]|XMF\d|XMJ|XMJDN?|XMB[PN]", instance):
        return "coupling_inverters"
    if re.fullmatch(r"XMP[PN]|XMR[12][PN][12]|XMG1[PN][12]|XMGJ[PN]|XMG[NP]|XMCJ", instance):
        return "coupling_inverters"
    if re.fullmatch(r"XML[PN]\d|XMLH|XMLF|XMS[XD]?[PN]|XMD[PN]\d|XMB[PN]\d", instance):
        return "clocked_latch"
    return None


def test_decision_schematic_by_instance_names():
    found = placed(ROOT / "circuits" / "kayread_decision.spice")
    assert found == {instance: schematic_group(instance) for instance in found}
    assert found["XMBP"] == "coupling_inverters" and found["XMBP1"] == "clocked_latch"
    assert found["XMGN"] == found["XMR1P2"] == found["XMG1N2"] == found["XMCJ"] == "coupling_inverters"


def test_read_path_as_the_bench_builds_it(tmp_path, capsys):
    cells = [cell for cell in tomllib.loads(CONFIG.read_text())["library"]["cells"] if cell != "sg13g2_buf_2"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in cells))
    assert offset_budget.main(["count", str(netlist)]) == 0
    printed = dict(re.findall(r"^(\w+): (\d+)$", capsys.readouterr().out, re.MULTILINE))
    assert printed["pair"] == "128"
    assert all(int(printed[group]) > 0 for group in offset_budget.GROUPS)
    assert int(printed["all"]) == sum(int(printed[group]) for group in offset_budget.GROUPS)


def test_standard_cells_are_the_dice_buffers_group():
    text = ".subckt sg13g2_inv_1 A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    assert offset_budget.kit_devices(text, "sg13g2_stdcell.spice", standard=True) == [(1, "XN0", "dice_buffers")]
    with pytest.raises(BudgetError, match="no group"):
        offset_budget.kit_devices(text, "other.spice")


@pytest.mark.parametrize("case, message", [
    ("budget_no_group.spice", "XMN .*kayread_spare.* falls in no group"),
    ("budget_pair_rhigh.spice", "XRC1 .*rhigh in kayread_pair.* falls in no group"),
    ("budget_decision_both_groups.spice", "XMX .*on G1 STB A1 VSS.* falls in no group"),
    ("budget_decision_unlabelled_net.spice", "X12 .*a_310_n44#.* falls in no group"),
    ("budget_decision_resistor.spice", "XRG .*rppd in kayread_decision.* falls in no group"),
    ("budget_top_level.spice", "top level"),
    ("budget_mm_ok_set.spice", "XMI1N already sets mm_ok"),
    ("budget_unknown_model.spice", "sg13_hv_nmos"),
    ("budget_orphan_continuation.spice", "continuation"),
    ("budget_wrong_nodes.spice", "3 nodes"),
])
def test_netlists_that_must_fail(case, message):
    with pytest.raises(BudgetError, match=message):
        kit_devices(CASES / case)


def test_include_inside_a_copied_file_fails():
    with pytest.raises(BudgetError, match=".include brings in devices"):
        offset_budget.kit_devices(".include circuits/kayread_pair.spice\n", "cells.spice")


def test_missing_ends_fails():
    with pytest.raises(BudgetError, match="no .ends"):
        offset_budget.kit_devices(".subckt kayread_pair A B\nXR A B A rppd\n", "open.spice")


@pytest.mark.parametrize("group", ["squarer", "latch", "neutralisers"])
def test_unknown_group_fails(group):
    with pytest.raises(BudgetError, match="unknown group"):
        offset_budget.switch_off(CELLS.read_text(), CELLS.name, group)


def test_count_of_an_unplaceable_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(trip_search, "read_path_includes", lambda: [])
    monkeypatch.setattr(offset_budget, "read_bench_body", lambda: "")
    assert offset_budget.main(["count", str(CASES / "budget_decision_both_groups.spice")]) == 1
    assert "falls in no group" in capsys.readouterr().err


# MM_OK REWRITING

def switched(group):
    text = CELLS.read_text()
    copied, _ = offset_budget.switch_off(text, CELLS.name, group, known=offset_budget.subcircuits(text))
    return copied


def mm_ok_by_instance(copied):
    result = {}
    for _, _, card in offset_budget.cards(copied.split("\n"), "copy"):
        if card.upper().startswith("X"):
            result[card.split()[0]] = re.findall(r"mm_ok=(\S+)", card)
    return result


@pytest.mark.parametrize("group", offset_budget.GROUPS)
def test_mm_ok_off_outside_the_group_alone(group):
    expected = expected_groups(CELLS.read_text())
    settings = mm_ok_by_instance(switched(group))
    for instance, device_group in expected.items():
        assert settings[instance] == ([] if device_group == group else ["0"]), instance
    # cells that are instances, not kit devices, are left alone
    assert settings["XPAIR"] == [] and settings["XDEC"] == [] and settings["XLAT"] == []


def test_all_leaves_the_netlist_as_it_was():
    assert switched("all") == CELLS.read_text()


def test_continued_card_gets_one_line_after_its_last():
    lines = switched("clocked_latch").split("\n")
    start = lines.index("XRC2 VDD C2 VSS rppd")
    assert lines[start:start + 6] == ["XRC2 VDD C2 VSS rppd", "* a continued card with a comment inside it",
                                      "+ w=1u", "+ l=61u  ; tail_loads", "+ mm_ok=0",
                                      "XQ1 C1 B1 E VSS npn13G2 Nx=1 selft=0  ; pair"]
    start = lines.index("XMH1P G1 BAL_N A1 VDD sg13_lv_pmos")
    assert lines[start + 1:start + 3] == ["+ w=1u l=0.13u  ; coupling_inverters", "+ mm_ok=0"]


def test_inline_comment_does_not_swallow_mm_ok():
    lines = switched("dice_buffers").split("\n")
    start = lines.index("XRC1 VDD C1 VSS rppd w=1u l=61u  ; tail_loads")
    assert lines[start + 1] == "+ mm_ok=0"


def test_copies_are_written_beside_the_sample(tmp_path, capsys):
    include = tmp_path / "kayread_core.spice"
    include.write_text(".subckt kayread_core VDD VSS\nXMEQ A B C VSS sg13_lv_nmos w=2u l=0.13u\n"
                       "XPAIR VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N kayread_pair\n.ends kayread_core\n")
    netlist, includes, totals = offset_budget.write_copies(tmp_path / "budget", "front_end", CELLS, [include])
    assert netlist == tmp_path / "budget" / CELLS.name
    assert includes == [tmp_path / "budget" / "kayread_core.spice"]
    assert totals["front_end"] == 5 and totals["pair"] == 4
    assert "mm_ok" not in include.read_text()
    assert "mm_ok=0" not in includes[0].read_text()
    assert netlist.read_text().count("mm_ok=0") == 33 - 4
    printed = capsys.readouterr().out
    assert "budget_cells.spice: pair 4, coupling_inverters 10, clocked_latch 10, front_end 4" in printed
    assert "kayread_core.spice: front_end 1" in printed


def test_bench_body_with_its_own_kit_device_fails(tmp_path):
    body = ".subckt kayread_pair A\n.ends\nXM1 a b c 0 sg13_lv_nmos w=1u l=1u\n"
    with pytest.raises(BudgetError, match="no group"):
        offset_budget.write_copies(tmp_path, "all", CELLS, [], body)


# CONFIGURATION

def test_rows_carry_the_figures_that_the_summary_reads():
    config = tomllib.loads(CONFIG.read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for figure, name in offset_budget.ROWS.items():
        assert rows[name]["figure"] == f"{offset_budget.BENCH}.{figure}"
        assert rows[name]["samples"] == 30 and "slow" in rows[name]["corners"]
    assert rows["budget_fire_in"]["stretch"] and rows["budget_fire_per_pct"]["stretch"]
    assert not any("release" in name for name in rows)


def test_cell_lists_hold_the_decision_block():
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    layouts = {cell["name"]: cell for cell in config["cell"]}
    for cells in (config["library"]["cells"], benches["budget"]["cell"], benches["near_trip"]["cell"]):
        assert "kayread_decision" in cells and "kayread_squarer" not in cells
    assert layouts["kayread_decision"] == {"name": "kayread_decision", "layout": "build/layout/{cell}.gds",
                                           "parasitics": "c"}
    assert benches["budget"]["command"] == "python3 -m tools.offset_budget bench $group"


def test_makefile_runs_every_group_at_slow():
    text = (ROOT / "Makefile").read_text()
    groups = re.search(r"^BUDGET_GROUPS := (.*)$", text, re.MULTILINE).group(1).split()
    assert groups == offset_budget.GROUPS + [offset_budget.WHOLE]
    assert re.search(r"^BUDGET_CORNERS \?= slow$", text, re.MULTILINE)


# SIGMA ARITHMETIC

def test_sigma_is_the_sample_sigma():
    assert offset_budget.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(BudgetError):
        offset_budget.sigma([1.0])


def test_firing_figures_from_the_trip():
    # ln(G) spreads by 1% each way, 0.5 mV per 1% of conductance
    trips = [500 * math.exp(0.01), 500 * math.exp(-0.01)]
    figure = offset_budget.figures(trips, [0.3, -0.1], [0.5, 0.5])
    assert figure["samples"] == 2
    assert figure["from_trip_mv"] == pytest.approx(math.sqrt(2) * 0.5)
    assert figure["fire_mv"] == pytest.approx(math.sqrt(2) * 0.2)
    assert figure["trip_kohm"] == pytest.approx(offset_budget.sigma(trips))


@pytest.mark.parametrize("per_pct", [[-0.5, -0.5], [0.0, 0.0], [0.4, -0.4]])
def test_firing_input_that_does_not_rise_fails(per_pct):
    with pytest.raises(BudgetError, match="does not rise with cell conductance"):
        offset_budget.figures([510.0, 490.0], [0.3, -0.1], per_pct)


def test_unequal_sample_counts_fail():
    with pytest.raises(BudgetError, match="different sample counts"):
        offset_budget.figures([510.0, 490.0], [0.3, -0.1, 0.2], [0.5, 0.5])


def test_root_sum_in_both_orders():
    assert offset_budget.root_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert offset_budget.root_sum([4.0, 3.0]) == pytest.approx(5.0)
    assert offset_budget.root_sum([1.0, 2.0, 2.0]) == pytest.approx(3.0)


def spread(mean, spread_sigma, count):
    """Count values with exactly the given mean and sample sigma."""
    signs = [(-1) ** index for index in range(count)]
    middle = sum(signs) / count
    scale = spread_sigma / offset_budget.sigma(signs)
    return [mean + scale * (sign - middle) for sign in signs]


def write_run(runs, group, corners, samples, trip_sigma, fire_sigma=0.1, per_pct=0.4, leave_out=()):
    folder = runs / group / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for row, values in (("budget_trip", spread(600, trip_sigma, samples)),
                            ("budget_fire_in", spread(0.2, fire_sigma, samples)),
                            ("budget_fire_per_pct", [per_pct] * samples)):
            for sample, value in enumerate(values, start=1):
                if (row, sample) not in leave_out:
                    lines.append(f"{row},{corner} sample {sample},{value!r},,extracted")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("count", [3, 4])
def test_spread_helper_has_the_asked_sigma(count):
    values = spread(600, 3.0, count)
    assert sum(values) / count == pytest.approx(600)
    assert offset_budget.sigma(values) == pytest.approx(3.0)


# THE SUMMARY

def from_trip(trip_sigma, per_pct, samples=4):
    return offset_budget.sigma([-100 * math.log(trip) for trip in spread(600, trip_sigma, samples)]) * per_pct


@pytest.mark.parametrize("groups", [["pair", "tail_loads"], ["tail_loads", "pair"]])
def test_summary_of_unequal_groups(tmp_path, groups):
    write_run(tmp_path, "pair", ["slow"], 4, 30.0, fire_sigma=0.3, per_pct=0.5)
    write_run(tmp_path, "tail_loads", ["slow"], 4, 40.0, fire_sigma=0.4, per_pct=0.25)
    write_run(tmp_path, "all", ["slow"], 4, 100.0, fire_sigma=1.0)
    table = offset_budget.summarise(tmp_path, groups, ["slow"], 4)["slow"]
    assert [group for group, _ in table["groups"]] == groups
    by_group = dict(table["groups"])
    assert by_group["pair"]["trip_kohm"] == pytest.approx(30.0)
    assert by_group["tail_loads"]["trip_kohm"] == pytest.approx(40.0)
    assert by_group["pair"]["from_trip_mv"] == pytest.approx(from_trip(30.0, 0.5))
    assert by_group["tail_loads"]["from_trip_mv"] == pytest.approx(from_trip(40.0, 0.25))
    assert by_group["pair"]["fire_mv"] == pytest.approx(0.3)
    assert table["root_sum"]["trip_kohm"] == pytest.approx(50.0)
    assert table["root_sum"]["fire_mv"] == pytest.approx(0.5)
    assert table["root_sum"]["from_trip_mv"] == pytest.approx(math.hypot(from_trip(30.0, 0.5),
                                                                         from_trip(40.0, 0.25)))
    assert table["whole"]["trip_kohm"] == pytest.approx(100.0)
    assert table["ratio"]["trip_kohm"] == pytest.approx(0.5)
    assert table["ratio"]["fire_mv"] == pytest.approx(0.5)
    text = offset_budget.markdown({"slow": table})
    assert "| root sum of the groups |  | 50.0 |" in text
    assert "| ratio of the root sum to all |  | 0.50 |" in text


def test_rows_are_not_taken_for_each_other(tmp_path):
    # the firing row spreads 0.1 mV about 0.2 mV, the slope row holds 0.4 mV everywhere
    for group in ("pair", "all"):
        write_run(tmp_path, group, ["slow"], 4, 30.0)
    figure = dict(offset_budget.summarise(tmp_path, ["pair"], ["slow"], 4)["slow"]["groups"])["pair"]
    assert figure["fire_mv"] == pytest.approx(0.1)
    assert figure["from_trip_mv"] == pytest.approx(from_trip(30.0, 0.4))


def test_summary_command_writes_the_table(tmp_path, capsys):
    for group, trip_sigma in (("pair", 30.0), ("dice_buffers", 40.0), ("all", 50.0)):
        write_run(tmp_path, group, ["slow", "skew_fs"], 3, trip_sigma)
    status = offset_budget.main(["summary", str(tmp_path), "--samples", "3", "--groups", "pair,dice_buffers"])
    assert status == 0
    table = (tmp_path / "table.md").read_text()
    assert "## slow" in table and "## skew_fs" not in table
    assert "| all | 3 | 50.0 |" in table
    assert "| ratio of the root sum to all |  | 1.00 |" in table
    assert table in capsys.readouterr().out


def test_summary_at_both_corners(tmp_path):
    for group, trip_sigma in (("pair", 30.0), ("all", 50.0)):
        write_run(tmp_path, group, ["slow", "skew_fs"], 3, trip_sigma)
    status = offset_budget.main(["summary", str(tmp_path), "--samples", "3", "--groups", "pair",
                                 "--corners", "slow,skew_fs"])
    assert status == 0
    table = (tmp_path / "table.md").read_text()
    assert "## slow" in table and "## skew_fs" in table


# MISSING AND GARBLED RUNS

def summary_error(tmp_path, capsys, *arguments):
    status = offset_budget.main(["summary", str(tmp_path), "--samples", "3", "--groups", "pair",
                                 "--corners", "slow", *arguments])
    assert status == 1
    assert not (tmp_path / "table.md").exists()
    return capsys.readouterr().err


def test_missing_group_run_fails(tmp_path, capsys):
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    assert "pair/spec/values.csv is missing" in summary_error(tmp_path, capsys)


def test_missing_whole_run_fails(tmp_path, capsys):
    write_run(tmp_path, "pair", ["slow"], 3, 50.0)
    assert "all/spec/values.csv is missing" in summary_error(tmp_path, capsys)


def test_fewer_samples_than_asked_fails(tmp_path, capsys):
    write_run(tmp_path, "pair", ["slow"], 2, 50.0)
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    message = summary_error(tmp_path, capsys)
    assert "pair at slow: trip_kohm missing for sample 3 (never run)" in message


def test_corner_not_run_fails(tmp_path, capsys):
    write_run(tmp_path, "pair", ["skew_fs"], 3, 50.0)
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    assert "pair at slow" in summary_error(tmp_path, capsys)


@pytest.mark.parametrize("row, figure", [("budget_fire_in", "fire_in_after_unprogrammed_mv"),
                                         ("budget_fire_per_pct", "fire_in_after_unprogrammed_mv_per_pct")])
def test_sample_without_a_firing_figure_is_named(tmp_path, capsys, row, figure):
    # signoff leaves out every value of a row that one sample did not print
    write_run(tmp_path, "pair", ["slow"], 3, 50.0, leave_out={(row, n) for n in (1, 2, 3)})
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    values = {"trip_kohm": "612.00", "trip_after_unprogrammed_kohm": "612.00", "reads_after_unprogrammed": "4",
              "fire_in_after_unprogrammed_mv": "0.2100", "fire_in_after_unprogrammed_mv_per_pct": "0.0375"}
    for sample in (1, 2, 3):
        folder = tmp_path / "pair" / "spec" / "budget" / f"slow_sample_{sample}"
        folder.mkdir(parents=True)
        printed = [f"{name} = {value}" for name, value in values.items() if sample != 2 or name != figure]
        if sample == 2:
            printed.append("chain gain after the unprogrammed read not given: 1 of 4 reads had the latch input "
                           "within 150 mV, two are needed")
        (folder / "command.log").write_text("\n".join(printed) + "\n")
    message = summary_error(tmp_path, capsys)
    assert f"{figure} missing for sample 2 (no {figure} in" in message
    assert "sample 1" not in message and "sample 3" not in message


def test_garbled_value_fails(tmp_path, capsys):
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    (tmp_path / "pair" / "spec").mkdir(parents=True)
    (tmp_path / "pair" / "spec" / "values.csv").write_text((CASES / "budget_values_garbled.csv").read_text())
    assert "unread value '6x1.0'" in summary_error(tmp_path, capsys)


@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_value_that_is_no_number_fails(tmp_path, capsys, value):
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    write_run(tmp_path, "pair", ["slow"], 3, 50.0)
    path = tmp_path / "pair" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("budget_fire_in,slow sample 2,"))
    lines[index] = f"budget_fire_in,slow sample 2,{value},,extracted"
    path.write_text("\n".join(lines) + "\n")
    assert "pair/spec/values.csv" in summary_error(tmp_path, capsys)


def test_csv_without_its_columns_fails(tmp_path, capsys):
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    (tmp_path / "pair" / "spec").mkdir(parents=True)
    (tmp_path / "pair" / "spec" / "values.csv").write_text("budget_trip;slow sample 1;612\n")
    assert "no row, where and value columns" in summary_error(tmp_path, capsys)


def test_unread_place_fails(tmp_path, capsys):
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    (tmp_path / "pair" / "spec").mkdir(parents=True)
    (tmp_path / "pair" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nbudget_trip,slow,612,kOhm,extracted\n")
    assert "unread place 'slow'" in summary_error(tmp_path, capsys)


@pytest.mark.parametrize("group", ["pairs", "latch", "squarer_first"])
def test_unknown_group_in_summary_fails(tmp_path, capsys, group):
    assert "unknown groups" in summary_error(tmp_path, capsys, "--groups", group)


# THE BENCH ON A STAND-IN SEARCH

class FakeRead:
    made = []

    def __init__(self, folder, header, netlist, history, vdd, includes=None, gain=None):
        self.header, self.netlist = header, pathlib.Path(netlist).read_text()
        self.records = [trip_search.Read(250e3, 1, 0.0, 0.0)]
        FakeRead.made.append({"folder": pathlib.Path(folder), "netlist": pathlib.Path(netlist), "includes": includes,
                              "vdd": vdd, "history": history, "gain": gain})


def stand_in_search(monkeypatch, tmp_path, include, netlist=CELLS, corner="slow"):
    FakeRead.made = []
    monkeypatch.setattr(trip_search, "NgspiceRead", FakeRead)
    monkeypatch.setattr(trip_search, "read_path_includes", lambda: [include])
    monkeypatch.setattr(trip_search, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trip_read.sp").write_text("Xtrip read, a title\nXDUT vdd 0 kayread_top\n.end\n")
    calls = {"gains": [], "nominals": [], "spans": []}

    def pair_gain(folder, header, netlist, includes):
        calls["gains"].append({"netlist": netlist, "includes": includes})
        return 4.6

    def find_trip(read, nominal=None, report=None, span=None):
        calls["nominals"].append(nominal)
        calls["spans"].append(span)
        report["bracket_pct"] = 0.8
        return 612345.0, 4

    monkeypatch.setattr(trip_search, "pair_gain", pair_gain)
    monkeypatch.setattr(trip_search, "find_trip", find_trip)
    monkeypatch.setattr(trip_search, "fire_at_trip", lambda records, trip, gain: 0.21e-3)
    monkeypatch.setattr(trip_search, "fire_per_pct", lambda records, trip, gain: 0.0375e-3)
    monkeypatch.setattr(trip_search, "chain_gain", lambda records: 18.5)
    header = tmp_path / "header.spice"
    header.write_text("* slow sample 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return calls


def ibias_source(tmp_path):
    include = tmp_path / "kayread_ibias_source.spice"
    include.write_text(".subckt kayread_ibias_source VSUP VSS IBIAS\n"
                       "XMP1 ref ref VSUP VSUP sg13_lv_pmos w=2u l=4u\n.ends\n")
    return include


def test_bench_prints_the_trip_figures_on_the_copies(monkeypatch, tmp_path, capsys):
    include = ibias_source(tmp_path)
    calls = stand_in_search(monkeypatch, tmp_path, include)
    assert offset_budget.main(["bench", "clocked_latch"]) == 0
    printed = capsys.readouterr().out.splitlines()
    for line in ("group: clocked_latch", "devices in clocked_latch: 10, mismatch on",
                 "devices in coupling_inverters: 10, mismatch off", "devices in dice_buffers: 1, mismatch off",
                 "nominal trip 720 kOhm", "after a 10000 kOhm read, unselected cells at 1e+06 kOhm",
                 "trip_kohm = 612.35", "trip_after_unprogrammed_kohm = 612.35", "reads_after_unprogrammed = 4",
                 "bracket_after_unprogrammed_pct = 0.800", "pair_gain = 4.6000",
                 "fire_in_after_unprogrammed_mv = 0.2100", "chain_gain_after_unprogrammed = 18.500",
                 "fire_in_after_unprogrammed_mv_per_pct = 0.0375"):
        assert line in printed
    assert not any(line.startswith("release") for line in printed)
    # the budget reads after the unprogrammed history alone, so each row's figure is printed once
    for figure in offset_budget.ROWS:
        assert len([line for line in printed if line.startswith(f"{figure} = ")]) == 1, figure
    assert not any("after_programmed" in line or line.startswith("trip_history_shift") for line in printed)
    assert calls["nominals"] == [720e3] and calls["spans"] == [trip_search.FIRST_SPAN]
    assert len(FakeRead.made) == 1
    made = FakeRead.made[0]
    assert made["folder"] == tmp_path / "after_unprogrammed"
    assert made["netlist"] == tmp_path / "budget" / CELLS.name
    assert made["includes"] == [tmp_path / "budget" / include.name]
    assert "mm_ok=0" in made["includes"][0].read_text()
    assert made["history"] == trip_search.HISTORIES[0] == offset_budget.BUDGET_HISTORIES[0]
    assert made["vdd"] == 1.14 and made["gain"] == 4.6
    assert calls["gains"][0]["includes"] == made["includes"]
    assert calls["gains"][0]["netlist"] == made["netlist"].read_text()


def test_bench_with_a_failed_search_fails(monkeypatch, tmp_path, capsys):
    stand_in_search(monkeypatch, tmp_path, ibias_source(tmp_path))

    def find_trip(read, nominal=None, report=None, span=None):
        raise trip_search.FailedRead("read 2 at 612.00 kOhm: neither D nor DB high at the STB fall")

    monkeypatch.setattr(trip_search, "find_trip", find_trip)
    assert offset_budget.main(["bench", "pair"]) == 1
    captured = capsys.readouterr()
    assert "neither D nor DB high" in captured.err
    assert "trip_kohm" not in captured.out and "fire_in_after" not in captured.out


def test_bench_on_a_netlist_it_cannot_place_fails(monkeypatch, tmp_path, capsys):
    stand_in_search(monkeypatch, tmp_path, ibias_source(tmp_path),
                    netlist=CASES / "budget_decision_unlabelled_net.spice")
    assert offset_budget.main(["bench", "pair"]) == 1
    assert "offset budget bench failed: " in capsys.readouterr().err
    assert FakeRead.made == []


def test_bench_without_a_corner_nominal_fails(monkeypatch, tmp_path, capsys):
    stand_in_search(monkeypatch, tmp_path, ibias_source(tmp_path), corner="nominal")
    assert offset_budget.main(["bench", "pair"]) == 1
    assert "no nominal trip for corner 'nominal'" in capsys.readouterr().err


# NEAR-TRIP READS

class NearRead:
    """Stand-in reads whose figures at each resistance come from a table."""

    made = []

    def __init__(self, figures):
        self.figures = figures
        self.simulated = []
        self.count = 0

    def __call__(self, folder, header, netlist, history, vdd, includes=None, gain=None):
        self.history = history
        NearRead.made.append(self)
        return self

    def simulate(self, resistance):
        self.simulated.append(resistance)
        figures = self.figures(resistance)
        if isinstance(figures, Exception):
            raise figures
        return figures


def near_trip_run(monkeypatch, tmp_path, figures, trip=300e3, corner="fast"):
    NearRead.made = []
    nominals = []

    def find_trip(read, nominal=None, report=None):
        nominals.append(nominal)
        if isinstance(trip, Exception):
            raise trip
        return trip, 4

    monkeypatch.setattr(trip_search, "NgspiceRead", NearRead(figures))
    monkeypatch.setattr(trip_search, "find_trip", find_trip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    if corner is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    return near_trip.main(), nominals


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_near_trip_reads_either_side_of_the_trip(monkeypatch, tmp_path, capsys):
    def figures(resistance):
        one = resistance < 300e3
        return {"dout_hist_v": 0.0, "output_high_v": 1.31, "dout_v": 1.30 if one else 0.03}

    status, nominals = near_trip_run(monkeypatch, tmp_path, figures)
    assert status == 0 and nominals == [302e3]
    read = NearRead.made[0]
    assert read.simulated == pytest.approx([300e3 / 1.01, 300e3 * 1.01])
    assert read.history == trip_search.HISTORIES[0] and read.history.neighbours == trip_search.OPEN_CELL
    printed = capsys.readouterr().out
    assert "each read straight after a 10000 kOhm read" in printed.splitlines()
    found = printed_figures(printed)
    assert found["trip_kohm"] == 300.0
    assert found["decided_reads"] == 2
    assert found["dout_from_rail_v"] == pytest.approx(0.03)
    assert found["below_dout_v"] == pytest.approx(1.30) and found["above_dout_v"] == pytest.approx(0.03)


@pytest.mark.parametrize("undecided", ["below", "above"])
def test_near_trip_counts_an_undecided_read(monkeypatch, tmp_path, capsys, undecided):
    def figures(resistance):
        side = "below" if resistance < 300e3 else "above"
        if side == undecided:
            return {"dout_hist_v": 0.0, "output_high_v": 0.2, "dout_v": 0.7}
        return {"dout_hist_v": 0.0, "output_high_v": 1.3, "dout_v": 1.32 if side == "below" else 0.0}

    status, _ = near_trip_run(monkeypatch, tmp_path, figures)
    assert status == 0
    found = printed_figures(capsys.readouterr().out)
    assert found["decided_reads"] == 1
    assert found["dout_from_rail_v"] == pytest.approx(0.62)


@pytest.mark.parametrize("trip, figures, message", [
    (trip_search.FailedRead("read 3 at 301.00 kOhm: DOUT undecided at 0.600 V at the access time"),
     lambda resistance: {}, "DOUT undecided"),
    (300e3, lambda resistance: trip_search.SearchError("read_06.sp: unparsed figure 'dout_v = 1.3x'"),
     "unparsed figure"),
])
def test_near_trip_that_cannot_read_fails(monkeypatch, tmp_path, capsys, trip, figures, message):
    status, _ = near_trip_run(monkeypatch, tmp_path, figures, trip=trip)
    assert status == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "decided_reads" not in captured.out and "dout_from_rail_v" not in captured.out


def test_near_trip_fails_on_a_wrong_history_read(monkeypatch, tmp_path, capsys):
    def figures(resistance):
        return {"dout_hist_v": 1.32 if resistance > 300e3 else 0.0, "output_high_v": 1.31, "dout_v": 0.0}

    status, _ = near_trip_run(monkeypatch, tmp_path, figures)
    assert status == 1
    captured = capsys.readouterr()
    assert "history read of 10000 kOhm left DOUT at 1.320 V, not 0" in captured.err
    assert "decided_reads" not in captured.out


def test_near_trip_without_a_corner_fails(monkeypatch, tmp_path, capsys):
    status, nominals = near_trip_run(monkeypatch, tmp_path, lambda resistance: {}, corner=None)
    assert status == 1 and nominals == []
    assert "SIGNOFF_CORNER" in capsys.readouterr().err

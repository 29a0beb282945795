import math
import pathlib
import re

import pytest

from tools import offset_budget
from tools.offset_budget import BudgetError

CASES = pathlib.Path(__file__).parent / "cases"
CELLS = CASES / "budget_cells.spice"


def expected_groups(text):
    """Instance and group from the comment that follows each kit device of a case netlist."""
    expected = {}
    instance = None
    for line in text.splitlines():
        if line.upper().startswith("X"):
            instance = line.split()[0]
        match = re.search(r";\s*(\w+)\s*$", line)
        if match and instance:
            expected[instance] = match.group(1)
    return expected


def kit_devices(path):
    text = path.read_text()
    return offset_budget.kit_devices(text, path.name, known=offset_budget.subcircuits(text))


# GROUPING

def test_every_device_in_its_known_group():
    text = CELLS.read_text()
    expected = expected_groups(text)
    found = {}
    for _, instance, group in kit_devices(CELLS):
        assert instance not in found
        found[instance] = group
    assert found == expected


def test_counts_per_group():
    _, counts = offset_budget.switch_off(CELLS.read_text(), CELLS.name, "all",
                                         known=offset_budget.subcircuits(CELLS.read_text()))
    assert counts == {"pair": 2, "neutralisers": 2, "squarer_first": 5, "squarer_later": 3, "front_end": 4,
                      "tail_loads": 4, "latch": 1}


def test_standard_cells_are_the_latch_group():
    text = ".subckt sg13g2_inv_1 A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    assert offset_budget.kit_devices(text, "sg13g2_stdcell.spice", standard=True) == [(1, "XN0", "latch")]
    with pytest.raises(BudgetError, match="no group"):
        offset_budget.kit_devices(text, "other.spice")


@pytest.mark.parametrize("case, message", [
    ("budget_no_group.spice", "XMN .*kayread_spare.* falls in no group"),
    ("budget_pair_rhigh.spice", "XRC1 .*rhigh in kayread_pair.* falls in no group"),
    ("budget_top_level.spice", "top level"),
    ("budget_mm_ok_set.spice", "XM1 already sets mm_ok"),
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


def test_unknown_group_fails():
    with pytest.raises(BudgetError, match="unknown group"):
        offset_budget.switch_off(CELLS.read_text(), CELLS.name, "squarer")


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


@pytest.mark.parametrize("group", ["squarer_first", "tail_loads", "pair"])
def test_mm_ok_off_outside_the_group_alone(group):
    expected = expected_groups(CELLS.read_text())
    settings = mm_ok_by_instance(switched(group))
    for instance, device_group in expected.items():
        assert settings[instance] == ([] if device_group == group else ["0"]), instance
    # cells that are instances, not kit devices, are left alone
    assert settings["XPAIR"] == [] and settings["XSQR"] == []


def test_all_leaves_the_netlist_as_it_was():
    assert switched("all") == CELLS.read_text()


def test_continued_card_gets_one_line_after_its_last():
    lines = switched("squarer_first").split("\n")
    start = lines.index("XRC2 VDD C2 VSS rppd")
    assert lines[start:start + 6] == ["XRC2 VDD C2 VSS rppd", "* a continued card with a comment inside it",
                                      "+ w=1u", "+ l=61u  ; tail_loads", "+ mm_ok=0",
                                      "XQ1 C1 B1 E VSS npn13G2 Nx=1 selft=0  ; pair"]


def test_inline_comment_does_not_swallow_mm_ok():
    lines = switched("latch").split("\n")
    start = lines.index("XRC1 VDD C1 VSS rppd w=1u l=61u  ; tail_loads")
    assert lines[start + 1] == "+ mm_ok=0"


def test_copies_are_written_beside_the_sample(tmp_path, capsys):
    include = tmp_path / "kayread_core.spice"
    include.write_text(".subckt kayread_core VDD VSS\nXMEQ A B C VSS sg13_lv_nmos w=2u l=0.13u\n"
                       "XPAIR VDD VSS B1 B2 C1 C2 ITAIL SAE PRE_N kayread_pair\n.ends kayread_core\n")
    netlist, includes, totals = offset_budget.write_copies(tmp_path / "budget", "front_end", CELLS, [include])
    assert netlist == tmp_path / "budget" / CELLS.name
    assert includes == [tmp_path / "budget" / "kayread_core.spice"]
    assert totals["front_end"] == 5 and totals["pair"] == 2
    assert "mm_ok" not in include.read_text()
    assert "mm_ok=0" not in includes[0].read_text()
    assert netlist.read_text().count("mm_ok=0") == 21 - 4
    printed = capsys.readouterr().out
    assert "budget_cells.spice: pair 2, neutralisers 2, squarer_first 5" in printed
    assert "kayread_core.spice: front_end 1" in printed


def test_bench_body_with_its_own_kit_device_fails(tmp_path):
    body = ".subckt kayread_pair A\n.ends\nXM1 a b c 0 sg13_lv_nmos w=1u l=1u\n"
    with pytest.raises(BudgetError, match="no group"):
        offset_budget.write_copies(tmp_path, "all", CELLS, [], body)


# SIGMA ARITHMETIC

def test_sigma_is_the_sample_sigma():
    assert offset_budget.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(BudgetError):
        offset_budget.sigma([1.0])


def test_release_sigma_from_the_trip():
    # ln(G) spreads by 1% each way, 0.5 mV per 1% of conductance
    trips = [500 * math.exp(0.01), 500 * math.exp(-0.01)]
    figure = offset_budget.figures(trips, [0.3, -0.1], [-0.5, -0.5])
    assert figure["samples"] == 2
    assert figure["from_trip_mv"] == pytest.approx(math.sqrt(2) * 0.5)
    assert figure["release_mv"] == pytest.approx(math.sqrt(2) * 0.2)
    assert figure["trip_kohm"] == pytest.approx(offset_budget.sigma(trips))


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


def write_run(runs, group, corners, samples, trip_sigma, release_sigma=0.1, per_pct=-0.4, leave_out=()):
    folder = runs / group / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for row, values in (("budget_trip", spread(600, trip_sigma, samples)),
                            ("budget_release_in", spread(0.2, release_sigma, samples)),
                            ("budget_release_per_pct", [per_pct] * samples)):
            for sample, value in enumerate(values, start=1):
                if (row, sample) not in leave_out:
                    lines.append(f"{row},{corner} sample {sample},{value!r},,extracted")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("count", [3, 4])
def test_spread_helper_has_the_asked_sigma(count):
    values = spread(600, 3.0, count)
    assert sum(values) / count == pytest.approx(600)
    assert offset_budget.sigma(values) == pytest.approx(3.0)


@pytest.mark.parametrize("groups", [["pair", "tail_loads"], ["tail_loads", "pair"]])
def test_summary_of_unequal_groups(tmp_path, groups):
    write_run(tmp_path, "pair", ["slow"], 4, 30.0, release_sigma=0.3)
    write_run(tmp_path, "tail_loads", ["slow"], 4, 40.0, release_sigma=0.4)
    write_run(tmp_path, "all", ["slow"], 4, 100.0, release_sigma=1.0)
    table = offset_budget.summarise(tmp_path, groups, ["slow"], 4)["slow"]
    assert [group for group, _ in table["groups"]] == groups
    by_group = dict(table["groups"])
    assert by_group["pair"]["trip_kohm"] == pytest.approx(30.0)
    assert by_group["tail_loads"]["trip_kohm"] == pytest.approx(40.0)
    assert table["root_sum"]["trip_kohm"] == pytest.approx(50.0)
    assert table["root_sum"]["release_mv"] == pytest.approx(0.5)
    assert table["whole"]["trip_kohm"] == pytest.approx(100.0)
    assert table["ratio"]["trip_kohm"] == pytest.approx(0.5)
    assert table["ratio"]["release_mv"] == pytest.approx(0.5)
    text = offset_budget.markdown({"slow": table})
    assert "| root sum of the groups |  | 50.0 |" in text
    assert "| ratio of the root sum to all |  | 0.50 |" in text


def test_summary_command_writes_the_table(tmp_path, capsys):
    for group, trip_sigma in (("pair", 30.0), ("latch", 40.0), ("all", 50.0)):
        write_run(tmp_path, group, ["slow", "skew_fs"], 3, trip_sigma)
    status = offset_budget.main(["summary", str(tmp_path), "--samples", "3", "--groups", "pair,latch"])
    assert status == 0
    table = (tmp_path / "table.md").read_text()
    assert "## slow" in table and "## skew_fs" in table
    assert "| all | 3 | 50.0 |" in table
    assert "| ratio of the root sum to all |  | 1.00 |" in table
    assert table in capsys.readouterr().out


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


def test_sample_without_release_figure_is_named(tmp_path, capsys):
    # signoff leaves out every value of a row that one sample did not print
    write_run(tmp_path, "pair", ["slow"], 3, 50.0, leave_out={("budget_release_in", n) for n in (1, 2, 3)})
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    for sample in (1, 2, 3):
        folder = tmp_path / "pair" / "spec" / "budget" / f"slow_sample_{sample}"
        folder.mkdir(parents=True)
        printed = "trip_kohm = 612.00\ntrip_reads = 8\n"
        if sample != 2:
            printed += "release_in_mv = 0.21\nrelease_in_mv_per_pct = -0.4\n"
        (folder / "command.log").write_text(printed)
    message = summary_error(tmp_path, capsys)
    assert "release_in_mv missing for sample 2 (no release_in_mv in" in message
    assert "sample 1" not in message and "sample 3" not in message


def test_garbled_value_fails(tmp_path, capsys):
    write_run(tmp_path, "all", ["slow"], 3, 50.0)
    (tmp_path / "pair" / "spec").mkdir(parents=True)
    (tmp_path / "pair" / "spec" / "values.csv").write_text((CASES / "budget_values_garbled.csv").read_text())
    assert "unread value '6x1.0'" in summary_error(tmp_path, capsys)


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


def test_unknown_group_in_summary_fails(tmp_path, capsys):
    assert "unknown groups" in summary_error(tmp_path, capsys, "--groups", "pairs")


# THE BENCH ON A STAND-IN SEARCH

class FakeRead:
    made = []

    def __init__(self, folder, header, netlist, neighbours, vdd, includes=None, gain=None):
        self.header, self.netlist = header, pathlib.Path(netlist).read_text()
        self.records = [(250e3, 1, 0.0, 0.0)]
        FakeRead.made.append({"netlist": pathlib.Path(netlist), "includes": includes, "vdd": vdd,
                              "neighbours": neighbours, "gain": gain})


def stand_in_search(monkeypatch, tmp_path, include):
    from tools import trip_search
    FakeRead.made = []
    monkeypatch.setattr(trip_search, "NgspiceRead", FakeRead)
    monkeypatch.setattr(trip_search, "read_path_includes", lambda: [include])
    monkeypatch.setattr(trip_search, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trip_read.sp").write_text("Xtrip read, a title\nXDUT vdd 0 kayread_top\n.end\n")
    gains = []

    def pair_gain(folder, header, netlist, includes):
        gains.append({"netlist": netlist, "includes": includes})
        return 4.6
    monkeypatch.setattr(trip_search, "pair_gain", pair_gain)
    def find_trip(read, report):
        report["bracket_pct"] = 0.8
        return 612345.0, 8

    monkeypatch.setattr(trip_search, "find_trip", find_trip)
    monkeypatch.setattr(trip_search, "release_at_trip", lambda records, trip, gain: 0.21e-3)
    monkeypatch.setattr(trip_search, "release_per_pct", lambda records, trip, gain: -0.0375e-3)
    header = tmp_path / "header.spice"
    header.write_text("* slow sample 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    monkeypatch.delenv("SIGNOFF_RNB", raising=False)
    return gains


def test_bench_prints_the_trip_figures_on_the_copies(monkeypatch, tmp_path, capsys):
    include = tmp_path / "kayread_ibias_source.spice"
    include.write_text(".subckt kayread_ibias_source VSUP VSS IBIAS\n"
                       "XMP1 ref ref VSUP VSUP sg13_lv_pmos w=2u l=4u\n.ends\n")
    gains = stand_in_search(monkeypatch, tmp_path, include)
    assert offset_budget.main(["bench", "pair"]) == 0
    printed = capsys.readouterr().out
    for line in ("group: pair", "devices in pair: 2, mismatch on", "devices in latch: 1, mismatch off",
                 "trip_kohm = 612.35", "trip_reads = 8", "trip_bracket_pct = 0.800", "pair_gain = 4.6000", "release_in_mv = 0.2100",
                 "release_in_mv_per_pct = -0.0375"):
        assert line in printed.splitlines()
    made = FakeRead.made[0]
    assert made["netlist"] == tmp_path / "budget" / CELLS.name
    assert made["includes"] == [tmp_path / "budget" / include.name]
    assert "mm_ok=0" in made["includes"][0].read_text()
    assert made["neighbours"] == 50e3 and made["vdd"] == 1.14 and made["gain"] == 4.6
    assert gains[0]["includes"] == made["includes"]
    assert gains[0]["netlist"] == made["netlist"].read_text()

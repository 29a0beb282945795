import argparse
import csv
import math
import os
import pathlib
import re
import sys
import tempfile

from tools import trip_search

GROUPS = ["pair", "coupling_inverters", "clocked_latch", "front_end", "tail_loads", "dice_buffers"]
WHOLE = "all"

# DEVICE CLASSES
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
KIT_DEVICES = MOS | RESISTORS | {"npn13g2", "cap_cmim"}
NO_MISMATCH = {"dantenna", "dpantenna"}  # the kit's diodes draw no local mismatch
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "npn13g2": 4, "cap_cmim": 2}

# CELLS BY GROUP
FRONT_END_CELLS = {"kayread_sense_path", "kayread_clamp_bias", "kayread_reference", "kayread_core",
                   "kayread_bitline", "kayread_ibias_source"}
DICE_BUFFER_CELLS = {"kayread_dice_latch", "sg13g2_buf_2"}

# DECISION BLOCK BY NET
# Extraction renames the devices and may swap drain and source, so a device of the decision block is placed
# by the nets that its drain, gate and source touch. A1 and A2 belong to both groups and place nothing.
DECISION_NETS = {
    "coupling_inverters": {"sn", "snr", "jd", "bal", "bal_n", "c1", "c2", "g1", "g2", "f1", "f2", "pre_n", "pre",
                           "arm", "armb", "armp1", "armp2", "gps", "gj", "gjb"},
    "clocked_latch": {"stb", "stbn", "stbx", "stbd", "hl", "fl", "dps", "bps", "d", "db"},
}

# The budget reads after an unprogrammed cell alone, which moves the slow trip up, toward its limit.
BUDGET_HISTORIES = (trip_search.HISTORIES[0],)
BENCH = "budget"
ROWS = {"trip_kohm": "budget_trip", "fire_in_after_unprogrammed_mv": "budget_fire_in",
        "fire_in_after_unprogrammed_mv_per_pct": "budget_fire_per_pct"}


class BudgetError(Exception):
    """A netlist or a run that the budget cannot account for."""


# NETLIST CARDS

def strip_comment(line):
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$", line, maxsplit=1)[0]
    return line.split("//", 1)[0]


def cards(lines, source):
    """Logical cards as (first line, last line, text); '+' lines join the card above them."""
    found = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise BudgetError(f"{source}:{number + 1}: continuation with no card above it")
            first, _, text = found[-1]
            found[-1] = (first, number, text + " " + strip_comment(stripped[1:]))
        else:
            found.append((number, number, strip_comment(stripped)))
    return found


def positional(text):
    """Instance name, nodes and subcircuit of an X card, up to its first parameter."""
    words = []
    for word in text.split():
        if "=" in word or word.lower() == "params:":
            break
        words.append(word)
    return words


def group_of(cell, model, nodes, standard):
    nodes = [node.lower() for node in nodes]
    if cell == "kayread_pair":
        if model == "npn13g2":
            return "pair"
        if model in MOS or model == "rppd":
            return "tail_loads"
    elif cell == "kayread_decision":
        if model not in MOS and model != "cap_cmim":
            return None
        touched = set(nodes[:3]) if model in MOS else set(nodes)
        found = [group for group, nets in DECISION_NETS.items() if touched & nets]
        return found[0] if len(found) == 1 else None
    elif cell in FRONT_END_CELLS:
        return "front_end"
    elif cell in DICE_BUFFER_CELLS or (standard and cell is not None):
        return "dice_buffers"
    return None


def kit_devices(text, source, standard=False, known=()):
    """Every kit device of a netlist as (last line, instance, group).

    A device in no group, a device already carrying mm_ok and an instance of an unknown subcircuit fail.
    """
    lines = text.split("\n")
    cells = []
    devices = []
    for first, last, card in cards(lines, source):
        where = f"{source}:{first + 1}"
        lower = card.lower()
        if lower.startswith(".subckt"):
            words = card.split()
            if len(words) < 2:
                raise BudgetError(f"{where}: .subckt with no name")
            cells.append(words[1].lower())
            continue
        if lower.startswith(".ends"):
            if not cells:
                raise BudgetError(f"{where}: .ends outside a subcircuit")
            cells.pop()
            continue
        if lower.startswith((".inc", ".lib")):
            raise BudgetError(f"{where}: {card.split()[0]} brings in devices that the budget does not copy")
        if not lower.startswith("x"):
            continue
        words = positional(card)
        if len(words) < 2:
            raise BudgetError(f"{where}: instance with no subcircuit: {card}")
        instance, model, nodes = words[0], words[-1].lower(), words[1:-1]
        if model not in KIT_DEVICES:
            if model not in known and model not in NO_MISMATCH:
                raise BudgetError(f"{where}: {instance} is a {words[-1]}, neither a kit device of the budget "
                                  f"nor a subcircuit of the read path")
            continue
        if len(nodes) != TERMINALS[model]:
            raise BudgetError(f"{where}: {instance} has {len(nodes)} nodes, a {model} takes {TERMINALS[model]}")
        if re.search(r"\bmm_ok\b", lower):
            raise BudgetError(f"{where}: {instance} already sets mm_ok")
        cell = cells[-1] if cells else None
        group = group_of(cell, model, nodes, standard)
        if group is None:
            raise BudgetError(f"{where}: {instance} ({model} in {cell or 'the top level'}, on {' '.join(nodes)}) "
                              f"falls in no group")
        devices.append((last, instance, group))
    if cells:
        raise BudgetError(f"{source}: .subckt {cells[-1]} has no .ends")
    return devices


def subcircuits(text):
    return {line.split()[1].lower() for line in text.split("\n")
            if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}


def switch_off(text, source, group, standard=False, known=()):
    """The netlist with mm_ok=0 on every kit device outside the group, and the count of devices per group."""
    if group != WHOLE and group not in GROUPS:
        raise BudgetError(f"unknown group {group!r}; the groups are {', '.join(GROUPS + [WHOLE])}")
    devices = kit_devices(text, source, standard, known)
    counts = {name: 0 for name in GROUPS}
    after = set()
    for last, _, device_group in devices:
        counts[device_group] += 1
        if group != WHOLE and device_group != group:
            after.add(last)
    lines = text.split("\n")
    written = []
    for number, line in enumerate(lines):
        written.append(line)
        if number in after:
            written.append("+ mm_ok=0")
    return "\n".join(written), counts


# COPIES IN THE SAMPLE FOLDER

def standard_cells(path):
    return pathlib.Path(path).name == pathlib.Path(trip_search.STDCELLS).name


def write_copies(folder, group, netlist, includes, body=""):
    """Copies of the cells and of the read path's includes with mismatch on in the group alone."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [pathlib.Path(netlist)] + [pathlib.Path(path) for path in includes]
    texts = [source.read_text() for source in sources]
    known = set()
    for text in texts + [body]:
        known |= subcircuits(text)

    # the bench body instantiates cells only
    if body and kit_devices(body, "trip read bench", known=known):
        raise BudgetError("the trip read bench holds kit devices of its own, which no group covers")

    totals = {name: 0 for name in GROUPS}
    copies = []
    names = set()
    for source, text in zip(sources, texts):
        if source.name in names:
            raise BudgetError(f"two inputs are named {source.name}")
        names.add(source.name)
        copied, counts = switch_off(text, source.name, group, standard_cells(source), known)
        target = folder / source.name
        target.write_text(copied)
        copies.append(target)
        for name in GROUPS:
            totals[name] += counts[name]
        listed = ", ".join(f"{name} {counts[name]}" for name in GROUPS if counts[name])
        print(f"{source.name}: {listed or 'no kit devices'}", flush=True)
    return copies[0], copies[1:], totals


def print_counts(group, totals):
    print(f"group: {group}")
    for name in GROUPS:
        state = "on" if group in (WHOLE, name) else "off"
        print(f"devices in {name}: {totals[name]}, mismatch {state}")
    print(f"kit devices in all: {sum(totals.values())}", flush=True)


# THE BENCH

def read_bench_body():
    return (trip_search.ROOT / trip_search.READ_DECK).read_text().split("\n", 1)[1]


def bench(group):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist, includes, totals = write_copies(folder / "budget", group, os.environ["SIGNOFF_NETLIST"],
                                             trip_search.read_path_includes(), read_bench_body())
    print_counts(group, totals)
    return trip_search.search(folder, os.environ["SIGNOFF_HEADER"], netlist, float(os.environ["SIGNOFF_VDD"]),
                              includes, histories=BUDGET_HISTORIES)


def count(netlist):
    """Kit devices per group in a netlist of cells and the read path's includes, copied nowhere."""
    with tempfile.TemporaryDirectory() as folder:
        _, _, totals = write_copies(folder, WHOLE, netlist, trip_search.read_path_includes(), read_bench_body())
    for name in GROUPS:
        print(f"{name}: {totals[name]}")
    print(f"{WHOLE}: {sum(totals.values())}")
    return 0


# THE SUMMARY

def sigma(values):
    if len(values) < 2:
        raise BudgetError(f"a sigma needs two values or more, {len(values)} given")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def root_sum(sigmas):
    return math.sqrt(sum(value ** 2 for value in sigmas))


def figures(trips_kohm, fire_mv, per_pct):
    """Sigmas of one group at one corner: the trip, the trip referred to the bases, and the input at firing."""
    if not (len(trips_kohm) == len(fire_mv) == len(per_pct)):
        raise BudgetError("the figures of a run hold different sample counts")
    if min(trips_kohm) <= 0:
        raise BudgetError(f"a trip of {min(trips_kohm)} kOhm")
    slope = sum(per_pct) / len(per_pct)
    if not slope > 0:
        raise BudgetError(f"the input at firing does not rise with cell conductance ({slope:.4g} mV per 1% on average)")
    log_conductance_pct = [-100 * math.log(trip) for trip in trips_kohm]
    return {"samples": len(trips_kohm), "trip_kohm": sigma(trips_kohm),
            "from_trip_mv": sigma(log_conductance_pct) * slope, "fire_mv": sigma(fire_mv)}


WHERE = re.compile(r"^(\w+) sample (\d+)$")


def read_values(path, corners, samples):
    """Figures of one run by corner and figure name, each a list in sample order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    wanted = {row: name for name, row in ROWS.items()}
    found = {corner: {name: {} for name in ROWS} for corner in corners}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BudgetError(f"{path} has no row, where and value columns")
        for number, entry in enumerate(reader, start=2):
            if entry["row"] not in wanted:
                continue
            match = WHERE.match(entry["where"] or "")
            if not match:
                raise BudgetError(f"{path}:{number}: unread place {entry['where']!r}")
            corner, sample = match.group(1), int(match.group(2))
            if corner not in found:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise BudgetError(f"{path}:{number}: unread value {entry['value']!r}") from None
            if not math.isfinite(value):
                raise BudgetError(f"{path}:{number}: value {value}")
            found[corner][wanted[entry["row"]]][sample] = value
    run = path.parent.parent
    result = {}
    for corner in corners:
        result[corner] = {}
        for name in ROWS:
            values = found[corner][name]
            missing = [sample for sample in range(1, samples + 1) if sample not in values]
            if missing:
                raise BudgetError(f"{run.name} at {corner}: {name} missing for "
                                  f"{describe_missing(run, corner, name, missing)}")
            result[corner][name] = [values[sample] for sample in range(1, samples + 1)]
    return result


def describe_missing(run, corner, name, missing):
    """Names the samples that printed no figure, from their own logs where signoff left the row out."""
    silent = []
    for sample in missing:
        log = run / "spec" / BENCH / f"{corner}_sample_{sample}" / "command.log"
        if not log.is_file():
            silent.append(f"sample {sample} (never run)")
        else:
            printed = log.read_text()
            if not re.search(rf"^\s*{name}\s*=", printed, re.MULTILINE):
                last = [line.strip() for line in printed.splitlines() if line.strip()][-1:] or ["nothing"]
                silent.append(f"sample {sample} (no {name} in {log}, which ends: {last[0]})")
    if silent:
        return ", ".join(silent)
    return "samples " + ", ".join(str(sample) for sample in missing)


def summarise(runs, groups, corners, samples):
    """Each corner's table rows: one a group, then the root sum of the groups, the whole and their ratio."""
    runs = pathlib.Path(runs)
    figures_of = {}
    for group in groups + [WHOLE]:
        values = read_values(runs / group / "spec" / "values.csv", corners, samples)
        figures_of[group] = {corner: figures(*(values[corner][name] for name in ROWS)) for corner in corners}
    tables = {}
    for corner in corners:
        rows = [(group, figures_of[group][corner]) for group in groups]
        summed = {column: root_sum(figure[column] for _, figure in rows) for column in COLUMNS}
        whole = figures_of[WHOLE][corner]
        ratio = {column: summed[column] / whole[column] if whole[column] else math.inf for column in COLUMNS}
        tables[corner] = {"groups": rows, "root_sum": summed, "whole": whole, "ratio": ratio}
    return tables


COLUMNS = ["trip_kohm", "from_trip_mv", "fire_mv"]


def table_row(label, samples, figure, formats):
    cells = [label, str(samples)] + [format(figure[column], spec) for column, spec in zip(COLUMNS, formats)]
    return "| " + " | ".join(cells) + " |"


def markdown(tables):
    sigmas = (".1f", ".3f", ".3f")
    lines = []
    for corner, table in tables.items():
        lines += [f"## {corner}", "",
                  "| group | samples | trip sigma (kOhm) | trip sigma at the bases (mV) "
                  "| input sigma at firing (mV) |",
                  "|---|---|---|---|---|"]
        lines += [table_row(group, figure["samples"], figure, sigmas) for group, figure in table["groups"]]
        lines.append(table_row("root sum of the groups", "", table["root_sum"], sigmas))
        lines.append(table_row(WHOLE, table["whole"]["samples"], table["whole"], sigmas))
        lines.append(table_row("ratio of the root sum to all", "", table["ratio"], (".2f", ".2f", ".2f")))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.offset_budget")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench")
    run.add_argument("group", choices=GROUPS + [WHOLE])
    tally = commands.add_parser("count")
    tally.add_argument("netlist")
    summary = commands.add_parser("summary")
    summary.add_argument("runs")
    summary.add_argument("--samples", type=int, default=30)
    summary.add_argument("--corners", default="slow")
    summary.add_argument("--groups", default=",".join(GROUPS))
    summary.add_argument("--table")
    arguments = parser.parse_args(argv)

    if arguments.command == "bench":
        try:
            return bench(arguments.group)
        except BudgetError as error:
            print(f"offset budget bench failed: {error}", file=sys.stderr)
            return 1

    if arguments.command == "count":
        try:
            return count(arguments.netlist)
        except (BudgetError, OSError) as error:
            print(f"offset budget count failed: {error}", file=sys.stderr)
            return 1

    try:
        groups = [group for group in arguments.groups.split(",") if group]
        unknown = [group for group in groups if group not in GROUPS]
        if unknown or not groups:
            raise BudgetError(f"unknown groups {unknown}; the groups are {', '.join(GROUPS)}")
        if arguments.samples < 2:
            raise BudgetError("a sigma needs two samples or more")
        corners = [corner for corner in arguments.corners.split(",") if corner]
        text = markdown(summarise(arguments.runs, groups, corners, arguments.samples))
    except BudgetError as error:
        print(f"offset budget failed: {error}", file=sys.stderr)
        return 1
    print(text)
    table = pathlib.Path(arguments.table) if arguments.table else pathlib.Path(arguments.runs) / "table.md"
    table.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

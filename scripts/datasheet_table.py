#!/usr/bin/env python3
"""Writes a sign-off run's table with the source of each figure, for the datasheet and README."""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from block_netlists import drawn_blocks, included, netlist_blocks, verdicts  # noqa: E402

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SOURCES = {
    "model": "model, on the extracted blocks",
    "logic_sim": "RTL in Icarus",
    "logic_flow": "routed layout of the sequencer",
}


class Unreadable(Exception):
    pass


def load_rows(config):
    """Rows of a configuration and its include, by their words in the table."""
    try:
        data = tomllib.loads(config.read_text())
        rows = list(data.get("spec", []))
        for path in included(data, config):
            rows += tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError, ValueError) as error:
        raise Unreadable(f"{config}: {error}") from error
    by_words = {}
    for row in rows:
        if "about" not in row or "figure" not in row:
            raise Unreadable(f"{config}: row {row.get('name')} has no about or figure")
        by_words[row["about"]] = row
    if not by_words:
        raise Unreadable(f"{config} has no rows")
    return by_words


def read_table(path):
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Unreadable(f"{path}: {error}") from error
    if len(lines) < 3:
        raise Unreadable(f"{path} holds no row")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != HEADER:
        raise Unreadable(f"{path}: header {header}, expected {HEADER}")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(HEADER) or not line.startswith("|"):
            raise Unreadable(f"{path}:{number}: {len(cells)} cells, expected {len(HEADER)}")
        entries.append(dict(zip(HEADER, cells)))
    return entries


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def run_source(text, config, drawn):
    """Where one simulation's figures come from, read from its cells.spice."""
    judged = verdicts(text, drawn)
    netlists = netlist_blocks(text, config)
    if "schematic" in judged.values():
        return "schematic"
    if not judged and not netlists:
        raise ValueError(f"holds no block of {config}")
    if not netlists:
        return "extracted layouts"
    if not judged:
        return f"{listing(netlists)} as netlists"
    return f"extracted layouts, with {listing(netlists)} as netlists"


def bench_source(bench, run, config, drawn):
    """Where a bench's figures come from, read from the netlists of its runs."""
    if bench in SOURCES:
        return SOURCES[bench]
    files = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not files:
        raise Unreadable(f"no run of bench {bench} under {run}/spec")
    sources = {}
    for path in files:
        try:
            sources.setdefault(run_source(path.read_text(), config, drawn), []).append(path.parent.name)
        except (OSError, ValueError) as error:
            raise Unreadable(f"{path}: {error}") from error
    if len(sources) > 1:
        raise Unreadable(f"the runs of bench {bench} disagree: "
                         + "; ".join(f"{', '.join(runs)} on {source}" for source, runs in sources.items()))
    return next(iter(sources))


def source(row, run, config, drawn):
    bench, _, figure = row["figure"].partition(".")
    if not figure:
        raise Unreadable(f"row {row.get('name')}: figure {row['figure']} names no bench")
    return bench_source(bench, run, config, drawn)


def status(words):
    for verdict in ("met", "missed", "not measured"):
        if words.startswith(verdict):
            return verdict + (" (stretch)" if "stretch" in words else "")
    raise Unreadable(f"unknown status {words!r}")


def build(config, table, run):
    rows = load_rows(config)
    try:
        drawn = drawn_blocks(config)
    except ValueError as error:
        raise Unreadable(str(error)) from error
    built = []
    for entry in read_table(table):
        if entry["Row"] not in rows:
            raise Unreadable(f"{table}: no row of {config} reads {entry['Row']!r}")
        row = rows[entry["Row"]]
        built.append([row["name"], entry["Row"], entry["Limit"], entry["Worst"], entry["Unit"],
                      entry["Where"], status(entry["Status"]), source(row, run, config, drawn)])
    return built


def markdown(built):
    lines = ["| Row | What | Limit | Worst | Unit | Where | Status | Source |",
             "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in built]
    return "\n".join(lines) + "\n"


def restructured(built, origin="a sign-off run"):
    lines = [f".. Generated by scripts/datasheet_table.py from {origin}. Edits are lost when it is made again.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 14 34 12 9 5 12 8 14", ""]
    for cells in [["Row", "What", "Limit", "Worst", "Unit", "Where", "Status", "Source"]] + built:
        lines.append("   * - " + (cells[0] or " "))
        lines += ["     - " + (cell or " ") for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", type=Path, nargs="+", metavar="CONFIG RUN",
                        help="a configuration and its run's folder (holding spec/table.md), one pair or more")
    parser.add_argument("--format", choices=["md", "rst"], default="rst")
    parser.add_argument("--origin", help="the runs, as the generated file names them")
    arguments = parser.parse_args(argv)
    if len(arguments.pairs) % 2:
        sys.exit("datasheet_table: give each configuration with its run's folder")
    pairs = list(zip(arguments.pairs[::2], arguments.pairs[1::2]))
    built = []
    try:
        for config, run in pairs:
            built += build(config, run / "spec" / "table.md", run)
    except Unreadable as error:
        sys.exit(f"datasheet_table: {error}")
    origin = arguments.origin or "the spec/table.md of " + ", ".join(str(run) for _, run in pairs)
    print(markdown(built) if arguments.format == "md" else restructured(built, origin), end="")


if __name__ == "__main__":
    main(sys.argv[1:])

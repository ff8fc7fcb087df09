#!/usr/bin/env python3
"""Writes the crossings run's figures as reStructuredText tables, one for each bench."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_netlists import configuration  # noqa: E402

VERDICTS = ("SIGNOFF PASS", "SIGNOFF OPEN", "SIGNOFF FAIL")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class Unreadable(Exception):
    pass


def read_rows(config: Path) -> tuple[list[str], list[dict], list[str], list[str]]:
    """Corners, rows, the cells simulated from an extracted layout, and the listed cells run as netlists."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{config}: {error}") from error
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = data.get("spec", [])
    if not corners or not rows:
        raise Unreadable(f"{config} has no corners or no rows")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise Unreadable(f"{config}: row {row['name']} has no limit")
    try:
        library, cells = configuration(config)
    except ValueError as error:
        raise Unreadable(str(error)) from error
    extracted, netlists = [], []
    for name, own in cells.items():
        layout = own.get("layout", library.get("layout", ""))
        parasitics = own.get("parasitics", library.get("parasitics", ""))
        if layout and parasitics:
            extracted.append(f'{name} (parasitics "{parasitics}")')
        elif parasitics and name not in library.get("cells", []):
            extracted.append(f'{name} (the kit\'s layout, parasitics "{parasitics}")')
        elif name in library.get("cells", []) and not layout:
            netlists.append(name)
    return corners, rows, extracted, netlists


def read_verdict(log: Path) -> str:
    try:
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise Unreadable(f"{log}: {error}") from error
    if not lines or not lines[-1].startswith(VERDICTS):
        last = lines[-1] if lines else "nothing"
        raise Unreadable(f"{log} ends with {last!r}, not a verdict")
    return lines[-1]


def read_values(path: Path) -> list[dict]:
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise Unreadable(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
            entries = list(reader)
    except OSError as error:
        raise Unreadable(f"{path}: {error}") from error
    if not entries:
        raise Unreadable(f"{path} holds no figure")
    for number, entry in enumerate(entries, start=2):
        if None in entry or None in entry.values() or not entry["row"] or not entry["where"]:
            raise Unreadable(f"{path}:{number}: incomplete line")
        try:
            entry["value"] = float(entry["value"])
        except ValueError as error:
            raise Unreadable(f"{path}:{number}: value {entry['value']!r} is not a number") from error
        if not math.isfinite(entry["value"]):
            raise Unreadable(f"{path}:{number}: value is {entry['value']}")
    return entries


def spread(values: list[float]) -> str:
    least, greatest = min(values), max(values)
    if least == greatest:
        return f"{least:.4g}"
    return f"{least:.4g} to {greatest:.4g}"


def read_items(log: Path, rows: list[dict]) -> list[str]:
    """The sign-off's own line for each row, as printed by a run with -v."""
    lines = log.read_text().splitlines()
    items = []
    for row in rows:
        found = [line.strip() for line in lines
                 if re.match(rf"\s+\w+ {re.escape(row['name'])}: ", line)]
        if len(found) != 1:
            raise Unreadable(f"{log} holds {len(found)} lines for row {row['name']}, not one")
        items.append(found[0])
    return items


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def order_key(where: str, corners: list[str]) -> tuple:
    corner, _, rest = where.partition(" ")
    position = corners.index(corner) if corner in corners else len(corners)
    return position, rest


def tables(corners: list[str], rows: list[dict], entries: list[dict]) -> str:
    known = {row["name"] for row in rows}
    strangers = sorted({entry["row"] for entry in entries} - known)
    if strangers:
        raise Unreadable(f"figures of rows that the configuration does not hold: {', '.join(strangers)}")

    benches = {}
    for row in rows:
        benches.setdefault(row["figure"].split(".")[0], []).append(row)

    lines = []
    for bench, bench_rows in benches.items():
        names = {row["name"] for row in bench_rows}
        places = sorted({entry["where"] for entry in entries if entry["row"] in names},
                        key=lambda where: order_key(where, corners))
        lines += [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - Corner")
        for row in bench_rows:
            unit = f" ({row['unit']})" if row.get("unit") else ""
            lines.append(f"     - {row['name']}{unit}, {limit_text(row)}")
        for where in places:
            lines.append(f"   * - {where}")
            for row in bench_rows:
                values = [entry["value"] for entry in entries if entry["row"] == row["name"] and entry["where"] == where]
                if not values:
                    lines.append("     - no figure")
                    continue
                lines.append(f"     - {spread(values)}")
        missing = [row["name"] for row in bench_rows
                   if not any(entry["row"] == row["name"] for entry in entries)]
        if missing:
            lines += ["", f"No figure at any corner: {', '.join(missing)}."]
        lines.append("")
    return "\n".join(lines)


def netlists(entries: list[dict], extracted: list[str], netlist_cells: list[str]) -> str:
    kinds = sorted({entry["netlist"] or "unstated" for entry in entries})
    if kinds == ["schematic"]:
        text = "The sign-off's netlist column reads schematic for every figure."
    else:
        text = f"The sign-off's netlist column reads: {', '.join(kinds)}."
    if extracted:
        text += (" The configuration simulates these cells from their extracted layout in every"
                 f" bench that runs them: {', '.join(extracted)}.")
    if netlist_cells:
        text += f" It runs {', '.join(netlist_cells)} as a netlist."
    return text


def main() -> int:
    if len(sys.argv) != 4:
        print("usage: crossings_table.py CONFIG RUN_LOG VALUES_CSV", file=sys.stderr)
        return 2
    config, log, values = (Path(argument) for argument in sys.argv[1:])
    try:
        corners, rows, extracted, netlist_cells = read_rows(config)
        verdict = read_verdict(log)
        entries = read_values(values)
        body = tables(corners, rows, entries)
        items = read_items(log, rows)
    except Unreadable as error:
        print(f"crossings_table: the run cannot be read: {error}", file=sys.stderr)
        return 2
    print(f".. Generated by scripts/crossings_table.py from {values} of the run logged in {log}.")
    print("   Edits are lost when the table is made again.")
    print()
    print(netlists(entries, extracted, netlist_cells))
    print()
    print("Each cell spans the figures that the row's bench printed at that corner. The sign-off's")
    print("own line for each row, with its worst figure, follows the tables.")
    print()
    print(body)
    print("Sign-off items")
    print("~~~~~~~~~~~~~~")
    print()
    print("::")
    print()
    for item in items:
        print(f"   {item}")
    print()
    print(f"The run ended with {verdict}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

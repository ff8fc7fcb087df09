#!/usr/bin/env python3
"""Names the drawn blocks that each simulation of a sign-off run ran extracted, and the blocks it ran as netlists."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# extracted instance names (X0, Cw0)
EXTRACTION_NAME = re.compile(r"[a-z]w?\d+")


def included(data, config_path):
    """The files that a configuration includes, one path or a list of them."""
    names = data.get("include", [])
    if isinstance(names, str):
        names = [names]
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ValueError(f"{config_path}: include is neither a path nor a list of paths")
    return [ROOT / name for name in names]


def configuration(config_path):
    """The [library] table and every cell's own values, of a configuration and its includes."""
    try:
        data = tomllib.loads(Path(config_path).read_text())
        parts = [data] + [tomllib.loads(path.read_text()) for path in included(data, config_path)]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config_path}: {error}") from error

    library, settings = {}, {}
    for part in parts:
        if not isinstance(part.get("library", {}), dict) or not isinstance(part.get("cell", []), list):
            raise ValueError(f"{config_path}: [library] or [[cell]] is not a table")
        library.update(part.get("library", {}))
    for name in library.get("cells", []):
        settings[name] = {}
    for part in parts:
        for entry in part.get("cell", []):
            if not isinstance(entry, dict) or "name" not in entry:
                raise ValueError(f"{config_path}: a [[cell]] has no name")
            settings.setdefault(entry["name"], {}).update(entry)
    return library, settings


def setting(name, key, library, own):
    value = own.get(key, library.get(key, ""))
    if not isinstance(value, str):
        raise ValueError(f"{key} of {name} is not a path")
    return value.replace("{cell}", name)


def drawn_blocks(config_path):
    """Every block with a layout, and the path of its schematic."""
    library, settings = configuration(config_path)
    drawn = {}
    for name, own in settings.items():
        if not setting(name, "layout", library, own):
            continue
        schematic = setting(name, "schematic", library, own)
        if not schematic:
            raise ValueError(f"{config_path}: drawn block {name} has no schematic")
        if not (ROOT / schematic).is_file():
            raise ValueError(f"{config_path}: the schematic of {name}, {schematic}, is missing")
        drawn[name] = ROOT / schematic
    return drawn


def subcircuits(text):
    """The element names of each subcircuit of a netlist, one list per definition, by lower-case name."""
    found, name, elements = {}, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name:
                raise ValueError(f"subcircuit {name} has no .ends before line {number}")
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            name, elements = words[1].lower(), []
        elif keyword == ".ends":
            if name is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            found.setdefault(name, []).append(elements)
            name = None
        elif name and keyword[0].isalpha():
            elements.append(keyword)
    if name:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def schematic_names(path, block):
    try:
        held = subcircuits(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if len(held.get(block.lower(), [])) != 1:
        raise ValueError(f"{path} does not define {block} exactly once")
    names = set(held[block.lower()][0])
    if not names:
        raise ValueError(f"{path}: {block} holds no device")

    # Schematic names like x1 would also match the extraction's, so the verdict would mean nothing.
    alike = sorted(name for name in names if EXTRACTION_NAME.fullmatch(name))
    if alike:
        raise ValueError(f"{path}: {block} names {', '.join(alike)} as Magic would")
    return names


def verdicts(cells_text, drawn):
    """'extracted' or 'schematic' for each drawn block that a cells.spice holds."""
    held = subcircuits(cells_text)
    found = {}
    for block, schematic in drawn.items():
        copies = held.get(block.lower())
        if copies is None:
            continue
        if len(copies) > 1:
            raise ValueError(f"{block} is defined {len(copies)} times")
        elements = set(copies[0])
        if elements & schematic_names(schematic, block):
            found[block] = "schematic"
        elif elements:
            found[block] = "extracted"
        else:
            raise ValueError(f"{block} holds no device")
    return found


def netlist_blocks(cells_text, config):
    """The listed cells without a layout that a cells.spice holds."""
    library, settings = configuration(config)
    held = subcircuits(cells_text)
    return [name for name in library.get("cells", [])
            if name.lower() in held and not setting(name, "layout", library, settings[name])]


def main(argv):
    if len(argv) != 2:
        print("usage: block_netlists.py CONFIG RUN_DIR", file=sys.stderr)
        return 2
    config, run = Path(argv[0]), Path(argv[1])
    files = sorted((run / "spec").glob("*/*/cells.spice"))
    benches, schematic_runs = {}, []
    try:
        drawn = drawn_blocks(config)
        order = list(configuration(config)[1])
        if not files:
            raise ValueError(f"no cells.spice under {run / 'spec'}")
        for path in files:
            try:
                text = path.read_text()
                judged = verdicts(text, drawn)
                netlists = netlist_blocks(text, config)
            except (OSError, ValueError) as error:
                raise ValueError(f"{path}: {error}") from error
            bench = benches.setdefault(path.parent.parent.name, {"runs": 0, "extracted": set(),
                                                                 "netlists": set(), "schematic": set()})
            bench["runs"] += 1
            bench["netlists"] |= set(netlists)
            for verdict in ("extracted", "schematic"):
                bench[verdict] |= {block for block, found in judged.items() if found == verdict}
            on_schematic = [block for block, found in judged.items() if found == "schematic"]
            if on_schematic:
                schematic_runs.append(f"{path.parent.relative_to(run / 'spec')}: {', '.join(on_schematic)}")
    except ValueError as error:
        print(f"block_netlists: {error}", file=sys.stderr)
        return 2

    rows = [["Bench", "Runs", "Extracted", "Netlists", "Schematic"]]
    for name, bench in sorted(benches.items()):
        rows.append([name, str(bench["runs"])]
                    + [", ".join(sorted(bench[kind], key=order.index)) or "-"
                       for kind in ("extracted", "netlists", "schematic")])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())

    if schematic_runs:
        print("\nRuns that held a drawn block's schematic:")
        print("\n".join(schematic_runs))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

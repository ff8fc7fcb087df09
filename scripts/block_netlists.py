#!/usr/bin/env python3
"""Checks that every simulation of a sign-off run that holds ondra_amp used its extraction.

signoff labels each row of signoff/ondra.toml "on the schematic", although ondra_amp is given
a layout with parasitics there. This reads the cells.spice that signoff wrote for each run
(RUN_DIR/spec/BENCH/CORNER/cells.spice) and takes the amplifier as extracted when its
subcircuit holds no instance of the schematic's names (xm1, xcin1, ...) and holds capacitors
from the extraction. It exits 1 if any run held the schematic, 2 if nothing can be read.
"""
import re
import sys
from pathlib import Path

SCHEMATIC_NAMES = re.compile(r"^x(m1|m2|m1r|cin1|cf|az)\s", re.IGNORECASE)
CAPACITOR = re.compile(r"^c\S*\s", re.IGNORECASE)


def amp_subcircuit(text: str) -> list[str] | None:
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "ondra_amp":
            inside = True
            continue
        if inside and words and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line.strip())
    if inside:
        raise ValueError("ondra_amp subcircuit has no .ends")
    return None


def judge(text: str) -> str | None:
    """'extracted', 'schematic', or None when the file holds no ondra_amp."""
    lines = amp_subcircuit(text)
    if lines is None:
        return None
    if any(SCHEMATIC_NAMES.match(line) for line in lines):
        return "schematic"
    if not any(CAPACITOR.match(line) for line in lines):
        raise ValueError("ondra_amp holds neither the schematic's devices nor extracted capacitors")
    return "extracted"


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: amp_extracted.py RUN_DIR", file=sys.stderr)
        return 2
    files = sorted(Path(sys.argv[1]).glob("spec/*/*/cells.spice"))
    if not files:
        print(f"amp_extracted: no cells.spice under {sys.argv[1]}/spec", file=sys.stderr)
        return 2
    counts = {"extracted": [], "schematic": []}
    for path in files:
        try:
            verdict = judge(path.read_text())
        except (OSError, ValueError) as error:
            print(f"amp_extracted: {path}: {error}", file=sys.stderr)
            return 2
        if verdict:
            counts[verdict].append(path.parent.relative_to(Path(sys.argv[1]) / "spec"))
    if not counts["extracted"] and not counts["schematic"]:
        print("amp_extracted: no run held ondra_amp", file=sys.stderr)
        return 2
    benches = sorted({str(run.parent) for run in counts["extracted"]})
    print(f"amp_extracted: {len(counts['extracted'])} runs of {', '.join(benches)} used the extracted ondra_amp")
    if counts["schematic"]:
        print(f"amp_extracted: {len(counts['schematic'])} runs used its schematic: "
              + ", ".join(str(run) for run in counts["schematic"]))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Prints the sequencer's slack and routing figures from the metrics of a finished flow, and
its slack at each corner with and without the SDC's derate from flow/derate_check.tcl."""
import json
import math
import re
import sys
from pathlib import Path

FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]
REPORTS = ["6_finish.rpt", "5_route_drc.rpt"]

# the corners of flow/config.mk, each timed with and without the derate
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE_LOG = "derate_check.log"
MARK = "ondra_flow_check"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACKS_LINE = re.compile(rf"^{MARK} slacks corner (\S+) derate (on|off) check (setup|hold)$")
LIBRARY_LINE = re.compile(rf"^{MARK} library (\S+) (\S+)$")
ROUTED_LINE = re.compile(rf"^{MARK} routed nets (\d+) unrouted (\d+)$")
ANNOTATED_LINE = re.compile(rf"^{MARK} annotated unannotated_drivers (\d+)$")
PATH_LINE = re.compile(rf"^{MARK} (sdc|spef) (\S+)$")
END_LINE = f"{MARK} end"
HEADER_LINE = re.compile(r"^Group\s+Slack$")
RULE_LINE = re.compile(r"^-+$")
GROUP_LINE = re.compile(rf"^(\S+)\s+({NUMBER})$")


def _flow_folders(work: Path):
    logs = work / "logs" / "sky130hd" / "ondra_seq" / "base"
    reports = work / "reports" / "sky130hd" / "ondra_seq" / "base"
    return logs, reports


def read_figures(work: Path) -> dict:
    logs, reports = _flow_folders(work)
    for name in REPORTS:
        if not (reports / name).is_file():
            raise ValueError(f"missing report {reports / name}")
    figures = {}
    for figure, file_name, key in FIGURES:
        path = logs / file_name
        if not path.is_file():
            raise ValueError(f"missing metrics {path}")
        metrics = json.loads(path.read_text())
        if key not in metrics:
            raise ValueError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is {value!r}, not a number")
        figures[figure] = value
    return figures


def _number(text: str, where: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text} is not a finite number")
    return value


def parse_derate_report(text: str) -> dict:
    """Reads the log of flow/derate_check.tcl.

    Returns {"slacks": {(corner, derate, check): worst slack in ns over the path groups},
    "libraries": {corner: [files]}, "routed_nets", "unrouted_nets", "unannotated_drivers"}.
    Raises ValueError on a marked line or a slack table that cannot be read, a table given
    twice, a missing summary line or a log that stops before its end line."""
    lines = text.splitlines()
    slacks = {}
    libraries = {}
    counts = {}
    ended = False
    i = 0
    while i < len(lines):
        line = lines[i].rstrip()
        where = f"line {i + 1}"
        i += 1
        if not line.startswith(MARK):
            continue
        if ended:
            raise ValueError(f"{where}: {line!r} after the end line")
        match = SLACKS_LINE.match(line)
        if match:
            key = match.groups()
            if key in slacks:
                raise ValueError(f"{where}: a second table for corner {key[0]}, derate {key[1]}, {key[2]}")
            # header, rule, then one row a path group up to a blank line
            if i + 1 >= len(lines) or not HEADER_LINE.match(lines[i].strip()) \
                    or not RULE_LINE.match(lines[i + 1].strip()):
                raise ValueError(f"{where}: no slack table after {line!r}")
            i += 2
            worst = None
            while i < len(lines) and lines[i].strip() and not lines[i].startswith(MARK):
                row = GROUP_LINE.match(lines[i].strip())
                if not row:
                    raise ValueError(f"line {i + 1}: cannot parse slack row {lines[i]!r}")
                value = _number(row.group(2), f"line {i + 1}")
                worst = value if worst is None else min(worst, value)
                i += 1
            if worst is None:
                raise ValueError(f"{where}: the slack table after {line!r} has no path group")
            slacks[key] = worst
            continue
        match = LIBRARY_LINE.match(line)
        if match:
            libraries.setdefault(match.group(1), []).append(match.group(2))
            continue
        match = ROUTED_LINE.match(line)
        if match:
            counts["routed_nets"] = int(match.group(1))
            counts["unrouted_nets"] = int(match.group(2))
            continue
        match = ANNOTATED_LINE.match(line)
        if match:
            counts["unannotated_drivers"] = int(match.group(1))
            continue
        if PATH_LINE.match(line):
            continue
        if line == END_LINE:
            ended = True
            continue
        raise ValueError(f"{where}: cannot parse {line!r}")
    if not ended:
        raise ValueError("the check stopped before its end line")
    for name in ("routed_nets", "unrouted_nets", "unannotated_drivers"):
        if name not in counts:
            raise ValueError(f"no {name} line")
    return {"slacks": slacks, "libraries": libraries, **counts}


def derate_figures(report: dict) -> dict:
    """Figures of each corner from a parsed report. Raises ValueError if a corner or one of
    its tables is missing, the design is not fully routed and annotated, or the derate does
    not lower a corner's setup and hold slack."""
    if report["routed_nets"] == 0:
        raise ValueError("the routed design has no net with a driver and a load")
    if report["unrouted_nets"] != 0:
        raise ValueError(f"{report['unrouted_nets']} nets of the routed design have no wire")
    if report["unannotated_drivers"] != 0:
        raise ValueError(f"{report['unannotated_drivers']} drivers with loads have no parasitics from the SPEF")
    slacks = report["slacks"]
    for corner in CORNERS:
        if corner not in report["libraries"]:
            raise ValueError(f"no library read for corner {corner}")
        for derate in ("on", "off"):
            for check in CHECKS:
                if (corner, derate, check) not in slacks:
                    raise ValueError(f"no {check} slack for corner {corner} with derate {derate}")
    figures = {}
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, "on", check)]
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_no_derate_ns"] = slacks[(corner, "off", check)]
    for check in CHECKS:
        for corner in CORNERS:
            with_derate = slacks[(corner, "on", check)]
            without = slacks[(corner, "off", check)]
            # the 0.95 early and 1.05 late derate takes slack from both checks
            shift = round(without - with_derate, 6)
            if shift <= 0:
                raise ValueError(f"the derate does not lower the {check} slack at corner {corner}: "
                                 f"{with_derate:g} ns with it, {without:g} ns without")
            figures[f"derate_{check}_shift_{corner}_ns"] = shift
    figures["unrouted_nets"] = report["unrouted_nets"]
    figures["unannotated_drivers"] = report["unannotated_drivers"]
    return figures


def read_derate_figures(work: Path) -> dict:
    _, reports = _flow_folders(work)
    path = reports / DERATE_LOG
    if not path.is_file():
        raise ValueError(f"missing report {path}")
    try:
        return derate_figures(parse_derate_report(path.read_text()))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_figures(Path(sys.argv[1]))
        figures.update(read_derate_figures(Path(sys.argv[1])))
    except (ValueError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

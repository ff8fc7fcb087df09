import shutil
import subprocess
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "scripts"))

import datasheet_table  # noqa: E402

CASES = root / "tests" / "cases" / "datasheet"


def built():
    return datasheet_table.build(CASES / "config.toml", CASES / "run" / "spec" / "table.md", CASES / "run")


def test_each_row_names_its_source():
    rows = {cells[0]: cells for cells in built()}
    assert rows["dc_gain"][-1] == "extracted layouts, with ondra_bias as netlists"
    assert rows["column_clamp"][-1] == "extracted layouts"
    assert rows["body_shift"][-1] == "schematic"
    assert rows["bias_hold"][-1] == "ondra_bias as netlists"
    assert rows["model_gain"][-1] == "model, on the extracted blocks"
    assert rows["dc_gain"][3] == "73.879"


def test_several_netlist_blocks_are_named_in_the_configuration_order(tmp_path):
    config = CASES / "config.toml"
    text = (CASES / "run" / "spec" / "loop" / "tt" / "cells.spice").read_text()
    text += ".subckt ondra_colload COL VBNC VCNC VSS\nxmb1 TAIL VBNC VSS VSS nfet W=2.5 L=4\n.ends\n"
    assert datasheet_table.run_source(text, config, datasheet_table.drawn_blocks(config)) == "schematic"

    # the same cells with the column load undrawn
    undrawn = tmp_path / "config.toml"
    undrawn.write_text(config.read_text().replace('"build/layout/ondra_colload.gds"', '""'))
    assert datasheet_table.run_source(text, undrawn, datasheet_table.drawn_blocks(undrawn)) == \
        "extracted layouts, with ondra_colload and ondra_bias as netlists"


def test_status_keeps_a_miss_and_a_stretch():
    rows = {cells[0]: cells for cells in built()}
    assert rows["model_gain"][6] == "missed"
    assert rows["disturbance"][6] == "met (stretch)"
    assert rows["column_clamp"][6] == "met"


def test_a_row_the_configuration_does_not_hold_fails(tmp_path):
    table = tmp_path / "table.md"
    text = (CASES / "run" / "spec" / "table.md").read_text()
    table.write_text(text.replace("Open-loop DC gain", "Open-loop gain"))
    with pytest.raises(datasheet_table.Unreadable):
        datasheet_table.build(CASES / "config.toml", table, CASES / "run")


def test_a_garbled_line_fails(tmp_path):
    table = tmp_path / "table.md"
    lines = (CASES / "run" / "spec" / "table.md").read_text().splitlines()
    table.write_text("\n".join(lines[:3] + ["| Column level held by the clamp | at least 0.5 | 0.6 |"]))
    with pytest.raises(datasheet_table.Unreadable):
        datasheet_table.build(CASES / "config.toml", table, CASES / "run")


def test_a_bench_without_runs_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    shutil.rmtree(run / "spec" / "column")
    with pytest.raises(datasheet_table.Unreadable):
        datasheet_table.build(CASES / "config.toml", run / "spec" / "table.md", run)


def run_copy(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    return run


@pytest.mark.parametrize("schematic_run", ["tt", "fast_hot"])
def test_a_bench_run_both_extracted_and_on_the_schematic_fails(tmp_path, schematic_run):
    run = run_copy(tmp_path)
    (run / "spec" / "loop" / schematic_run / "cells.spice").write_text(
        (CASES / "run" / "spec" / "pwell" / "tt" / "cells.spice").read_text())
    with pytest.raises(datasheet_table.Unreadable, match="disagree"):
        datasheet_table.build(CASES / "config.toml", run / "spec" / "table.md", run)


@pytest.mark.parametrize("text", [
    ".subckt ondra_amp IN OUT\nX15 VSS gate d1 PW sky130_fd_pr__nfet_01v8 w=5 l=2\n",
    ".subckt ondra_amp IN OUT\n* nothing\n.ends\n",
    ".subckt ondra_bias VDDA VSS\n.ends\n.ends\n",
    "* no cells\n",
])
def test_garbled_or_empty_cells_fail(tmp_path, text):
    run = run_copy(tmp_path)
    (run / "spec" / "loop" / "fast_hot" / "cells.spice").write_text(text)
    with pytest.raises(datasheet_table.Unreadable):
        datasheet_table.build(CASES / "config.toml", run / "spec" / "table.md", run)


def test_a_drawn_block_without_its_schematic_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "config.toml").read_text().replace("datasheet/spice/", "datasheet/nothing/"))
    with pytest.raises(datasheet_table.Unreadable, match="missing"):
        datasheet_table.build(config, CASES / "run" / "spec" / "table.md", CASES / "run")


def test_markdown_and_restructured_text_carry_every_row():
    rows = built()
    assert datasheet_table.markdown(rows).count("\n") == len(rows) + 2
    assert datasheet_table.restructured(rows).count("   * - ") == len(rows) + 1


def run_script(*arguments):
    script = root / "scripts" / "datasheet_table.py"
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True)


def test_two_runs_make_one_table():
    config, run = CASES / "config.toml", CASES / "run"
    one = run_script(config, run, "--format", "md")
    two = run_script(config, run, config, run, "--format", "md")
    assert one.returncode == 0 and two.returncode == 0, one.stderr + two.stderr
    rows = [line for line in one.stdout.splitlines() if line.startswith("| ") and "---" not in line][1:]
    assert len(rows) == len(built())
    assert two.stdout.count("\n") == one.stdout.count("\n") + len(rows)


def test_a_configuration_without_its_run_fails():
    result = run_script(CASES / "config.toml")
    assert result.returncode != 0
    result = run_script(CASES / "config.toml", CASES / "run", CASES / "config.toml")
    assert result.returncode != 0

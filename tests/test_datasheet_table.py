import shutil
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
    assert rows["dc_gain"][-1] == "extracted amplifier, other blocks schematic"
    assert rows["column_clamp"][-1] == "schematic"
    assert rows["model_gain"][-1] == "model, on the extracted amplifier"
    assert rows["dc_gain"][3] == "73.879"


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


def test_markdown_and_restructured_text_carry_every_row():
    rows = built()
    assert datasheet_table.markdown(rows).count("\n") == len(rows) + 2
    assert datasheet_table.restructured(rows).count("   * - ") == len(rows) + 1

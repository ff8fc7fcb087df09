import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import block_netlists

SCRIPT = ROOT / "scripts" / "block_netlists.py"
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "config.toml"
SPEC = CASES / "run" / "spec"

EXTRACTED = (SPEC / "loop" / "tt" / "cells.spice").read_text()
SCHEMATIC = (SPEC / "pwell" / "tt" / "cells.spice").read_text()
COLUMN = (SPEC / "column" / "tt" / "cells.spice").read_text()


# configuration

def test_drawn_blocks_of_the_test_configuration():
    assert block_netlists.drawn_blocks(CONFIG) == {
        "ondra_colload": CASES / "spice" / "ondra_colload.spice",
        "ondra_amp": CASES / "spice" / "ondra_amp.spice",
    }


def test_the_channel_configuration_reads():
    drawn = block_netlists.drawn_blocks(ROOT / "signoff" / "ondra.toml")
    assert "ondra_amp" in drawn and "ondra_seq" not in drawn
    assert "sky130_fd_sc_hd__inv_1" not in drawn
    for block, schematic in drawn.items():
        assert block_netlists.schematic_names(schematic, block)


@pytest.mark.parametrize("old, new", [
    ("datasheet/spice/", "datasheet/nothing/"),
    ('name = "ondra_amp"\n', 'name = "ondra_amp"\nschematic = ""\n'),
    ("[library]", "[library"),
])
def test_a_garbled_configuration_or_a_missing_schematic_fails(tmp_path, old, new):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace(old, new))
    with pytest.raises(ValueError):
        block_netlists.drawn_blocks(config)


def test_blocks_from_a_list_of_includes(tmp_path):
    # the cells in one included file, a row in another, as signoff/ondra.toml has them
    cells = tmp_path / "cells.inc"
    cells.write_text(CONFIG.read_text().split("[[spec]]")[0])
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "dc_gain"\nfigure = "loop.dc_gain_db"\nmin = 60\nabout = "gain"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["{rows}", "{cells}"]\n[library]\nbench = "loop"\n')
    assert block_netlists.drawn_blocks(config) == block_netlists.drawn_blocks(CONFIG)


@pytest.mark.parametrize("include", ["3", '[3]', '["nokit.inc"]'])
def test_a_bad_include_fails(tmp_path, include):
    config = tmp_path / "config.toml"
    config.write_text(f"include = {include}\n")
    with pytest.raises(ValueError):
        block_netlists.drawn_blocks(config)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(ValueError):
        block_netlists.drawn_blocks(tmp_path / "nokit.toml")


def test_a_schematic_named_like_an_extraction_fails(tmp_path):
    schematic = tmp_path / "ondra_amp.spice"
    schematic.write_text(".subckt ondra_amp IN OUT\nx1 a b nfet W=1 L=1\nxm2 a b nfet W=1 L=1\n.ends\n")
    with pytest.raises(ValueError, match="x1"):
        block_netlists.verdicts(EXTRACTED, {"ondra_amp": schematic})


# verdicts

def test_verdicts_of_known_cells():
    drawn = block_netlists.drawn_blocks(CONFIG)
    assert block_netlists.verdicts(EXTRACTED, drawn) == {"ondra_amp": "extracted"}
    assert block_netlists.verdicts(SCHEMATIC, drawn) == {"ondra_amp": "schematic"}
    assert block_netlists.verdicts(COLUMN, drawn) == {"ondra_colload": "extracted"}


def test_one_schematic_name_is_enough_in_either_case():
    drawn = block_netlists.drawn_blocks(CONFIG)
    text = EXTRACTED.replace("Cw18 IN gate", "XCIN1 IN gate")
    assert block_netlists.verdicts(text, drawn) == {"ondra_amp": "schematic"}


@pytest.mark.parametrize("first", [True, False])
def test_verdicts_of_two_blocks_in_both_orders(first):
    drawn = block_netlists.drawn_blocks(CONFIG)
    column = COLUMN.replace("X0 COL", "xmc1 COL")
    mixed = EXTRACTED + column if first else column + EXTRACTED
    assert block_netlists.verdicts(mixed, drawn) == {"ondra_amp": "extracted", "ondra_colload": "schematic"}


@pytest.mark.parametrize("text", [
    ".subckt ondra_amp IN OUT\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    ".subckt ondra_amp IN OUT\n* nothing drawn\n.ends\n",
    ".subckt ondra_amp IN OUT\nX0 a b c d nfet w=1 l=1\n.subckt ondra_bias A\n.ends\n",
    ".subckt ondra_amp IN OUT\nX0 a b c d nfet w=1 l=1\n.ends\n" * 2,
    ".ends\n",
])
def test_garbled_cells_fail(text):
    with pytest.raises(ValueError):
        block_netlists.verdicts(text, block_netlists.drawn_blocks(CONFIG))


def test_netlist_blocks():
    assert block_netlists.netlist_blocks(EXTRACTED, CONFIG) == ["ondra_bias"]
    assert block_netlists.netlist_blocks(COLUMN, CONFIG) == []
    assert block_netlists.netlist_blocks(EXTRACTED + COLUMN.replace("ondra_colload", "ondra_spare"), CONFIG) \
        == ["ondra_bias"]


# command line

def run_script(config, run):
    return subprocess.run([sys.executable, str(SCRIPT), str(config), str(run)], capture_output=True, text=True)


def test_report_of_the_test_run():
    result = run_script(CONFIG, CASES / "run")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["Bench", "Runs", "Extracted", "Netlists", "Schematic"]
    assert lines[1].split() == ["bias_start", "1", "-", "ondra_bias", "-"]
    assert lines[3].split() == ["loop", "2", "ondra_amp", "ondra_bias", "-"]
    assert lines[-1] == "pwell/tt: ondra_amp"


def test_a_run_without_schematics_passes(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    shutil.rmtree(run / "spec" / "pwell")
    result = run_script(CONFIG, run)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2].split() == ["column", "1", "ondra_colload", "-", "-"]


@pytest.mark.parametrize("order", [("loop/tt", "loop/fast_hot"), ("loop/fast_hot", "loop/tt")])
def test_one_schematic_run_fails(tmp_path, order):
    for name, text in zip(order, (EXTRACTED, SCHEMATIC)):
        path = tmp_path / "spec" / name / "cells.spice"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    result = run_script(CONFIG, tmp_path)
    assert result.returncode == 1
    assert result.stdout.splitlines()[1].split() == ["loop", "2", "ondra_amp", "ondra_bias", "ondra_amp"]
    assert result.stdout.splitlines()[-1] == f"{order[1]}: ondra_amp"


def test_nothing_to_read_fails(tmp_path):
    assert run_script(CONFIG, tmp_path).returncode == 2
    assert run_script(tmp_path / "nokit.toml", CASES / "run").returncode == 2
    path = tmp_path / "spec" / "loop" / "tt" / "cells.spice"
    path.parent.mkdir(parents=True)
    path.write_text(EXTRACTED.replace(".ends ondra_amp", ""))
    result = run_script(CONFIG, tmp_path)
    assert result.returncode == 2
    assert "no .ends" in result.stderr

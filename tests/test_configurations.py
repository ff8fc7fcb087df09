import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import block_netlists  # noqa: E402

CHANNEL = ROOT / "signoff" / "ondra.toml"
SHARING = [ROOT / "signoff" / "ondra_edges.toml", ROOT / "crossings" / "ondra_crossings.toml"]
KEYS = ("layout", "schematic", "parasitics")


def netlists(config):
    library, cells = block_netlists.configuration(config)
    listed = {name: {key: own.get(key, library.get(key, "")) for key in KEYS} for name, own in cells.items()}
    return library.get("cells", []), listed


@pytest.mark.parametrize("config", SHARING, ids=lambda path: path.name)
def test_edges_and_crossings_simulate_what_the_channel_does(config):
    assert netlists(config) == netlists(CHANNEL)


def test_every_analog_block_is_drawn_in_the_channel():
    cells, listed = netlists(CHANNEL)
    assert [name for name in cells if not listed[name]["layout"]] == ["ondra_seq"]
    assert all(listed[name]["parasitics"] == "c" for name in cells if name != "ondra_seq")


def test_a_differing_list_is_seen(tmp_path):
    text = (ROOT / "signoff" / "ondra_cells.inc").read_text()
    changed = tmp_path / "cells.inc"
    changed.write_text(text.replace('layout = "build/layout/ondra_bias.gds"\n', ""))
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{changed}"\n')
    assert netlists(config) != netlists(CHANNEL)

import sys
from pathlib import Path

import numpy as np
import pytest

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "model"))

import model_records  # noqa: E402
import ondra_model as model  # noqa: E402


class FlatCorner:
    """Stands in for a corner with a gain that falls linearly with swing and a fixed residue."""

    def gain(self, swing=0.0):
        return 4.0 - 0.1 * swing

    def kick(self, index):
        return model.KickResult(charge=0, out_residue=1e-4, column_residue=0, t_off=0)


def test_straight_line_has_no_deviation():
    swings = np.array([0.0, 0.04, 0.08])
    deviation, slope = model_records.linearity(swings, 4 * swings + 0.001)
    assert slope == pytest.approx(4.0)
    assert np.max(np.abs(deviation)) < 1e-12


def test_bow_of_a_parabola():
    # For -c x^2 over [0, L] the least-squares line misses by -c L^2 / 6 at the ends and
    # +c L^2 / 12 in the middle, nearly so on 81 points.
    swings = np.linspace(0, 0.08, 81)
    deviation, _ = model_records.linearity(swings, 4 * swings - 0.4 * swings ** 2)
    bow = 0.4 * 0.08 ** 2
    assert deviation[0] == pytest.approx(-bow / 6, rel=0.05)
    assert deviation[-1] == pytest.approx(-bow / 6, rel=0.05)
    assert deviation[40] == pytest.approx(bow / 12, rel=0.05)


def test_transfer_carries_gain_and_residue():
    swings, outputs = model_records.transfer(FlatCorner(), [0, 80])
    assert outputs[0] == pytest.approx(1e-4)
    assert outputs[1] == pytest.approx((4.0 - 0.008) * 0.08 + 1e-4)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        model_records.load(tmp_path)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        model_records.linearity(np.array([0.0, 0.08]), np.array([0.0, 0.32]))

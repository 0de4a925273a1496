"""Phase bookkeeping of benches/swap.py, on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import swap  # noqa: E402


def test_circular_mean_across_the_wrap():
    period = swap.T_REF
    assert abs(swap.circular_mean([0.49 * period, -0.49 * period], period)) == pytest.approx(0.5 * period)
    assert swap.circular_mean([10e-12, 14e-12], period) == pytest.approx(12e-12)
    assert swap.circular_mean([14e-12, 10e-12], period) == pytest.approx(12e-12)
    assert swap.circular_mean([-14e-12, -10e-12], period) == pytest.approx(-12e-12)


def test_locked_phase_known_answer():
    edges = 1e-9 + np.arange(6) * swap.T_REF
    crossings = np.sort(np.concatenate([edges + 200e-12 + 0.5e-12 * np.arange(6),
                                        edges + 200e-12 - swap.T_OUT, edges + 200e-12 + swap.T_OUT]))
    phi, spread = swap.locked_phase(crossings, edges)
    assert phi == pytest.approx(201.25e-12, abs=1e-15)
    assert spread == pytest.approx(2.5e-12, abs=1e-15)


def test_locked_phase_near_the_wrap():
    edges = np.arange(4) * swap.T_REF
    crossings = edges + np.array([1e-12, swap.T_OUT - 1e-12, 1e-12, swap.T_OUT - 1e-12])
    phi, spread = swap.locked_phase(crossings, edges)
    assert min(phi, swap.T_OUT - phi) < 1e-15
    assert spread == pytest.approx(2e-12, abs=1e-15)


def test_locked_phase_without_a_crossing_fails():
    edges = np.arange(3) * swap.T_REF
    with pytest.raises(swap.SwapError):
        swap.locked_phase(edges[:2] + 100e-12, edges)

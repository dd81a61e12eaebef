"""thd_pct, quad_err_deg and iq_gain_err_pct on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure as m  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

F = 20e3
W = 2 * math.pi * F
T = 1 / F
T0, T1 = 1.37 * T, 21.81 * T  # windows start and end mid-cycle


def grid(t_end, dt, seed=2):
    return records.grid(t_end, dt, seed)


T_GRID = grid(24 * T, T / 60)


@pytest.mark.parametrize("k, level, expect", [
    (3, 0.01, 1.00),
    (5, 0.01, 1.00),
    (2, 0.02, 2.00),
    (10, 0.01, 1.00),   # the last harmonic counted
    (11, 0.05, 0.00),   # beyond harmonics=10: not counted
])
def test_thd_single_harmonic(k, level, expect):
    t = T_GRID
    x = 0.1 * (np.sin(W * t) + level * np.sin(k * W * t + 0.4))
    assert m.thd_pct(t, x, T0, T1) == pytest.approx(expect, abs=0.05 if expect else 0.01)


def test_thd_sums_powers():
    t = T_GRID
    x = 0.1 * (np.cos(W * t) + 0.01 * np.cos(3 * W * t) + 0.01 * np.sin(5 * W * t))
    assert m.thd_pct(t, x, T0, T1) == pytest.approx(100 * math.sqrt(2) * 0.01, abs=0.05)
    assert m.thd_pct(t, x + 0.005, T0, T1) == pytest.approx(100 * math.sqrt(2) * 0.01, abs=0.05)


def test_harmonic_pct_picks_its_own_harmonic():
    t = T_GRID
    x = 0.1 * (np.cos(W * t) + 0.004 * np.cos(2 * W * t + 0.3) + 0.012 * np.sin(3 * W * t))
    assert m.harmonic_pct(t, x, T0, T1, 2) == pytest.approx(0.4, abs=0.02)
    assert m.harmonic_pct(t, x, T0, T1, 3) == pytest.approx(1.2, abs=0.02)
    assert m.harmonic_pct(t, x + 0.01, T0, T1, 2) == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("k", [1, 0, 2.5])
def test_harmonic_pct_rejects_a_bad_order(k):
    with pytest.raises(ValueError):
        m.harmonic_pct(T_GRID, np.cos(W * T_GRID), T0, T1, k)


def test_harmonic_pct_flat_raises():
    with pytest.raises(ValueError):
        m.harmonic_pct(T_GRID, np.zeros_like(T_GRID), T0, T1, 2)


@pytest.mark.parametrize("shift_deg, expect", [(0.0, 0.0), (2.0, 2.0), (-2.0, 2.0), (5.0, 5.0)])
def test_quad_err_deg(shift_deg, expect):
    t = T_GRID
    i = 0.1 * np.cos(W * t)
    q = -0.1 * np.sin(W * t + math.radians(shift_deg))
    assert m.quad_err_deg(t, i, q, T0, T1) == pytest.approx(expect, abs=0.01)
    assert m.quad_err_deg(t, q, i, T0, T1) == pytest.approx(expect, abs=0.01)  # either order


def test_quad_err_in_phase_reads_90():
    t = T_GRID
    assert m.quad_err_deg(t, np.cos(W * t), 0.5 * np.cos(W * t), T0, T1) == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("a_i, a_q", [(0.1, 0.102), (0.102, 0.1)])
def test_iq_gain_err_sign_follows_order(a_i, a_q):
    t = T_GRID
    i = a_i * np.cos(W * t)
    q = -a_q * np.sin(W * t)
    assert m.iq_gain_err_pct(t, i, q, T0, T1) == pytest.approx(100 * (a_q / a_i - 1), abs=0.01)

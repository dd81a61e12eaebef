"""period_vpp on records with known peak-to-peak values."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure as m  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

F = 2e3
T = 1 / F


def grid(t_end, dt, seed=5):
    return records.grid(t_end, dt, seed)


def test_sine_reads_twice_its_amplitude():
    t = grid(6 * T, T / 400)
    pp = m.period_vpp(t, 0.1 * np.sin(2 * math.pi * F * t) + 0.36, 6 * T, T, 4)
    assert pp == pytest.approx([0.2] * 4, rel=2e-3)


def test_windows_come_oldest_first():
    t = grid(8 * T, T / 400)
    amp = np.where(t < 6 * T, 0.05, 0.1)
    pp = m.period_vpp(t, amp * np.cos(2 * math.pi * F * t), 8 * T, T, 4)
    assert pp == pytest.approx([0.1, 0.1, 0.2, 0.2], rel=2e-3)


def test_output_that_never_started():
    t = grid(6 * T, T / 400)
    x = 0.03 + 1e-6 * np.sin(2 * math.pi * 2.04e3 * t)
    pp = m.period_vpp(t, x, 6 * T, T, 2)
    assert np.all((pp > 1.9e-6) & (pp <= 2e-6))


def test_window_outside_the_record_fails():
    t = grid(3 * T, T / 100)
    with pytest.raises(ValueError):
        m.period_vpp(t, np.sin(2 * math.pi * F * t), 3 * T, T, 4)


def test_coarse_record_fails():
    t = np.linspace(0, 4 * T, 13)
    with pytest.raises(ValueError):
        m.period_vpp(t, np.sin(2 * math.pi * F * t), 4 * T, T, 4)


def test_bad_arguments_fail():
    t = grid(4 * T, T / 100)
    x = np.sin(2 * math.pi * F * t)
    for period, n in ((0, 2), (T, 0), (-T, 2)):
        with pytest.raises(ValueError):
            m.period_vpp(t, x, 4 * T, period, n)
    with pytest.raises(ValueError):
        m.period_vpp(t, x[:-1], 4 * T, T, 2)

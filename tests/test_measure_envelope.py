"""envelope, settle_time, overshoot_pct and start_peak_pct on envelopes
with closed-form answers."""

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
T_EN = 10e-6
ZETA = 0.5
OVERSHOOT = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA ** 2))  # 16.30 %


def grid(t_end, dt, seed=3):
    return records.grid(t_end, dt, seed)


def second_order(s, fd=500.0):
    """Unit step response of a second-order loop, damping ZETA, ringing at fd."""
    wd = 2 * math.pi * fd
    a = ZETA * wd / math.sqrt(1 - ZETA ** 2)
    s = np.maximum(s, 0)
    return 1 - np.exp(-a * s) * (np.cos(wd * s) + a / wd * np.sin(wd * s))


def test_envelope_stamps_and_values():
    t = grid(12 * T, T / 50)
    tm, pp = m.envelope(t, 0.1 * np.sin(W * t))
    assert np.allclose(tm, T * (np.arange(1, 11) + 0.5), atol=1e-3 * T)
    assert np.allclose(pp, 0.2, atol=2e-4)


@pytest.mark.parametrize("tau", [0.2e-3, 0.5e-3])
def test_settle_time_first_order(tau):
    t_end = T_EN + 12 * tau
    t = grid(t_end, T / 60)
    env = 0.1 * np.where(t > T_EN, 1 - np.exp(-(t - T_EN) / tau), 0)
    x = env * np.sin(W * (t - T_EN))
    # within 5% once exp(-s / tau) < 0.05: s = tau ln 20
    assert m.settle_time(t, x, T_EN, t_end) == pytest.approx(tau * math.log(20), rel=0.01)
    assert m.settle_time(t, x, T_EN, t_end, tol=0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_never_settles_raises():
    t = grid(4e-3, T / 40)
    x = 0.1 * (1 + 0.2 * np.sin(2 * math.pi * 700 * t)) * np.sin(W * t)  # 20% AM to the end
    with pytest.raises(ValueError):
        m.settle_time(t, x, T_EN, t[-1])


def test_settle_time_too_few_cycles_raises():
    t = grid(8 * T, T / 40)
    with pytest.raises(ValueError):
        m.settle_time(t, 0.1 * np.sin(W * t), T_EN, t[-1])


@pytest.mark.parametrize("a0, a1", [(0.1, 0.105), (0.105, 0.1), (0.1, 0.2)])
def test_overshoot_second_order_both_directions(a0, a1):
    t_step, t_end = 1e-3, 7e-3
    t = grid(t_end, T / 50)
    env = a0 + (a1 - a0) * np.where(t > t_step, second_order(t - t_step), 0)
    x = env * np.sin(W * t)
    assert m.overshoot_pct(t, x, t_step, t_end) == pytest.approx(OVERSHOOT, abs=0.3)


def test_overshoot_first_order_is_zero():
    t_step, t_end = 1e-3, 5e-3
    t = grid(t_end, T / 50)
    env = 0.1 + 0.005 * np.where(t > t_step, 1 - np.exp(-(t - t_step) / 0.2e-3), 0)
    assert m.overshoot_pct(t, env * np.sin(W * t), t_step, t_end) == pytest.approx(0.0, abs=0.05)


def test_overshoot_without_step_raises():
    t = grid(5e-3, T / 50)
    env = 0.1 * (1 + 0.005 * (t > 1e-3))  # 0.5%: under the 1% that makes a step
    with pytest.raises(ValueError):
        m.overshoot_pct(t, env * np.sin(W * t), 1e-3, 5e-3)


def test_start_peak_second_order():
    t_end = 8e-3
    t = grid(t_end, T / 50)
    env = 0.1 * np.where(t > T_EN, second_order(t - T_EN), 0)
    x = env * np.sin(W * (t - T_EN))
    assert m.start_peak_pct(t, x, T_EN, t_end) == pytest.approx(OVERSHOOT, abs=0.3)
    # the same rise scaled to a 2x final value reads the same percentage
    assert m.start_peak_pct(t, 2 * x, T_EN, t_end) == pytest.approx(OVERSHOOT, abs=0.3)


def test_start_peak_first_order_is_zero():
    t_end = 5e-3
    t = grid(t_end, T / 50)
    env = 0.1 * np.where(t > T_EN, 1 - np.exp(-(t - T_EN) / 0.2e-3), 0)
    x = env * np.sin(W * (t - T_EN))
    assert m.start_peak_pct(t, x, T_EN, t_end) == pytest.approx(0.0, abs=0.05)


def test_flat_raises():
    t = grid(5e-3, T / 50)
    z = np.zeros_like(t)
    for fn in (lambda: m.settle_time(t, z, T_EN, 5e-3),
               lambda: m.overshoot_pct(t, z, 1e-3, 5e-3),
               lambda: m.start_peak_pct(t, z, T_EN, 5e-3),
               lambda: m.envelope(t, z)):
        with pytest.raises(ValueError):
            fn()

"""cycles, edges, frequency, amplitude, amp_err, v1_dc and mean_current."""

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


def grid(t_end, dt, seed=1):
    return records.grid(t_end, dt, seed)


def test_cycles_are_rising_crossings():
    t = grid(10.3 * T, T / 40)
    c = m.cycles(t, 0.1 * np.sin(W * t))
    # rising crossings of sin at k T (k >= 1; t = 0 starts at zero), not the falling (k + 1/2) T
    assert np.allclose(c, T * np.arange(1, 11), atol=1e-4 * T)
    c = m.cycles(t, -0.1 * np.sin(W * t))
    assert np.allclose(c, T * (np.arange(10) + 0.5), atol=1e-4 * T)


def test_cycles_ignore_chatter_inside_hysteresis():
    t = grid(5.2 * T, T / 400)
    x = 0.1 * np.sin(W * t) + 0.0005 * np.sin(40 * W * t)  # wiggles at every crossing
    c = m.cycles(t, x)
    assert len(c) == 5 and np.allclose(c, T * np.arange(1, 6), atol=1e-3 * T)


def test_edges_both_ways():
    t = grid(3e-6, 2e-9)
    ramp = np.clip((t - 1e-6) / 4e-9, 0, 1) - np.clip((t - 2e-6) / 4e-9, 0, 1)
    e = m.edges(t, 1.2 * ramp)
    assert np.allclose(e, [1e-6 + 2e-9, 2e-6 + 2e-9], atol=1e-10)


def test_frequency():
    t = grid(30 * T, T / 50)
    assert m.frequency(t, 0.1 * np.cos(W * t + 0.3), 1.3 * T, 28.7 * T) == pytest.approx(F, rel=1e-5)
    assert m.frequency(t, 0.1 * np.cos(2 * W * t), 1.3 * T, 28.7 * T) == pytest.approx(2 * F, rel=1e-5)


def test_amplitude_vpp_200mv():
    t = grid(30 * T, T / 50)
    x = 0.1 * np.sin(W * t + 1.0)
    mean, per = m.amplitude_vpp(t, x, 2.2 * T, 25.9 * T)
    assert mean * 1e3 == pytest.approx(200.0, abs=0.5)
    assert len(per) == 23 and np.all(np.abs(per - 0.2) < 1e-3)
    # a DC offset does not change it; a 2x signal doubles it
    assert m.amplitude_vpp(t, x + 0.004, 2.2 * T, 25.9 * T)[0] * 1e3 == pytest.approx(200.0, abs=0.5)
    assert m.amplitude_vpp(t, 2 * x, 2.2 * T, 25.9 * T)[0] * 1e3 == pytest.approx(400.0, abs=1.0)


@pytest.mark.parametrize("a_i, a_q", [(200.0, 190.0), (190.0, 200.0), (204.0, 192.0), (192.0, 204.0)])
def test_amp_err_pct_takes_worst_in_both_orders(a_i, a_q):
    worst = max(abs(a_i / 200.0 - 1), abs(a_q / 200.0 - 1)) * 100
    assert m.amp_err_pct(a_i, a_q, 200.0) == pytest.approx(worst, abs=1e-12)
    assert m.amp_err_pct(a_i, a_q, 200.0) >= 4.0


def test_amp_err_pct_rejects_nan():
    with pytest.raises(ValueError):
        m.amp_err_pct(float("nan"), 200.0, 200.0)


@pytest.mark.parametrize("dc", [3e-3, -3e-3])
def test_v1_dc_mv(dc):
    t = grid(20 * T, T / 50)
    x = 0.1 * np.cos(W * t) + dc
    # window starts and ends mid-cycle: only whole cycles count
    assert m.v1_dc_mv(t, x, 0.37 * T, 17.81 * T) == pytest.approx(dc * 1e3, abs=0.01)


def test_mean_current_whole_cycles():
    t = grid(6 * T, T / 200)
    i0 = 50e-6
    # mean of sin is 0 and of sin^2 is 1/2 over whole cycles: i0 (1 + 0.15)
    i = i0 * (1 + 0.5 * np.sin(W * t) + 0.3 * np.sin(W * t) ** 2)
    c = m.cycles(t, np.sin(W * t))
    assert m.mean_current(t, i, 0.05 * T, 3.45 * T, c) == pytest.approx(1.15 * i0, rel=1e-4)
    # over the raw window the part cycles bias it by more than 1%
    assert abs(m.mean_current(t, i, 0.05 * T, 3.45 * T) / (1.15 * i0) - 1) > 0.02


def _bad_inputs():
    t = grid(20 * T, T / 50)
    x = 0.1 * np.sin(W * t)
    nan = x.copy()
    nan[100] = np.nan
    back = t.copy()
    back[50], back[51] = back[51], back[50]
    return [
        ("flat", t, np.zeros_like(t), 0.5 * T, 19.5 * T),
        ("constant", t, np.full_like(t, 0.1), 0.5 * T, 19.5 * T),
        ("one cycle", t, x, 0.5 * T, 2.4 * T),
        ("nan", t, nan, 0.5 * T, 19.5 * T),
        ("time backwards", back, x, 0.5 * T, 19.5 * T),
        ("length", t[:-1], x, 0.5 * T, 19.5 * T),
        ("outside record", t, x, 0.5 * T, 25 * T),
        ("empty window", t, x, 5 * T, 5 * T),
    ]


@pytest.mark.parametrize("case", _bad_inputs(), ids=lambda c: c[0])
@pytest.mark.parametrize("fn", [
    m.frequency,
    lambda t, x, a, b: m.amplitude_vpp(t, x, a, b),
    m.v1_dc_mv,
    m.thd_pct,
    lambda t, x, a, b: m.quad_err_deg(t, x, x, a, b),
    lambda t, x, a, b: m.iq_gain_err_pct(t, x, x, a, b),
], ids=["frequency", "amplitude_vpp", "v1_dc_mv", "thd_pct", "quad_err_deg", "iq_gain_err_pct"])
def test_bad_input_raises(fn, case):
    _, t, x, a, b = case
    with pytest.raises(ValueError):
        fn(t, x, a, b)


def test_mean_current_bad_input_raises():
    t = grid(6 * T, T / 50)
    i = np.full_like(t, 1e-6)
    with pytest.raises(ValueError):
        m.mean_current(t, i, 0.3 * T, 0.9 * T, m.cycles(t, np.sin(W * t)))  # no whole cycle
    bad = i.copy()
    bad[10] = np.inf
    with pytest.raises(ValueError):
        m.mean_current(t, bad, 0.3 * T, 5.6 * T)

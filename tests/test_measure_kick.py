"""kick_mv: a known step after each comparator edge, at 20 and 200 kHz."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure as m  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402


def grid(t_end, dt, seed=5):
    return records.grid(t_end, dt, seed)


def kicked(f, step, n=12):
    """V1 = 0.1 cos(w t) with a step of -step at each maximum (V2's falling
    crossing) and +step at each minimum, each 20 ns late and settling with
    50 ns; returns t, v1, the edges."""
    period = 1 / f
    t = grid(n * period, min(period / 100, 50e-9))
    e = np.sort(np.concatenate([np.arange(1, n) * period, (np.arange(1, n) - 0.5) * period]))
    v1 = 0.1 * np.cos(2 * math.pi * f * t)
    for k, te in enumerate(e):
        sign = -1 if abs(te / period - round(te / period)) < 0.25 else 1
        s = np.clip(t - te - 20e-9, 0, None)
        v1 += sign * step * (1 - np.exp(-s / 50e-9))
    return t, v1, e


@pytest.mark.parametrize("f", [20e3, 200e3])
@pytest.mark.parametrize("step", [2e-3, 0.5e-3])
def test_kick_reads_the_step(f, step):
    t, v1, e = kicked(f, step)
    worst, per = m.kick_mv(t, v1, e)
    assert worst == pytest.approx(step * 1e3, rel=0.02)
    assert len(per) >= 18 and np.all(np.abs(per - step * 1e3) < 0.02 * step * 1e3)


@pytest.mark.parametrize("f", [20e3, 200e3])
def test_clean_sine_reads_near_zero(f):
    # over 1 us after the peak the sine alone falls 0.8 mV at 20 kHz, 69 mV at 200 kHz
    t, v1, e = kicked(f, 0.0)
    assert m.kick_mv(t, v1, e)[0] < 0.01


def test_one_larger_kick_is_the_worst():
    f = 20e3
    t, v1, e = kicked(f, 1e-3)
    s = np.clip(t - e[7] - 20e-9, 0, None)
    v1 += -2e-3 * (1 - np.exp(-s / 50e-9))  # 3 mV at edge 7 instead of 1
    worst, per = m.kick_mv(t, v1, e)
    assert worst == pytest.approx(3.0, rel=0.02) and int(np.argmax(per)) == 7 - 1


def test_no_usable_edge_raises():
    t, v1, e = kicked(20e3, 1e-3)
    with pytest.raises(ValueError):
        m.kick_mv(t, v1, [])
    with pytest.raises(ValueError):
        m.kick_mv(t, v1, [t[-1] + 1e-3])  # outside the record
    with pytest.raises(ValueError):
        m.kick_mv(t, np.zeros_like(t), e)  # flat


@pytest.mark.parametrize("f", [20e3, 200e3])
@pytest.mark.parametrize("step", [0.0, 1e-3])
def test_distortion_and_offset_are_not_kicks(f, step):
    t, v1, e = kicked(f, step)
    w = 2 * math.pi * f
    v1 = v1 + 0.003 + 1e-3 * np.cos(3 * w * t + 0.3) + 0.5e-3 * np.cos(2 * w * t + 1.0)
    assert m.kick_mv(t, v1, e)[0] == pytest.approx(step * 1e3, abs=0.05)

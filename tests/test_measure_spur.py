"""spur_dbc: unmasked lines (the 50th harmonic is one) and AM sidebands."""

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
A = 0.1


def grid(t_end, dt, seed=4):
    return records.grid(t_end, dt, seed)


def line(t, f, dbc, phase=0.7):
    return A * 10 ** (dbc / 20) * np.sin(2 * math.pi * f * t + phase)


T_FINE = grid(42.3 * T, 50e-9)


def test_line_at_1mhz_is_not_masked():
    t = T_FINE
    x = A * np.sin(W * t) + line(t, 1e6, -35)  # exactly the 50th harmonic
    assert m.spur_dbc(t, x, 0.2 * T, t[-1]) == pytest.approx(-35.0, abs=0.5)
    assert m.line_spur_dbc(t, x, 0.2 * T, t[-1]) == pytest.approx(-35.0, abs=0.5)


def test_line_between_bins_and_an_offset_carrier():
    t = T_FINE
    x = 0.004 + A * np.sin(1.013 * W * t) + line(t, 1.0e6, -42)  # 1 MHz off-grid, DC present
    assert m.spur_dbc(t, x, 0.2 * T, t[-1]) == pytest.approx(-42.0, abs=0.5)


def test_only_harmonics_2_to_10_are_masked():
    t = T_FINE
    base = A * np.sin(W * t) + line(t, 3 * F, -30) + line(t, 10 * F, -33)
    assert m.spur_dbc(t, base + line(t, 1e6, -50), 0.2 * T, t[-1]) == pytest.approx(-50.0, abs=0.5)
    assert m.spur_dbc(t, base + line(t, 11 * F, -45), 0.2 * T, t[-1]) == pytest.approx(-45.0, abs=0.5)


def test_am_sidebands_500hz():
    t = grid(84.2 * T, T / 100)
    depth = 2 * 10 ** (-45 / 20)  # each sideband at -45 dBc
    x = A * (1 + depth * np.cos(2 * math.pi * 500 * t)) * np.sin(W * t)
    # 500 Hz lies inside the carrier's main lobe: the envelope finds it
    assert m.am_sideband_dbc(t, x, 0.2 * T, t[-1]) == pytest.approx(-45.0, abs=1.0)
    assert m.spur_dbc(t, x, 0.2 * T, t[-1]) == pytest.approx(-45.0, abs=1.0)
    assert m.line_spur_dbc(t, x, 0.2 * T, t[-1]) < -50


def test_envelope_beat_pct():
    t = grid(84.2 * T, T / 100)
    x = A * (1 + 0.016 * np.cos(2 * math.pi * 870 * t)) * np.sin(W * t)
    assert m.envelope_beat_pct(t, x, 0.2 * T, t[-1]) == pytest.approx(1.6, abs=0.05)
    assert m.envelope_beat_pct(t, A * np.sin(W * t), 0.2 * T, t[-1]) < 0.01
    with pytest.raises(ValueError):
        m.envelope_beat_pct(t, np.zeros_like(t), 0.2 * T, t[-1])
    with pytest.raises(ValueError):
        m.envelope_beat_pct(t, x, 0.2 * T, 20 * T)  # under 40 cycles


def test_spur_takes_larger_of_line_and_am():
    t = grid(84.2 * T, 100e-9)
    depth = 2 * 10 ** (-45 / 20)
    x = A * (1 + depth * np.cos(2 * math.pi * 500 * t)) * np.sin(W * t)
    assert m.spur_dbc(t, x + line(t, 1e6, -38), 0.2 * T, t[-1]) == pytest.approx(-38.0, abs=0.5)
    assert m.spur_dbc(t, x + line(t, 1e6, -55), 0.2 * T, t[-1]) == pytest.approx(-45.0, abs=1.0)


def test_too_few_cycles_raises():
    t = grid(39.5 * T, 100e-9)
    with pytest.raises(ValueError):
        m.spur_dbc(t, A * np.sin(W * t), 0.0, t[-1])


def test_spectrum_short_of_fmax_raises():
    t = grid(42.3 * T, T / 64)  # Nyquist near 0.6 MHz
    with pytest.raises(ValueError):
        m.spur_dbc(t, A * np.sin(W * t), 0.2 * T, t[-1], f_max=2e6)


def test_flat_and_garbled_raise():
    t = grid(42.3 * T, T / 64)
    with pytest.raises(ValueError):
        m.spur_dbc(t, np.zeros_like(t), 0.2 * T, t[-1])
    x = A * np.sin(W * t)
    x[500] = np.nan
    with pytest.raises(ValueError):
        m.spur_dbc(t, x, 0.2 * T, t[-1])


def test_window_is_the_4_term_blackman_harris():
    from scipy.signal.windows import blackmanharris
    assert np.allclose(m.blackman_harris(1000), blackmanharris(1000, sym=False), atol=1e-12)

"""phase_frequency: the loop's frequency from a part of one cycle."""
import math

import numpy as np
import pytest

import measure


def _pair(f, t, amp=lambda t: 0.1 + 0 * t, sign=1):
    w = 2 * math.pi * f
    return amp(t) * np.cos(w * t), -sign * amp(t) * np.sin(w * t)


def _grid(t1, n=4000, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, t1], rng.uniform(0, t1, n)]))


def test_quarter_cycle_reads_its_frequency():
    t = _grid(1 / 2e3 / 4)                      # a quarter of a 2 kHz period
    v1, v2 = _pair(2e3, t)
    assert measure.phase_frequency(t, v1, v2, 0, t[-1]) == pytest.approx(2e3, rel=1e-4)


def test_growing_amplitude_does_not_bias_it():
    t = _grid(5e-4)
    v1, v2 = _pair(20e3, t, amp=lambda t: 0.02 * np.exp(t / 2e-4))
    assert measure.phase_frequency(t, v1, v2, 1e-4, 5e-4) == pytest.approx(20e3, rel=1e-4)


def test_wrong_direction_reads_negative_and_factor_two_is_seen():
    t = _grid(2e-4)
    v1, v2 = _pair(20e3, t, sign=-1)
    assert measure.phase_frequency(t, v1, v2, 0, 2e-4) == pytest.approx(-20e3, rel=1e-4)
    v1, v2 = _pair(40e3, t)
    assert measure.phase_frequency(t, v1, v2, 0, 2e-4) == pytest.approx(40e3, rel=1e-4)


def test_bad_inputs_raise():
    t = _grid(1e-4)
    v1, v2 = _pair(20e3, t)
    with pytest.raises(ValueError):
        measure.phase_frequency(t, v1, v2, 2e-4, 3e-4)        # window outside the record
    with pytest.raises(ValueError):
        measure.phase_frequency(t, 0 * v1, 0 * v2, 0, 1e-4)   # no signal
    with pytest.raises(ValueError):
        measure.phase_frequency(t[::-1], v1, v2, 0, 1e-4)     # time reversed
    bad = v1.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.phase_frequency(t, bad, v2, 0, 1e-4)


def test_next_vtune_follows_the_law():
    import importlib.util
    import pathlib
    spec = importlib.util.spec_from_file_location("osc_bench", pathlib.Path(__file__).parent.parent / "benches/osc.py")
    osc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(osc)
    vt = osc.vt_at(27)
    assert vt == pytest.approx(0.025865, rel=1e-3)
    # Frequency too low by e: VTUNE rises by VT / k.
    assert osc.next_vtune(0.6, 20e3 / math.e, 20e3, 27) == pytest.approx(0.6 + vt / 0.22, rel=1e-9)
    # Too high by a factor 2: it falls by VT ln2 / k.
    assert osc.next_vtune(0.6, 40e3, 20e3, 27) == pytest.approx(0.6 - vt * math.log(2) / 0.22, rel=1e-9)
    assert osc.next_vtune(0.6, 1.0, 20e3, 27) == 1.1                  # clamped
    with pytest.raises(ValueError):
        osc.next_vtune(0.6, 0.0, 20e3, 27)

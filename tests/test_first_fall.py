"""first_fall() and first_rise() of benches/osc.py: the time a signal falls
or rises through a level after a given time, by linear interpolation."""
import importlib.util
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("osc_fall", pathlib.Path(__file__).parent.parent / "benches/osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)


def pulse(t, rise, fall, high=1.2):
    """high between rise and fall, 0 elsewhere, with 1 us linear edges."""
    up = np.clip((t - rise) / 1e-6, 0, 1)
    down = np.clip((t - fall) / 1e-6, 0, 1)
    return high * (up - down)


def test_fall_time_at_half_level():
    t = np.linspace(0, 1e-3, 10001)
    x = pulse(t, 10e-6, 300e-6)
    assert osc.first_fall(t, x, 0.6, 20e-6) == pytest.approx(300.5e-6, abs=1e-9)


def test_the_fall_after_the_given_time_is_taken():
    t = np.linspace(0, 1e-3, 10001)
    x = pulse(t, 10e-6, 100e-6) + pulse(t, 200e-6, 700e-6)
    assert osc.first_fall(t, x, 0.6, 20e-6) == pytest.approx(100.5e-6, abs=1e-9)
    assert osc.first_fall(t, x, 0.6, 300e-6) == pytest.approx(700.5e-6, abs=1e-9)


def test_the_level_decides_the_time():
    t = np.linspace(0, 1e-3, 10001)
    x = pulse(t, 10e-6, 300e-6)
    assert osc.first_fall(t, x, 0.9, 20e-6) < osc.first_fall(t, x, 0.3, 20e-6)


def test_a_signal_that_never_falls_fails():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError):
        osc.first_fall(t, np.full_like(t, 1.2), 0.6, 20e-6)


def test_low_at_the_start_fails():
    t = np.linspace(0, 1e-3, 10001)
    with pytest.raises(ValueError):
        osc.first_fall(t, pulse(t, 300e-6, 600e-6), 0.6, 20e-6)


def test_rise_then_fall_of_a_pulse_low_at_the_start():
    t = np.linspace(0, 1e-3, 10001)
    x = pulse(t, 300e-6, 600e-6)
    rise = osc.first_rise(t, x, 0.6, 20e-6)
    assert rise == pytest.approx(300.5e-6, abs=1e-9)
    assert osc.first_fall(t, x, 0.6, rise) == pytest.approx(600.5e-6, abs=1e-9)


def test_a_fall_is_not_a_rise():
    t = np.linspace(0, 1e-3, 10001)
    with pytest.raises(ValueError):
        osc.first_rise(t, 1.2 - pulse(t, 300e-6, 2e-3), 0.6, 20e-6)

"""rst_width of benches/osc.py: how long RST stayed high after EN_INT rose."""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("osc_bench", pathlib.Path(__file__).parent.parent / "benches/osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)


def _edges(t, rises, falls, vdd=1.2):
    v = np.zeros_like(t)
    for a, b in zip(rises, falls):
        v[(t >= a) & (t < b)] = vdd
    return v


def test_known_width_and_last_enable_counts():
    t = np.linspace(0, 200e-6, 20001)
    en = _edges(t, [5e-6, 20e-6], [10e-6, 1])          # EN_INT glitches, then rises at 20 us
    rst = _edges(t, [0], [86e-6])                       # RST falls 66 us after the last rise
    assert osc.rst_width(t, rst, en, 1.2) == pytest.approx(66e-6, abs=2e-8)


def test_short_rst_is_seen_short_and_swapped_edges_differ():
    t = np.linspace(0, 200e-6, 20001)
    en = _edges(t, [20e-6], [1])
    rst = _edges(t, [0], [30e-6])
    assert osc.rst_width(t, rst, en, 1.2) == pytest.approx(10e-6, abs=2e-8)
    # RST that never falls after EN_INT gives 0, an EN_INT that never rises nan.
    assert osc.rst_width(t, _edges(t, [0], [1]), en, 1.2) == 0.0
    assert math.isnan(osc.rst_width(t, rst, 0 * t, 1.2))

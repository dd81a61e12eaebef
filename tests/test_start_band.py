"""start_band() of benches/osc.py: whether the start run's f lies in the
band above the target, and the VTUNE that the law gives when it does not;
and the start run's window ending at READY as the sequencer counts it."""
import importlib.util
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("osc_band", ROOT / "benches/osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

VT_85 = 8.617333e-5 * (85 + 273.15)


def aim_of(message):
    found = re.findall(r"the law gives vtune ([0-9.]+) V", message)
    assert len(found) == 1, message
    return float(found[0])


def test_inside_the_band():
    for f in (2.0e3, 2.05e3, 2.2e3):
        assert osc.start_band(f, 2e3, 0.22, 85) == "in"


def test_below_the_band_asks_a_higher_vtune_by_the_law():
    message = osc.start_band(1.85e3, 2e3, 0.204, 85)
    assert "1.85 kHz lies outside 2 to 2.2 kHz" in message
    assert aim_of(message) == pytest.approx(0.204 + VT_85 / 0.22 * math.log(2.1 / 1.85), abs=1e-3)


def test_above_the_band_asks_a_lower_vtune():
    message = osc.start_band(2.5e3, 2e3, 0.25, 85)
    assert aim_of(message) == pytest.approx(0.25 - VT_85 / 0.22 * math.log(2.5 / 2.1), abs=1e-3)


def test_twice_and_half_the_target_are_outside():
    assert osc.start_band(4e3, 2e3, 0.3, 27) not in ("in", "still")
    assert osc.start_band(1e3, 2e3, 0.2, 27) not in ("in", "still")


def test_a_pair_that_hardly_turns_is_still():
    assert osc.start_band(1.6, 2e3, 0.204, 85) == "still"
    assert osc.start_band(-1.6, 2e3, 0.204, 85) == "still"


def test_a_pair_turning_the_wrong_way_fails():
    with pytest.raises(ValueError):
        osc.start_band(-2.05e3, 2e3, 0.22, 85)


def test_a_garbled_frequency_fails():
    with pytest.raises(ValueError):
        osc.start_band(float("nan"), 2e3, 0.22, 85)


def test_the_window_ends_at_ready():
    text = (ROOT / "rtl/quadsine_seq.sv").read_text()
    n_ready = int(re.findall(r"parameter int N_READY = (\d+)", text)[0])
    assert osc.N_READY == n_ready
    assert osc.START_BY == pytest.approx(osc.RST_TRIAL + n_ready * 1e-6, rel=1e-12)
    assert osc.START_BY > 32.8e-3

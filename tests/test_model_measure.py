import importlib.util
import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

F0 = 20e3
T_EN = 10e-6


def rising_sine(tau, t_end=3e-3, final=0.1, start=0.1):
    """V1 and V2 of a quadrature pair whose peak approaches `final` as
    final (1 - (1 - start) exp(-t / tau)) from EN."""
    t = np.arange(0.0, t_end, 1.0 / F0 / 400)
    age = np.clip(t - T_EN, 0.0, None)
    peak = final * (1.0 - (1.0 - start) * np.exp(-age / tau))
    phase = 2 * math.pi * F0 * t
    return t, peak * np.cos(phase), -peak * np.sin(phase)


def expected_settle(tau, start=0.1, tol=0.05):
    return tau * math.log((1.0 - start) / tol)


# settling on a known envelope

@pytest.mark.parametrize("tau", [0.1e-3, 0.2e-3, 0.4e-3])
def test_settle_time_of_known_envelope(tau):
    t, v1, v2 = rising_sine(tau)
    found = model.settle_time(t, v1, v2, T_EN, 2.9e-3)
    assert found == pytest.approx(expected_settle(tau), rel=0.08)


def test_settle_time_doubles_with_time_constant():
    short = model.settle_time(*rising_sine(0.15e-3), T_EN, 2.9e-3)
    long = model.settle_time(*rising_sine(0.3e-3), T_EN, 2.9e-3)
    assert long / short == pytest.approx(2.0, rel=0.08)


def test_settle_time_takes_the_later_output():
    t, v1, _ = rising_sine(0.1e-3)
    _, _, v2 = rising_sine(0.3e-3)
    assert model.settle_time(t, v1, v2, T_EN, 2.9e-3) == pytest.approx(expected_settle(0.3e-3), rel=0.08)


def test_unsettled_record_fails():
    t = np.arange(0.0, 3e-3, 1.0 / F0 / 400)
    peak = 0.01 * np.exp(t / 0.5e-3)
    v1 = peak * np.cos(2 * math.pi * F0 * t)
    v2 = -peak * np.sin(2 * math.pi * F0 * t)
    with pytest.raises(model.BenchError, match="settle"):
        model.settle_time(t, v1, v2, T_EN, 2.9e-3)


def test_flat_record_fails():
    t = np.linspace(0.0, 1e-3, 4000)
    with pytest.raises(model.BenchError):
        model.settle_time(t, np.zeros_like(t), np.zeros_like(t), T_EN, 0.9e-3)


# the printed error

def test_settle_error_sign_and_size():
    assert model.settle_error_pct(1.2e-3, 1.0e-3) == pytest.approx(20.0)
    assert model.settle_error_pct(0.5e-3, 1.0e-3) == pytest.approx(-50.0)


@pytest.mark.parametrize("pair", [(0.0, 1e-3), (1e-3, 0.0), (-1e-3, 1e-3), (float("nan"), 1e-3)])
def test_settle_error_needs_positive_times(pair):
    with pytest.raises(model.BenchError):
        model.settle_error_pct(*pair)


# the model's record

def test_record_reads_six_columns(tmp_path):
    path = tmp_path / "record.txt"
    rows = [f"{k * 1e-6:.9e} {0.01 * k:.9e} {-0.02 * k:.9e} 0 0.02 0" for k in range(10)]
    path.write_text("\n".join(rows) + "\n")
    t, v1, v2 = model.load_record(path)
    assert len(t) == 10 and v1[3] == pytest.approx(0.03) and v2[3] == pytest.approx(-0.06)


@pytest.mark.parametrize("text", ["", "0 1 2 3 4 5\n1 1 x 3 4 5\n", "0 1 2 3 4\n1 1 2 3 4\n2 1 2 3 4\n3 1 2 3 4\n",
                                  "0 1 2 3 4 5\n1 1 2 3 4\n", "0 nan 0 0 0 0\n1 0 0 0 0 0\n2 0 0 0 0 0\n3 0 0 0 0 0\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(model.BenchError):
        model.load_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.load_record(tmp_path / "none.txt")


# figures read from a deck's log

def test_echoed_values():
    text = "gm_go = 41.8\nother line\nkp = 1.07E-01\n"
    assert model.echoed(text, ["gm_go", "kp"]) == {"gm_go": 41.8, "kp": 0.107}


@pytest.mark.parametrize("text", ["kp = 0.1\n", "gm_go = 4\ngm_go = 5\nkp = 1\n", "gm_go = abc\nkp = 1\n",
                                  "gm_go = nan\nkp = 1\n", "gm_go = 1e999\nkp = 1\n"])
def test_echoed_missing_or_garbled_fails(text):
    with pytest.raises(model.BenchError):
        model.echoed(text, ["gm_go", "kp"])


# parameter files

def test_parameter_file_round_trip(tmp_path):
    params = {key: 0.5 + k for k, key in enumerate(model.MODEL_KEYS)}
    path = tmp_path / "params.txt"
    model.write_params(path, params)
    assert model.read_params(path) == pytest.approx(params)


@pytest.mark.parametrize("change", ["drop", "garble", "repeat"])
def test_bad_parameter_file_fails(tmp_path, change):
    lines = [f"+{key}=1.5" for key in model.MODEL_KEYS]
    if change == "drop":
        lines.pop(3)
    elif change == "garble":
        lines[3] = lines[3].replace("1.5", "1.5.5")
    else:
        lines.append(lines[0])
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.BenchError):
        model.read_params(path)


def test_model_stops_without_a_plusarg(tmp_path):
    lines = [f"+{key}=1e-9" for key in model.MODEL_KEYS if key != "ki"]
    vvp = tmp_path / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(vvp),
                    *[str(ROOT / source) for source in model.MODEL_SOURCES]], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp), *lines, "+t_en=1e-6", "+t_stop=1e-5", "+record_step=1e-7",
                           f"+record={tmp_path / 'record.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "+ki missing" in done.stdout + done.stderr
    assert "model_run_end" not in done.stdout


# detector delay and gain

def test_detector_delay_and_gain_of_known_steps():
    delay, gain = 0.4e-6, 0.98
    t = np.arange(0.0, 6 / F0, 1e-8)
    phase = 2 * math.pi * F0 * t
    peak = 0.08 + 0.04 * t * F0 / 6
    v1 = peak * np.cos(phase)
    v2 = -peak * np.sin(phase)
    held = {"max": np.zeros_like(t), "min": np.zeros_like(t)}
    for kind, sign in (("max", 1.0), ("min", -1.0)):
        value = 0.0
        times = (np.arange(1, 7) if kind == "max" else np.arange(0.5, 6.5)) / F0
        for tc in times:
            step = sign * gain * np.interp(tc, t, peak)
            ramp = np.clip((t - (tc + delay - 10e-9)) / 20e-9, 0.0, 1.0)
            held[kind] = np.where(t >= tc + delay - 10e-9, value + (step - value) * ramp, held[kind])
            value = step
    half = 0.05 * np.ones_like(t)
    signals = {"v1p": v1 / 2, "v1n": -v1 / 2, "v2p": v2 / 2, "v2n": -v2 / 2,
               "hmaxp": held["max"] / 2, "hmaxn": -held["max"] / 2, "hminp": held["min"] / 2, "hminn": -held["min"] / 2,
               "hrefh": 0.4 + half, "hrefl": 0.4 - half, "refh": 0.3 + half, "refl": 0.3 - half}
    found = model.detector_params(t, signals, F0, 0.6 / F0)
    assert found["det_delay"] == pytest.approx(delay, abs=5e-9)
    assert found["det_gain"] == pytest.approx(gain, rel=1e-3)
    assert found["det_steps"] >= 8


def test_detector_without_steps_fails():
    t = np.arange(0.0, 4 / F0, 1e-8)
    phase = 2 * math.pi * F0 * t
    flat = np.zeros_like(t)
    signals = {"v1p": 0.05 * np.cos(phase), "v1n": -0.05 * np.cos(phase), "v2p": -0.05 * np.sin(phase),
               "v2n": 0.05 * np.sin(phase), "hmaxp": flat, "hmaxn": flat, "hminp": flat, "hminn": flat,
               "hrefh": flat + 0.45, "hrefl": flat + 0.35, "refh": flat + 0.35, "refl": flat + 0.25}
    with pytest.raises(model.BenchError, match="held steps"):
        model.detector_params(t, signals, F0, 0.6 / F0)


# lossctl's fit and the proportional path

def test_loss_fit_recovers_known_curve():
    v1, steer = np.meshgrid(np.arange(-0.15, 0.151, 0.005), np.arange(-0.3, 0.301, 0.01))
    truth = (0.3, 0.004, 0.06, 0.065)
    gm = 1.4e-6
    current = gm * model.loss_current((v1.ravel(), steer.ravel()), *truth)
    found = model.fit_loss(v1.ravel(), steer.ravel(), current, gm)
    assert found["loss_ratio"] == pytest.approx(truth[0], rel=1e-3)
    assert found["steer_zero"] == pytest.approx(truth[1], abs=1e-5)
    assert found["steer_scale"] == pytest.approx(truth[2], rel=1e-3)
    assert found["loss_swing"] == pytest.approx(truth[3], rel=1e-3)
    assert found["loss_fit_rms"] < 1e-6


def test_loss_fit_rejects_too_few_points():
    with pytest.raises(model.BenchError):
        model.fit_loss([0.1, 0.2], [0.0, 0.1], [1e-9, 2e-9], 1e-6)


def test_cubic_term_meets_the_large_signal_point():
    kp, rise, error = 0.107, 0.023, 0.199
    cubic = model.cubic(kp, rise, error)
    assert kp * error + cubic * error ** 3 == pytest.approx(rise)

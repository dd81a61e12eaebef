"""python3 -m measure.osc on small generated wrdata files."""

import io
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import osc  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

F = 20e3
W = 2 * math.pi * F
T = 1 / F
T_EN, T_STEP, T_END = 10e-6, 3e-3, 8e-3
VCM = 0.4


def grid(t_end, dt, seed=6):
    return records.grid(t_end, dt, seed)


def second_order(s, zeta, fd=500.0):
    """Unit step response, damping zeta, ringing at fd; overshoot exp(-pi zeta / sqrt(1 - zeta^2))."""
    wd = 2 * math.pi * fd
    a = zeta * wd / math.sqrt(1 - zeta ** 2)
    s = np.maximum(s, 0)
    return 1 - np.exp(-a * s) * (np.cos(wd * s) + a / wd * np.sin(wd * s))


def overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def channel(t, theta, vpp, tau, zeta, h3):
    """Envelope: 1 - exp(-t/tau) from T_EN, then a +5% step at T_STEP with
    damping zeta; waveform cos + h3 cos 3 (peak-to-peak 2 (1 + h3) E)."""
    rise = np.where(t > T_EN, 1 - np.exp(-(t - T_EN) / tau), 0)
    env = vpp / (2 * (1 + h3)) * rise * (1 + 0.05 * second_order(t - T_STEP, zeta))
    return env * (np.cos(theta) + h3 * np.cos(3 * theta))


def write_wrdata(path, t, cols, single=False):
    """Columns as ngspice writes them: t x1 t x2 ... or, single, t x1 x2 ..."""
    blocks = [t] + list(cols) if single else [a for x in cols for a in (t, x)]
    np.savetxt(path, np.column_stack(blocks), fmt="%.8e")


I_CH = dict(vpp=0.200, tau=0.20e-3, zeta=0.5, h3=0.01)
Q_CH = dict(vpp=0.196, tau=0.25e-3, zeta=0.4, h3=0.0)


def osc_file(path, swap=False, dc=3e-3, q_flat=False):
    t = grid(T_END, 0.5e-6)
    theta = W * t
    ci, cq = (Q_CH, I_CH) if swap else (I_CH, Q_CH)
    i = channel(t, theta, **ci) + dc
    q = channel(t, theta - math.pi / 2 + math.radians(2.0), **cq)  # -sin, lagging 2 deg more
    if q_flat:
        q = np.zeros_like(t)
    idd = -(50e-6 + 10e-6 * np.sin(theta))  # i(vdd): negative while delivering
    write_wrdata(path, t, [VCM + i / 2, VCM - i / 2, VCM + q / 2, VCM - q / 2, idd])
    return ci, cq


def run(args):
    out, err = io.StringIO(), io.StringIO()
    code = osc.run(osc._parse([str(a) for a in args]), out=out, err=err)
    lines = [ln.split(" = ") for ln in out.getvalue().splitlines()]
    return code, [(n, float(v)) for n, v in lines], err.getvalue()


BASE = ["--vref-mv", 200, "--t-en", T_EN, "--t-step", T_STEP, "--t-end", T_END]


@pytest.mark.parametrize("swap", [False, True])
def test_figures(tmp_path, swap):
    ci, cq = osc_file(tmp_path / "osc.txt", swap=swap)
    code, figs, err = run([tmp_path / "osc.txt"] + BASE)
    assert code == 0, err
    names = [n for n, _ in figs]
    assert names == ["f_khz", "amp_vpp_mv", "amp_vpp_mv", "amp_err_pct", "thd_pct", "thd_pct",
                     "h2_pct", "h2_pct", "h3_pct", "h3_pct",
                     "quad_err_deg", "settle_ms", "overshoot_pct", "start_peak_pct", "idd_ua",
                     "v1_dc_mv"]
    h = [x for _, x in figs[6:10]]
    assert h[0] < 0.01 and h[1] < 0.01                        # no H2 on either
    assert h[2] == pytest.approx(100 * ci["h3"], abs=0.05)    # I's H3 first
    assert h[3] == pytest.approx(100 * cq["h3"], abs=0.05)
    v = [x for _, x in figs[:6] + figs[10:]]
    assert v[0] == pytest.approx(20.0, abs=0.01)
    assert v[1] == pytest.approx(1e3 * ci["vpp"], abs=0.5)    # I first
    assert v[2] == pytest.approx(1e3 * cq["vpp"], abs=0.5)    # then Q
    assert v[3] == pytest.approx(2.0, abs=0.25)               # worst of 0% and -2%
    assert v[4] == pytest.approx(100 * ci["h3"], abs=0.05)
    assert v[5] == pytest.approx(100 * cq["h3"], abs=0.05)
    assert v[6] == pytest.approx(2.0, abs=0.02)
    slow = max(ci["tau"], cq["tau"]) * math.log(20) * 1e3
    assert v[7] == pytest.approx(slow, rel=0.015)             # the later of I and Q
    worse = overshoot(min(ci["zeta"], cq["zeta"]))
    assert v[8] == pytest.approx(worse, abs=0.5)              # the larger of I and Q
    assert 0 <= v[9] < 0.1                                    # first-order rise
    assert v[10] == pytest.approx(50.0, abs=0.01)             # drawn, positive
    assert v[11] == pytest.approx(3.0, abs=0.02)
    assert err == ""


def test_entry_point_off_target_fails_and_allow_missing(tmp_path):
    osc_file(tmp_path / "osc.txt")
    cmd = [sys.executable, "-m", "measure.osc", str(tmp_path / "osc.txt")] + [str(a) for a in BASE]
    p = subprocess.run(cmd + ["--f0", "25e3"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1
    out = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert float(out["f_khz"]) == pytest.approx(20.0, abs=0.01)
    assert out["settle_ms"] == "nan" and out["amp_err_pct"] == "nan"
    assert "# amp_vpp_mv: f = 20000" in p.stderr
    allow = "amp_vpp_mv,amp_err_pct,thd_pct,quad_err_deg,settle_ms,overshoot_pct," \
            "start_peak_pct,idd_ua,v1_dc_mv"
    p = subprocess.run(cmd + ["--f0", "25e3", "--allow-missing", allow],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "# h2_pct: f = 20000" in p.stderr
    p = subprocess.run(cmd + ["--f0", "25e3", "--allow-missing", allow + ",h2_pct,h3_pct"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.count("nan") == 16 - 1


def test_f0_within_tolerance_computes_all(tmp_path):
    osc_file(tmp_path / "osc.txt")
    code, figs, err = run([tmp_path / "osc.txt"] + BASE + ["--f0", "20.3e3"])  # 1.5% off
    assert code == 0 and not any(math.isnan(v) for _, v in figs) and len(figs) == 16
    code, figs, err = run([tmp_path / "osc.txt"] + BASE + ["--f0", "20.5e3"])  # 2.4% off
    assert code == 1 and sum(math.isnan(v) for _, v in figs) == 15


def test_flat_output_gives_nan_and_fails(tmp_path):
    osc_file(tmp_path / "osc.txt", q_flat=True)
    code, figs, err = run([tmp_path / "osc.txt"] + BASE)
    got = dict(figs)
    assert code == 1
    assert math.isnan(figs[2][1]) and not math.isnan(figs[1][1])  # Q's amplitude only
    assert math.isnan(got["quad_err_deg"]) and math.isnan(got["settle_ms"])
    assert "# amp_vpp_mv: flat signal" in err


def test_kick_and_spur_columns(tmp_path):
    t = grid(60 * T, 100e-9)
    theta = W * t
    e = np.sort(np.concatenate([np.arange(1, 60) * T, (np.arange(1, 60) - 0.5) * T]))
    i = 0.1 * np.cos(theta)
    for te in e:
        sign = -1 if abs(te / T - round(te / T)) < 0.25 else 1  # -1 mV at maxima
        i += sign * 1e-3 * (1 - np.exp(-np.clip(t - te - 20e-9, 0, None) / 50e-9))
    q = -0.1 * np.sin(theta)
    cmp = 1.2 * (q < 0)  # high while V2 is negative: edges at V2's crossings
    q += 0.1 * 10 ** (-38 / 20) * np.sin(2 * math.pi * 1e6 * t)  # a line on Q alone
    idd = np.full_like(t, -40e-6)
    write_wrdata(tmp_path / "k.txt", t, [VCM + i / 2, VCM - i / 2, VCM + q / 2, VCM - q / 2, idd, cmp],
                 single=True)
    code, figs, err = run([tmp_path / "k.txt", "--vref-mv", 200, "--t-en", 0, "--t-end", t[-1],
                           "--cols", "outi_p,outi_n,outq_p,outq_n,idd,cmp", "--spur"])
    got = dict(figs)
    assert code == 0, err
    assert "overshoot_pct" not in got  # no step given
    assert got["kick_mv"] == pytest.approx(1.0, abs=0.03)
    assert got["spur_dbc"] == pytest.approx(-38.0, abs=0.5)
    assert got["idd_ua"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_start_peak_and_spur(tmp_path, swap):
    t_end = 6e-3
    t = grid(t_end, 100e-9)
    theta = W * t
    peaked = np.where(t > T_EN, second_order(t - T_EN, 0.5), 0)    # 16.3% first peak
    smooth = np.where(t > T_EN, 1 - np.exp(-(t - T_EN) / 0.2e-3), 0)

    def line(dbc):
        return 0.1 * 10 ** (dbc / 20) * np.sin(2 * math.pi * 1e6 * t)

    i = 0.1 * peaked * np.cos(theta) + line(-38)
    q = -0.1 * smooth * np.sin(theta) + line(-45)
    if swap:
        i, q = q * -1, i
    idd = np.full_like(t, -40e-6)
    write_wrdata(tmp_path / "w.txt", t, [VCM + i / 2, VCM - i / 2, VCM + q / 2, VCM - q / 2, idd])
    code, figs, err = run([tmp_path / "w.txt", "--vref-mv", 200, "--t-en", T_EN,
                           "--t-end", t_end, "--spur"])
    got = dict(figs)
    assert code == 0, err
    assert got["start_peak_pct"] == pytest.approx(overshoot(0.5), abs=0.5)
    assert got["spur_dbc"] == pytest.approx(-38.0, abs=0.5)


@pytest.mark.parametrize("swap", [False, True])
def test_beat_is_the_worse_of_i_and_q(tmp_path, swap):
    t_end = 3e-3
    t = grid(t_end, 200e-9)
    theta = W * t
    beat = 2 * math.pi * 870.0 * t
    i = 0.1 * (1 + 0.016 * np.sin(beat)) * np.cos(theta)        # +-1.6%
    q = -0.1 * (1 + 0.004 * np.sin(beat + 1.0)) * np.sin(theta)  # +-0.4%
    if swap:
        i, q = q * -1, i
    idd = np.full_like(t, -40e-6)
    write_wrdata(tmp_path / "b.txt", t, [VCM + i / 2, VCM - i / 2, VCM + q / 2, VCM - q / 2, idd])
    code, figs, err = run([tmp_path / "b.txt", "--vref-mv", 200, "--t-en", 0, "--t-end", t_end, "--spur"])
    got = dict(figs)
    assert code == 0, err
    assert got["beat_pct"] == pytest.approx(1.6, abs=0.05)


@pytest.mark.parametrize("content", ["", "0 1 2\n1 2 x\n", "0 1 0 2\n1 2 1 3\n"])
def test_unreadable_file_exits_2(tmp_path, content):
    (tmp_path / "bad.txt").write_text(content)
    code, figs, err = run([tmp_path / "bad.txt"] + BASE)
    assert code == 2 and figs == [] and err.startswith("error:")


def test_missing_file_exits_2(tmp_path):
    code, figs, err = run([tmp_path / "none.txt"] + BASE)
    assert code == 2 and figs == [] and "error:" in err


@pytest.mark.parametrize("args", [
    ["--cols", "outi_p,outi_n,outq_p,outq_n"],         # idd missing
    ["--cols", "outi_p,outi_n,outq_p,outq_n,idd,vx"],  # unknown name
    ["--allow-missing", "amp_mv"],                      # unknown figure
])
def test_bad_arguments_exit(tmp_path, args):
    osc_file(tmp_path / "osc.txt")
    with pytest.raises(SystemExit) as ex:
        osc._parse([str(tmp_path / "osc.txt")] + [str(a) for a in BASE] + args)
    assert ex.value.code == 2

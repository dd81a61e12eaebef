#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import curve_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from benches import osc  # noqa: E402

VREF = 0.2
ITUNE_REF = 68e-9          # the ota and pi benches' 20 kHz point
STEPS_PER_PERIOD = 2000
RECORD_EVERY = 4
LOSS_V1 = (-0.15, 0.15, 0.005)
LOSS_STEER = (-0.3, 0.3, 0.01)
DET_PERIODS = 8
MODEL_SOURCES = ["model/model_run.sv", "model/quadsine_model.sv", "rtl/quadsine_seq.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def echoed(text, names):
    """Values that a deck printed as `name = number`, exactly once each."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", text, re.M)
        if len(hits) != 1:
            raise BenchError(f"{len(hits)} lines of '{name} = number' in the log, one expected")
        value = float(hits[0])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        found[name] = value
    return found


def simulate(run_dir, name, body):
    """One ngspice run of a block deck in its own folder; its log text."""
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* quadsine model {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    # a transient operating point is no answer: it left integrator nodes far off in the past
    bad = [line.strip() for line in text.splitlines()
           if "rror" in line or "aborted" in line or "too small" in line or "Transient op started" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {bad[:3]}")
    print(f"# block run {name} took {time.monotonic() - start:.1f} s", flush=True)
    return folder, text


def stimulus(path):
    """A deck's circuit lines, without its title line and control block."""
    text = (ROOT / path).read_text().split("\n", 1)[1]
    return text.split("\n.control", 1)[0]


def itune_lines(itune):
    return (f"iit vpt 0 {itune:.6g}\n"
            "xud vpt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u\n"
            "xuc vnt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u\n"
            "xun vnt vnt 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u\n")


VCM_LINES = ("iicm vdd vcm 0.5u\n"
             "xvcm vcm vcm 0 0 sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n")


def ota_params(run_dir, name, itune, vcm):
    body = stimulus("benches/ota.sp") + f"""
.control
alterparam itune = {itune:.6g}
reset
alter vcm dc = {vcm:.6g}
dc vid -5m 5m 5m
let iout = (i(vop) - i(von)) / 2
let gm_per_itune = (iout[2] - iout[0]) / 10m / {itune:.6g}
echo "gm_per_itune = $&gm_per_itune"
.endc"""
    _, text = simulate(run_dir, name, body)
    value = echoed(text, ["gm_per_itune"])["gm_per_itune"]
    if not value > 0:
        raise BenchError(f"{name}: Gm per Itune is {value:.4g}")
    return value


def node_caps(path, node):
    """Sum of the plain capacitors from `node` to ground in a netlist, in F."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    total = 0.0
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        if node in fields[1:3] and ({"vss", "0"} & set(fields[1:3])):
            hit = re.fullmatch(rf"({NUMBER})([fpnu]?)", fields[3].lower())
            if not hit:
                raise BenchError(f"{path}: cannot read the value of {fields[0]}")
            total += float(hit.group(1)) * scale.get(hit.group(2), 1.0)
    return total


def taco_admittance(run_dir, name, itune, f0, vctl, vbal, quadrature):
    """Current that an ac drive of 1 V on V1 draws from taco, as (real,
    imaginary) in S, OTAs biased, and the common mode. V2 is held, or with
    `quadrature` driven as in the oscillation, V2 = j V1, so that the real
    part is the loop's net loss, the OTAs' excess phase included."""
    v2_drive = ("va2p s2 v2p dc 0 ac 0.5 90\nva2n s2 v2n dc 0 ac 0.5 270\n" if quadrature
                else "va2p s2 v2p 0\nva2n s2 v2n 0\n")
    body = ((ROOT / "circuits/taco.sp").read_text() + "\nvdd vdd 0 {vdd}\nven en 0 {vdd}\n" + itune_lines(itune)
            + f"iicm vdd vcm 0.5u\nvctl vctl 0 {vctl:.6g}\nvbal vbal 0 {vbal:.6g}\nvrst rst 0 0\nvrstb rstb 0 {{vdd}}\n"
            + "e1p s1p 0 vcm 0 1\ne1n s1n 0 vcm 0 1\ne2 s2 0 vcm 0 1\n"
            + "va1p s1p v1p dc 0 ac 0.5\nva1n s1n v1n dc 0 ac 0.5 180\n" + v2_drive
            + "xt vdd 0 en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb vcm taco\n"
            + f""".control
op
echo "vcm_level = $&v(vcm)"
ac lin 1 {f0:.6g} {f0:.6g}
let yd = (i(va1n) - i(va1p)) / 2
let y_real = real(yd)
let y_imag = imag(yd)
echo "y_real = $&y_real"
echo "y_imag = $&y_imag"
.endc""")
    _, text = simulate(run_dir, name, body)
    found = echoed(text, ["y_real", "y_imag", "vcm_level"])
    return found["y_real"], found["y_imag"], found["vcm_level"]


def taco_capacitance(run_dir, itune, f0):
    """C across V1's node pair with the pins' loads, and the common mode.
    The steering sits at an even split, which the capacitance hardly feels."""
    _, imag, vcm = taco_admittance(run_dir, "taco_c", itune, f0, 0.6, 0.6, quadrature=False)
    c_taco = imag / (2 * math.pi * f0)
    if not 5e-12 < c_taco < 50e-12:
        raise BenchError(f"taco_c: implausible capacitance {c_taco:.4g} F")

    # the pins' loads and wire, half of each node's as a differential load
    external = node_caps("benches/quadsine_tb.sp", "outi_p") + node_caps("circuits/quadsine.sp", "outi_p")
    return c_taco + external / 2, vcm


def own_loss(run_dir, itune, f0, common, gm, loss):
    """The loop's loss over Gm without lossctl's steered part: the net loss
    at an even split, less what the lossctl fit gives there."""
    real, _, _ = taco_admittance(run_dir, "taco_loss", itune, f0, common, common, quadrature=True)
    steered = loss["loss_ratio"] * math.tanh(-loss["steer_zero"] / loss["steer_scale"])
    value = real / gm + steered
    if not -0.2 < value < 0.2:
        raise BenchError(f"taco_loss: implausible loss {value:.4g} of Gm")
    return value


def pi_params(run_dir, itune, f0):
    vdd_value = float(os.environ["SIGNOFF_VDD"])
    # the held Vpp steps to zero after the proportional path has settled, and
    # the integral's ramp is read over the second half of the window
    settle = 10.0 / f0
    window = 40.0 / f0
    body = stimulus("benches/pi.sp") + f"""
.control
alter iit dc = {itune:.6g}
op
let vpp_null = v(a)
echo "vpp_null = $&vpp_null"
set null_value = "$&vpp_null"
ac lin 1 {f0:.6g} {f0:.6g}
let kp = -real(v(vctl) - v(vbal))
echo "kp = $&kp"
ac lin 1 1 1
let ki = 2 * pi * imag(v(vctl) - v(vbal))
echo "ki = $&ki"
alter eloop gain = 0
alter vrst dc = {vdd_value:.6g}
alter va0 dc = 0
op
let steer_reset = v(vctl) - v(vbal)
let steer_common = (v(vctl) + v(vbal)) / 2
let vctl_reset = v(vctl)
let vbal_reset = v(vbal)
echo "steer_reset = $&steer_reset"
echo "steer_common = $&steer_common"
echo "vctl_reset = $&vctl_reset"
echo "vbal_reset = $&vbal_reset"
alter va0 dc = $null_value
op
let steer_mid = v(vctl) - v(vbal)
echo "steer_mid = $&steer_mid"
alter eloop gain = 1
alter vrst dc = 0
alter va0 dc = {VREF}
alter @va0[pwl] = [ 0 {VREF} {settle:.6g} {VREF} {settle + 1e-6:.6g} 0 ]
tran {window / 100:.6g} {settle + window:.6g}
linearize v(vctl) v(vbal) v(a)
let steer = v(vctl) - v(vbal)
let ramp_steps = length(steer) - 1
let begin = floor(ramp_steps * {(settle + window / 2) / (settle + window):.6g})
let ramp_rate = (steer[ramp_steps] - steer[begin]) / ({window / 2:.6g})
let a_ramp = v(a)
let ramp_drive = $null_value - (a_ramp[begin] + a_ramp[ramp_steps]) / 2
echo "ramp_rate = $&ramp_rate"
echo "ramp_drive = $&ramp_drive"
.endc"""
    _, text = simulate(run_dir, "pi", body)
    found = echoed(text, ["vpp_null", "kp", "ki", "steer_reset", "steer_common", "vctl_reset", "vbal_reset",
                          "steer_mid", "ramp_rate", "ramp_drive"])
    if not (found["kp"] > 0 and found["ki"] > 0):
        raise BenchError(f"pi: kp and ki must be positive: {found}")
    found["kp_cubic"] = cubic(found["kp"], found["steer_reset"] - found["steer_mid"], found["vpp_null"])
    found["ki_cubic"] = cubic(found["ki"], found["ramp_rate"], found["ramp_drive"])
    return found


def cubic(k1, value, error):
    """k3 of k1 e + k3 e^3 that gives `value` at `error`."""
    if not (k1 > 0 and error > 0):
        raise BenchError(f"pi: cannot fit a cubic term (k1 {k1}, error {error})")
    return (value - k1 * error) / error ** 3


def loss_current(data, ratio, zero, scale, swing):
    v1, steer = data
    return ratio * np.tanh((steer - zero) / scale) * swing * np.tanh(v1 / swing)


def fit_loss(v1, steer, current, gm):
    """lossctl's current over Gm as r tanh((vd - v0) / vs) vl tanh(V1 / vl)."""
    v1, steer, current = (np.asarray(x, dtype=float) for x in (v1, steer, current))
    if v1.size < 20 or not (np.all(np.isfinite(current)) and gm > 0):
        raise BenchError("lossctl: too few or non-finite points")
    y = current / gm
    guess = (0.15, 0.0, 0.07, 0.07)
    try:
        best, _ = curve_fit(loss_current, (v1, steer), y, p0=guess, maxfev=20000)
    except (RuntimeError, ValueError) as err:
        raise BenchError(f"lossctl: fit failed ({err})") from None
    ratio, zero, scale, swing = best
    if ratio < 0:
        ratio, scale = -ratio, -scale
    if scale < 0 or swing <= 0:
        raise BenchError(f"lossctl: the fit has the wrong sense (scale {scale:.3g}, swing {swing:.3g})")
    rms = float(np.sqrt(np.mean((loss_current((v1, steer), *best) - y) ** 2)) / np.max(np.abs(y)))
    return {"loss_ratio": float(ratio), "steer_zero": float(zero), "steer_scale": float(scale),
            "loss_swing": float(abs(swing)), "loss_fit_rms": rms}


def lossctl_params(run_dir, itune, common, gm):
    v1_lo, v1_hi, v1_step = LOSS_V1
    vd_lo, vd_hi, vd_step = LOSS_STEER
    body = ("vdd vdd 0 {vdd}\nven en 0 {vdd}\n" + itune_lines(itune) + VCM_LINES
            + "vv1 v1d 0 0\nb1p s1p 0 v = v(vcm) + v(v1d) / 2\nb1n s1n 0 v = v(vcm) - v(v1d) / 2\n"
            + "b2 s2 0 v = v(vcm)\nvm1p s1p v1p 0\nvm1n s1n v1n 0\nvm2p s2 v2p 0\nvm2n s2 v2n 0\n"
            + f"vvd vd 0 0\nbctl vctl 0 v = {common:.6g} + v(vd) / 2\nbbal vbal 0 v = {common:.6g} - v(vd) / 2\n"
            + "xl vdd 0 en vpt vnt v1p v1n v2p v2n vctl vbal lossctl\n"
            + f""".control
set wr_singlescale
dc vv1 {v1_lo} {v1_hi} {v1_step} vvd {vd_lo} {vd_hi} {vd_step}
let id = (i(vm1n) - i(vm1p)) / 2
wrdata loss.txt v(vd) id
.endc""")
    folder, _ = simulate(run_dir, "lossctl", body)
    try:
        data = np.loadtxt(folder / "loss.txt", ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"lossctl: {err}") from None
    if data.shape[1] != 3 or data.shape[0] < 20:
        raise BenchError(f"lossctl: loss.txt has shape {data.shape}")
    return fit_loss(data[:, 0], data[:, 1], data[:, 2], gm)


def taco_clamp(run_dir, itune, vctl, vbal, vcm):
    """V1 held by the reset clamp, with the PI's steering as in reset. The
    operating point starts from the common mode, because gmin and source
    stepping both failed from zero at ss_cold."""
    body = ((ROOT / "circuits/taco.sp").read_text() + "\nvdd vdd 0 {vdd}\nven en 0 {vdd}\n" + itune_lines(itune)
            + f"iicm vdd vcm 0.5u\nvctl vctl 0 {vctl:.6g}\nvbal vbal 0 {vbal:.6g}\n"
            + "vrst rst 0 {vdd}\nvrstb rstb 0 0\n"
            + "xt vdd 0 en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb vcm taco\n"
            + f".nodeset v(v1p)={vcm:.6g} v(v1n)={vcm:.6g} v(v2p)={vcm:.6g} v(v2n)={vcm:.6g} v(vcm)={vcm:.6g}\n"
            + """.control
op
let v1_clamp = v(v1p) - v(v1n)
echo "v1_clamp = $&v1_clamp"
.endc""")
    _, text = simulate(run_dir, "taco_clamp", body)
    v1 = echoed(text, ["v1_clamp"])["v1_clamp"]
    if not 1e-3 < v1 < 0.1:
        raise BenchError(f"taco_clamp: V1 in reset is {v1 * 1e3:.3g} mV")
    return v1


def detector_record(run_dir, f0):
    period = 1.0 / f0
    t_stop = DET_PERIODS * period
    tmax = period / 4000
    body = ("vdd vdd 0 {vdd}\nvss vss 0 0\n"
            "ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})\nren en_src en 1k\n"
            "venb enb_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)\nrenb enb_src enb 1k\n"
            "vrst rst_src 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)\nrrst rst_src rst 1k\n"
            "iib vdd ibias 2u\n" + VCM_LINES
            + f".param w0={2 * math.pi * f0:.9g} tend={t_stop:.6g}\n"
            + "b1p v1p 0 v = v(vcm) + 0.05 * (0.8 + 0.4 * time / tend) * cos(w0 * time)\n"
            + "b1n v1n 0 v = v(vcm) - 0.05 * (0.8 + 0.4 * time / tend) * cos(w0 * time)\n"
            + "b2p v2p 0 v = v(vcm) - 0.05 * (0.8 + 0.4 * time / tend) * sin(w0 * time)\n"
            + "b2n v2n 0 v = v(vcm) + 0.05 * (0.8 + 0.4 * time / tend) * sin(w0 * time)\n"
            + f"brl refl_src 0 v = v(vcm) - {VREF / 4}\nrrl refl_src refl 2k\n"
            + f"brh refh_src 0 v = v(vcm) + {VREF / 4}\nrrh refh_src refh 16k\n"
            + "xdet vdd vss en enb rst ibias v1p v1n v2p v2n refh refl hmaxp hmaxn hminp hminn hrefh hrefl cmp detector\n"
            + "ch1 hmaxp vss 0.15p\nch2 hmaxn vss 0.15p\nch3 hminp vss 0.15p\nch4 hminn vss 0.15p\n"
            + "ch5 hrefh vss 0.15p\nch6 hrefl vss 0.15p\nccmp cmp vss 5f\n"
            + ".option rshunt=1e12\n"
            + f""".control
set wr_singlescale
tran {tmax:.6g} {t_stop:.6g} 0 {tmax:.6g}
wrdata det.txt v(v1p) v(v1n) v(v2p) v(v2n) v(hmaxp) v(hmaxn) v(hminp) v(hminn) v(hrefh) v(hrefl) v(refh) v(refl)
.endc""")
    folder, _ = simulate(run_dir, "detector", body)
    names = ["v1p", "v1n", "v2p", "v2n", "hmaxp", "hmaxn", "hminp", "hminn", "hrefh", "hrefl", "refh", "refl"]
    return measure.load_wrdata(folder / "det.txt", names)


def detector_params(t, s, f0, t_from):
    """Delay from V2's crossing to the midpoint of the held extreme's step,
    and the held extreme over V1 at the crossing, scaled by the reference
    channels, averaged over every crossing after t_from."""
    t = np.asarray(t, dtype=float)
    period = 1.0 / f0
    v1 = s["v1p"] - s["v1n"]
    v2 = s["v2p"] - s["v2n"]
    scale = (s["refh"] - s["refl"]) / (s["hrefh"] - s["hrefl"])
    held = {"max": (s["hmaxp"] - s["hmaxn"]) * scale, "min": (s["hminp"] - s["hminn"]) * scale}
    edges = {"max": -v2, "min": v2}
    delays, gains = [], []
    for kind in ("max", "min"):
        crossings = measure.cycles(t, edges[kind])
        crossings = crossings[(crossings > t_from) & (crossings < t[-1] - period / 2)]
        for tc in crossings:
            before = np.interp(tc - period / 100, t, held[kind])
            after = np.interp(tc + period / 4, t, held[kind])
            if abs(after - before) < 1e-4:
                continue
            mid = 0.5 * (before + after)
            window = (t >= tc - period / 100) & (t <= tc + period / 4)
            tw, hw = t[window], held[kind][window]
            side = np.sign(hw - mid)
            change = np.flatnonzero(side[1:] != side[:-1])
            if change.size == 0:
                continue
            k = int(change[0])
            t_mid = tw[k] + (mid - hw[k]) / (hw[k + 1] - hw[k]) * (tw[k + 1] - tw[k])
            delays.append(t_mid - tc)
            gains.append(after / np.interp(tc, t, v1))
    if len(delays) < 4:
        raise BenchError(f"detector: {len(delays)} held steps found, 4 or more needed")
    return {"det_delay": float(np.mean(delays)), "det_gain": float(np.mean(gains)),
            "det_steps": len(delays)}


def write_params(path, params):
    path.write_text("".join(f"+{name}={value:.9g}\n" for name, value in params.items()))


MODEL_KEYS = ("gm_per_itune", "c_int", "own_loss", "loss_ratio", "steer_zero", "steer_scale", "loss_swing",
              "det_delay", "det_gain", "kp", "ki", "kp_cubic", "ki_cubic", "steer_mid", "vpp_null", "v1_clamp", "itune", "step")


def read_params(path):
    """Plusargs `+name=value` of a parameter file, every model key once."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        hit = re.fullmatch(rf"\+(\w+)=({NUMBER})", line.strip())
        if not hit or hit.group(1) in found:
            raise BenchError(f"{path}: cannot read '{line.strip()}'")
        found[hit.group(1)] = float(hit.group(2))
    missing = [key for key in MODEL_KEYS if key not in found]
    if missing:
        raise BenchError(f"{path}: missing {missing}")
    return found


def extract(run_dir, f0):
    c_int, vcm = taco_capacitance(run_dir, ITUNE_REF, f0)
    itune = 2 * math.pi * f0 * c_int / ota_params(run_dir, "ota_ref", ITUNE_REF, vcm)
    gm_per_itune = ota_params(run_dir, "ota", itune, vcm)
    itune = 2 * math.pi * f0 * c_int / gm_per_itune
    gm = gm_per_itune * itune
    pi = pi_params(run_dir, itune, f0)
    loss = lossctl_params(run_dir, itune, pi["steer_common"], gm)
    own = own_loss(run_dir, itune, f0, pi["steer_common"], gm, loss)
    v1_clamp = taco_clamp(run_dir, itune, pi["vctl_reset"], pi["vbal_reset"], vcm)
    t, s = detector_record(run_dir, f0)
    det = detector_params(t, s, f0, 10e-6 + 1.0 / f0)
    print(f"# lossctl fit rms {100 * loss['loss_fit_rms']:.2f}% of its largest current, "
          f"detector {det['det_steps']} held steps")
    return {"gm_per_itune": gm_per_itune, "c_int": c_int, "own_loss": own,
            "loss_ratio": loss["loss_ratio"], "steer_zero": loss["steer_zero"], "steer_scale": loss["steer_scale"],
            "loss_swing": loss["loss_swing"], "det_delay": det["det_delay"], "det_gain": det["det_gain"],
            "kp": pi["kp"], "ki": pi["ki"], "kp_cubic": pi["kp_cubic"], "ki_cubic": pi["ki_cubic"], "steer_mid": pi["steer_mid"],
            "vpp_null": pi["vpp_null"], "v1_clamp": v1_clamp, "itune": itune, "step": 1.0 / f0 / STEPS_PER_PERIOD}


def run_model(run_dir, params, t_en, t_stop):
    """The model from EN in Icarus; its record (t, V1, V2)."""
    vvp = run_dir / "model_run.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(vvp),
                               *[str(ROOT / source) for source in MODEL_SOURCES]], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    record = run_dir / "model_record.txt"
    plusargs = [f"+{name}={value:.9g}" for name, value in params.items()]
    plusargs += [f"+t_en={t_en:.9g}", f"+t_stop={t_stop:.9g}", f"+record_step={params['step'] * RECORD_EVERY:.9g}",
                 f"+record={record}"]
    start = time.monotonic()
    done = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    if done.returncode != 0 or "model_run_end" not in done.stdout:
        raise BenchError(f"vvp failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-500:]}")
    print(f"# model run took {time.monotonic() - start:.1f} s", flush=True)
    return load_record(record)


def load_record(path):
    """t, V1 and V2 of a model record: rows of t v1 v2 vpp_held steer rst."""
    try:
        if not pathlib.Path(path).read_text().strip():
            raise ValueError("empty file")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"{path}: {err}") from None
    if data.shape[1] != 6 or data.shape[0] < 4:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, 6 columns expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1], data[:, 2]


def settle_time(t, v1, v2, t_en, t_ref):
    """EN to settled, as measure.osc's settle_ms: the later of I and Q."""
    try:
        return max(measure.settle_time(t, v1, t_en, t_ref), measure.settle_time(t, v2, t_en, t_ref))
    except (ValueError, ZeroDivisionError, FloatingPointError) as err:
        raise BenchError(f"settling: {err}") from None


def settle_error_pct(model, transistors):
    if not (model > 0 and transistors > 0):
        raise BenchError(f"settle times must be positive: model {model}, transistors {transistors}")
    return 100.0 * (model / transistors - 1.0)


def start_transistors(run_dir, f0):
    folder = run_dir / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "osc.log", "w")
    env = os.environ | {"SIGNOFF_DIR": str(folder)}
    process = subprocess.Popen([sys.executable, str(ROOT / "benches/osc.py"), "osc", "--f", f"{f0:g}"], cwd=ROOT,
                               env=env, stdout=log, stderr=subprocess.STDOUT, text=True)
    return process, log, folder / "osc.log"


def finish_transistors(process, log, path):
    status = process.wait()
    log.close()
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(("# run ", "# trial", "# final")):
            print(f"# transistors: {line.lstrip('# ')}")
    if status != 0:
        raise BenchError(f"osc.py failed (exit {status}), see {path}")
    return echoed(text, ["settle_ms"])["settle_ms"] * 1e-3


def main():
    parser = argparse.ArgumentParser(description="real-number model of quadsine against its transistors")
    parser.add_argument("--f", type=float, default=20e3, help="oscillation frequency, Hz")
    parser.add_argument("--params-only", action="store_true",
                        help="extract and run the model, without the transistor run")
    args = parser.parse_args()
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    run_dir.mkdir(parents=True, exist_ok=True)
    period = 1.0 / args.f
    t_en = 10e-6
    t_ref = t_en + osc.RST_LEN + osc.STEP_AFTER.get(args.f, 40) * period

    process = None
    if not args.params_only:
        if args.f not in osc.STEP_AFTER:
            raise BenchError(f"the transistor run has no settings for {args.f:g} Hz")
        t_ref = osc.times(args.f)[2]
        process, log, log_path = start_transistors(run_dir, args.f)
    try:
        params = extract(run_dir, args.f)
        write_params(run_dir / "model_params.txt", params)
        for name, value in params.items():
            print(f"# {name} = {value:.6g}")
        t, v1, v2 = run_model(run_dir, params, t_en, t_ref + period)
        model = settle_time(t, v1, v2, t_en, t_ref)
        print(f"model_settle_ms = {model * 1e3:.6g}")
        if process is None:
            return 0
        transistors = finish_transistors(process, log, log_path)
        process = None
    finally:
        if process is not None:
            process.terminate()
            process.wait()
    error = settle_error_pct(model, transistors)
    print(f"tran_settle_ms = {transistors * 1e3:.6g}")
    print(f"settle_err_signed_pct = {error:.6g}")
    print(f"settle_err_pct = {abs(error):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"# model: {err}", file=sys.stderr)
        sys.exit(1)

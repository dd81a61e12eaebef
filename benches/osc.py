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

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402

K_DIVIDER = 0.22          # expvi's attenuation k = 22k / (78k + 22k)
BOLTZMANN_Q = 8.617333e-5  # k/q in V/K
# first trim guesses: the expvi bench's VTUNE for the Itune that the ota
# bench's Gm per Itune needs at 20 and 200 kHz, at each corner; ss_cold at
# 200 kHz the VTUNE its trim finds, so that one trial does (design notes D55)
VTUNE_GUESS = {"tt": {20e3: 0.641, 200e3: 0.921},
               "ss_cold": {20e3: 0.717, 200e3: 0.978},
               "ff_hot": {20e3: 0.527, 200e3: 0.864}}
# VTUNE of the final runs: what the trim trials found at each corner and for
# each mismatch sample by its seed, as they computed it, so that the final
# runs take those runs' steps (design notes D58); a run with no entry is
# trimmed by trials from VTUNE_GUESS, and measure.osc voids a final run
# whose f lies over 2% from the target
VTUNE_TRIM = {"tt": {20e3: 0.6470509296763748, 200e3: 0.9326117694485945},
              "ss_cold": {20e3: 0.7359486852469448, 200e3: 0.9783537347073604},
              "ff_hot": {20e3: 0.5334586736051566, 200e3: 0.8738351323183762}}
VTUNE_SAMPLE = {20e3: {1: 0.6412791764566625, 2: 0.6383213425021227, 3: 0.6614138550192123,
                       4: 0.6387077125179025, 5: 0.6519385330967242, 6: 0.6494727294458795,
                       7: 0.654388930607286, 8: 0.6464907706122575},
                200e3: {1: 0.9258951291802654, 2: 0.9242671415787238, 3: 0.9485249561801,
                        4: 0.9233721265898308, 5: 0.9369246853570414, 6: 0.9354293470127494,
                        7: 0.9396679628543112, 8: 0.932531426460194}}
RST_LEN = 70e-6           # 66 clocks of 1 MHz after EN_INT, and margin
RST_TRIAL = 66e-6         # RST's length in the trials
# periods from release to the end of a trial (design notes D28, D38)
TRIAL_SETTLED = {20e3: 16, 200e3: 24}
# periods from release to the final run's VREF step, whose settled window
# takes the SETTLED_CYCLES before it (D38, D44, D48); a mismatch sample's
# run has no step and ends SAMPLE_PERIODS after release, its window the
# SAMPLE_CYCLES before, which start after the slowest sample has settled
# (D58)
STEP_AFTER = {20e3: 40, 200e3: 60}
SETTLED_CYCLES = 20
SAMPLE_PERIODS = {20e3: 30, 200e3: 50}
SAMPLE_CYCLES = 10
# largest step: a 200th of the period, at most 0.1 us (design notes D37, D46)
TMAX_CAP = 0.1e-6
TMAX_PER_PERIOD = 200
TRIAL_READ = 6            # periods at its end that give f
SPUR_PERIODS = 60         # periods from release to the end of the ripple run (D45)
TRIAL_NEAR = 0.2          # |ln(f / target)| that one trial corrects to within 1%
# largest step of the rerun of a transient that stopped on 'Timestep too
# small': the first of these below the run's own (design notes D35, D46)
RETRY_TMAX = (0.04e-6, 0.0125e-6)
# start run: the amplitude read over the last periods before READY, which
# rises N_READY clocks of 1 MHz after RST falls, 66 clocks after EN
N_READY = 32768
START_BY = RST_TRIAL + N_READY * 1e-6
START_PERIODS = 4
# start run's VTUNE at 2 kHz, placed from f read in scratch start runs
# (design notes D57): the law from the 20 kHz guess ran 11% and 8% low at
# ss_cold and ff_hot; a run whose f before READY lies outside 1 to
# START_BAND times the target fails the bench
VTUNE_START = {2e3: {"tt": 0.370, "ss_cold": 0.504, "ff_hot": 0.22}}
START_BAND = 1.1
# backward Euler for the start run: its slow edges stopped gear runs at 0.1
# and 40 ns (design notes D54, D56)
START_OPTIONS = "maxord=1"
# tune_lo: f read over this window from the analog RST's fall, which waits
# for the nodes' common mode: at VTUNE 0.1 V about 10 to 50 times longer
# than at 2 kHz, so the run lasts TUNE_LO_BY after the sequencer's release
# and takes the start run's integration; under 1 kHz its largest step is
# TUNE_LO_TMAX (a 1000th of the period or less)
TUNE_LO_WINDOW = 0.2e-3
TUNE_LO_BY = 20e-3
TUNE_LO_TMAX = 1e-6
COLS = ["outi_p", "outi_n", "outq_p", "outq_n", "idd", "cmp"]
AUX = ["rst", "c1", "c2", "vctl", "vbal", "en_int", "ready", "vdd", "clk"]


def vt_at(temp_c):
    """Thermal voltage kT/q at temp_c, in V."""
    return BOLTZMANN_Q * (temp_c + 273.15)


def next_vtune(vtune, f_now, f_target, temp_c, lo=0.05, hi=1.1):
    """VTUNE that moves f_now to f_target by the exponential law, clamped."""
    if not (f_now > 0 and f_target > 0):
        raise ValueError(f"frequencies must be positive: {f_now}, {f_target}")
    step = vt_at(temp_c) / K_DIVIDER * math.log(f_target / f_now)
    return min(hi, max(lo, vtune + step))


def circuit_text(run_dir, trial=False):
    """The levels above the leaf cells and the sequencer: in d_cosim, with its
    compiled file linked here, or for a trim trial the source of
    benches/seq_trial.sp. The transistors are the same either way, so a
    seed draws the same mismatch in trials and final run."""
    parts = []
    for name in ("seq_cosim.sp", "taco.sp", "quadsine.sp"):
        text = (ROOT / "circuits" / name).read_text()
        parts.append(text.replace("$ROOT/build/rtl/quadsine_seq.vvp", "./seq.vvp"))
    if trial:
        parts.append((ROOT / "benches/seq_trial.sp").read_text())
        return "\n".join(parts)
    vvp = ROOT / "build/rtl/quadsine_seq.vvp"
    if not vvp.is_file():
        raise SystemExit(f"missing {vvp}: run make first")
    link = run_dir / "seq.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    parts.append((ROOT / "circuits/seq_logic_cosim.sp").read_text().replace(".include seq_cosim.sp", ""))
    return "\n".join(parts)


def write_deck(run_dir, name, params, trial=False, options=""):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    bench = (ROOT / "benches/quadsine_tb.sp").read_text().split("\n", 1)[1]
    lines = [f"* quadsine {name}", f'.include "{header}"', f'.include "{netlist}"', circuit_text(run_dir, trial), bench]
    if options:
        lines.append(f".option {options}")
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(".end")
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def timepoints(log_text):
    """(accepted, rejected) timepoints of a transient from ngspice's `rusage all`."""
    found = {}
    for key in ("Accepted", "Rejected"):
        hits = re.findall(rf"^{key} timepoints = (\d+)\s*$", log_text, re.M)
        if len(hits) != 1:
            raise ValueError(f"{len(hits)} lines of '{key} timepoints' in the log, one expected")
        found[key] = int(hits[0])
    return found["Accepted"], found["Rejected"]


def stopped_at_small_step(log_text):
    """True when the only fault in an ngspice log is a transient that
    stopped on 'Timestep too small'."""
    lines = log_text.splitlines()
    if not any("Timestep too small" in line for line in lines):
        return False
    others = [line for line in lines if ("rror" in line or "aborted" in line or "too small" in line)
              and "Timestep too small" not in line and "tran simulation(s) aborted" not in line
              and "incomplete or empty netlist" not in line]
    return not others


def run(run_dir, name, params, trial=False, options=""):
    """One ngspice run in its own folder; returns the folder and its accepted
    timepoints. A transient that stops on 'Timestep too small' is run again
    once with a smaller largest step, and says so."""
    tries = [params["tmax"]] + [tmax for tmax in RETRY_TMAX if tmax < params["tmax"]][:1]
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    stopped = 0
    for attempt, tmax in enumerate(tries):
        if attempt:
            (folder / "ngspice.log").rename(folder / f"ngspice.stopped{attempt}.log")
        for old in ("run.txt", "aux.txt"):
            (folder / old).unlink(missing_ok=True)
        deck = write_deck(folder, name, params | {"tmax": tmax}, trial, options)
        start = time.monotonic()
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "ngspice.log").read_text(errors="replace")
        bad = [line for line in text.splitlines() if "rror" in line or "aborted" in line or "too small" in line]
        if done.returncode == 0 and not bad and (folder / "run.txt").is_file():
            break
        if attempt + 1 < len(tries) and stopped_at_small_step(text):
            count, _ = timepoints(text)
            stopped += count
            print(f"# {name}: ngspice stopped after {count} accepted timepoints ({bad[0].strip()}); "
                  f"rerun with tmax = {tries[attempt + 1] * 1e9:.0f} ns", flush=True)
            continue
        print(f"# {name}: ngspice failed (exit {done.returncode}): {bad[:3]}", file=sys.stderr)
        sys.exit(1)
    accepted, rejected = timepoints(text)
    print(f"# run {name} took {time.monotonic() - start:.1f} s, {accepted} accepted timepoints "
          f"({rejected} rejected), tmax {tmax * 1e9:.0f} ns", flush=True)
    return folder, accepted + stopped


def sample_seed(header_text):
    """The seed of a model header that draws mismatch, None for one that
    does not; a mismatch header without one seed fails."""
    if "_mismatch" not in header_text:
        return None
    seeds = re.findall(r"^\.option\b.*\bseed=(\S+)", header_text, re.M | re.I)
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise ValueError(f"a mismatch header needs one '.option seed=N', found {seeds}")
    return int(seeds[0])


def record(folder):
    t, sig = measure.load_wrdata(folder / "run.txt", COLS)
    return t, sig


def first_rise(t, x, level, after):
    """First time after `after` at which x rises through level, interpolated."""
    return first_fall(t, -x, -level, after)


def first_fall(t, x, level, after):
    """First time after `after` at which x falls through level, interpolated."""
    idx = np.nonzero((t > after) & (x < level))[0]
    if len(idx) == 0 or idx[0] == 0:
        raise ValueError(f"no fall through {level:.4g} after {after:.4g} s")
    i = idx[0]
    if x[i - 1] < level:
        raise ValueError(f"already below {level:.4g} at {after:.4g} s")
    return t[i - 1] + (t[i] - t[i - 1]) * (x[i - 1] - level) / (x[i - 1] - x[i])


def release_frequency(folder, t0, t1):
    """f of the loop from the phase of (V1, V2) over [t0, t1]."""
    t, s = record(folder)
    v1 = s["outi_p"] - s["outi_n"]
    v2 = s["outq_p"] - s["outq_n"]
    return measure.phase_frequency(t, v1, v2, t0, t1)


def times(f_target):
    """EN, release, VREF step, stop and the largest step for a target frequency.
    The settled figures take the SETTLED_CYCLES before the step, which comes
    STEP_AFTER periods after release; 15 periods after the step show its
    overshoot."""
    period = 1.0 / f_target
    t_en = 10e-6
    t_rel = t_en + RST_LEN
    t_step = t_rel + STEP_AFTER[f_target] * period
    t_stop = t_step + 15 * period
    return t_en, t_rel, t_step, t_stop, min(period / TMAX_PER_PERIOD, TMAX_CAP)


def osc(args):
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    vref = 0.2
    period = 1.0 / args.f
    t_en, t_rel, t_step, t_stop, tmax = times(args.f)
    base = {"vrefv": vref, "vstep": vref * 1.05, "t_en": t_en, "tmax": tmax,
            "ripple": 0.05 if args.ripple else 0}
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = sample_seed(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    vtune = VTUNE_TRIM.get(corner, {}).get(args.f) if seed is None else VTUNE_SAMPLE[args.f].get(seed)
    spent = 0

    # trials, for a run with no VTUNE on record: f over their last periods,
    # once the amplitude has settled; a second trial only when the first
    # lands far from the target
    if vtune is None:
        vtune = VTUNE_GUESS.get(corner, VTUNE_GUESS["tt"])[args.f]
        t_trial = t_rel + TRIAL_SETTLED[args.f] * period
        for trial in range(1, 3):
            folder, count = run(run_dir, f"trial{trial}", base | {"vtune": vtune, "t_step": 1, "t_stop": t_trial,
                                                                  "n_clk": 1, "t_release": t_en + RST_TRIAL,
                                                                  "ripple": 0}, trial=True)
            spent += count
            f_now = release_frequency(folder, t_trial - TRIAL_READ * period, t_trial)
            print(f"# trial {trial}: vtune = {vtune:.5f} V, f = {f_now / 1e3:.4f} kHz")
            vtune = next_vtune(vtune, f_now, args.f, temp)
            if abs(math.log(f_now / args.f)) < TRIAL_NEAR:
                break
    print(f"vtune_v = {vtune:.6g}")

    # the ripple run and a mismatch sample have no step: no row of theirs
    # reads the overshoot; the spur needs 41 settled periods
    if args.ripple:
        t_spur = t_rel + SPUR_PERIODS * period
        final = {"t_step": 1, "t_stop": t_spur}
        window = ["--t-end", str(t_spur)]
    elif seed is not None:
        t_end = t_rel + SAMPLE_PERIODS[args.f] * period
        final = {"t_step": 1, "t_stop": t_end}
        window = ["--t-end", str(t_end), "--cycles", str(SAMPLE_CYCLES)]
    else:
        final = {"t_step": t_step, "t_stop": t_stop}
        window = ["--t-step", str(t_step), "--t-end", str(t_stop), "--cycles", str(SETTLED_CYCLES)]
    cmd = [sys.executable, "-m", "measure.osc", "--cols", ",".join(COLS), "--vref-mv", str(vref * 1e3),
           "--t-en", str(t_en), *window, "--f0", str(args.f)]
    if args.ripple:
        cmd += ["--spur"]
    folder, count = run(run_dir, "final", base | {"vtune": vtune} | final)
    spent += count
    status = measure_run(cmd, folder)[0]
    print(f"# timepoints: bench {spent}")
    return status


def start_band(f_read, f_target, vtune, temp_c):
    """'in' when f_read lies from f_target to START_BAND times it; 'still'
    when the pair turns at under half f_target, so there is no oscillation
    to place; else why not, with the VTUNE the law gives for the band's middle."""
    if not math.isfinite(f_read):
        raise ValueError(f"f read is not a frequency: {f_read}")
    if f_target <= f_read <= START_BAND * f_target:
        return "in"
    if abs(f_read) < f_target / 2:
        return "still"
    aim = next_vtune(vtune, f_read, f_target * (1 + START_BAND) / 2, temp_c)
    return (f"f = {f_read / 1e3:.4g} kHz lies outside {f_target / 1e3:.4g} to "
            f"{START_BAND * f_target / 1e3:.4g} kHz; the law gives vtune {aim:.4g} V")


def start(args):
    """The whole circuit from EN at the VTUNE of VTUNE_START, and the
    sequencer's RST from a source, falling 66 us after EN as at 1 MHz.
    Prints f and the worst amplitude error against VREF over the last
    periods before READY; a run whose f lies outside the band fails."""
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if args.f not in VTUNE_START or corner not in VTUNE_START[args.f]:
        raise SystemExit(f"start: no VTUNE for {args.f:g} Hz at corner {corner}")
    vtune = VTUNE_START[args.f][corner]
    vref = 0.2
    period = 1.0 / args.f
    t_en = 10e-6
    t_check = t_en + START_BY
    params = {"vrefv": vref, "vstep": vref, "t_en": t_en, "tmax": min(period / TMAX_PER_PERIOD, TMAX_CAP),
              "ripple": 0, "vtune": vtune, "t_step": 1, "t_stop": t_check, "n_clk": 1,
              "t_release": t_en + RST_TRIAL}
    folder, count = run(run_dir, "start", params, trial=True, options=START_OPTIONS)
    t, s = record(folder)
    print(f"vtune_v = {vtune:.6g}")
    print(f"# timepoints: bench {count}")
    ta, aux = measure.load_wrdata(folder / "aux.txt", AUX)
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    try:
        t_open = first_fall(ta, aux["rst"], half, first_rise(ta, aux["rst"], half, t_en))
        print(f"# analog RST fell {(t_open - t_en) * 1e3:.4g} ms after EN")
    except ValueError as err:
        print(f"# analog RST: no fall read ({err})")
    try:
        f_read = measure.phase_frequency(t, s["outi_p"] - s["outi_n"], s["outq_p"] - s["outq_n"],
                                         t_check - START_PERIODS * period, t_check)
    except ValueError as err:
        f_read = None
        print(f"# f over the last {START_PERIODS} periods: not read ({err})")
    if f_read is not None:
        print(f"f_start_khz = {f_read / 1e3:.6g}")
        band = start_band(f_read, args.f, vtune, temp)
        if band == "still":
            print(f"# the pair does not oscillate: it turns at under half of {args.f / 1e3:.4g} kHz")
        elif band != "in":
            raise SystemExit(f"start: {band}")
    pp = {}
    for name, x in (("I", s["outi_p"] - s["outi_n"]), ("Q", s["outq_p"] - s["outq_n"])):
        pp[name] = measure.period_vpp(t, x, t_check, period, START_PERIODS)
        print(f"# {name}: Vpp over the last {START_PERIODS} periods "
              + ", ".join(f"{v * 1e3:.4g}" for v in pp[name]) + " mV")
    worst = max(measure.amp_err_pct(i, q, vref) for i, q in zip(pp["I"], pp["Q"]))
    print(f"start_err_pct = {worst:.6g}")
    return 0


def measure_run(cmd, folder):
    """Runs measure.osc on a run's record and passes its lines through;
    returns its exit status and its first value of each figure."""
    done = subprocess.run(cmd[:3] + [str(folder / "run.txt")] + cmd[3:], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, float(value))
    return done.returncode, figures


def tune(args):
    """f at both ends of the VTUNE range and the converter's least Vce. The
    20 ms run at the low end takes the sequencer's RST from a source,
    falling 66 us after EN as at 1 MHz; the high end runs the sequencer."""
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    t_en, t_rel = 10e-6, 10e-6 + RST_LEN
    found = {}
    lo = {"tmax": TUNE_LO_TMAX, "n_clk": 1, "t_release": t_en + RST_TRIAL}
    for name, vtune, t_stop, params, trial, options in (
            ("lo", 0.1, t_rel + TUNE_LO_BY, lo, True, START_OPTIONS),
            ("hi", 1.0, t_rel + 20e-6, {"tmax": 0.05e-6}, False, "")):
        folder, _ = run(run_dir, f"tune_{name}", {"vtune": vtune, "t_step": 1, "t_stop": t_stop, "t_en": t_en}
                        | params, trial=trial, options=options)
        t0, t1 = t_rel + 2e-6, t_stop
        if name == "lo":
            t, aux = measure.load_wrdata(folder / "aux.txt", AUX)
            half = 0.5 * float(os.environ["SIGNOFF_VDD"])
            try:
                t_open = first_fall(t, aux["rst"], half, first_rise(t, aux["rst"], half, t_en))
            except ValueError as err:
                raise SystemExit(f"tune_lo: the analog RST did not fall: {err}")
            t0, t1 = t_open + 2e-6, t_open + 2e-6 + TUNE_LO_WINDOW
            if t1 > t_stop:
                raise SystemExit(f"tune_lo: RST fell at {t_open * 1e3:.3f} ms, too late for the window before "
                                 f"{t_stop * 1e3:.3f} ms")
            print(f"# tune_lo: analog RST fell {(t_open - t_en) * 1e3:.4g} ms after EN")
        found[name] = release_frequency(folder, t0, t1)
        if name == "hi":
            t, aux = measure.load_wrdata(folder / "aux.txt", AUX)
            settled = t > t_rel
            # both emitters are at vss: Vce is the collector's voltage
            found["vce"] = min(aux["c1"][settled].min(), aux["c2"][settled].min())
    print(f"f_lo_khz = {found['lo'] / 1e3:.6g}")
    print(f"f_hi_khz = {found['hi'] / 1e3:.6g}")
    print(f"vce_min_mv = {found['vce'] * 1e3:.6g}")
    return 0


def powerup(args):
    """Supply ramps with EN tied to VDD through 1 kOhm: RST must keep its
    full length after bias_ok, and READY must stay low."""
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    early, seen, spans = 0, 1, []
    for name, ramp in (("ramp10u", 10e-6), ("ramp1m", 1e-3)):
        t_stop = ramp + 150e-6
        folder, _ = run(run_dir, name, {"vtune": VTUNE_GUESS["tt"][20e3], "t_step": 1, "t_stop": t_stop, "t_ramp": ramp,
                                         "en_tied": 1, "tmax": TMAX_CAP, "t_en": 0, "n_clk": int(ramp / 1e-6) + 90})
        t, aux = measure.load_wrdata(folder / "aux.txt", AUX)
        ready_hi = aux["ready"] > aux["vdd"] / 2
        early |= int(ready_hi.any())
        width = rst_width(t, aux["rst"], aux["en_int"], vdd)
        spans.append(width)
        print(f"# {name}: rst high for {width * 1e6:.4g} us after EN_INT, READY high: {bool(ready_hi.any())}")
        if not width >= 60e-6:
            seen = 0
    print(f"ready_early = {early}")
    print(f"rst_seen = {seen}")
    print(f"rst_us = {min(spans) * 1e6:.6g}")
    return 0


def rst_width(t, rst, en_int, vdd):
    """How long RST stayed high after EN_INT last rose, in s (0 if RST never
    fell after EN_INT rose, nan if EN_INT never rose)."""
    t = np.asarray(t)
    on = np.flatnonzero((en_int[1:] > vdd / 2) & (en_int[:-1] <= vdd / 2))
    if on.size == 0:
        return float("nan")
    t_on = t[on[-1] + 1]
    after = t > t_on
    falls = np.flatnonzero((rst[1:] < vdd / 2) & (rst[:-1] >= vdd / 2) & after[1:])
    if falls.size == 0:
        return 0.0
    return float(t[falls[0] + 1] - t_on)


def main():
    parser = argparse.ArgumentParser(description="whole-circuit command benches of quadsine")
    parser.add_argument("mode", choices=["osc", "start", "tune", "powerup"])
    parser.add_argument("--f", type=float, default=20e3, help="target frequency, Hz (osc: 20e3 or 200e3)")
    parser.add_argument("--ripple", action="store_true", help="50 mVpp of 1 MHz on VDD, print spur_dbc")
    args = parser.parse_args()
    if args.mode == "osc" and args.f not in TRIAL_SETTLED:
        parser.error(f"osc: --f must be one of {sorted(TRIAL_SETTLED)}")
    return {"osc": osc, "start": start, "tune": tune, "powerup": powerup}[args.mode](args)


if __name__ == "__main__":
    sys.exit(main())

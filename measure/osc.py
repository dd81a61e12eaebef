"""Figures of an osc bench run, from its wrdata file.

    python3 -m measure.osc DATAFILE --vref-mv MV --t-en S --t-end S
        [--t-step S] [--cols NAMES] [--f0 HZ] [--cycles N]
        [--spur] [--spur-cycles N] [--spur-fmax HZ] [--allow-missing NAME,...]

Columns. DATAFILE is what the deck wrote with

    wrdata FILE v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) [v(cmp)]

in ngspice's default layout (a time column before each vector) or with
`set wr_singlescale` (one time column). --cols names the vectors after
time, in that order; the default is outi_p,outi_n,outq_p,outq_n,idd and
cmp may follow. Write each node on its own: ngspice reads
`v(a) -i(b)` as one difference. idd is the branch current of the supply
source as ngspice gives it (negative while the source delivers); idd_ua
is the current drawn, -mean(idd). cmp is the comparator's logic output;
its edges (both ways, at mid-swing) anchor kick_mv.

Windows. The settled window ends at I's last rising crossing before
--t-step (or --t-end without a step) and spans --cycles + 1 periods of
I; each signal is measured over its own whole cycles in it. amp, thd,
quad, idd, v1_dc and kick come from it; spur from a window of
--spur-cycles + 1 periods ending at the same place. settle and
start_peak run from --t-en; overshoot from --t-step to --t-end. A
settled window that starts before both I and Q have settled makes its
figures nan.

Output. `name = value` lines with 6 significant digits, in this order:
f_khz, amp_vpp_mv (I), amp_vpp_mv (Q), amp_err_pct (worst of I and Q
against --vref-mv), thd_pct (I), thd_pct (Q), h2_pct (I), h2_pct (Q),
h3_pct (I), h3_pct (Q), quad_err_deg, settle_ms,
overshoot_pct (with --t-step), start_peak_pct, idd_ua, v1_dc_mv, kick_mv
(with a cmp column), spur_dbc and beat_pct (with --spur). settle,
overshoot, start_peak, spur and beat are the worse of I and Q. With --f0, every figure but
f_khz is nan unless f is within --f-tol-pct of it. A figure that cannot
be computed is printed `name = nan` with a `# name: why` line on stderr;
the exit status is 1 if any figure is nan and not named in
--allow-missing, 2 if the file cannot be read.
"""

import argparse
import math
import sys

import numpy as np

import measure as m

DEFAULT_COLS = "outi_p,outi_n,outq_p,outq_n,idd"
REQUIRED = ("outi_p", "outi_n", "outq_p", "outq_n", "idd")
OPTIONAL = ("cmp",)
FIGURES = ("f_khz", "amp_vpp_mv", "amp_err_pct", "thd_pct", "h2_pct", "h3_pct", "quad_err_deg",
           "settle_ms", "overshoot_pct", "start_peak_pct", "idd_ua",
           "v1_dc_mv", "kick_mv", "spur_dbc", "beat_pct")
FAILURES = (ValueError, ZeroDivisionError, FloatingPointError, np.linalg.LinAlgError)


def _parse(argv):
    p = argparse.ArgumentParser(prog="python3 -m measure.osc",
                                description="Figures of an osc bench run.")
    p.add_argument("datafile")
    p.add_argument("--cols", default=DEFAULT_COLS,
                   help=f"vector names after time, in file order (default {DEFAULT_COLS})")
    p.add_argument("--vref-mv", type=float, required=True,
                   help="amplitude target, mVpp differential, before any step")
    p.add_argument("--t-en", type=float, required=True, help="enable time, s")
    p.add_argument("--t-step", type=float, default=None, help="set-point step time, s")
    p.add_argument("--t-end", type=float, required=True, help="end of the record used, s")
    p.add_argument("--f0", type=float, default=None, help="target frequency, Hz")
    p.add_argument("--f-tol-pct", type=float, default=2.0,
                   help="allowed |f / f0 - 1| in %% (default 2)")
    p.add_argument("--cycles", type=int, default=20,
                   help="settled whole cycles for amp, thd, quad, idd (default 20)")
    p.add_argument("--spur", action="store_true", help="print spur_dbc")
    p.add_argument("--spur-cycles", type=int, default=40,
                   help="whole cycles for spur_dbc, at least 40 (default 40)")
    p.add_argument("--spur-fmax", type=float, default=2e6,
                   help="the spectrum must reach this, Hz (default 2e6)")
    p.add_argument("--allow-missing", default="",
                   help="figures that may be nan without failing, comma-separated")
    a = p.parse_args(argv)
    a.cols = [c.strip() for c in a.cols.split(",") if c.strip()]
    unknown = set(a.cols) - set(REQUIRED) - set(OPTIONAL)
    missing = set(REQUIRED) - set(a.cols)
    if unknown or missing:
        p.error(f"--cols: unknown {sorted(unknown)}, missing {sorted(missing)}")
    a.allow_missing = {s.strip() for s in a.allow_missing.split(",") if s.strip()}
    if a.allow_missing - set(FIGURES):
        p.error(f"--allow-missing: unknown figures {sorted(a.allow_missing - set(FIGURES))}")
    if a.t_step is not None and not a.t_en < a.t_step < a.t_end:
        p.error("need --t-en < --t-step < --t-end")
    if not a.t_en < a.t_end:
        p.error("need --t-en < --t-end")
    if a.cycles < m.MIN_CYCLES or a.spur_cycles < m.SPUR_MIN_CYCLES:
        p.error(f"--cycles at least {m.MIN_CYCLES}, --spur-cycles at least {m.SPUR_MIN_CYCLES}")
    return a


class Report:
    """Collects `name = value` lines and the reasons for any nan."""

    def __init__(self):
        self.lines = []
        self.why = []

    def put(self, name, fn):
        try:
            value = float(fn())
            if math.isnan(value):
                raise ValueError("computed nan")
        except FAILURES as err:
            value = math.nan
            self.why.append(f"# {name}: {err}")
        self.lines.append((name, value))

    def fail(self, name, reason):
        self.lines.append((name, math.nan))
        self.why.append(f"# {name}: {reason}")


def _settled_window(t, i, t_ref, n):
    """[t0, t1]: n + 1 periods of I ending at its last rising crossing by t_ref."""
    c = m.cycles(t, i)
    c = c[c <= t_ref]
    if len(c) < n + 2:
        raise ValueError(f"{max(len(c) - 1, 0)} cycles of I before {t_ref:.6g} s, {n + 1} needed")
    return c[-n - 2], c[-1]


def run(a, out=None, err=None):
    """Print the figures of parsed arguments `a`; return the exit status."""
    out = sys.stdout if out is None else out
    err = sys.stderr if err is None else err
    try:
        t, cols = m.load_wrdata(a.datafile, a.cols)
    except (OSError, ValueError) as e:
        print(f"error: {e}", file=err)
        return 2
    i = cols["outi_p"] - cols["outi_n"]
    q = cols["outq_p"] - cols["outq_n"]
    idd = cols["idd"]
    t_ref = a.t_step if a.t_step is not None else a.t_end
    r = Report()

    try:
        w0, w1 = _settled_window(t, i, t_ref, a.cycles)
        f = m.frequency(t, i, w0, w1)
        win_err = None
    except FAILURES as e:
        f, win_err = math.nan, f"settled window: {e}"
    if win_err:
        r.fail("f_khz", win_err)
    else:
        r.put("f_khz", lambda: f / 1e3)

    # Figures other than f_khz hold only at the target frequency, and the
    # settled ones only once both outputs have settled.
    gate = win_err
    if gate is None and a.f0 is not None and abs(f / a.f0 - 1) * 100 > a.f_tol_pct:
        gate = f"f = {f:.6g} Hz is not within {a.f_tol_pct:g}% of {a.f0:.6g} Hz"
    settle, settle_err = None, None
    try:
        settle = max(m.settle_time(t, i, a.t_en, t_ref), m.settle_time(t, q, a.t_en, t_ref))
    except FAILURES as e:
        settle_err = str(e)
    settled_gate = gate
    if settled_gate is None and settle is not None and w0 < a.t_en + settle:
        settled_gate = (f"settled window starts at {w0:.6g} s, before settling "
                        f"ends at {a.t_en + settle:.6g} s")

    def put(name, fn, reason):
        if reason:
            r.fail(name, reason)
        else:
            r.put(name, fn)

    amps = {}

    def amp(x, key):
        amps[key] = m.amplitude_vpp(t, x, w0, w1)[0] * 1e3
        return amps[key]

    put("amp_vpp_mv", lambda: amp(i, "i"), settled_gate)
    put("amp_vpp_mv", lambda: amp(q, "q"), settled_gate)
    if settled_gate is None and len(amps) < 2:
        r.fail("amp_err_pct", "an amplitude is missing")
    else:
        put("amp_err_pct", lambda: m.amp_err_pct(amps["i"], amps["q"], a.vref_mv), settled_gate)
    put("thd_pct", lambda: m.thd_pct(t, i, w0, w1), settled_gate)
    put("thd_pct", lambda: m.thd_pct(t, q, w0, w1), settled_gate)
    for k in (2, 3):
        put(f"h{k}_pct", lambda k=k: m.harmonic_pct(t, i, w0, w1, k), settled_gate)
        put(f"h{k}_pct", lambda k=k: m.harmonic_pct(t, q, w0, w1, k), settled_gate)
    put("quad_err_deg", lambda: m.quad_err_deg(t, i, q, w0, w1), settled_gate)
    if gate is None and settle is None:
        r.fail("settle_ms", settle_err)
    else:
        put("settle_ms", lambda: settle * 1e3, gate)
    if a.t_step is not None:
        put("overshoot_pct", lambda: max(m.overshoot_pct(t, i, a.t_step, a.t_end),
                                         m.overshoot_pct(t, q, a.t_step, a.t_end)), gate)
    put("start_peak_pct", lambda: max(m.start_peak_pct(t, i, a.t_en, t_ref),
                                      m.start_peak_pct(t, q, a.t_en, t_ref)), gate)

    def idd_ua():
        drawn = -m.mean_current(t, idd, w0, w1, m.cycles(t, i)) * 1e6
        if drawn <= 0:
            raise ValueError(f"mean drawn current {drawn:.3g} uA is not positive: "
                             "idd must be i() of the supply source")
        return drawn

    put("idd_ua", idd_ua, settled_gate)
    put("v1_dc_mv", lambda: m.v1_dc_mv(t, i, w0, w1), settled_gate)
    if "cmp" in cols:
        def kick():
            e = m.edges(t, cols["cmp"])
            e = e[(e >= w0) & (e <= w1)]
            return m.kick_mv(t, i, e)[0]
        put("kick_mv", kick, settled_gate)
    if a.spur:
        def spur_window():
            s0, s1 = _settled_window(t, i, t_ref, a.spur_cycles)
            if settle is not None and s0 < a.t_en + settle:
                raise ValueError(f"spur window starts at {s0:.6g} s, before settling "
                                 f"ends at {a.t_en + settle:.6g} s")
            return s0, s1

        def spur():
            s0, s1 = spur_window()
            return max(m.spur_dbc(t, i, s0, s1, f_max=a.spur_fmax),
                       m.spur_dbc(t, q, s0, s1, f_max=a.spur_fmax))

        def beat():
            s0, s1 = spur_window()
            return max(m.envelope_beat_pct(t, i, s0, s1), m.envelope_beat_pct(t, q, s0, s1))
        put("spur_dbc", spur, gate)
        put("beat_pct", beat, gate)

    for name, value in r.lines:
        print(f"{name} = {value:.6g}", file=out)
    for line in r.why:
        print(line, file=err)
    bad = {name for name, value in r.lines if math.isnan(value)} - a.allow_missing
    return 1 if bad else 0


def main(argv=None):
    return run(_parse(argv))


if __name__ == "__main__":
    sys.exit(main())

"""quadsine measurements: one function per quantity.

Inputs are the transient records that the benches write with ngspice's
`wrdata`: a time array t in seconds (non-uniform, strictly increasing)
and signals in volts or amperes. The differential outputs are
I = v(outi_p) - v(outi_n) (V1) and Q = v(outq_p) - v(outq_n) (V2).

Conventions shared by every function:
- A cycle runs from one rising zero crossing of the signal to the next
  (`cycles`). "Whole cycles in [t0, t1]" are the cycles whose both
  crossings lie inside the window; quantities that average or transform
  use only those, so no spectral window is needed for the harmonic
  figures and no part-cycle biases a mean.
- Where a spectrum is needed the record is resampled onto a uniform grid
  by a cubic spline (scipy's not-a-knot CubicSpline) at the data's median
  step or 64 points a cycle, whichever is finer.
- Bad input raises ValueError (too short, flat, not finite, time not
  increasing, a window outside the data, too few cycles); a missing file
  raises OSError. Nothing returns a silent zero.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = [
    "load_wrdata",
    "cycles",
    "edges",
    "frequency",
    "phase_frequency",
    "envelope",
    "amplitude_vpp",
    "period_vpp",
    "amp_err_pct",
    "thd_pct",
    "quad_err_deg",
    "iq_gain_err_pct",
    "settle_time",
    "overshoot_pct",
    "start_peak_pct",
    "mean_current",
    "blackman_harris",
    "line_spur_dbc",
    "am_sideband_dbc",
    "spur_dbc",
    "kick_mv",
    "v1_dc_mv",
]

MIN_CYCLES = 2        # fewest whole cycles any windowed figure accepts
SPUR_MIN_CYCLES = 40  # fewest whole cycles for the spur spectrum
N_FINAL = 10          # cycles averaged for a final (settled) envelope
HYST_FRACTION = 0.02  # crossing hysteresis, fraction of the signal's peak
BH_LOBE_BINS = 4      # half-width of the 4-term Blackman-Harris main lobe
MAX_POINTS = 1 << 21  # cap on a resampled record


# ----------------------------------------------------------------------
# input


def load_wrdata(path, names):
    """Read an ngspice `wrdata` file: (t, {name: array}).

    The file is whitespace-separated numbers with no header. `names` are
    the vectors in the order the deck wrote them. Two layouts are read:
    ngspice's default, a time column before every vector
    (t, x1, t, x2, ...: 2 n columns), and `set wr_singlescale`, one time
    column first (t, x1, x2, ...: n + 1 columns). In the first layout the
    time columns must agree. Rows that repeat the previous time exactly
    are dropped (the later row is kept); time running backwards is an
    error. A missing file raises OSError; an empty file, a row with a
    different column count, a non-number or a non-finite number raises
    ValueError.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"names must be distinct and non-empty: {names}")
    n = len(names)
    rows = []
    width = None
    with open(path, "r", encoding="ascii", errors="strict") as fh:
        for lineno, line in enumerate(fh, start=1):
            fields = line.split()
            if not fields:
                continue
            if width is None:
                width = len(fields)
            elif len(fields) != width:
                raise ValueError(
                    f"{path}:{lineno}: {len(fields)} columns, earlier rows have {width}")
            try:
                row = [float(f) for f in fields]
            except ValueError as err:
                raise ValueError(f"{path}:{lineno}: not a number ({err})") from None
            if not all(math.isfinite(v) for v in row):
                raise ValueError(f"{path}:{lineno}: non-finite value")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows, dtype=float)
    if width == n + 1:
        t = data[:, 0]
        cols = {name: data[:, 1 + k] for k, name in enumerate(names)}
    elif width == 2 * n:
        t = data[:, 0]
        for k in range(1, n):
            if not np.array_equal(data[:, 2 * k], t):
                raise ValueError(f"{path}: time column {2 * k + 1} differs from column 1")
        cols = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    else:
        raise ValueError(
            f"{path}: {width} columns do not fit {n} vectors "
            f"({n + 1} with one time column or {2 * n} with a time column each)")
    step = np.diff(t)
    if np.any(step < 0):
        k = int(np.nonzero(step < 0)[0][0])
        raise ValueError(f"{path}: time runs backwards after row {k + 1}")
    keep = np.append(step > 0, True)  # of a repeated time, keep the later row
    t = t[keep]
    cols = {name: x[keep] for name, x in cols.items()}
    if len(t) < 4:
        raise ValueError(f"{path}: only {len(t)} time points")
    return t, cols


def _signal(t, x, name="x"):
    """Checked float copies of (t, x)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise ValueError(f"t and {name} must be 1-D arrays of one length")
    if len(t) < 4:
        raise ValueError(f"{name}: only {len(t)} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError(f"t or {name} holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    return t, x


def _window(t, t0, t1):
    """Check that [t0, t1] is a window inside the record."""
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"window [{t0}, {t1}] is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(
            f"window [{t0:.6g}, {t1:.6g}] s lies outside the record "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")


# ----------------------------------------------------------------------
# crossings and cycles


def _crossings(t, x, level, hyst, rising):
    """Times where x crosses `level` (linear interpolation).

    A crossing counts when x moves from at or below level - hyst to at or
    above level + hyst (rising) or back (falling); its time is the last
    crossing of `level` itself between those two samples.
    """
    state = np.zeros(len(x), dtype=np.int8)
    state[x >= level + hyst] = 1
    state[x <= level - hyst] = -1
    idx = np.nonzero(state)[0]
    if len(idx) < 2:
        return np.empty(0)
    sv = state[idx]
    turns = np.nonzero(sv[1:] != sv[:-1])[0]
    want = 1 if rising else -1
    out = []
    for j in turns:
        if sv[j + 1] != want:
            continue
        i0, i1 = idx[j], idx[j + 1]
        seg = x[i0:i1 + 1] - level
        if rising:
            hit = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0))[0]
        else:
            hit = np.nonzero((seg[:-1] > 0) & (seg[1:] <= 0))[0]
        k = i0 + hit[-1]
        frac = (level - x[k]) / (x[k + 1] - x[k])
        out.append(t[k] + frac * (t[k + 1] - t[k]))
    return np.array(out)


def cycles(t, x):
    """Rising zero crossings of x, in seconds.

    Each is interpolated linearly between the two samples around it. A
    hysteresis of 2% of max|x| rejects chatter near zero: a crossing
    counts only once x has been at or below -h and then reaches +h.
    Consecutive crossings bound one whole cycle.
    """
    t, x = _signal(t, x)
    peak = np.max(np.abs(x))
    if np.ptp(x) == 0 or peak == 0:
        raise ValueError("flat signal: no cycles")
    return _crossings(t, x, 0.0, HYST_FRACTION * peak, rising=True)


def edges(t, x, level=None):
    """Rising and falling edges of a logic-like signal, in seconds.

    Crossings of `level` (default: halfway between its min and max),
    counted with a hysteresis of 20% of its swing either side and
    interpolated linearly; returned sorted.
    """
    t, x = _signal(t, x)
    swing = np.ptp(x)
    if swing == 0:
        raise ValueError("flat signal: no edges")
    if level is None:
        level = 0.5 * (np.min(x) + np.max(x))
    hyst = 0.2 * swing
    both = np.concatenate([_crossings(t, x, level, hyst, True),
                           _crossings(t, x, level, hyst, False)])
    return np.sort(both)


def _whole_cycles(t, x, t0, t1, min_cycles=MIN_CYCLES):
    """Rising crossings of x that bound the whole cycles inside [t0, t1]."""
    t, x = _signal(t, x)
    _window(t, t0, t1)
    c = cycles(t, x)
    c = c[(c >= t0) & (c <= t1)]
    if len(c) - 1 < min_cycles:
        raise ValueError(
            f"{max(len(c) - 1, 0)} whole cycles in [{t0:.6g}, {t1:.6g}] s, "
            f"at least {min_cycles} needed")
    return c


def frequency(t, x, t0, t1):
    """Frequency in Hz: whole cycles in [t0, t1] over their duration,
    (n_crossings - 1) / (last crossing - first crossing)."""
    c = _whole_cycles(t, x, t0, t1)
    return (len(c) - 1) / (c[-1] - c[0])



def phase_frequency(t, v1, v2, t0, t1):
    """Frequency in Hz of the quadrature pair from its phase, which needs
    no whole cycle: theta = unwrap(atan2(-V2, V1)) rises at w0 for
    V1 = A cos(w0 t), V2 = -A sin(w0 t) (the loop's convention); f is the
    least-squares slope of theta over [t0, t1] divided by 2 pi. A growing
    or decaying amplitude does not bias it. Negative if the pair turns the
    other way."""
    t, v1 = _signal(t, v1, "v1")
    _, v2 = _signal(t, v2, "v2")
    _window(t, t0, t1)
    keep = (t >= t0) & (t <= t1)
    tw, x, y = t[keep], v1[keep], v2[keep]
    if tw.size < 10:
        raise ValueError(f"{tw.size} samples in [{t0:.6g}, {t1:.6g}] s, at least 10 needed")
    radius = np.hypot(x, y)
    if not np.all(radius > 1e-9):
        raise ValueError("the pair passes through zero: no phase to follow")
    theta = np.unwrap(np.arctan2(-y, x))
    slope = np.polyfit(tw - tw[0], theta, 1)[0]
    return slope / (2 * math.pi)

# ----------------------------------------------------------------------
# amplitude


def _extreme(t, x, i):
    """Value of the extreme at sample i, refined by the parabola through
    samples i-1, i, i+1 (non-uniform); the sample itself at the ends or
    when the vertex falls outside those samples."""
    if i == 0 or i == len(x) - 1:
        return x[i]
    ts = t[i - 1:i + 2] - t[i]
    scale = ts[2] - ts[0]
    a, b, c = np.polyfit(ts / scale, x[i - 1:i + 2], 2)
    if a == 0:
        return x[i]
    tv = -b / (2 * a)
    if not (ts[0] / scale <= tv <= ts[2] / scale):
        return x[i]
    return c - b * b / (4 * a)


def _cycle_pp(t, x, c):
    """Peak-to-peak (max - min) of x in each cycle [c[k], c[k+1]]."""
    lo = np.searchsorted(t, c[:-1], side="left")
    hi = np.searchsorted(t, c[1:], side="right")
    pp = np.empty(len(c) - 1)
    for k in range(len(c) - 1):
        seg = x[lo[k]:hi[k]]
        if len(seg) < 3:
            raise ValueError(
                f"cycle at {c[k]:.6g} s holds {len(seg)} samples: record too coarse")
        imax = lo[k] + int(np.argmax(seg))
        imin = lo[k] + int(np.argmin(seg))
        pp[k] = _extreme(t, x, imax) - _extreme(t, x, imin)
    return pp


def envelope(t, x, t0=None, t1=None):
    """Per-cycle amplitude: (t_mid, pp).

    pp[k] is the peak-to-peak value (max minus min, each refined by a
    parabola through the three samples around it) of cycle k, in the
    signal's unit; t_mid[k] is the cycle's middle, (c[k] + c[k+1]) / 2,
    in seconds. Cycles are whole cycles, of the record or of [t0, t1].
    """
    t, x = _signal(t, x)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    c = _whole_cycles(t, x, t0, t1, min_cycles=1)
    return 0.5 * (c[:-1] + c[1:]), _cycle_pp(t, x, c)


def amplitude_vpp(t, x, t0, t1):
    """Mean peak-to-peak amplitude over the whole cycles in [t0, t1].

    Returns (mean, per_cycle): each cycle's max minus min (see
    `envelope`), and their mean, in the signal's unit (V for Vpp).
    """
    c = _whole_cycles(t, x, t0, t1)
    t, x = _signal(t, x)
    pp = _cycle_pp(t, x, c)
    return float(np.mean(pp)), pp


def period_vpp(t, x, t_end, period, n):
    """Peak-to-peak (max - min of the samples) of x in each of the n windows
    of one period that end at t_end, oldest first. It needs no zero
    crossing, so it also reads an output that never started. Raises
    ValueError for a window outside the record or with fewer than 8
    samples."""
    t, x = _signal(t, x)
    if not (period > 0 and n >= 1):
        raise ValueError(f"need period > 0 and n >= 1, got {period}, {n}")
    _window(t, t_end - n * period, t_end)
    pp = np.empty(n)
    for k in range(n):
        a = t_end - (n - k) * period
        keep = (t >= a) & (t <= a + period)
        if np.count_nonzero(keep) < 8:
            raise ValueError(f"window at {a:.6g} s holds {np.count_nonzero(keep)} samples, 8 needed")
        pp[k] = np.ptp(x[keep])
    return pp


def amp_err_pct(amp_i, amp_q, target):
    """Worst amplitude error in %: max over I and Q of
    |100 (amp / target - 1)|, all amplitudes in one unit."""
    vals = [float(amp_i), float(amp_q), float(target)]
    if not all(math.isfinite(v) for v in vals) or target <= 0:
        raise ValueError(f"amplitudes {vals[:2]} and target {vals[2]} must be finite, target > 0")
    return max(abs(100.0 * (a / target - 1.0)) for a in vals[:2])


# ----------------------------------------------------------------------
# spectra over whole cycles


def _points_per_cycle(t, a, b, n_cycles, floor=64):
    """Uniform points per cycle: the data's median step, at least `floor`."""
    inside = t[(t >= a) & (t <= b)]
    dt = np.median(np.diff(inside)) if len(inside) > 2 else (b - a)
    per = max(floor, int(math.ceil((b - a) / n_cycles / dt)))
    return min(per, max(floor, MAX_POINTS // n_cycles))


def _uniform(t, x, a, b, n):
    """x on n uniform points a + k (b - a) / n, k = 0..n-1 (cubic spline)."""
    lo = max(int(np.searchsorted(t, a)) - 3, 0)
    hi = min(int(np.searchsorted(t, b)) + 3, len(t))
    spline = CubicSpline(t[lo:hi], x[lo:hi])
    return spline(a + (b - a) * np.arange(n) / n)


def _harmonics(t, x, c, count):
    """Complex amplitudes of harmonics 1..count of x over the whole cycles
    bounded by crossings c: DFT of the cycles resampled uniformly, where
    harmonic k falls on bin k (n_cycles). A_k = |X_k|, phase = arg X_k
    relative to c[0] (cosine reference)."""
    n_cyc = len(c) - 1
    per = _points_per_cycle(t, c[0], c[-1], n_cyc)
    if per < 2 * count + 1:
        raise ValueError(f"{per} points a cycle cannot hold harmonic {count}")
    n = per * n_cyc
    spec = np.fft.rfft(_uniform(t, x, c[0], c[-1], n)) * (2.0 / n)
    return spec[n_cyc * np.arange(1, count + 1)]


def thd_pct(t, x, t0, t1, harmonics=10):
    """Total harmonic distortion in %: 100 sqrt(sum_{k=2..harmonics} A_k^2) / A_1.

    A_k are the harmonic amplitudes from the DFT of the whole cycles in
    [t0, t1] at the measured fundamental (an integer number of cycles, so
    no window), after cubic-spline resampling.
    """
    c = _whole_cycles(t, x, t0, t1)
    t, x = _signal(t, x)
    amps = np.abs(_harmonics(t, x, c, harmonics))
    if amps[0] == 0:
        raise ValueError("no fundamental")
    return 100.0 * math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0]


def harmonic_pct(t, x, t0, t1, k):
    """Harmonic k (2 or more) over the fundamental in %: 100 A_k / A_1,
    from the same DFT of whole cycles as `thd_pct`."""
    if int(k) != k or k < 2:
        raise ValueError(f"harmonic {k}: an integer of 2 or more expected")
    c = _whole_cycles(t, x, t0, t1)
    t, x = _signal(t, x)
    amps = np.abs(_harmonics(t, x, c, int(k)))
    if amps[0] == 0:
        raise ValueError("no fundamental")
    return 100.0 * float(amps[-1]) / amps[0]


def _fundamentals(t, i, q, t0, t1):
    """Fundamental phasors of I and Q over I's whole cycles in [t0, t1]."""
    c = _whole_cycles(t, i, t0, t1)
    t, i = _signal(t, i, "i")
    t, q = _signal(t, q, "q")
    fi = _harmonics(t, i, c, 1)[0]
    fq = _harmonics(t, q, c, 1)[0]
    if fi == 0 or fq == 0:
        raise ValueError("I or Q has no fundamental")
    return fi, fq


def quad_err_deg(t, i, q, t0, t1):
    """Quadrature error in degrees: | |phase(I) - phase(Q)| - 90 |.

    The phases are those of the fundamental (DFT over I's whole cycles in
    [t0, t1], one record for both); their difference is wrapped into
    (-180, 180] before its magnitude is taken.
    """
    fi, fq = _fundamentals(t, i, q, t0, t1)
    d = math.degrees(np.angle(fi) - np.angle(fq))
    d = (d + 180.0) % 360.0 - 180.0
    return abs(abs(d) - 90.0)


def iq_gain_err_pct(t, i, q, t0, t1):
    """Q's fundamental amplitude relative to I's, in %: 100 (|Q_1| / |I_1| - 1).

    Signed: positive when Q is the larger. Same record as `quad_err_deg`.
    """
    fi, fq = _fundamentals(t, i, q, t0, t1)
    return 100.0 * (abs(fq) / abs(fi) - 1.0)


# ----------------------------------------------------------------------
# envelope dynamics


def _final(tm, pp, t_end, n_final):
    """Mean envelope of the last n_final cycles ending by t_end."""
    sel = pp[tm <= t_end]
    if len(sel) < n_final:
        raise ValueError(f"{len(sel)} cycles before {t_end:.6g} s, {n_final} needed")
    return float(np.mean(sel[-n_final:]))


def _cycle_envelope(t, x, t0, t1):
    """Envelope of the whole cycles that start at or after t0 and end by t1."""
    t, x = _signal(t, x)
    _window(t, t0, t1)
    c = cycles(t, x)
    c = c[(c >= t0) & (c <= t1)]
    if len(c) < 2:
        raise ValueError(f"no whole cycle in [{t0:.6g}, {t1:.6g}] s")
    return 0.5 * (c[:-1] + c[1:]), _cycle_pp(t, x, c)


def settle_time(t, x, t_en, t_end, tol=0.05, n_final=N_FINAL):
    """Settling time in seconds: from t_en until the envelope stays within
    +-tol of its final value.

    The envelope is the per-cycle peak-to-peak of the whole cycles in
    [t_en, t_end], stamped at each cycle's middle; the final value is the
    mean of its last n_final cycles. The settling instant is where the
    envelope, interpolated linearly between the last cycle outside the
    band and the next, crosses the band's edge (the first cycle's stamp
    if no cycle is outside). Raises ValueError if any of the last n_final
    cycles is outside the band: the envelope has not settled.
    """
    tm, pp = _cycle_envelope(t, x, t_en, t_end)
    if len(pp) <= n_final:
        raise ValueError(f"{len(pp)} cycles after enable, more than {n_final} needed")
    final = float(np.mean(pp[-n_final:]))
    if final <= 0:
        raise ValueError("final envelope is zero")
    band = tol * final
    inside = np.abs(pp - final) <= band
    if not np.all(inside[-n_final:]):
        raise ValueError(f"envelope does not settle within {100 * tol:g}% by {t_end:.6g} s")
    out = np.nonzero(~inside)[0]
    if len(out) == 0:
        return float(tm[0] - t_en)
    k = int(out[-1])
    edge = final + band if pp[k] > final else final - band
    frac = (edge - pp[k]) / (pp[k + 1] - pp[k])
    return float(tm[k] + frac * (tm[k + 1] - tm[k]) - t_en)


def overshoot_pct(t, x, t_step, t_end, n_final=N_FINAL):
    """Overshoot of the amplitude loop's step response, in % of the step.

    A0 is the mean envelope of the last n_final cycles before t_step, A1
    that of the last n_final cycles before t_end. Over the cycles that
    start at or after t_step: 100 max_k (env_k - A1) / (A1 - A0), or 0 if
    the envelope never passes A1 (for a downward step, passing means
    going below A1). Raises ValueError if |A1 - A0| < 1% of A0: there is
    no step to judge.
    """
    t, x = _signal(t, x)
    _window(t, t_step, t_end)
    tb, eb = _cycle_envelope(t, x, t[0], t_step)
    a0 = _final(tb, eb, t_step, n_final)
    ta, ea = _cycle_envelope(t, x, t_step, t_end)
    a1 = _final(ta, ea, t_end, n_final)
    if abs(a1 - a0) < 0.01 * abs(a0):
        raise ValueError(f"step {a1 - a0:.3g} is under 1% of {a0:.3g}: no step to judge")
    return max(0.0, 100.0 * float(np.max((ea - a1) / (a1 - a0))))


def start_peak_pct(t, x, t_en, t_end, n_final=N_FINAL):
    """First peak of the envelope after enable, in % over the final amplitude.

    The final amplitude is the mean envelope of the last n_final cycles
    before t_end. The first peak is the largest envelope value of the
    first run of cycles above it; the result is 100 (peak / final - 1),
    or 0 if the envelope never exceeds the final amplitude.
    """
    tm, pp = _cycle_envelope(t, x, t_en, t_end)
    final = _final(tm, pp, t_end, n_final)
    if final <= 0:
        raise ValueError("final envelope is zero")
    above = pp > final
    if not np.any(above):
        return 0.0
    k0 = int(np.argmax(above))
    rest = np.nonzero(~above[k0:])[0]
    k1 = k0 + int(rest[0]) if len(rest) else len(pp)
    return 100.0 * (float(np.max(pp[k0:k1])) / final - 1.0)


# ----------------------------------------------------------------------
# means


def _integral(t, x, a, b):
    """Trapezoidal integral of x over [a, b], ends interpolated linearly."""
    inner = (t > a) & (t < b)
    ts = np.concatenate([[a], t[inner], [b]])
    xs = np.concatenate([[np.interp(a, t, x)], x[inner], [np.interp(b, t, x)]])
    return float(np.trapezoid(xs, ts))


def mean_current(t, i, t0, t1, t_cycles=None):
    """Average current in the unit of i (A) over whole cycles in [t0, t1].

    The cycles are bounded by t_cycles (rising crossings of the output,
    from `cycles`): the average runs from the first to the last of them
    inside the window, as the trapezoidal integral over the non-uniform
    steps divided by that time. t_cycles=None averages over [t0, t1].
    """
    t, i = _signal(t, i, "i")
    _window(t, t0, t1)
    if t_cycles is None:
        a, b = t0, t1
    else:
        c = np.asarray(t_cycles, dtype=float)
        c = c[(c >= t0) & (c <= t1)]
        if len(c) < 2:
            raise ValueError(f"no whole cycle in [{t0:.6g}, {t1:.6g}] s")
        a, b = c[0], c[-1]
    return _integral(t, i, a, b) / (b - a)


def v1_dc_mv(t, i, t0, t1):
    """Mean of the differential I over its whole cycles in [t0, t1], in mV
    (time-weighted, trapezoidal)."""
    c = _whole_cycles(t, i, t0, t1)
    t, i = _signal(t, i, "i")
    return 1e3 * _integral(t, i, c[0], c[-1]) / (c[-1] - c[0])


# ----------------------------------------------------------------------
# spurs


def blackman_harris(n):
    """4-term Blackman-Harris window of n points, periodic (for spectra):
    w[k] = 0.35875 - 0.48829 cos(2 pi k/n) + 0.14128 cos(4 pi k/n)
    - 0.01168 cos(6 pi k/n). Sidelobes below -92 dB; main lobe +-4 bins."""
    a = 2 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(a) + 0.14128 * np.cos(2 * a) - 0.01168 * np.cos(3 * a)


def line_spur_dbc(t, x, t0, t1, f0=None, harmonics=10, f_max=None, pad=4):
    """Largest spectral line other than the carrier, in dBc.

    Over the whole cycles in [t0, t1] (at least 40), resampled uniformly
    (cubic spline), mean removed, 4-term Blackman-Harris window, zero
    padded `pad` times (scalloping under 0.1 dB). Masked: DC and the
    carrier f0 (default: the measured frequency) with its harmonics 2 to
    `harmonics`, each over the window's main lobe, +-4 bins of the
    record. The result is 20 log10 of the largest remaining line over the
    carrier's peak. Raises ValueError when the spectrum does not reach
    f_max (Hz).
    """
    c = _whole_cycles(t, x, t0, t1, min_cycles=SPUR_MIN_CYCLES)
    t, x = _signal(t, x)
    n_cyc = len(c) - 1
    span = c[-1] - c[0]
    fc = n_cyc / span if f0 is None else float(f0)
    n = _points_per_cycle(t, c[0], c[-1], n_cyc) * n_cyc
    fs = n / span
    if f_max is not None and fs / 2 < f_max:
        raise ValueError(f"spectrum reaches {fs / 2:.4g} Hz, under {f_max:.4g} Hz")
    xu = _uniform(t, x, c[0], c[-1], n)
    xu = (xu - np.mean(xu)) * blackman_harris(n)
    mag = np.abs(np.fft.rfft(xu, pad * n))
    f = np.arange(len(mag)) / (pad * span)
    lobe = BH_LOBE_BINS / span
    carrier = np.abs(f - fc) <= lobe
    masked = carrier | (f <= lobe)
    for h in range(2, harmonics + 1):
        masked |= np.abs(f - h * fc) <= lobe
    if not np.any(carrier) or np.all(masked):
        raise ValueError("no carrier or no spectrum outside the masks")
    peak = float(np.max(mag[carrier]))
    if peak == 0:
        raise ValueError("no carrier")
    spur = float(np.max(mag[~masked]))
    return 20.0 * math.log10(spur / peak) if spur > 0 else -math.inf


def am_sideband_dbc(t, x, t0, t1):
    """The envelope's modulation as a sideband level, in dBc.

    Over the whole cycles in [t0, t1] (at least 40), the per-cycle
    peak-to-peak E_k gives the AM depth m = (max E - min E) / (max E +
    min E); one sideband of that depth is 20 log10(m / 2) below the
    carrier. -inf for a flat envelope.
    """
    c = _whole_cycles(t, x, t0, t1, min_cycles=SPUR_MIN_CYCLES)
    t, x = _signal(t, x)
    pp = _cycle_pp(t, x, c)
    m = (np.max(pp) - np.min(pp)) / (np.max(pp) + np.min(pp))
    return 20.0 * math.log10(m / 2.0) if m > 0 else -math.inf


def envelope_beat_pct(t, x, t0, t1):
    """The envelope's beat in %: 100 (max E - min E) / (max E + min E)
    over the per-cycle peak-to-peak E_k of the whole cycles in [t0, t1]
    (at least 40), so a Vpp that swings 200 mV +-2% reads 2."""
    c = _whole_cycles(t, x, t0, t1, min_cycles=SPUR_MIN_CYCLES)
    t, x = _signal(t, x)
    pp = _cycle_pp(t, x, c)
    if not np.max(pp) > 0:
        raise ValueError("no envelope")
    return 100.0 * float(np.max(pp) - np.min(pp)) / float(np.max(pp) + np.min(pp))


def spur_dbc(t, x, t0, t1, f0=None, f_max=None):
    """Largest spur in dBc: the larger of the largest unmasked line
    (`line_spur_dbc`) and the envelope's modulation as a sideband
    (`am_sideband_dbc`), both over the same whole cycles."""
    return max(line_spur_dbc(t, x, t0, t1, f0=f0, f_max=f_max),
               am_sideband_dbc(t, x, t0, t1))


# ----------------------------------------------------------------------
# detector kick


def kick_mv(t, v1, t_edges, window=1e-6):
    """Largest step of V1 within `window` after a comparator edge, in mV,
    beyond what the local sine predicts: (max, per_edge).

    For each edge te, a local sine is fitted by least squares to V1 over
    [te - T/2, te + T/2], T being the period between V1's rising
    crossings around te: with u = 2 pi (t - te) / T, the fundamental
    (cos u, sin u), first-order terms for a small error of T and a drift
    of the amplitude (u cos u, u sin u), the 2nd and 3rd harmonics (at
    200 kHz a 1 us window is a fifth of a cycle, over which 1% of 3rd
    harmonic alone moves V1 by about 2 mV) and a constant. The fit
    leaves out [e, e + window] after every edge e in the span and lets
    the constant step after each of them. The kick at te is max |r(t) - r(te)| over
    [te, te + window], with r = V1 - fitted sine (before any step) and
    r(te) taken at the last sample at or before te. Edges
    whose span leaves the record or whose cycle has no crossings on both
    sides are skipped; none left raises ValueError.
    """
    t, x = _signal(t, v1, "v1")
    e_all = np.sort(np.asarray(t_edges, dtype=float).ravel())
    if len(e_all) == 0 or not np.all(np.isfinite(e_all)):
        raise ValueError("no comparator edges, or a non-finite one")
    if window <= 0:
        raise ValueError("window must be positive")
    c = cycles(t, x)
    per_edge = []
    for te in e_all:
        j = int(np.searchsorted(c, te))
        if j == 0 or j >= len(c):
            continue
        period = c[j] - c[j - 1]
        if window >= 0.4 * period:
            raise ValueError(f"window {window:g} s is not short against the period {period:.3g} s")
        a, b = te - 0.5 * period, te + 0.5 * period
        if a < t[0] or b > t[-1]:
            continue
        span = (t >= a) & (t <= b)
        ts, xs = t[span], x[span]
        near = e_all[(e_all > a - window) & (e_all < b)]
        gap = np.zeros(len(ts), dtype=bool)
        for e in near:
            gap |= (ts > e) & (ts < e + window)
        u = 2 * math.pi / period * (ts - te)
        cos, sin = np.cos(u), np.sin(u)
        cols = [np.ones_like(ts), cos, sin, u * cos, u * sin,
                np.cos(2 * u), np.sin(2 * u), np.cos(3 * u), np.sin(3 * u)]
        n_wave = len(cols)
        cols += [(ts >= e + window).astype(float) for e in near if a < e + window < b]
        m = np.column_stack(cols)
        fit = ~gap
        if np.count_nonzero(fit) < 2 * m.shape[1]:
            continue
        coef, *_ = np.linalg.lstsq(m[fit], xs[fit], rcond=None)
        r = xs - m[:, :n_wave] @ coef[:n_wave]
        r_te = r[np.searchsorted(ts, te, side="right") - 1]  # last sample by te
        inwin = (ts > te) & (ts < te + window)
        dev = np.append(r[inwin], np.interp(te + window, ts, r)) - r_te
        per_edge.append(float(np.max(np.abs(dev))))
    if not per_edge:
        raise ValueError("no comparator edge has a whole period of V1 around it")
    per_edge = 1e3 * np.array(per_edge)
    return float(np.max(per_edge)), per_edge

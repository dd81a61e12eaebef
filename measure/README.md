# measure: post-processing of the bench records

Python 3.11 with numpy and scipy; one function per quantity in
`measure/__init__.py`, each with its definition and unit in its docstring.
Tests: `python3 -m pytest -q tests/test_measure_*.py`.

| function | quantity | unit |
|---|---|---|
| `load_wrdata(path, names)` | an ngspice `wrdata` file as (t, {name: array}) | s, V, A |
| `cycles(t, x)` | rising zero crossings (linear interpolation, 2% hysteresis) | s |
| `edges(t, x)` | both edges of a logic signal at mid-swing | s |
| `frequency(t, x, t0, t1)` | whole cycles over their duration | Hz |
| `envelope(t, x)` | per-cycle max - min, stamped at each cycle's middle | s, V |
| `amplitude_vpp(t, x, t0, t1)` | mean per-cycle peak-to-peak, and the per-cycle values | V |
| `amp_err_pct(a_i, a_q, target)` | worst of abs(100 (a / target - 1)) over I and Q | % |
| `thd_pct(t, x, t0, t1)` | 100 sqrt(sum A_2..A_10 squared) / A_1, DFT over whole cycles | % |
| `quad_err_deg(t, i, q, t0, t1)` | abs(abs(phase I - phase Q) - 90) at the fundamental | deg |
| `iq_gain_err_pct(t, i, q, t0, t1)` | 100 (abs(Q_1) / abs(I_1) - 1) | % |
| `settle_time(t, x, t_en, t_end)` | from t_en until the envelope stays within 5% of its final value | s |
| `overshoot_pct(t, x, t_step, t_end)` | 100 max(env - A1) / (A1 - A0) after a set-point step | % of step |
| `start_peak_pct(t, x, t_en, t_end)` | first envelope peak after enable over the final value, minus 100 | % |
| `mean_current(t, i, t0, t1, t_cycles)` | trapezoidal mean over whole cycles | A |
| `line_spur_dbc`, `am_sideband_dbc`, `spur_dbc` | largest unmasked line; AM depth as 20 log10(m / 2); the larger | dBc |
| `kick_mv(t, v1, t_edges)` | largest step of V1 within 1 us of a comparator edge beyond a local sine fit | mV |
| `v1_dc_mv(t, i, t0, t1)` | mean of I over whole cycles | mV |

Spectra: whole cycles resampled by a cubic spline onto a uniform grid at
the data's median step (at least 64 points a cycle). THD, quadrature and
gain use no window (an integer number of cycles). The spur spectrum uses a
4-term Blackman-Harris window over at least 40 cycles, zero-padded 4
times, and masks only DC, the carrier's main lobe and harmonics 2 to 10
(+-4 bins each): a 1 MHz line next to a 20 kHz carrier is the 50th
harmonic and counts.

## The osc benches' record and `python3 -m measure.osc`

The deck writes, one node a vector (ngspice reads `v(a) -i(b)` as one
difference, so no expressions with a leading minus):

    wrdata FILE v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) [v(cmp)]

in either wrdata layout (a time column before each vector, ngspice's
default; or one time column with `set wr_singlescale`). `--cols` names the
vectors after time in file order; default
`outi_p,outi_n,outq_p,outq_n,idd`, and `cmp` may follow. `idd` is the
supply source's branch current as ngspice gives it (negative while the
source delivers); `idd_ua` is the current drawn.

    python3 -m measure.osc FILE --vref-mv 200 --t-en 10e-6 --t-step 3e-3 --t-end 4e-3 \
        [--f0 20e3] [--cycles 20] [--spur] [--spur-cycles 40] [--allow-missing NAME,...]

prints `name = value` (6 significant digits): f_khz, amp_vpp_mv (I, then
Q), amp_err_pct, thd_pct (I, then Q), quad_err_deg, settle_ms,
overshoot_pct (with --t-step), start_peak_pct, idd_ua, v1_dc_mv, kick_mv
(with a cmp column), spur_dbc (with --spur). The settled figures come from
the last `--cycles` + 1 periods of I before --t-step (or --t-end); settle
and start_peak from --t-en; overshoot from --t-step to --t-end. settle,
overshoot, start_peak and spur are the worse of I and Q. With --f0, every
figure but f_khz is nan unless f is within 2% (`--f-tol-pct`). A figure
that cannot be computed prints as nan with a `# name: why` line on stderr,
and the exit status is 1 unless --allow-missing names it; an unreadable
file exits 2 with nothing printed. The full description is the docstring
of `measure/osc.py`.

# quadsine

quadsine is a hard macro on IHP SG13G2: the amplitude-regulated
quadrature sine source for the lock-in demodulator of a bioimpedance
analyser. It delivers a 200 mVpp differential I and Q pair, tunable from
2 kHz to 200 kHz by an exponential control voltage, from one 1.08 to 1.32 V
supply over -20 to 85 C, with power-down and a defined wake-up.

A 4OTA2C loop of source-degenerated weak-inversion OTAs on cap_cmim
oscillates; a start OTA and a damping OTA, steered by the PI controller,
set its net loss. An npn13G2 exponential converter makes the tuning
current Itune that biases every OTA and the PI, so the loop dynamics
scale with frequency. A maxima-sampling detector (a comparator on V2's
zero crossings, buffered track/holds of V1's maximum and minimum) gives
one amplitude sample per half cycle, compared with VREF (1 V/V) in an
OTA-C PI loop. A beta multiplier biases the fixed blocks; a SystemVerilog
sequencer holds the loop in reset for 64 clocks after enable and raises
READY 32768 clocks later.

A release gate keeps the loop in reset until the integrating nodes'
common mode has come up, which at the bottom of the range takes longer
than the sequencer's count (0.16 ms after EN at 2 kHz, typical corner).

At the fast, hot corner the loop starts later at the bottom of the
range: at 2.15 kHz it is within 1.8% of VREF over the 4 periods before
READY (`make ready2k`, doc/ready2k.md).

```
          VTUNE                      VREF        CLK   EN
            |                          |          |     |
       +----v-----+  Itune copies  +---v----+  +--v-----v--+
  EN ->|  expvi   |--------------->|   pi   |<-| sequencer |--> READY
       | npn13G2  |---+----+       | OTA-C  |  | (SV)      |
       +----^-----+   |    |       +---+----+  +-----------+
            | Iref    |    |     VCTL  |  RST
       +----+-----+   v    v           v
  EN ->|   bias   | +-----------------------------+
       | beta-mult| |            taco             |--> OUTI_P/N (V1)
       +----------+ | 2 x ota (integrators) + C   |--> OUTQ_P/N (V2)
                    | lossctl (start + damp OTAs) |
                    +-----+-----------------+-----+
                      V1  |                 | V2
                    +-----v-----------------v-----+
                    | detector: zero-cross cmp on |
                    | V2, T/H of V1's max and min |--> held Vpp --> pi
                    +-----------------------------+
```

## Results

Figures from `signoff run signoff/quadsine.toml` in the clean-clone run
of .ci/run at commit ca5b6ee, on the schematic (transistors; the
detector's schematic without wire loads inside the whole circuit), the
model row from the real-number model. The full table with every corner
is written into build/signoff/quadsine/spec/table.md. The drawn detector
alone passes its own sign-off (`signoff run signoff/detector.toml`: zero
DRC errors, an LVS match, held Vpp within 0.55, 0.33 and 1.44% of the
input's at tt, ss_cold and ff_hot, extracted).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| amplitude at 20 kHz, mVpp | 184 to 216 | 200.6 | 197.8 | 204.0 |
| amplitude at 200 kHz, mVpp | 184 to 216 | 199.5 | 195.6 | 203.5 |
| THD at 20 kHz, % | at most 1.5 | 0.068 | 0.118 | 0.117 |
| quadrature error at 20 kHz, deg | at most 3 | 0.008 | 0.006 | 0.041 |
| EN to within 5%, 20 kHz, ms | at most 2 | 0.70 | 0.31 | 0.48 |
| overshoot after a 5% VREF step, 20 kHz, % | at most 20 | 1.3 | 2.3 | 2.9 |
| overshoot after a 5% VREF step, 200 kHz, % | at most 20 | 3.6 | 3.4 | 5.5 |
| supply current at 200 kHz, uA | at most 100 (tt) | 84.7 |  |  |
| power-down current, nA | at most 200 | 4.54 | 0.70 | 149.41 |
| spur with 50 mVpp of 1 MHz on VDD, dBc | at most -40 (tt) | -46.5 |  |  |
| f at VTUNE 0.1 V, kHz | at most 2 | 0.0363 | 0.0155 | 0.692 |
| f at VTUNE 1.0 V, kHz | at least 200 | 334 | 247 | 444 |
| least HBT Vce at VTUNE 1.0 V, mV | at least 300 | 679 | 545 | 571 |
| least phase margin of the local loops, deg | at least 45 | 59.4 | 63.7 | 55.4 |
| bias start-up to 90%, us | at most 20 | 0.09 | 0.11 | 0.25 |
| model against transistors, settling, % (model) | at most 20 (tt) | 0.79 |  |  |
| amplitude at 20 kHz, 8 mismatch samples, mVpp | 184 to 216 | 196.5 to 208.2 | | |
| THD at 20 kHz, 8 mismatch samples, % | at most 1.5 | 0.13 to 0.67 | | |
| quadrature error at 20 kHz, 8 mismatch samples, deg | at most 3 | 0.02 to 0.32 | | |
| EN to within 5%, 20 kHz, 8 mismatch samples, ms | at most 2 | 0.30 to 0.81 | | |
| amplitude at 200 kHz, 8 mismatch samples, mVpp | 184 to 216 | 194.9 to 205.5 | | |

The start at the bottom of the range, read before READY, runs outside CI
(`make ready2k`, about three hours of one core a corner; doc/ready2k.md,
runs of commit 22ed906):

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f of the start run before READY, kHz | 2 to 2.2 (bench) | 2.061 | 2.068 | 2.155 |
| amplitude error over the 4 periods before READY, % | at most 8 (project row) | 0.70 | 2.10 | 1.80 |

The whole circuit from EN at tt, 20 kHz, with the 5% VREF step 40
periods after release (doc/wake_tt.png, from the osc20k final run at tt
of the CI run of commit c885d38; `make plots` remakes it from the run
that `make main` leaves):

![wake-up at tt](doc/wake_tt.png)

Every row not met and every part not built yet is listed in
signoff/pending with its reason and best figure.

## Two commands

Set-up and the main job (the whole circuit at 20 kHz, typical corner):

    make main

It prints the osc20k figures and writes the wake-up plot to
build/plots/wake_tt.png; `make plots` remakes doc/wake_tt.png from the
same run.

The tests (measurements, sequencer, planted faults):

    make test

Both install what they need first (scripts/setup.sh: the Python packages
numpy, scipy, pytest and matplotlib; patch and make from Debian if they
are missing).

## Sign-off

The project needs the `signoff` command (the project's sign-off tool,
installed on the machine). CI runs `signoff run` on each configuration in
signoff/ and prints signoff/pending, the list of every row and part not
met or not built yet, each with its reason and best figure. The last line
of a run is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that all that failed is on the pending list. Row start_2k, whose
runs to READY take about three hours of one core each, is in
long/quadsine_ready.toml, outside CI: `make ready2k` runs it with
`signoff sim` and records its figures in doc/ready2k.md.

Things the benches do that a reader must know:
- The bench's clock is a pulse of 72 periods of 1 MHz from EN (RST needs
  66), then low, so READY (33 ms later) is never reached in a transistor
  run; the sequencer's own bench in Icarus judges READY's count.
- The ripple bench (50 mVpp of 1 MHz in series with VDD) stands for the
  logic's supply noise, since the clock is held in the transistor runs.
  Sampled once a cycle, 1 MHz aliases to a beat of the amplitude at
  1 MHz - 50 f0, which falls wherever the trim leaves f0. The run ends 60
  periods after release and prints spur_dbc and beat_pct (the envelope's
  swing, +-%) over its last 41 periods. A second run with the beat at the
  amplitude loop's crossover is not in the bench (doc/design-notes.md,
  D45).
- The pd bench reads the supply current of each block through a copy of
  taco and quadsine with a 0 V source in each block's supply
  (benches/supply_probe.py, made by `make all`).
- VTUNE is set by trim trials, runs that read f once the amplitude has
  settled. Trials take RST from a source and run without d_cosim
  (benches/seq_trial.sp), with the same transistors as the final run,
  which runs the sequencer in d_cosim. The final runs take the VTUNE that
  the trials found at each corner and for each mismatch sample by its
  seed (benches/osc.py, VTUNE_TRIM and VTUNE_SAMPLE); a run with none on
  record is trimmed first, so after a change of circuit the entries are
  found anew by trials (the final run's deck holds the VTUNE they
  computed). At the typical corner's first guess the samples' f lay 12%
  below to 8% above the typical f (CI run of commit 22ed906). No
  amplitude is printed unless the final run's f is within 2% of the
  target.
- Every simulation runs with reltol 1e-4 and abstol 1e-11 (10 pA), and
  with gear but for the two runs at the bottom of the range below.
  With ngspice's default abstol the whole-circuit runs stopped with
  'timestep too small' at the detector's comparator edges; with 1e-11
  one to three of about 50 runs still stop, and with 1e-10 nearly every
  run stopped (D44, D46, D52). A stop is one Newton step that diverges at
  a fast or regenerative event, after which ngspice's OSDI models start
  every retry from the diverged values (D56).
  The largest step is a 200th of the period and at most 0.1 us: with
  0.5 us at 20 kHz, or 50 ns at 200 kHz, runs still stopped (D37, D46).
  A transient that stops is run again once, with a largest step of 40 ns
  (12.5 ns at 200 kHz); the bench prints each stop, and the sign-off takes
  such a run as giving no value.
- The osc2k bench (long/quadsine_ready.toml, outside CI) runs the whole
  circuit from EN to READY (66 + 32768 clocks of 1 MHz) at a VTUNE set
  for each corner in benches/osc.py, with RST from a source falling 66
  us after EN and no clock. It prints f_start_khz and start_err_pct, the
  worst error of the peak-to-peak amplitude against VREF, both over the 4
  periods before READY, and fails a run whose f lies outside 2 to 2.2
  kHz (the exponential law from the 20 kHz guess ran 11% and 8% low at
  ss_cold and ff_hot, D57). It runs in backward Euler (maxord = 1): in
  gear its slow starts stopped at 0.1 us and at 40 ns (D54, D56).
  `make ready2k` runs it at the three corners and writes doc/ready2k.md.
- At VTUNE 0.1 V the tune bench reads f over 0.2 ms from the analog RST's
  fall, which waits for the release gate, in a run of 20 ms after the
  sequencer's release, in backward Euler as osc2k, with RST from a
  source and a largest step of 1 us (f is under 1 kHz there).
- Trials end 16 periods after release at 20 kHz (24 at 200 kHz) and read
  f over their last 6; the final run steps VREF 40 periods after release
  at 20 kHz and 60 at 200 kHz, and its settled figures take the 20 cycles
  before the step. A mismatch sample's run has no step and ends 30
  periods after release at 20 kHz and 50 at 200 kHz; its settled figures
  take the last 10 cycles.
- Each ngspice run prints its accepted timepoints, and CI prints them with
  each bench's time (scripts/bench_times.py). In the clean-clone run of
  .ci/run on 8 cores at commit ca5b6ee (82 minutes in all, 593 minutes of
  user time) an osc20k bench at tt took 56,003 accepted timepoints (1,341
  s), a mismatch sample's 34,600 to 34,950, an osc200k bench 47,812 and
  its samples 35,643 to 35,915, the ripple bench 82,288 (2,514 s, the
  longest) and a tune bench about 38,000. CI must finish within 120
  minutes. A start run to READY (`make ready2k` at commit 22ed906, three
  corners at once beside a whole .ci/run) took 459,319, 459,556 and
  422,612 accepted timepoints at tt, ss_cold and ff_hot, about 3.3
  hours of one core each.

## Layout of the repository

circuits/ (one block a file), benches/ (ngspice decks and the command
benches' driver), measure/ (Python measurements and their tests), rtl/
(the sequencer), tb/ (its Icarus bench), flow/ (the sequencer through the
kit's OpenROAD flow), signoff/ (quadsine.toml for the whole macro,
detector.toml for the detector alone, the locked limits copies, pending),
tests/ (cases, fixtures, planted faults), doc/ (datasheet, blocks, design
notes, review table, plots).

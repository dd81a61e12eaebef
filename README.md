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

The oscillator does not start at the bottom of the tuning range. At 2 kHz
the sequencer releases the loop before the tuning current has brought the
integrating nodes to their common mode, the amplitude detector then reads
no error, and the outputs stay below 1 mVpp. It starts from about 5 kHz
at the typical corner, 6 kHz at the slow, cold corner and 7 kHz at the
fast, hot corner (doc/design-notes.md, D54; row start_2k is listed in
signoff/pending).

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
of .ci/run at commit 4e40eab, on the schematic (transistors; the
detector's schematic without wire loads inside the whole circuit), the
model row from the real-number model. The full table with every corner
is written into build/signoff/quadsine/spec/table.md. The drawn detector
alone passes its own sign-off (`signoff run signoff/detector.toml`: zero
DRC errors, an LVS match, held Vpp within 0.55, 0.33 and 1.44% of the
input's at tt, ss_cold and ff_hot, extracted).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| amplitude at 20 kHz, mVpp | 184 to 216 | 200.4 | void (stop) | 203.3 |
| amplitude at 200 kHz, mVpp | 184 to 216 | 199.7 | 195.7 | 203.2 |
| THD at 20 kHz, % | at most 1.5 | 0.070 | void (stop) | 0.183 |
| quadrature error at 20 kHz, deg | at most 3 | 0.018 | void (stop) | 0.74 |
| EN to within 5%, 20 kHz, ms | at most 2 | 0.70 | void (stop) | 0.61 |
| overshoot after a 5% VREF step, 20 kHz, % | at most 20 | 1.3 | void (stop) | 4.1 |
| overshoot after a 5% VREF step, 200 kHz, % | at most 20 | 3.6 | 3.3 | 5.5 |
| supply current at 200 kHz, uA | at most 100 (tt) | 83.9 | | |
| power-down current, nA | at most 200 | 4.38 | 0.69 | 140.67 |
| spur with 50 mVpp of 1 MHz on VDD, dBc | at most -40 (tt) | -46.3 | | |
| f at VTUNE 0.1 V, kHz | at most 2 | 0.000512 | 0.000422 | 0.409 |
| f at VTUNE 1.0 V, kHz | at least 200 | 336 | 248 | 447 |
| least HBT Vce at VTUNE 1.0 V, mV | at least 300 | 679 | 545 | 571 |
| least phase margin of the local loops, deg | at least 45 | 59.4 | 63.7 | 55.4 |
| bias start-up to 90%, us | at most 20 | 0.09 | 0.11 | 0.25 |
| model against transistors, settling, % (model) | at most 20 (tt) | 0.62 | | |
| amplitude error at the VTUNE of 2 kHz, 10 ms after EN, % | at most 8 (project row) | 99.94 | void (stop) | 99.998 |
| amplitude at 20 kHz, 8 mismatch samples, mVpp | 184 to 216 | 194.7 to 205.8 | | |
| THD at 20 kHz, 8 mismatch samples, % | at most 1.5 | 0.13 to 0.81 | | |
| quadrature error at 20 kHz, 8 mismatch samples, deg | at most 3 | 0.03 to 0.37 | | |
| EN to within 5%, 20 kHz, 8 mismatch samples, ms | at most 2 | 0.62 to 0.81 | | |
| amplitude at 200 kHz, 8 mismatch samples, mVpp | 184 to 216 | 194.4 to 204.3 (sample 2 void, stop) | | |

"void (stop)": the run reported an ngspice stop ('timestep too small'),
and the sign-off gives such a run no value even where its rerun at a
smaller step finished (doc/design-notes.md, D52); those rows are in
signoff/pending. The CI run took 89 minutes on 8 cores, other simulations
sharing the cores for its first 35 minutes; the osc2k bench at ss_cold,
whose first run stopped and whose rerun took 31 minutes, ended last.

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
means that all that failed is on the pending list.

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
- VTUNE is trimmed to the target frequency by trial runs that read f once
  the amplitude has settled; trials take RST from a source and run
  without d_cosim (benches/seq_trial.sp), with the same transistors as
  the final run. No amplitude is printed unless the final run's f is
  within 2% of the target.
- Every simulation runs with gear, reltol 1e-4 and abstol 1e-11 (10 pA).
  With ngspice's default abstol the whole-circuit runs stopped with
  'timestep too small' at the detector's comparator edges; with 1e-11
  two of about 50 runs still stop just after EN, and with 1e-10 nearly
  every run stopped (D44, D46, D52).
  The largest step is a 200th of the period and at most 0.1 us: with
  0.5 us at 20 kHz, or 50 ns at 200 kHz, runs still stopped (D37, D46).
  A transient that stops is run again once, with a largest step of 40 ns
  (12.5 ns at 200 kHz); the bench prints each stop, and the sign-off takes
  such a run as giving no value.
- The osc2k bench runs the whole circuit from EN at the VTUNE that the
  exponential law gives for 2 kHz from the 20 kHz guess, with no trim,
  RST from a source falling 66 us after EN (as the sequencer at 1 MHz)
  and no clock, and prints start_err_pct, the worst error of the
  peak-to-peak amplitude against VREF over the 4 periods before 10 ms
  after EN.
- Trials end 16 periods after release at 20 kHz (24 at 200 kHz) and read
  f over their last 6; the final run steps VREF 40 periods after release
  at 20 kHz and 60 at 200 kHz.
- Each ngspice run prints its accepted timepoints, and CI prints them with
  each bench's time (scripts/bench_times.py). In the clean-clone run of
  .ci/run on 8 cores at commit 4e40eab an osc20k bench at tt took 70,743
  accepted timepoints, an osc200k bench 62,796 and an osc2k bench 100,868.

## Layout of the repository

circuits/ (one block a file), benches/ (ngspice decks and the command
benches' driver), measure/ (Python measurements and their tests), rtl/
(the sequencer), tb/ (its Icarus bench), flow/ (the sequencer through the
kit's OpenROAD flow), signoff/ (quadsine.toml for the whole macro,
detector.toml for the detector alone, the locked limits copies, pending),
tests/ (cases, fixtures, planted faults), doc/ (datasheet, blocks, design
notes, review table, plots).

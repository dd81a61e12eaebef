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

Figures from the schematic (transistors, estimated wire loads; the
detector is not drawn yet), from `signoff run signoff/quadsine.toml` in
the clean-clone run of .ci/run at commit 8870210 unless a row names
another run. The full table with every corner is
written into build/signoff/quadsine/spec/table.md.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| amplitude at 20 kHz, mVpp | 184 to 216 | 199.5 | 195.9 | 203.6 |
| amplitude at 200 kHz, mVpp | 184 to 216 | 199.9 | 194.1 | 203.4 |
| THD at 20 kHz, % | at most 1.5 | 0.076 | 0.153 | 0.198 |
| quadrature error at 20 kHz, deg | at most 3 | 0.011 | 0.0002 | 0.76 |
| EN to within 5%, 20 kHz, ms | at most 2 | 0.26 | 0.44 | 0.42 |
| overshoot after a 5% VREF step, 20 / 200 kHz, % | at most 20 | 2.9 / 4.4 | 0.8 / 3.2 | 1.5 / 4.0 |
| supply current at 200 kHz, uA | at most 100 (tt) | 82.0 | | |
| power-down current, nA | at most 200 | 4.81, 4.56 | 0.57, 0.34 | 189.9, 189.8 |
| spur with 50 mVpp of 1 MHz on VDD, dBc | at most -40 (tt) | -41.9 | | |
| f at VTUNE 0.1 V, kHz | at most 2 | 0.00033 | 0.00021 | 0.50 |
| f at VTUNE 1.0 V, kHz | at least 200 | 349 | 258 | 461 |
| least HBT Vce at VTUNE 1.0 V, mV | at least 300 | 679 | 545 | 571 |
| amplitude at 20 kHz, 8 mismatch samples, mVpp | 184 to 216 | 180.2 to 216.0 (sample 4 under; sample 5 void) | | |
| THD / quadrature / settling at 20 kHz, 8 mismatch samples | 1.5% / 3 deg / 2 ms | at most 1.48% / 0.35 deg / 0.62 ms (sample 5 void) | | |
| amplitude at 200 kHz, 8 mismatch samples, mVpp | 184 to 216 | 179.9 to 216.04 (samples 4 and 3 outside) | | |

"void": mismatch sample 5's trim trial stopped with 'timestep too small'
(doc/design-notes.md, D37); its rerun and its final run finished
(202.1 and 200.7 mVpp, THD 1.23%, 0.11 deg, 0.66 ms), but the sign-off
voids a run whose output reports a stop, so those rows stay listed.

The whole circuit from EN at tt, 20 kHz, with the 5% VREF step 40
periods after release (doc/wake_tt.png, from the osc20k final run at tt
of the CI run of commit 8870210; `make main` remakes it):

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
  1 MHz - 50 f0, which falls wherever the trim leaves f0; a second run
  puts the ripple at 50 f0 + f0/17.5, so the beat falls at the amplitude
  loop's crossover. Each run prints spur_dbc and beat_pct (the
  envelope's swing, +-%), and the row holds both.
- The pd bench reads the supply current of each block through a copy of
  taco and quadsine with a 0 V source in each block's supply
  (benches/supply_probe.py, made by `make all`).
- VTUNE is trimmed to the target frequency by trial runs that read f once
  the amplitude has settled; trials take RST from a source and run
  without d_cosim (benches/seq_trial.sp), with the same transistors as
  the final run. No amplitude is printed unless the final run's f is
  within 2% of the target.
- The largest step is a 100th of the period and at most 0.1 us: with
  0.5 us, ngspice stopped with 'timestep too small' in 11 of 16 scratch
  runs of the first 100 us (doc/design-notes.md, D37), and 6 of 16 with
  the 1 pF on Q1's base line (D39). Every stop seen falls on a logic
  transition; logic behind a supply header made them frequent (D6, D43). A transient that
  still stops is run again with a largest step of 40 ns; the bench prints
  each stop, and the sign-off takes such a run as giving no value.
- Trials end 16 periods after release at 20 kHz (24 at 200 kHz) and read
  f over their last 6; the final run steps VREF 40 periods after release.
- Each ngspice run prints its accepted timepoints, and CI prints them with
  each bench's time (scripts/bench_times.py). In the clean-clone run of
  .ci/run on 8 cores at commit 8870210 the whole run took 45 minutes
  (the sign-off's spec check 2,676 s); an osc20k bench at tt took 69,724
  accepted timepoints, the ripple bench 82,742.

## Layout of the repository

circuits/ (one block a file), benches/ (ngspice decks and the command
benches' driver), measure/ (Python measurements and their tests), rtl/
(the sequencer), tb/ (its Icarus bench), flow/ (the sequencer through the
kit's OpenROAD flow), signoff/ (quadsine.toml for the whole macro,
detector.toml for the detector alone, the locked limits copies, pending),
tests/ (cases, fixtures, planted faults), doc/ (datasheet, blocks, design
notes, review table, plots).

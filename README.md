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

| figure | value | run (schematic) |
|---|---|---|
| wake-up and regulation | oscillates from the 20 mV kick and regulates, but at 128 mVpp instead of 200 (settled within 5% 0.94 ms after EN, first peak 24% over) | whole circuit at tt, 27 kHz (VTUNE 0.64 V, not trimmed), benches/quadsine_tb.sp written by benches/osc.py, 2.2 ms; plot doc/wake_tt.png |
| supply current | 52 uA at about 20 kHz | the same kind of run, tt |
| power-down current | 172 nA at ff_hot, 9.4 nA at tt, but 1454 nA at ss_cold (row: 200) | pd bench in `signoff run signoff/quadsine.toml` (CI) |
| Gm of the integrator OTA | 18.6 uS per uA of Itune, proportional within 2% from 5 nA to 0.5 uA; 14% compression at 100 mV | OTA DC sweep, tt |
| VREF to refh - refl | 99.7, 98.8, 100.7 mV for 200 mV | pi DC, tt, ss_cold, ff_hot |
| bias_ok on a 10 ms supply ramp | trips at 0.68, 0.79, 0.58 V | bias cell alone, tt, ss_cold, ff_hot |
| sequencer | rst falls on clock 66 after EN_INT, READY on 32834; no unknown output | `bash tb/run_reset.sh` (Icarus) |
| sequencer through the kit's flow | 0 routing violations, setup slack 499.1 ns, hold slack 0.142 ns (slow and fast corners, 5% derate) | `bash flow/run.sh` |

No transistor row of the specification is met yet: every one is listed in
signoff/pending with its reason and best figure. The first-cut runs above
other than the sign-off's were made in a scratch folder with the committed
circuits and bench (design-notes D6, D11 say why the sign-off's own runs
do not finish yet: a whole-circuit run takes about 12 minutes, and CI
stops each at 3).

Every figure above comes from the schematic (transistors, no layout yet)
and names the run that made it. The full table with every corner is
written by the sign-off run into build/signoff/quadsine/spec/table.md.

## Two commands

Set-up and the main job (the whole circuit at 20 kHz, typical corner):

    make main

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

Two things the benches do that a reader must know:
- CLK is held low by the benches from 20 us after RST falls, so READY
  (33 ms later) is never reached in a transistor run; the sequencer's own
  bench in Icarus judges READY's count.
- The ripple bench (50 mVpp of 1 MHz in series with VDD) stands for the
  logic's supply noise, since the clock is held in the transistor runs.

## Layout of the repository

circuits/ (one block a file), benches/ (ngspice decks and the command
benches' driver), measure/ (Python measurements and their tests), rtl/
(the sequencer), tb/ (its Icarus bench), flow/ (the sequencer through the
kit's OpenROAD flow), signoff/ (configuration, locked limits copy,
pending), tests/ (cases, fixtures, planted faults), doc/ (datasheet,
design notes, review table, plots).

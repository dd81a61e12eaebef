# quadsine datasheet (schematic)

Amplitude-regulated quadrature sine source, IHP SG13G2. Every figure below
names its run and comes from the schematic (transistors, estimated wire
loads, no layout). The sign-off's own table, with every corner, is written
by `signoff run signoff/quadsine.toml` into
build/signoff/quadsine/spec/table.md.

## Pins

| pin | direction | type | range |
|---|---|---|---|
| VDD, VSS | supply | power | 1.08 to 1.32 V |
| EN | in | digital, asynchronous | 0: power-down; 1: on (with bias_ok, EN_INT) |
| CLK | in | digital | 1 MHz nominal; stopped at the pin in power-down |
| VTUNE | in | analog | 0.1 to 1.0 V; frequency exponential in VTUNE |
| VREF | in | analog, referred to VSS | 200 mV nominal; Vpp = VREF |
| OUTI_P/N, OUTQ_P/N | out | analog | V1 and V2, 200 mVpp differential; 0.5 pF each; at VSS in power-down |
| READY | out | digital | high 32768 clocks after RST ends |

Default conditions: 1.2 V, 27 C, typical models, 0.5 pF on each output,
inputs through the benches' source impedances (benches/quadsine_tb.sp).

## Parameters

Schematic figures from `signoff run signoff/quadsine.toml` (clean-clone
run of .ci/run, commit d94b803) at each corner where a row holds at every
corner; a row that is not met at a corner says so. The sign-off's table
with every corner is build/signoff/quadsine/spec/table.md.

| parameter | limit | figure | corners |
|---|---|---|---|
| differential amplitude, 20 kHz | 184 to 216 mVpp | 200.4 (tt), 197.8 (ss_cold), 203.3 (ff_hot) | all |
| differential amplitude, 200 kHz | 184 to 216 mVpp | no counted figure: the runs settled after their window opened (tt, ff_hot) or reported an ngspice stop (ss_cold); 198.8 to 208.3 over 7 mismatch samples | all |
| THD, 20 kHz | at most 1.5% | 0.070 (tt), 0.117 (ss_cold), 0.183 (ff_hot); at most 0.81% over the mismatch samples with a figure | all |
| quadrature error, 20 kHz | at most 3 deg | 0.017 (tt), 0.006 (ss_cold), 0.74 (ff_hot) | all |
| EN to within 5% of the final amplitude, 20 kHz | at most 2 ms | 0.70 (tt), 0.31 (ss_cold), 0.61 (ff_hot) | all |
| supply current, 20 kHz | | 55.0 (tt), 43.9 (ss_cold), 71.8 (ff_hot) uA | osc20k |
| power-down current | at most 200 nA | 4.37, 3.12 (tt), 0.69, 0.39 (ss_cold), 140.6, 139.6 (ff_hot) | all, after a 5 us and a 1 ms ramp |
| power-down current by block, ff_hot | | detector 32.3, OTAs 35.9, PI 11.8, bias 11.0, expvi 3.9, lossctl 3.0, the rest 41.7 nA | pd bench, 1 ms ramp |
| spur, 50 mVpp of 1 MHz on VDD | at most -40 dBc | no value: the spur window opened before the run had settled (design-notes D45) | tt |
| integrator Gm per Itune | | 15.1 uS/uA at tt; within 0.8, 2.3 and 1.7% from 5 nA to 1 uA at tt, ss_cold, ff_hot | ota bench |
| integrator output offset | project row, at most 2 mV sigma | 1.2 mV sigma over 8 samples at tt | ota bench |
| PI null against VREF | project row, within 2% | -0.60 / -1.55 / +0.38% (worst of 2, 20, 200 kHz) | pi bench, tt / ss_cold / ff_hot |
| detector held-Vpp error, 200 kHz alone | at most 2% | 0.35 / 0.18 / 1.27% | det bench, tt / ss_cold / ff_hot |

Rows not met or not yet measured by the sign-off, and why, are listed in
signoff/pending.

## Plot

doc/wake_tt.png: V1, V2 and V1's peak-to-peak per cycle from EN, whole
circuit at tt (schematic); made by doc/plot_wake.py from the record of
the osc20k final run at tt of the CI run of commit d94b803 (`make plots`
remakes it from the run that `make main` leaves).

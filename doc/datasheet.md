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

Schematic figures from `signoff run signoff/quadsine.toml` (clean-clone run of
.ci/run, commit 8870210), worst of
the three corners where a row holds at every corner; a row that is not met
at a corner says so. The sign-off's table with every corner is
build/signoff/quadsine/spec/table.md.

| parameter | limit | figure | corners |
|---|---|---|---|
| differential amplitude, 20 kHz | 184 to 216 mVpp | 199.5 (tt), 195.9 (ss_cold), 203.6 (ff_hot) | all |
| differential amplitude, 200 kHz | 184 to 216 mVpp | 199.9 (tt), 194.1 (ss_cold), 203.4 (ff_hot) | all |
| THD, 20 kHz | at most 1.5% | 0.076 (tt), 0.153 (ss_cold), 0.198 (ff_hot) | all |
| quadrature error, 20 kHz | at most 3 deg | 0.011 (tt), 0.0002 (ss_cold), 0.76 (ff_hot) | all |
| EN to within 5% of the final amplitude, 20 kHz | at most 2 ms | 0.26 (tt), 0.44 (ss_cold), 0.42 (ff_hot) | all |
| supply current, 200 kHz | at most 100 uA | 82.0 | tt |
| power-down current | at most 200 nA | 4.81, 4.56 (tt), 0.57, 0.34 (ss_cold), 189.9, 189.8 (ff_hot) | all, after a 5 us and a 1 ms ramp |
| spur, 50 mVpp of 1 MHz on VDD | at most -40 dBc | -41.9 | tt |
| integrator Gm per Itune | | 15.2 uS/uA at tt; within 0.9, 2.9 and 0.7% from 5 nA to 1 uA at tt, ss_cold, ff_hot | ota bench |
| PI null against VREF | project row, within 2% | -0.62 / -1.95 / +0.45% | pi bench, tt / ss_cold / ff_hot |
| detector held-Vpp error, 200 kHz alone | at most 2% | 0.33 / 0.01 / 1.27% | det bench, tt / ss_cold / ff_hot |

Rows not yet measured by the sign-off, and why, are listed in
signoff/pending.

## Plot

doc/wake_tt.png: V1, V2 and V1's peak-to-peak per cycle from EN, whole
circuit at tt (schematic); made by doc/plot_wake.py from the record of
that run (`make main` remakes it from the osc20k bench's final run).

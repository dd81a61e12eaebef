# quadsine datasheet (first cut, schematic)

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

| parameter | limit | figure | run |
|---|---|---|---|
| differential amplitude, 20 kHz | 184 to 216 mVpp | 128 mVpp (at 27 kHz, untrimmed) | whole circuit, tt, 2.2 ms (doc/wake_tt.png) |
| settling from EN to 5% | at most 2 ms | 0.94 ms (to its own 128 mVpp) | the same run |
| first envelope peak over final | project goal 20% | 24% | the same run |
| supply current | at most 100 uA at 200 kHz | 52 uA at about 20 kHz | the same run |
| power-down current | at most 200 nA | 172 nA at ff_hot, 9.4 nA at tt, 1454 nA at ss_cold | pd bench in `signoff run signoff/quadsine.toml` (CI) |
| held-Vpp error of the detector | (budget 1% of 200 mV) | -0.42 mV | benches/detector_tb.sp at tt |
| detector supply | (budget 14 uA) | 20.4 uA with its 2 uA bias input | benches/detector_tb.sp at tt |
| integrator Gm per unit of Itune | proportional | 18.6 uS/uA, within 2% from 5 nA to 0.5 uA | OTA DC sweep, tt |
| bias_ok trip on a 10 ms ramp | above the analog's need | 0.68 / 0.79 / 0.58 V | bias cell alone, tt / ss_cold / ff_hot |
| converter HBT Vce at VTUNE = 1.0 V | at least 300 mV | 269 mV (Q1) | expvi DC sweep, tt, ss_cold, ff_hot |

Rows not yet measured by the sign-off, and why, are listed in
signoff/pending.

## Plot

doc/wake_tt.png: V1, V2 and V1's peak-to-peak per cycle from EN, whole
circuit at tt (schematic); made by doc/plot_wake.py from the record of
that run (`make main` remakes it from the osc20k bench's final run).

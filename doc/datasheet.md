# quadsine datasheet

Amplitude-regulated quadrature sine source, IHP SG13G2. Every figure below
names its run and its view: the whole circuit's schematic (transistors,
the detector's schematic without wire loads), the drawn detector
extracted, or the real-number model. The sign-off's own table, with every corner, is written
by `signoff run signoff/quadsine.toml` into
build/signoff/quadsine/spec/table.md.

## Pins

| pin | direction | type | range |
|---|---|---|---|
| VDD, VSS | supply | power | 1.08 to 1.32 V |
| EN | in | digital, asynchronous | 0: power-down; 1: on (with bias_ok, EN_INT) |
| CLK | in | digital | 1 MHz nominal; stopped at the pin in power-down |
| VTUNE | in | analog | 0.1 to 1.0 V; frequency exponential in VTUNE. VTUNE feeds the converter's divider into the HBT bases, on and in power-down, so its source must be low-impedance; the tuning figures hold with 1 kOhm |
| VREF | in | analog, referred to VSS | 200 mV nominal; Vpp = VREF |
| OUTI_P/N, OUTQ_P/N | out | analog | V1 and V2, 200 mVpp differential; 0.5 pF each; at VSS in power-down |
| READY | out | digital | high 32768 clocks after RST ends |

After EN the sequencer holds RST for 66 clocks and raises READY 32768
clocks after RST ends. The loop is released when RST ends or, at the bottom
of the range, once the integrating nodes' common mode has come up (0.16 ms
after EN at 2 kHz, typical corner). At the fast, hot corner the loop starts
later at the bottom of the range.

Default conditions: 1.2 V, 27 C, typical models, 0.5 pF on each output,
VDD through 1 Ohm, EN, VTUNE and VREF each through 1 kOhm, and CLK
through 100 Ohm.

## Parameters

Figures from `signoff run signoff/quadsine.toml` in the clean-clone run
of .ci/run at commit ca5b6ee, on the schematic, except the model row
(real-number model against the transistors). The sign-off's table with every corner is
build/signoff/quadsine/spec/table.md.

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
| passive area (cap_cmim and rsil), um2 | project goal at most 31,000 | 36,155 | | |

The start at the bottom of the range, read before READY (`make
ready2k`, outside CI; doc/ready2k.md, runs of commit 22ed906):

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f of the start run before READY, kHz | 2 to 2.2 (bench) | 2.061 | 2.068 | 2.155 |
| amplitude error over the 4 periods before READY, % | at most 8 (project row) | 0.70 | 2.10 | 1.80 |

The detector alone, drawn and extracted (`signoff run
signoff/detector.toml`, same CI run): zero DRC errors, an LVS match, a
held Vpp within 0.55%, 0.33% and 1.44% of the input's at 200 kHz at tt,
ss_cold and ff_hot (at most 2%), 19,736 um2 of cell.

Rows not met or not yet measured by the sign-off, and why, are listed in
signoff/pending.

## Plots

doc/wake_tt.png: V1, V2 and V1's peak-to-peak per cycle from EN, whole
circuit at tt (schematic), from the osc20k final run at tt of the CI run
of commit c885d38 (doc/plot_wake.py; `make plots` remakes it from the run
that `make main` leaves). doc/detector_layout.png: the drawn detector
(doc/plot_layout.py from build/layout/detector.gds).

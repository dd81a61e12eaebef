# Review table

One line for each finding of the plan's design review (R1 to R11): the run
or row that shows it, its figure where it has run (from the schematic;
command and corner named), or the step that will run it.

| finding | what shows it | figure |
|---|---|---|
| R1 track/hold kicks V1 | detector: V1 reaches the holds only through PMOS followers (gate load about 10 fF, the same on V2); each hold is copied through an NMOS follower. osc20k prints kick_mv, thd_pct and quad_err_deg for I and Q apart (benches/osc.py through measure.osc) | not yet measured: no osc20k run has completed (signoff/pending) |
| R2 one held peak turns V1's offset into error | detector holds V1's maximum and minimum on both nodes; the PI compares (max - min) with VREF; osc20k prints v1_dc_mv | detector alone at tt, ideal 200 mVpp inputs: held-Vpp error -0.35 mV (scratch run, benches' sources); amp_20k_mc not yet run to the end |
| R3 PI preset at growth | pi: RST presets C_PI to a replica of ea at zero error through a T-switch; osc20k prints start_peak_pct (project row to come) | not yet measured |
| R4 leakage into C_PI at the low end | pi: integral path through a 1/128 current divider, T-switch with driven middle node, followers to the steering gates | pi bench at tt and ff_hot (pi_offset_mv) not built yet |
| R5 ripple row blind at 1 MHz | measure.spur_dbc masks only the carrier's lobe and harmonics 2 to 10 and adds the AM sideband; tests/test_measure_spur.py: a -35 dBc line at exactly 1 MHz next to 20 kHz reads -35 +- 0.5 dBc, a 500 Hz AM pair is found | tests pass (make test) |
| R6 no power-on reset | EN_INT = EN and bias_ok; sequencer cleared asynchronously; tb/run_reset.sh starts flops at random with EN high from t = 0: unknown_outputs = 0, failures = 0 (10 runs); the whole-circuit powerup runs (benches/osc.py powerup) are written, not yet a bench | seq_reset met (seq bench); powerup listed in signoff/pending |
| R7 d_cosim can't restart | osc, tune and ripple are command benches: each trial its own ngspice run with the same circuit text (benches/osc.py) | trials run as separate processes (signoff logs); no trial has completed yet |
| R8 VCM at VDD/2 leaves no headroom | taco: VCM from an NMOS-diode replica (about 0.23 V at tt); OTA tails keep 0.5 V at tt | ota bench at ss_cold (tail margin, Gm/Itune) not built yet; OTA DC sweep at tt: Gm 18.6 uS per uA of Itune, proportional within 2% from 5 nA to 0.5 uA |
| R9 logic spends the power-down budget | CLK NAND at the pin; sequencer behind a PMOS header; the pd bench runs the gate netlist (kit standard cells) | ipd 172 nA at ff_hot, 9.4 nA at tt, 1454 nA at ss_cold (pd bench in the sign-off run, schematic); open in signoff/pending |
| R10 passives did not fit | VREF through a V-I stage (48 kOhm of rsil), bias rsil 27 kOhm, C_PI 10 pF | passive_area bench not built yet |
| R11 CI would not finish | CLK held from 20 us after RST (bench integrators), two-trial VTUNE search, tune from the phase over part of a period; each bench's runs are timed (scripts/bench_times.py, printed by CI) | a whole-circuit run takes minutes (design-notes D11): not yet within 2.5 minutes |

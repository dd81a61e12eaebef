Design review
=============

Each finding of the plan's review (R1 to R11), of the review of the first
circuit (R12 to R17), of the review of the regulating loop (R18 to R22),
of the whole circuit at the bottom of the tuning range (R23) and of the
second review of the plan (S1, S2), with
its failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Figures are from the schematic and name their
run; "CI" is ``signoff run signoff/quadsine.toml`` as .ci/run calls it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R1
     - The track/hold kicks V1: 1 pF per side against 20 pF steps V1 by
       9.5 mV a cycle, THD about 2.7% on I only.
     - high
     - V1 reaches the holds only through PMOS followers (gate load about
       10 fF, the same on V2); each hold is copied through an NMOS
       follower.
     - osc20k prints kick_mv and THD of I and Q apart: kick_mv 0.117 mV at tt, 0.162 mV at ff_hot,
       thd_pct 0.072 and 0.065% (I, Q) at tt, 0.179 and 0.186% at ff_hot (osc20k, tt).
   * - R2
     - Holding one peak turns V1's offset into amplitude error, about 1%
       per mV.
     - high
     - Hold V1's maximum and minimum; the PI compares the held difference
       with VREF.
     - amp_20k_mc, amp_200k_mc (8 samples, CI); osc20k prints v1_dc_mv.
       The detector alone holds 200 mVpp at 200 kHz within 0.33, 0.01
       and 1.27% at tt, ss_cold and ff_hot (det bench,
       ``signoff sim signoff/detector.toml det``).
   * - R3
     - A PI preset in the growth state overshoots about 3x and settles in
       about 2.6 ms.
     - high
     - RST presets both plates of C_PI to the balance level (Geq about
       0); growth comes from the kick and the proportional path.
     - settle_20k at every corner, start_peak_pct: 0.26 ms at tt and 0.41 ms at ff_hot, first peak 3.6% and 0.01% over (osc20k, CI); not measured at ss_cold (D27).
   * - R4
     - At the low end the PI integrates nanoamps and leakage sets the
       amplitude.
     - medium
     - The integral path runs at Itune/48 into a floating C_PI with like
       copies on both plates; T-switches with driven middles; followers
       to the steering gates.
     - pi bench at the Itune of 2 kHz: null within -0.62, -1.95 and
       +0.45% of VREF at tt, ss_cold and ff_hot (pi bench). The leakage
       comparison at ff_hot is not run yet (listed).
   * - R5
     - The ripple row was blind at 1 MHz: a -30 dBc spur could pass.
     - high
     - spur_dbc masks only the carrier's lobe and harmonics 2 to 10 and
       adds the envelope's sidebands.
     - tests/test_measure_spur.py (a -35 dBc line at exactly 1 MHz reads
       -35 +- 0.5 dBc; a 500 Hz AM pair is found); ripple bench:
       -42.4 dBc at tt (CI).
   * - R6
     - No power-on reset: with EN tied high RST was skipped.
     - high
     - EN_INT = EN and bias_ok drives the analog enables and the
       sequencer's asynchronous clear.
     - tb/run_reset.sh (flops started at random, EN high from t = 0):
       unknown_outputs 0, failed checks 0 (seq bench, rows seq_reset and
       seq_reset_checks); the planted synchronous clear is caught. The
       whole-circuit supply ramps are not a bench yet (listed).
   * - R7
     - d_cosim cannot restart inside one ngspice run.
     - high
     - Each trial is its own ngspice run of the same transistors.
     - osc benches: every trial and final run in its own folder (CI logs).
   * - R8
     - VCM at VDD/2 leaves the OTAs no headroom at 1.08 V, -20 C.
     - medium
     - VCM from a dense NMOS diode replica, 0.35, 0.40, 0.30 V at tt,
       ss_cold, ff_hot.
     - ota bench, row ota_tail_margin: 288, 129, 458 mV at 1 uA of Itune
       (tt, ss_cold, ff_hot).
   * - R9
     - The logic alone spends the power-down budget; d_cosim hides it.
     - high
     - CLK NAND at the pin; sequencer behind a PMOS header; the pd bench
       runs the gate netlist of the kit's cells.
     - ipd at every corner after a fast and a slow supply ramp: 4.90 and 4.60 nA at tt, 194.0 and 193.7 nA at ff_hot; at ss_cold the bench's operating point no longer solves (listed, design-notes D31).
   * - R10
     - The passives did not fit the area.
     - medium
     - VREF through a V-I stage, bias resistor 35 kOhm, C_PI 10 pF.
     - The passive-area row is not built yet (listed).
   * - R11
     - CI would not finish in 30 minutes.
     - high
     - Superseded by R17.
     - See R17.
   * - R12
     - The PI's integral path nulled at 103 mV for 160 (tt), 27 mV
       (ss_cold), nowhere (ff_hot); the loop settled at 123 mVpp.
     - high
     - A floating C_PI whose plates are sunk by like copies of the two
       input loads and sourced by matched copies; a planted short copy
       chain (tests/faults/pi_short_copy_chain.patch) moves the null 9%
       and is caught by pi_null.
     - pi bench: null at -0.35, -0.33, -0.32% of VREF at the Itune of 2,
       20 and 200 kHz (tt, before the VCM change), -0.60 to -0.62% after
       it; amp_20k 199.5, 195.9, 203.6 mVpp and amp_200k 199.9, 194.1,
       203.4 mVpp at tt, ss_cold, ff_hot (CI, commit 8870210).
   * - R13
     - The PI's input pairs stood at 80 mV, 0.29x of their gm; tail
       mismatch moved the null 12x more.
     - medium
     - Each held extreme is compared with the nearer reference: every
       pair stands at about 44 mV.
     - amp_20k_mc and amp_200k_mc (CI). The PI's own offset under
       mismatch is 4.9 mV sigma at 20 kHz (pi bench, 8 samples, tt).
   * - R14
     - okn and okh float in power-down: 1,454 nA at ss_cold.
     - high
     - Minimum-L NMOS pull-downs on enb at okn and okh.
     - ipd after a 5 us and a 1 ms supply ramp: 4.81 and 4.56 nA at tt,
       0.57 and 0.34 nA at ss_cold, 189.9 and 189.8 nA at ff_hot (CI,
       commit 91359d7; Q1 as one Nx = 8 device, design-notes D34).
   * - R15
     - The integrator OTA is not source-degenerated: chord Gm 0.84 at
       100 mV peak, third harmonic 5.5%.
     - high
     - PMOS doublet with MOS degeneration biased from the tail; tail
       cascodes and leakage dummies for ff_hot (design-notes D33).
     - ota bench: chord 1.008, 0.992, 1.015; Gm per Itune within 0.9, 2.9
       and 0.7% over 5 nA to 1 uA at tt, ss_cold, ff_hot (CI, commit
       91359d7); thd_20k 0.075% at tt.
   * - R16
     - Q1's Vce is 267 to 291 mV (row 300).
     - medium
     - NMOS follower level shift on the PMOS follower's gate.
     - expvi bench: least Vce 534, 546, 421 mV over VTUNE 0.1 to 1.0 V;
       hbt_headroom (tune bench): 679, 545, 571 mV at tt, ss_cold, ff_hot (CI).
   * - R17
     - Whole-circuit runs did not finish; the trim missed 20 kHz.
     - high
     - Clock of 72 periods, no B-source in the bench, no time limit on a
       run, trials from a source-driven RST reading f once settled.
       CI over 120 minutes: final runs at the VTUNE the trims found, no
       trials; tune_lo without clock, 1 us step; samples end earlier
       (D58).
     - Accepted timepoints of every run, printed by CI. With the largest
       step at 0.1 us (design-notes D37) every corner's run finished in
       the CI run of commit 8870210; mismatch sample 5's 20 kHz trim
       trial still stopped with 'timestep too small', so its figures are
       void and thd_20k_mc, quad_20k_mc and settle_20k_mc are listed. The
       cause inside ngspice was not found. With 1 pF on Q1's base line the
       stop is rarer (D39); every stop dumped falls on the detector's
       comparator edge or a clock edge, a logic supply behind a header
       made them frequent (D43), and the CI run of commit d94b803 still
       voids mismatch samples 2, 3 and 6 at 20 kHz (D44). The CI run of
       commit ca5b6ee took 82 minutes with no stop (D58).
   * - R18
     - The amplitude spread under mismatch: 180.2 to 216.0 mVpp over 8
       samples at tt, about 4.9% (1 sigma), mostly from the detector's
       follower chains (4.3%) and the PI's integral path (2.3%).
     - high
     - Detector: every follower and source the same and larger (16u/2u
       and 8u/4u PMOS, 16u/4u NMOS, 2u/16u sinks). PI: references VREF/4
       either side of VCM, loads, copies and common-mode sources 2.25
       times the area (design-notes D40, D41).
     - det bench: held Vpp sigma 8.93 to 2.50 mV over 8 samples (detector
       of D40); pi bench: null sigma 4.63 to 3.16 mV at 20 kHz; detpi
       bench and amp_20k_mc, amp_200k_mc: detpi null sigma 1.25 and 1.15% at 20 and 200 kHz over 8 samples at tt (-1.59 to +2.00%); amp_20k_mc 197.2 to 207.5 mVpp and amp_200k_mc 198.8 to 208.3 mVpp over the samples with a figure, against 180.2 to 216.0 before (CI, commit d94b803)
   * - R19
     - THD under mismatch up to 1.48%, mostly H2, from the OTA's output
       offset (loads 1u/2u, 7.2 mV sigma).
     - high
     - OTA loads and CMFB diode units 6u/12u under 12u/3u cascodes,
       larger halves, tails and NMOS unit; 0.8 pF from each output to
       the loads' gate line. The CMFB sense was left as it is: it makes
       0.03 mV of even common mode at +-50 mV (design-notes D42).
     - ota bench: offset_mv sigma 7.2 to 1.25, 6.8 to 1.21, 7.5 to 1.31 mV
       over 8 samples at tt, ss_cold, ff_hot (signoff sim, ota); thd_20k_mc at most 0.81% (H2 0.81%, sample 4, Q) over the samples with a figure, against 1.48% before (CI, commit d94b803)
   * - R20
     - ipd 189.9 nA at ff_hot, of it the detector 84.6 nA; its channels
       had no enable.
     - medium
     - Channel sinks' gate line held at vss and a minimum-L enable under
       each sink; power-down closes every switch. A switched supply for
       the phase logic made ngspice stop at comparator edges and was
       removed (design-notes D43).
     - pd bench prints the current by block: ipd 140.6 and 139.6 nA at ff_hot, of it the detector 32.3 nA (CI, commit d94b803)
   * - R21
     - About 48 uA of the 82 uA at 200 kHz is fixed current (bias,
       detector followers, VREF stage), not Itune.
     - moderate
     - None yet: it waits for a later change of the fixed currents; the
       row idd_200k holds.
     - idd_200k at tt: void in the CI run of commit d94b803, whose 200 kHz runs settled after their window opened (design-notes D44); 83.4 to 85.2 uA over the mismatch samples at tt
   * - R22
     - The spur row held by 1.9 dB: the supply's 1 MHz, sampled once a
       cycle, beat the held amplitude by +-1.6%.
     - medium
     - Both reference channels on the maximum's phases, so the sampled
       ripple cancels between hrefh and hrefl; an NMOS cascode and long
       tail devices in the VREF stage (design-notes D40, D41). A second
       ripple run with the beat at the loop's crossover is not in the
       bench yet (D45).
     - det bench ripple_err_pct 2.93 to 0.13% at tt; refh - refl ripple
       1.39 to 0.41% pp (scratch); ripple bench: void in the CI run of commit d94b803, its spur window opened at 0.515 ms before the run had settled at 0.724 ms (D45); amplitude 199.5 mVpp with the ripple
   * - R23
     - At 2 kHz RST falls before the nodes reach VCM; the loop never
       starts.
     - high
     - Release gate on the nodes' common mode; clamp switched off after
       release (D54, D55). ff_hot starts later; start run placed at 2 to
       2.2 kHz, read before READY (D57).
     - start_2k: 0.70, 2.10, 1.80% before READY (make ready2k).
   * - S1
     - Wake-up could release a silent loop: a stale held amplitude above
       VREF would command damping.
     - high
     - While RST is high, V2 is shorted, V1 clamped at about 20 mV, and
       the detector closes every switch (held Vpp 0).
     - osc20k from EN at every corner (start_peak_pct printed); the
       15.6 kHz case has not been run.
   * - S2
     - A slow supply ramp with EN high ended RST before the analog could
       work.
     - high
     - bias_ok also needs a headroom replica about as tall as the
       converter's reference loop.
     - bias cell alone on a 1 ms ramp: bias_ok at 0.678, 0.786, 0.574 V;
       the whole-circuit supply ramps are not a bench yet (listed).

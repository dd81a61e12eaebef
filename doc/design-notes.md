# Design notes

Each design failure met, with its cause and fix. Figures name the run that
made them; all are from the schematic.

D1. Bias core at 2.9 uA instead of 2 uA. Cause: 4u/2u devices at 2 uA sit
in moderate inversion, so the beta multiplier is not n UT ln K / R. Fix:
16u/2u devices (weak inversion), K = 4, rs = 27 kOhm of rsil: 2.2 uA at tt
(bias cell alone, scratch transient at tt, ss_cold, ff_hot).

D2. Start-up kept injecting. Cause: the sense node's pull-up (0.5u/10u,
gate at vss) is in strong inversion and matched the NMOS that should pull
it down; the start device stayed half on. Fix: 0.3u/40u pull-up, 4u/1u
pull-down.

D3. bias_ok stayed low. Cause: the 'weak' leak that holds okn low with the
loop dead was a gate-at-vdd 0.3u/20u NMOS, 1.8 uA in strong inversion.
Fix: an off NMOS (gate at vss) as the leak.

D4. Power-down current far over budget (900 nA at ff_hot, pd bench).
Causes: (a) on this kit an off NMOS of long L leaks about 8 nA/um at
ff_hot and one of minimum L about 2 nA/um (DC runs of single devices), so
'an off device of long L in series' is wrong for NMOS; PMOS leak 0.1 nA/um
at L = 2u; (b) mirror NMOS under a PMOS diode that power-down pulls to vdd
(bias M2, lossctl's steering tail, the pi's mirrors) leak through the
diode; (c) the kit's standard cells of the sequencer leak 620 nA at ff_hot
with the clock stopped (79 cells, 19 flops). Fixes: minimum-L NMOS
enables in series, PMOS enables at the supply side of diodes, and a PMOS
header (20u/0.5u) that powers the sequencer down with EN_INT (its clear
holds until its supply is up). Then 359 nA at ff_hot (pd bench); with
the detector's logic on vdd and the supply ramped from 0 V, the sign-off
run gives 172 nA at ff_hot and 9.4 nA at tt but 1454 nA at ss_cold: a
node left floating in power-down conducts at the cold corner. Open.

D5. VREF copy 7% low. Causes: the enable PMOS sat under the mirror diode
with only the diode's 0.6 V of Vsg (Ms in triode), then the OTA's second
input device had 0.09 V of Vsd (loop gain 13). Fixes: enables at the
supply, a 4u/8u input pair (higher Vsg lifts the tail), 2u/16u NMOS
mirror: refh - refl = 99.7, 98.8 and 100.7 mV at tt, ss_cold, ff_hot for
VREF = 200 mV (pi alone, DC).

D6. Transients stopped with 'timestep too small' (many runs). Causes found
one by one: (a) a PMOS header on the detector's logic supply and (b) a
Schmitt input stage in the detector: with either, ngspice stopped at a
comparator edge (detector alone with ideal sources, tt), and in the whole
circuit it then named unrelated nodes (HBTs, bias lines); (c) the
npn13G2_5t with its thermal node on vss ran transients but its operating
point with EN low did not solve (HBT at zero current); (d) an npn13G2
diode as the headroom replica did the same. Fixes: the detector's logic on
vdd, plain inverters, npn13G2 (4 terminals) with selft = 0 in expvi, a
MOS-diode headroom replica. The detector alone then runs 300 us at tt
(held-Vpp error -0.35 mV).

D7. The supply source gave 0 V in transient. Cause: a bench's
'dc X sin(0 ...)' source has a transient value of 0 plus the sine. Fix:
the sine's offset is the supply.

D8. Q1's collector at 0.27 V at VTUNE = 1.0 V (hbt_headroom, 0.3 V).
Cause: the follower that holds vb1 low-impedance carries ibf plus the
divider's current, up to 8 uA, and its Vsg is subtracted from Vbe. Open;
a level shift or a smaller divider current is the next step.

D9. The exponential law stops below about 0.25 to 0.35 V of VTUNE. Cause:
there the divider draws more current out of vb1 than ibf (4 uA) can give,
and the reference loop lets go; Itune keeps falling (monotonic), so
tune_lo is still served, and 2 kHz lies inside the exponential range at
the three corners (expvi DC sweeps). The tune bench takes f from the
phase of (V1, V2) over part of a period (measure.phase_frequency), since
a period at 0.1 V lasts seconds.

D10. bias_ok's headroom replica of the OTA stack (PMOS diode over NMOS
diode) tripped at 0.56 V at tt: the OTAs are not the tallest stack; the
converter's reference loop (Vbe plus a PMOS source) is. Replica now a PMOS
source into two stacked dense NMOS diodes: trip at 0.68, 0.79, 0.58 V at
tt, ss_cold, ff_hot (bias cell alone, 10 ms supply ramp).

D11. Whole-circuit runs are slow: about 3.5 ms a Newton iteration for the
550 PSP devices, and ngspice sets trtol to 1 when XSPICE devices (d_cosim)
are present, which shortens the steps. Not yet within 2.5 minutes a run.

D12. The amplitude loop settles at 128 mVpp for VREF = 200 mV (whole
circuit at tt, 27 kHz, 2.2 ms; doc/wake_tt.png). Suspected cause: the
integral path's two 1/128 copies are unlike devices (NMOS 0.5u/64u from
ea; PMOS 0.5u/16u from a 1:1 PMOS copy of eb), so C_PI balances at unequal
diode currents, an error of tens of mV at the PI's input. A version with
like NMOS copies for both sides and a 1:1 PMOS mirror did not regulate at
all in the same run (V1 still growing at 476 mVpp after 1.9 ms, vctl
rising): not understood yet; the first version is kept. Open: a bench of
the pi alone (offset against err at zero, both versions) comes next.

D13. Power-down current at ss_cold, 1,454 nA for the macro (pd bench).
Cause: with EN low, okn and okh in the bias cell had no driver; the supply
ramp coupled okn up, and at -20 C leakage left it at 0.56 V, which held
the Schmitt trigger half on (1,253 nA in the bias cell alone). Fix:
minimum-L NMOS pull-downs on enb at okn and okh. The pd bench now takes
ipd after a 5 us and after a 1 ms supply ramp, each followed by a flat
part: 5.2/5.0 nA at tt, 0.58/0.38 nA at ss_cold, 183/183 nA at ff_hot
(`signoff sim signoff/quadsine.toml pd --corner C`).

D14. The start-up kept injecting into the running bias core (left over
from D2). Cause: the start-up pull-up (0.3u/40u) carries 0.19 to 0.33 uA,
and the 4u/1u pull-down on vbn could not beat it at ss_cold: dead sat at
0.38 V and injected 0.43 uA. Fix: a 16u/2u pull-down (a full copy of M1)
and a minimum-L injector. dead now sits near 5 mV, and the core runs at
2.04, 1.57 and 2.64 uA at tt, ss_cold and ff_hot (2.17, 2.26, 2.69 uA
before; every bias output moves with it).

D15. Q1's Vce below 0.3 V (D8, R16). Cause: Vce1 = Vbe - Vsg of the PMOS
follower, and a wider follower gains only about 50 mV. Fix: an NMOS
follower shifts the PMOS follower's gate up by its Vgs, with its sink's
gate on Q1's base (no new bias line): Vce1 = Vbe - Vsg + Vgs. Least Vce of
Q1 and Q2 over VTUNE 0.1 to 1.0 V: 534, 546 and 421 mV at tt, ss_cold and
ff_hot (expvi bench). The converter's loop keeps about 90 deg of phase
margin (.ac of the loop gain at VTUNE 0.3, 0.6, 1.0 V, three corners,
scratch runs).

D16. An off long-L NMOS in the bias start-up (xsu, 0.5u/1u) leaked 7 nA at
ff_hot. Fix: 0.3u/0.13u, and the core's series enable cut to 1u: the bias
cell draws 11 nA at ff_hot in power-down.

D17. Whole-circuit runs did not finish in CI (D11, R17). Causes: the
bench's 1 MHz clock ran for the whole record, gated off by a B-source, so
its edges stayed breakpoints; bench timers were B-source integrators; the
benches stopped each ngspice run at 3 minutes; and the two-trial trim read
f during start-up, while f falls as the amplitude grows. Fixes: the clock
is a pulse of 72 periods from EN (66 release RST), the supply a PWL source
with the ripple in series, no B-source in the bench; no time limit on an
ngspice run (the sign-off's own minutes guard a hang), each run prints its
accepted timepoints; each trim trial runs 24 periods past release and
reads f over its last 6, and a second trial runs only when the first lands
more than 20% from the target. osc20k at tt with the circuits of the first
cut: trials of 13,846 and 20,221 accepted timepoints, final 37,028 (433 s),
f 20.19 kHz within the 2% window; the amplitude still settled at 123.6 mVpp
(the PI, D12), THD 0.31%, quadrature error 0.02 deg, settling 1.19 ms
(`signoff sim signoff/quadsine.toml osc20k --corner tt --samples 0`).

D18. The PI's integral path nulled at the wrong amplitude (D12, R12).
Cause: the integral current was the difference of two unlike 1/128
copies. On this kit an lv NMOS copy reads 12.6% high for 0.15 V more drain
voltage (4u/4u, 0.15 to 0.3 V) and 2.4 times its ratio when its diode
sits below 4 UT; PSP series stacks read 5 to 13% below a parallel diode of
the same W/L, and a 2u finger differs from a 16u finger by 36 mV of Vgs.
A first rework (eb folded onto ea at full Itune, then a class-AB
conveyor) still read -4% at 2 kHz, tt. Fix: C_PI floats between two plates,
each sunk by a like copy of one input load (twelve 1u/16u units in
series) and sourced by matched 1/64 PMOS copies, with a common-mode loop
holding the plates' mean; ratios are taken only between like structures,
and the residue cancels by symmetry. Null within 0.35% of VREF at tt at
the Itune of 2, 20 and 200 kHz (pi bench).

D19. The PI's input pairs stood at 80 mV (R13). Fix: each held extreme is
compared with the nearer reference (hmaxp with hrefh, hminp with hrefl,
and so on), so every pair stands at VREF/4 times the detector's gain,
about 44 mV, and the tails are 128 um2. MOS degeneration was not used: it
needs a second Vsg, which 1.08 V at ss_cold does not leave.

D20. At ff_hot an lv NMOS of W/L 1 carries about 40 nA at Vgs = 0, more
than Itune at 2 kHz: the PI's plates' common mode rose to 1.22 V. Fix:
W/L 1/4 for the input loads and the common-mode loop's NMOS. The same
leakage holds vnt at 14 mV at ff_hot, 2 kHz, so lossctl's steering tail
draws 3.5 times Itune there (pi bench, scratch run): open, for the
corners' work.

D21. A 512 um series copy followed its gate slowly (vctl slew +31 and
-17 V/s). Fix: the copies' channel kept to 192 um. Power-down first read
33 nA at ff_hot in the new PI from gate tunnelling of the closed preset
switches (about 5 nA per um2) and L = 0.5u NMOS logic. Fix: minimum-size
switches and minimum-L NMOS logic: 12.4 nA.

D22. The integrator OTA was not source-degenerated, and its linear range
was short (R15): the multi-tanh doublet kept 0.84 of its Gm at 100 mV
peak with 5.5% third harmonic of current at tt (ota bench on the old
cell), and its Gm/go was 21.6, below the 30 the quadrature needs. Fix: a
doublet of 20:1 PMOS pairs (one 280u/0.35u device of 100 fingers against
one of 5), each pair's two sources linked by two 64u/0.5u PMOS halves
whose gate comes from a diode hung from their midpoint and fed Itune/4,
so the degeneration's conductance tracks Itune in weak inversion and
does not depend on the input common mode; self-cascoded NMOS loads. Chord
ratio at 100 mV 1.002, 0.988, 1.007, third harmonic 0.18, 0.60, 0.15%,
Gm/go 51, 54, 37 at tt, ss_cold, ff_hot (ota bench). Gm per Itune fell to
15.3 uS/uA at tt (18.6 before); the trim guesses moved with it.

D23. Ratios came out wrong on this kit's PSP devices. Causes: PMOS Vt
moves about 60 mV between 4u and 24u fingers (a 6:1 pair came out about
1:1); an NMOS diode at nanoamps sits below 4 UT, so its copies ran 12%
high at tt and 2x at ff_hot; PMOS leaves weak inversion near 10 nA per
square, so small doublet devices lost 12 to 20% of Gm at 1 uA; lv NMOS
in weak inversion has an Early voltage near 1.5 V even at L = 4 to 8u. Fix:
ratioed devices share one finger width, fractions of Itune are units in
series, a narrow-long 0.5u/8u NMOS line with series copies (within 1% at
tt), doublet devices of 40 and 800 squares, self-cascoded loads.

D24. The OTA's CMFB first railed, then rang. Causes: a 2u/26u CMFB diode
against 2u/4u loads gave a ratio of 3.1 instead of 6.5, and Itune/2 CMFB
tails at 1:6 overshot 78% on a common-mode step. Fix: the CMFB diode is
three load units in series, and unit tails at 1:3 with small loads settle
without overshoot (scratch runs at three corners).

D25. The VCM replica sat below what the degenerated OTA needs: 0.5 uA in
a 4u/4u NMOS diode gave 0.224, 0.290 and 0.150 V at tt, ss_cold and
ff_hot, and at 0.25 V the OTA's Gm/go falls to 25 at tt and 11 at ff_hot
(ota bench, scratch). Fix: a 1u/8u diode, 0.35, 0.40 and 0.30 V (DC, three
corners); the PI's refl diode follows at the same density (twelve 1u/8u
fingers). With the held levels near 0.47 V the PI bench's null reads
-0.60, -1.95 and +0.45% at tt, ss_cold and ff_hot, the VREF stage's
refh - refl giving 99.45, 98.43 and 100.53 mV of it.

D26. Gate-edge junction leakage of wide PMOS grows at ff_hot: the new
OTA leaks 17 to 18.5 nA per cell in power-down (3.7 nA for the old one),
28 nA with 4u/0.5u fingers before the fingers were cut to 2.8u/0.35u.

D27. Whole-circuit runs stop with 'timestep too small' at expvi's Q1
while every node of expvi stands still: the ss_cold trial at 0.507 ms, and
the ss_cold final run on a clock edge (the 17th, 26.5 us; 36.77 us with
the clock's phase moved by 0.27 us). With reltol = 3e-4 even tt trials
stopped. rshunt = 1e12 or gmin = 1e-11 carried the ss_cold trial past its
stop; gmin = 1e-10, abstol, vntol, chgtol, pivrel and pivtol, KLU, trap,
10 ns clock edges, more capacitance at Q1's collector, base or follower
gate, and Q1 as eight Nx = 1 instances did not carry the final run past
the clock edges (scratch reruns of the failing decks at ss_cold). The
trial deck with the 72-period clock and no d_cosim stops at the same edge,
so d_cosim is not the cause. Kept: rshunt = 1e12 in the whole-circuit
bench (1 pA per volt from each node, below 1 nA summed), Q1 as eight unit
devices like Q2, and a 0.5u/4u level-shift follower that puts Q1's
collector 0.12 V above its base at ss_cold (it was 0.02 V). Open: the
osc20k final run at ss_cold; its rows are listed with the ss_cold trial's
figures (196.4 mVpp, THD 0.16% at 17.1 kHz). The tune runs at ss_cold,
with the clock, finish.

D28. Under the clock and d_cosim a trim trial cost 19,709 accepted
timepoints for 24 periods at 20 kHz (osc20k, tt). The trials read only f,
so they now take RST from a source (benches/seq_trial.sp) with one clock
period and no d_cosim: 11,693 timepoints at the same VTUNE, and the same
f to five digits (18.7964 kHz both, tt). The transistors and their order
are the same in trials and final run, so a seed draws the same mismatch.
The final run keeps the sequencer in d_cosim. The final run steps VREF 40
periods after release and ends 15 periods later (10 periods left too few
whole cycles for the overshoot's final value at 200 kHz, and 32 periods
put the settled window before the end of settling at 200 kHz, ss_cold);
a mismatch sample's final run stops at the step, since no sampled row
reads the overshoot, and the ripple run ends 50 periods after release
with no step, for the spur's 41 settled periods. osc20k at tt: one trial
of 12,017 and a final of 28,544 accepted timepoints (32 periods before the
step); osc200k at tt: 11,430 and 26,275.

D29. Amplitude under mismatch: the osc20k samples 2 to 8 read 7.33, 5.66,
2.32, 0.61, 1.17, 8.18 and 5.31% of amplitude error (worst of I and Q),
and the osc200k samples follow the same draws (sample 2: 7.84%, sample 3:
5.59%), so the error comes from frequency-independent offsets. The PI's
own offset under mismatch is 4.9 mV sigma at 20 kHz (pi bench, 8 samples,
tt), 2.4% of VREF against the 1% of its budget: the weak-inversion copies
of the integral path set it (per 1% of device error the null moves
2.7 mV for the load/copy ratio, 0.6 mV for a tail, 0.4 mV for a pair
device). Open: larger or fewer copies, or references at the common mode
plus and minus VREF/4 (about 35% more signal at the pairs).

D30. Two sign-off runs of quadsine.toml left running at once on this
machine (16 command benches on 8 cores) ran every bench at half speed, and
the osc benches' 40-minute guard stopped runs that were still making
progress. Fix: the osc, ripple and tune benches allow 90 minutes (still a
guard against a hang), and .ci/run passes -j with the machine's core
count.

D31. Since Q1 became eight Nx = 1 HBTs and the level-shift follower
0.5u/4u (D27), the pd bench's operating point at ss_cold no longer solves:
'timestep too small' at the initial timepoint, at one of the unit HBTs,
which sit at zero current in power-down (CI's pd run at ss_cold). With one
Nx = 8 device and the 2u/1u follower it read 0.58 and 0.38 nA there. With
one Nx = 8 device and the 0.5u/4u follower it reads 0.60 and 0.35 nA (pd
bench at ss_cold, scratch copy of the tree), so the unit devices cause it.
Open, and listed: one Nx = 8 device with the new follower has not been run
in the whole-circuit benches yet.

D32. The 'timestep too small' at Q1 (D27) depends on the run's exact
trajectory, not on the circuit's state. In scratch decks run to 45 us at
ss_cold, shifting the clock's phase by 0.13 us moved the failure of the
osc20k run to another edge (33.6 us), and by 0.27 us removed it.
Shifting EN by 70 or 190 ns made sample 1's failing trial pass. None of
these removed it: maxord = 1, trtol = 7 (no d_cosim), itl4 = 50,
reltol = 1e-5, a 10 pF cap from vdd to vss, and Q1 as one Nx = 8 device.
They only moved the failing edge. A smaller tmax helped. At 0.1 us the
ss_cold final run and samples 1 and 2 finished (signoff sim osc20k, scratch
copy of the tree). At 0.2 us the run failed at the third edge. At 20 kHz,
0.1 us cost 55,012 timepoints in the tt final run against 34,581. Feeding
the supply through 1 mohm instead of 1 ohm let all 7 of those decks pass,
at three clock phases and three EN times. The clean-clone run of .ci/run
with 1 mohm then stopped the osc20k trial at ff_hot 60 ns after EN, so
1 mohm does not remove the failure either. The cause inside ngspice was
not found, and the bench feeds the supply through 1 ohm again. With
tmax = 0.1 us and 1 ohm, the osc20k run at ss_cold read 196.1 mVpp,
THD 0.156%, quadrature error 0.002 deg and settling 0.40 ms (signoff sim
osc20k --corner ss_cold, scratch copy of the tree).

D33. At ff_hot the OTA's Gm per Itune at 5 nA read 20.2% above its value
at 68 nA (ota bench). Isolating each source with ideal stand-ins (scratch
decks) showed three causes:
- The PMOS junctions at the pairs' sources leak about 5 pA per um of edge,
  2.8 nA a pair against 15 nA of tails (+9.5%).
- The Itune diode has only 86 mV (3 UT) of Vsd, so saturated copies run
  9% high (+6%).
- The NMOS line sits at 2 UT (+3.5%).
The input devices' Vsd being near their Vsg cost under 2%. The fix has
three parts:
- Tail cascodes, biased from an Itune/4 replica of the diode, hold the
  copies' drains near vpt.
- Leakage dummies, each with its well on a tail's cascode node, return the
  junction current to the output.
- Degeneration halves of 18u instead of 64u, ratio 9, which also flattens
  ss_cold at 1 uA.
The ota bench now reads gm_itune_dev_pct 0.91, 2.92 and 0.74% at tt,
ss_cold and ff_hot. Gm per Itune reads 15.21, 18.18 and 12.71 uS per uA,
and every ota row is met (signoff sim ota at each corner).

D34. Q1 is one Nx = 8 device again (D31). Unit devices did not remove the
transient failure (D32) and broke the pd bench's operating point at
ss_cold. The pd bench reads ipd 0.57 and 0.34 nA at ss_cold and 189.9 nA
at ff_hot, with the new OTA (signoff sim pd at each corner).

D35. Because the stop depends on the trajectory (D32), benches/osc.py
reruns a transient that stopped on 'Timestep too small', and nothing else,
with a smaller largest step. It tries 0.1 us first and then 40 ns. It
prints each stop and counts the stopped run's timepoints in the bench's
cost. A run that stops at every step, or fails any other way, still fails
the bench. Reruns cost timepoints only where a stop occurred. A tmax of
0.1 us in every run would have cost about 60% more at 20 kHz (D32).

D36. With the OTA of D33, mismatch sample 4 reads 180.2 mVpp at 20 kHz
and 179.9 mVpp at 200 kHz, on both I and Q. It read 2.3% of error before
(D29). Sample 3 reads 216.04 mVpp at 200 kHz (clean-clone run of .ci/run,
commit 91359d7). The other samples read 192.7 to 204.9 mVpp. Both outputs
move together, so the shift is common to I and Q, not an I-to-Q Gm
mismatch. Open: the OTA's new devices (cascode replica,
dummies, 18u degeneration halves) have not been run alone under mismatch,
and the PI's own offset (D29) still dominates the spread.

D37. The stop at Q1 (D32) was studied on 16 scratch decks: the osc20k
final run at ss_cold and at ff_hot, to 100 us, at four clock phases (0,
70, 190 and 310 ns) and two EN times (0 and 130 ns late). With the
largest step at 0.5 us, 11 of 16 stopped: at ss_cold on a clock edge 2.5
to 17 us after EN, at ff_hot 61 ns after EN. On all 16 decks, these did
not remove it: bypass 0, minbreak 5 ps, a 1 kohm base resistor on Q1 (7
of 16), both HBTs as Gummel-Poon models (7 of 16; ngspice then named the
other bipolar device), a 0.1 us bound on the step from a decaying sine on
a spare capacitor (5 of 16), a 0.25 us grid of breakpoints (3 of 16). On
single decks (the failing ss_cold deck, and a copy without d_cosim and
with trtol 1000 that stops at 1.8 us): abstol up to 1e-10 (1e-11 let
the ss_cold deck pass, not the other), reltol 1e-3,
itl4 100, Q1's model without quasi-saturation, avalanche, parasitic
transistor or capacitances, plain resistors for every rsil, plain
capacitors for every cap_cmim. With no bipolar device left, ngspice named
the node vdd. So the named HBT is not the cause: ngspice names the last
device that failed its own convergence test, and in ngspice's OSDI code
(as read in its public source, not the installed build) the PSP and
r3_cmc devices run none.
A tmax of 0.1 us let all 16 finish, and so did a 0.1 us grid of
breakpoints. A step bound held only for the first 100 us (an OSDI bench
element with $bound_step) let all 16 finish too, but the osc20k final run
at ss_cold then stopped at 2.26 ms, in the oscillation (signoff sim
osc20k --corner ss_cold, scratch tree). So the benches take the largest
step as a 100th of the period and at most 0.1 us, for the whole run; the
cause inside ngspice was not found, and the rerun of D35 (now at 40 ns
only) stays as a guard, which the sign-off counts as no value.

D38. The 0.1 us cap (D37) raised the cost of a period at 20 kHz from
about 465 to 850 accepted timepoints. Trials at 20 kHz now end 16
periods after release (were 24) and read f over their last 6; 200 kHz
keeps 24 (D28). A final run with its VREF step 32 periods after release
was tried at 20 kHz and missed: in the clean-clone run of .ci/run at
commit 957ae8a, mismatch samples 4 and 5 settled in 0.60 and 0.64 ms,
after the start of their 20-cycle settled window, so their settled
figures were void. The step stays 40 periods after release at both
frequencies. Figures with the 32-period step at the corners (signoff sim
osc20k, each corner, scratch tree): tt 200.2 mVpp, THD 0.078%, 0.017 deg,
0.26 ms, overshoot 3.0%, bench 63,088 accepted timepoints (trim 14,696,
final 48,392); ss_cold 195.9 mVpp, 0.153%, 0.002 deg, 0.44 ms, 0.85%,
60,716; ff_hot 202.9 mVpp, 0.194%, 0.75 deg, 0.42 ms, 1.35%, 63,494.
In that CI run, mismatch sample 5's trim trial stopped with 'timestep too
small' at 0.657 ms with the 0.1 us cap, so the cap makes the stop rarer
but does not remove it (D37).

D39. The stop at Q1 (D32 to D38), with 1 pF from Q1's base line (ibf)
to vss, was run on D37's 16 decks (the osc20k final run at ss_cold and
ff_hot to 100 us, clock phases 0, 70, 190 and 310 ns, EN on time and
130 ns late) and on mismatch sample 5's 20 kHz trim trial at tt, each as
a scratch copy of the committed circuits with the bench's decks. With the
largest step at 0.5 us (a 100th of the period), 6 of the 16 still stopped
(every ss_cold deck but the two at a 70 ns phase; every ff_hot deck
finished), against 11 of 16 without it (D37), so the capacitor makes the
stop rarer and does not remove it. With the largest step at 0.1 us, all
16 finished, and sample 5's trial, which stops without the capacitor at
0.6568 ms exactly as in CI, finished too. A dump of every node of that
trial up to the stop shows where it happens: the detector's comparator
output co sits at 0.61 V and its first inverter is switching (cmp 0.66 V
falling, cmpb rising), with the step shrinking from 41 ns to 3 ns before
it collapses to 1e-19 s. The ss_cold stops of D37 fall on the clock's
rising edge at the pin gate, the ff_hot ones on EN's edge, so every stop
seen is at a logic transition; itl4 = 1000 did not move the ss_cold stop
at 12.5 us. The converter's loop gain with the capacitor (break at the
base follower's gate, .ac, bias cell and expvi as in the expvi bench, at
VTUNE 0.3, 0.6 and 1.0 V) crosses at 3.0 to 7.3 MHz with 73 to 96 deg of
phase margin at tt, ss_cold and ff_hot (92 to 102 deg without; the HBTs
are off at 0.3 V at ss_cold). The capacitor stays in expvi, the benches
keep the 0.1 us cap with its 40 ns rerun as a guard, and the cause
inside ngspice was not found. The other draw of 8 samples that stopped a
final run at 0.323 ms was not rerun: its seed is not on record.

D40. The detector's follower chains set most of the amplitude's spread
under mismatch (R18): the det bench's held Vpp read 188.0 to 214.2 mVpp
over 8 samples at tt, sigma 8.93 mV (4.5%). Every PMOS follower is now
16u/2u and every PMOS source 8u/4u, the NMOS followers 16u/4u and their
sinks 2u/16u on a sink diode of their own size. Input and reference
followers are kept alike: unlike followers or sources (16u/2u against
8u/0.5u, or 16u/8u sources against 4u/2u) left 0.3 to 0.6% of gain error
between signal and reference at ff_hot in scratch runs. The held Vpp now
reads 196.1 to 202.9 mVpp, sigma 2.50 mV (1.25%) (signoff sim
signoff/detector.toml det --corner tt --samples 8). The input followers'
gate load rose from 3.8 to 7.3 fF per integrator node (.ac at 200 kHz,
tt). In power-down (R20) the sinks' gate line is pulled to vss, the logic
runs on a switched supply, and enb closes every switch, so the holds sit
on the followers. The comparator's two output inverters stay on vdd: on
the switched supply their crowbar current from the slowly moving
comparator output pulled it down and cost 0.6% of held Vpp at ff_hot. The
macro's ipd at ff_hot fell from 189.9 to 138.6 and 139.6 nA (fast and
slow ramp), the detector's share from 84.6 to 28.4 nA (signoff sim
signoff/quadsine.toml pd --corner ff_hot, with the other blocks as they
stood mid-change). The supply ripple reached the held Vpp mostly through
the reference pair (R22), because hrefl tracked and copied on the
minimum's phases and hrefh on the maximum's, so the two sampled the
supply at different instants. Both references now take the maximum's
phases. The det bench's second transient (50 mVpp of 1 MHz on vdd, f0 at
1 MHz / 5.125) reads ripple_err_pct 2.93% before and 0.14, 0.61 and
0.17% after at tt, ss_cold and ff_hot (signoff sim signoff/detector.toml
det at each corner; the ss_cold and ff_hot figures before come from
scratch runs of the same deck on the old cell).

D41. The PI's offset under mismatch (R18, D29): its integral copies
(192 um2), loads (256 um2) and common-mode sources (64 um2 a side) were
small, and its input pairs stood at VREF/4 at balance, where a
weak-inversion pair keeps 0.67 of its gm per current. refl's diode now
runs at a quarter of the density of taco's vcm diode, so refl sits 44 to
58 mV below vcm and refh near vcm + VREF/4 with refh - refl still VREF/2,
and every pair stands near zero. Loads, copies and qa/qb have about 2.25
times their area, and the copy ratio and the followers' bias fractions
keep ki at 221 /s and kp at 0.106 V/V (213 and 0.102 before). With one
device group mismatched at a time (16 samples, 20 kHz, scratch), the
copies went from 2.32 to 1.49 mV, qa/qb from 2.26 to 0.95, the tails
from 0.93 to 0.09 and the pairs from 1.28 to 1.00 mV. The pi bench's null
reads 3.16 mV sigma over 8 samples at 20 kHz against 4.63 mV before (3.44
against 5.41 at 2 kHz, 2.84 against 3.25 at 200 kHz; signoff sim
signoff/quadsine.toml pi --corner tt --samples 8), so the integral path
is halved (3.23 to 1.77 mV) and the whole PI is not. The pole at ea at
the Itune of 2 kHz fell from 33 to 17.7 kHz at tt (21.6 and 24.2 kHz at
ss_cold and ff_hot), 0.34 deg at the 2 kHz loop's crossover near 114 Hz.
At ss_cold 1.4% of the null (-1.55 to -1.49%) is the V-I stage's own
offset (vx 197.3 mV against 200 mV, xvd's drain 0.13 V above xvc's):
open. The supply ripple reached refh - refl (R22) through xms's drain
(md follows vdd and couples into vo through Cgd) and through the V-I
OTA's short tail. An NMOS cascode on xms, gated from that OTA's tail
node, and 16 um long tail devices cut the ripple on refh - refl from
1.39% to 0.41% pp of VREF/2 (scratch copies of the pi bench with 50 mVpp
of 1 MHz on vdd). A filter on the mirror's gate line did not work: the
gate leaks about 77 pA, which a large series resistor turns into an
offset.

D42. The integrator OTA's output offset (R19) read 7.2, 6.8 and 7.5 mV
sigma over 8 samples at tt, ss_cold and ff_hot (the new offset_mv of the
ota bench, run on the old cell). Scratch runs of 40 seeds with one group
of devices enlarged at a time put most of it in the 1u/2u loads, then in
the degeneration halves, which carry the doublet's standing imbalance,
the tails, the input pairs and the midpoints' sinks. The loads and the
CMFB diode units are now 6u/12u with 12u/3u cascodes, the halves and
midpoint diodes 4u/1u fingers, each tail six 8u/2u units and the NMOS
unit 1u/16u; the leakage dummies grew by the halves' extra junction
edge. The loads' gate area put a pole on vcmfb near the common-mode
loop's crossover and a common-mode step rang at 68 nA, so a 0.8 pF
cap_cmim from each output to vcmfb was added (about 4% more capacitance
on each integrator node, which the trim absorbs). The offset now reads
1.25, 1.21 and 1.31 mV sigma over 8 samples (signoff sim
signoff/quadsine.toml ota --samples 8 at each corner) and 1.81 mV over 40
scratch seeds at tt, so the margin to 2 mV is small. Loads of 8u/16u
gave 1.64 mV but made the common-mode loop ring at 0.68 uA. hd3 at
100 mV peak rose to 0.31, 0.33 and 0.45% and the Gm phase to -0.58 deg,
from the longer halves. The CMFB sense pairs are symmetric and make
almost no 2f common mode (cm_even_mv -0.03 mV at tt, 0.24 mV sigma over
8 samples), far below the 4.3 to 4.8 mV of 2f on V1, so its source lies
in another cell; a degenerated sense cut the common-mode loop's
transconductance by 40% and was not kept. Open: the ota bench's
power-down operating point still falls back to ngspice's transient
solution in 5 of 9 runs at ss_cold (the nominal and 8 samples), where
every node sits on femtoamps, so its ioff there is void; a common-mode
step above 0.68 uA overshoots 1.3 to 1.5 times, and no loop-gain bench
gives its phase margin yet.

D43. With the detector of D40, whose phase logic ran on a supply behind a
PMOS header, the first whole-circuit sign-off run stopped with 'timestep
too small' in 5 of the 11 osc20k benches it reached (the ss_cold trial
at 136 us and mismatch sample 3's trial even at 40 ns; the tt final run
at 124 us; samples 1 and 4 once each), against 1 in 22 runs in the CI
run of commit 8870210. On six copies of the stopped tt final run (clock
phases 0, 70 and 190 ns, EN on time and 130 ns late, to 200 us, largest
step 0.1 us), the committed circuits stopped 3 times; with the old
detector in place and every other block new, none stopped; with the old
OTA and the new detector, 3 of 6 stopped; 2 pF on the switched supply
instead of 0.14 pF still stopped 1 of 3. Every stop fell where the
comparator's slowly moving output flips the first inverter and the logic
on the switched supply draws its current, the same trap as D6. Fix: the
logic is back on vdd, and the switch drivers' NOR takes enb as a third
input, so power-down still closes every switch with no contention; none
of the six decks stops with it. To win back the leakage, each channel's
sink has a minimum-L NMOS enable below it (an off 2u/16u sink alone leaks
2.5 nA at ff_hot): the detector alone in power-down at ff_hot draws 32.3
nA (44.9 nA without the enables, 28.4 nA with the header; scratch
transient of the cell). The largest leaks left are the delay chain's
first inverter (5.6 nA through its off 0.3u/1u NMOS), the comparator's
first inverter and the driver NOR's stack (about 4 nA each).

D44. In the clean-clone run of .ci/run at commit d94b803 (the detector of
D43), these whole-circuit runs stopped with 'timestep too small':
mismatch sample 2's osc20k trial at 0.593 ms (its 40 ns rerun finished),
sample 3's osc20k final run at 0.326 ms and again at 0.124 ms with 40 ns
(the bench fails, so the sample has no figure), sample 6's osc20k final
run at 0.526 ms (its rerun finished), and the osc200k trial at ss_cold at
0.114 ms (its rerun finished). The runs, deck and seed are those of the
sign-off's folders (build/signoff/quadsine/spec/BENCH/POINT). A dump of
every node up to the stop of sample 2's trial and of an earlier tt final
run (scratch copies of those decks, 'save all') shows the same place as
D39: the comparator's output co at 0.61 to 0.62 V, the first inverter's
output cmp falling through 0.64 V, cmpb rising and the A gate's output
starting to fall, with the step shrinking to 3 ns before it collapses.
The cause inside ngspice was not found; the sign-off voids every run that
reports a stop, so the rows of those samples are listed. In the same run
the osc200k final runs at tt, ss_cold and ff_hot settled 1.4 to 3 us after
their 20-cycle settled window had opened (settle_ms 0.161, 0.167 and
0.172 ms, a first peak of 20% where the run of commit 8870210 settled
faster), so their settled figures were void and amp_200k, idd_200k and
agc_step_200k are listed. Next: the VREF step at 200 kHz 60 periods after
release instead of 40; a start of that change was not run through CI here.

D45. The ripple bench was given a second run with the ripple at 50 f0
plus the amplitude loop's crossover (f0/17.5), so that the aliased beat
falls where the loop amplifies it most. On the circuits before D40 (scratch
copy with the 1 pF of D39, signoff sim ripple --corner tt) the first run
read spur_dbc -41.9 and beat_pct 1.61 at a 0.87 kHz beat, and the second,
at 1000.267 kHz, stopped with 'timestep too small' at 1.777 ms and went on
at 40 ns. In the clean-clone run of commit d94b803 one ripple run took
about 30 minutes of one core, so two in series set CI's length past an
hour, and the second run was taken out of the bench for now; it stays
open.
In that same run the ripple run settled at 0.724 ms, and its 41-period
spur window, which ends 50 periods after release, opened at 0.515 ms, so
spur_dbc and beat_pct were void (spur_ripple is listed). The osc20k
settling at tt grew from 0.26 ms (commit 8870210) to 0.70 ms with the
PI, detector and OTA of D40 to D43; the ripple run must run longer.

D46. The stop at the detector's comparator edges (D44) went away at 20
kHz with abstol = 1e-11 in every simulation (it was ngspice's default,
1e-12). Three decks of the clean-clone run of commit d94b803 were rerun
as scratch copies with the largest step at 0.1 us: mismatch sample 2's
trim trial, sample 3's final run and sample 6's final run stopped
exactly where CI stopped them (0.593, 0.326 and 0.526 ms), and with
abstol = 1e-11 all three finished (1e-10 too, on sample 3). Then
signoff sim osc20k --corner tt --samples 8 (schematic detector, scratch
tree) ran all 16 trials and final runs with no stop, and every sample
met amp, THD, quadrature and settling (196.2 to 207.5 mVpp, THD at most
0.81%, at most 0.37 deg, settled in 0.32 to 0.82 ms). With the largest
step at 0.5 us, four of the same trials still stopped with abstol =
1e-11 (samples 1 to 4, at 0.22 to 0.54 ms), so 20 kHz keeps the 0.1 us
cap. At 200 kHz (largest step 50 ns, a 100th of the period) the ss_cold
final run stopped at 0.1175 ms with abstol = 1e-11 and at the same
timepoint with 1e-10; gmin = 1e-11 stopped it at EN; a largest step of
25 ns let it finish (scratch copies of signoff sim osc200k --corner
ss_cold). The benches now take a 200th of the period, at most 0.1 us,
which changes nothing at 20 kHz and cost about 5% more time per
simulated us at 200 kHz on that deck. abstol = 1e-11 is 10 pA against
the 6.8 nA of Itune at 2 kHz and the 100 nA of the power-down current.
The stop's cause inside ngspice is still not known.

D47. The detector-and-PI bench read -229% and +650% at ss_cold because
its operating point with EN low did not converge (gmin and source
stepping both failed), and ngspice's transient fallback left the
integrator nodes near 0 V instead of at their .ic, so V1 drifted up from
0.01 V with the 0.49 ms time constant of the node capacitance and the
OTA's output resistance while the detector tracked it. The bench now
starts enabled, with RST high for its first 5 us: the operating point
then converges by gmin stepping and V1 starts at its .ic. It reads
-1.54% and -1.66% at 20 and 200 kHz at ss_cold (signoff sim detpi
--corner ss_cold, scratch tree).

D48. At 200 kHz the final run's VREF step now comes 60 periods after
release (was 40), so that its 20-cycle settled window opens 0.28 ms
after EN, past the 0.16 to 0.18 ms in which the corners settled (D44).
The ripple run now ends 60 periods after release (was 50), so that its
41-period spur window opens at 1.03 ms, past the 0.72 ms of settling at
tt: it read spur_dbc -46.5 and beat_pct 0.95 with 199.2 mVpp at 19.97
kHz, its final run 82,390 accepted timepoints in 1,061 s (signoff sim
ripple --corner tt, schematic detector, scratch tree).

D49. The drawn detector (layout/detector.py) read 1.95% at ff_hot in
det_vpp_err in its first clean version, against 1.27% on the schematic.
Removing the extracted capacitors group by group traced it to about 2.6
fF per channel between each track switch's input and its hold node,
where their tracks ran side by side. The tracks were reordered so that
the hold-node tracks lie next to the devices, and the input wire moved
0.8 um aside on Metal1: that coupling is now about 0.5 fF, and the
extracted detector reads 0.55%, 0.33% and 1.44% at tt, ss_cold and
ff_hot with zero DRC errors and an LVS match (signoff run
signoff/detector.toml, scratch tree). The whole-circuit benches keep the
detector's schematic, now without its estimated wire loads, which LVS
refuses as ideal elements: with the extracted detector (831 fF of wiring)
an osc20k trim trial took 18,579 accepted timepoints in 337 s against
about 15,000 in 150 s on the schematic (signoff run
signoff/quadsine.toml, 8 jobs, scratch tree), which would set CI's length
near two hours.

D50. The loops bench (benches/loops.sp, Tian's double injection at a
break in a private copy of each cell, checked against a twin built of the
cells) found two loops under 45 deg: the PI plates' common-mode loop at
the Itune of 200 kHz (24.3, 25.6 and 31.4 deg at tt, ss_cold and ff_hot,
crossing near 150 kHz, with only about 0.1 pF of common-mode capacitance
on the plates and the lag of the eight-high qa/qb copies), and the
converter's loop at ff_hot with VTUNE low (39.6 deg at 0.1 V, 39.7 deg at
the 2 kHz VTUNE, where the 100 kOhm divider leaves the base follower about
1.3 uA). Fixes: 0.3 pF cap_cmim from each plate to vss (ki about 1.5%
lower) and the converter's compensation doubled to 1 pF. With both, the
least margins read 59.4, 63.7 and 55.4 deg at tt, ss_cold and ff_hot,
the OTAs' CMFB at the Itune of 200 kHz being the least
(signoff sim loops at each corner, scratch tree). The bias cell's loop is
positive feedback with a gain of -7.7 to -8.5 dB and no unity crossing,
and the converter's loop is off at VTUNE 0.1 V at tt and ss_cold (the
divider cuts the follower off); the bench prints no margin for either.
The PI bench then read its null within -1.55 to +0.38% at the three
corners and three currents.

D51. Crossings of the ranges, each block's shortest bench, run once
outside CI on the circuits of commit 884c294 (signoff sim with a scratch
copy of each configuration that adds four corners): ss_cold_hv (ss,
wcs, -20 C, 1.32 V), ff_hot_lv (ff, bcs, 85 C, 1.08 V), ff_pwcs (ff MOS,
res and cap wcs, 27 C, 1.2 V) and ss_pbcs (ss MOS, res and cap bcs, 27 C,
1.2 V). Figures in that order:

| bench | figure | ss_cold_hv | ff_hot_lv | ff_pwcs | ss_pbcs |
|---|---|---|---|---|---|
| pi | null_err_pct, worst of 2, 20, 200 kHz | -0.91 | -0.13 | -0.16 | -1.06 |
| ota | gm_itune_dev_pct | 1.63 | 0.75 | 1.76 | 1.30 |
| ota | gm_chord_100mv | 1.000 | 1.020 | 1.019 | 1.011 |
| ota | gm_go | 35.8 | 26.8 | 45.1 | 34.9 |
| ota | tail_margin_mv | 314 | 141 | 203 | 234 |
| expvi | vce_min_mv | 765 | 573 | 712 | 647 |
| expvi | VTUNE for 2 / 200 kHz, V | 0.474 / 0.940 | 0.154 / 0.823 | 0.343 / 0.899 | 0.326 / 0.883 |
| bias_start | t_us, worst case | 0.07 | 0.28 | 0.09 | 0.10 |
| loops | least pm_deg | 59.9 | 58.9 | 61.4 | 57.7 |
| pd | ipd_na, worst ramp | 0.99 | 119.3 | 16.1 | 1.38 |
| det (extracted) | vpp_err_pct | 0.50 | 0.71 | 0.69 | 0.45 |

Every row is met at the crossings except ota_gm_go at ff_hot_lv: 26.8
against 30, and 27.7 with the bench's common mode at 0.30 V, where taco's
replica puts it at ff and 85 C (the bench holds 0.40 V). The OTA's
output conductance rises at 85 C with the low supply's headroom; it is
listed, not mended. lossctl has no bench of its own, and the detpi bench
reads its common mode and Itune from the supply, so neither ran at the
crossings.

D52. The clean-clone run of .ci/run at commit 884c294 (abstol 1e-11,
8 cores) took 52 minutes and met every row but passive_area and the
model's, including every mismatch sample at 20 and 200 kHz, the three
corners at 200 kHz, spur_ripple and loop_pm, except two runs that
stopped with 'timestep too small' just after EN: the osc20k final run
at ss_cold at 12.5 us (a clock edge 2.5 us after EN) and mismatch sample
2's osc200k trim trial at 10.08 us (EN's edge). Scratch copies of both
decks stop at the same timepoint with itl4 = 100 and with trtol = 7, and
run on past it with abstol = 1e-10, reltol = 1e-3, vntol = 1e-5, rshunt =
1e10 or method = trap, each of which moves the whole trajectory. With
abstol = 1e-10 in every simulation, the next clean-clone run (commit
6597181, stopped after 20 minutes) had every osc20k bench report a stop,
trials and final runs from 0.12 to 0.68 ms, so abstol is back at 1e-11.
A grid of breakpoints every 20 ns for the first 21 us after EN let the
200 kHz trial pass its stop but moved the ss_cold final run's stop to
44.5 us, at about 20,000 more accepted timepoints a run, so it was not
kept. The two runs stay void, and their rows are listed.

D53. The real-number model (model/quadsine_model.sv) takes its
parameters from block runs at the bench's corner (benches/model.py): Gm
per Itune from an ota run, the node capacitance from a taco .ac run and
the pins' loads, the loop's own loss from taco driven in quadrature
(0.0219 of Gm, where the OTA's output conductance and excess phase gave
0.0162 and a 20% error in settling), lossctl's steering as a tanh fit,
the PI's small-signal gains with cubic terms from its reset point and
ramp, and the detector's delay and gain from a short transient. At tt it
settles in 0.694 ms against the transistors' 0.698 ms (settle_err_pct
0.62; signoff sim signoff/quadsine.toml model --corner tt, scratch tree,
commit 884c294 circuits); the envelope reads 84.7, 155, 212 and 203.8
mVpp at 0.15, 0.25, 0.45 and 1.0 ms against 84.7, 167, 217 and 203.4.
The sequencer's bench around it (tb/tb_seq_model.sv) runs the model with
ss_cold parameters at the Itune of 2 kHz (tests/cases/
model_params_ss_cold_2k.txt, written by the model bench) at a 5 us step:
RST falls on edge 66, READY rises on edge 32834, and the amplitude has
been within 5% since 2.8 ms.

D54. The oscillator does not start at the bottom of the tuning range. At
the VTUNE of 2 kHz (tt, a few nA of Itune) the vpt line comes down from
VDD in about 0.2 ms, and the reset clamp and the OTAs' common-mode loops
with it, so when RST falls 66 us after EN the integrating nodes still
stand near 30 mV instead of VCM. The detector's holds, tracking while RST
is high, hold the followers' levels of those nodes (hmaxp 0.21 V against
hrefh 0.53 V), the PI's four pairs stand saturated in cancelling pairs and
read no error, V2 never crosses the comparator's threshold and the holds
are never refreshed: 0.10 mVpp at 12 ms, start_err_pct 99.96 (signoff
sim signoff/quadsine.toml osc2k --corner tt, commit 74bb439). Released at
210 us instead, the same circuit reached 197 to 211 mVpp by 3 to 4 ms
(scratch run, tt). Scratch runs from EN with RST 66 us after EN, at the
law's VTUNE for 5, 7 and 10 kHz (f read from the phase): at tt the loop
starts at 5.0 kHz (224 mVpp at 1.5 ms); at ss_cold it does not at 4.3 kHz
(0.3 mVpp at 2 ms) and does at 6.0 kHz (210 mVpp at 1.5 ms); at ff_hot it
starts at 6.9 kHz (206 mVpp at 3 ms), and all three start at 10 kHz.

Attempt 1, a release gate at the top level (commits c97ef53 and before,
taken out in 4e40eab). Four 0.5u/16u NMOS sense devices, gates on the
four nodes, sank against three times the current of a like device on vcm,
and a latch held the analog RST until the nodes' mean had come within
about 25 mV of vcm, then kept the release until RST or EN_INT fell. A
first form against twice the current released with the mean 59 to 75 mV
low, and one with a NOR driving RST raised the power-down current at
ff_hot to 159 nA (149.2 nA with the NAND kept). With the gate the 2 kHz
runs released 0.16 ms after EN at tt (V1 7.2 mV) and 0.25 ms at ss_cold,
and settled: 208 and 202 mVpp at 8 and 12 ms at tt (twice-current form),
201 mVpp at 10 ms at ss_cold (scratch runs at 40 ns). At 20 and 200 kHz
the gate opened 14 to 35 us after EN at every corner, so the release came
with RST's fall, and osc20k at tt read 200.39 mVpp, 0.699 ms and 1.28%,
as before (signoff sim, scratch tree). At ff_hot the loop did not start at
the law's VTUNE for 2 kHz even with the gate: V2 held a DC offset of -4.7
mV and the residue fell to 0.005 mVpp at 12 ms. It started from about
4 kHz there (up 7 ms after EN) and settled by 8, 2.6 and 2 ms at 5.9, 7.8
and 9.8 kHz, so at a few nA and 85 C the PI's reset steering (12 to 15 mV
of vctl - vbal) does not cover the loop's loss.

The gate is not in the circuit because of simulator stops, not of its
function. The clean-clone run of .ci/run at commit c97ef53 (ended by hand
after 25 minutes) had the osc20k final runs of mismatch samples 5 and 6 stop
with 'timestep too small' at 1.33 and 0.17 ms (trouble at expvi's Q1),
which gives amp_20k_mc, thd_20k_mc, quad_20k_mc and settle_20k_mc no value
where the circuit without the gate meets them; the ss_cold osc20k final
run that stops without the gate finished with it. The stops also hit
every low-frequency start: with the gate at 2 kHz at 0.1 us at tt (0.636
ms, a slow comparator edge with V2 at 8 mV) and ss_cold (0.254 ms, the
gate's own edge), and at 40 ns later (3.12 and 9.87 ms); without the gate
at 7 kHz at tt (0.215 ms at 0.1 us, 0.365 ms at 40 ns) and at 5 kHz at
ss_cold (2.01 ms). With maxord = 1 (backward Euler) the 2 kHz runs passed
their stops at tt and ss_cold at 1.7 to 2.3 times the accepted
timepoints, and the 20 kHz runs of mismatch samples 5 and 6 passed theirs
at 3.0 and 3.4 times; that was not run through CI. The stops at Q1 decide which rows a
circuit change may keep, so they come before the gate goes back in.

D55. Attempt 2 at the bottom-of-range start (D54): the release gate of
attempt 1 is back in quadsine.sp, with these changes around it:
- The reset clamp's 7:4 PMOS pair reaches V1 through two 1u/0.13u NMOS
  switches driven by RST, so it is cut off after release. At ff, 85 C and
  1.32 V the tail's off 2u/0.13u switch leaks about 6 nA into the floating
  tail node, and the pair passed it on as 3.1 and 2.6 nA into v1p and v1n
  (operating point of the clamp devices alone, scratch deck): unequal
  currents of the order of Itune at 2 kHz.
- The start bench runs in backward Euler (maxord = 1), which had passed
  every stop point tried (D54, D56); at 0.1 us it took 142,000, 137,000
  and 104,000 accepted timepoints at tt, ss_cold and ff_hot, and no run
  stopped.
- tune_lo reads f over 0.2 ms from the analog RST's fall, which at VTUNE
  0.1 V waits for the gate, in a run of 20 ms after the sequencer's
  release, in backward Euler as the start bench. Without the gate's wait
  it read the phase drift of the held reset state (D54).
- The ss_cold guess for 200 kHz is 0.978 V, the VTUNE that its trim
  found; with 0.951 V the trim needed a second trial.
- The loops bench's private copy of taco has the two switches.
A first run of the whole CI on a side branch read the tune bench's RST
fall from EN, where the analog RST is still low from power-down, so every
tune row had no value; and its ss_cold 200 kHz second trial stopped
('timestep too small', D56) at 15.89 us, with the gate's sense node cml
falling through its inverter. With the guess above there is one trial.
Figures of the clean-clone run of .ci/run at commit 5a2aeba:
osc2k start_err_pct 3.33% at tt (206.1 to 203.7 mVpp over the last 4
periods, still settling), 0.95% at ss_cold, 99.83% at ff_hot; osc20k
meets every row at every corner, its ss_cold final run no longer
stopping; at VTUNE 0.1 V the analog RST falls 8.47, 17.6 and 0.16 ms
after EN at tt, ss_cold and ff_hot and f_lo reads 0.036, 0.015 and 0.69
kHz. The 20 ms tune_lo runs took about 231,000 accepted timepoints each,
28 minutes of one core. At
ff_hot the 2 kHz start still fails: V2 holds -1.8 mV of DC offset (-4.7
mV with the gate alone), vctl - vbal rises from 12.7 to 28 mV by 10 ms and
the loop does not rotate (f read 0.0016 kHz). The clamp's leakage was one
part of the ff_hot fault, not the whole of it (attempt 2 of that fault).

D56. Cause of the 'timestep too small' stops at Q1 (D32 to D55), read on
scratch copies of stopped decks: mismatch sample 2's 200 kHz trim trial of
the clean-clone run at commit 4e40eab (stops at 10.0841 us after 591
accepted timepoints), the osc20k final run at ss_cold (12.5 us) and the
osc2k run at ss_cold (0.322 ms) of that run, and the ss_cold 200 kHz
second trial of D55. A shared library preloaded into ngspice wrapped the
PSP model's evaluation and printed the Newton iterates handed to it, and
trapped invalid floating-point operations (a scratch tool, not in the
tree). In each, one step's Newton iteration fails to converge and then
diverges. In sample 2's trial, at 10.0844 us, the iterates on the bias
cell's Schmitt trigger (okb, sp, sn and the gates they drive) swing
between 1.11 and 1.24 V, jump to 5.8 V, and before the step's 100
iterations end reach 3.9e90 V and NaN on 1435 of 1964 unknowns; the PSP
model raises its first invalid operation after the operating point at that
step. ngspice then cuts the step by 8 and tries again, but its OSDI
devices (every MOSFET and rsil) evaluate at the last iterate (ngspice's
osdiload.c passes CKTrhsOld, as read in its public source), while its
built-in devices predict from the accepted point. So every retry starts
from NaN and the step falls to 1e-19 s; the HBT named is only the last
device that flagged its own limiting. The failing steps sit at
regenerative or abrupt events: the Schmitt trigger's fold at the bias
start-up (samples 2 and 3 at 200 kHz), the pin logic with the clock's
edge inside one 9.4 ns step (osc20k ss_cold at 12.5 us), a limit cycle of
0.1 mV in the detector's comparator logic (osc2k ss_cold), the release
gate's inverter (D55). A change of circuit, step or method moves them but
does not remove them: of six stop points, method = trap passed three and
stopped at three others (osc20k's tt final run at 175 us, osc2k with the
gate at tt at 0.167 ms and at ss_cold at 1.46 ms); plain resistors for
rsil passed five of six; PSP's induced gate noise switched off (swign = 0)
left the failing run bit for bit the same. The Schmitt trigger alone with
the same devices, 300 random input ramps and largest steps, never
stopped. Backward Euler passed every stop point tried, but its numerical
damping, an equivalent Q of about 1/(w h) (80 at 20 kHz and 0.1 us, 32 at
200 kHz and 25 ns), rules it out for the amplitude runs; at 2 kHz and 0.1
us it is about 800.

D57. The start at the bottom of the range is read before READY. The
specification asks the amplitude regulated when READY rises, 66 + 32768
clocks of 1 MHz after EN (32.83 ms); the 10 ms of the former row was no
requirement. The ff_hot start run of D55 lay below the range: the law
from the 20 kHz guess gave 0.204 V, which ran at about 1.85 kHz. Scratch
start runs to 10 ms after EN (signoff sim signoff/quadsine.toml osc2k,
commit 1ee1933) read f over their last 4 periods at the law's VTUNE:
2.066 kHz at tt (0.370 V), 1.779 kHz at ss_cold (0.489 V). At ff_hot,
trapezoidal scratch runs of the same circuit read 1.85, 1.95 and 2.08 kHz
at 0.204, 0.212 and 0.22 V (2.14 kHz once regulated); at 0.22 V the loop
came up about 5 ms after EN and stayed within 5% of 200 mVpp from 9 to 11
ms. So the start run takes 0.370, 0.504 and 0.22 V at tt, ss_cold and
ff_hot, prints f over the 4 periods before READY and fails a run whose f
lies outside 2 to 2.2 kHz. Those 10 ms runs took 2151 and 2311 s for
137,418 and 141,975 accepted timepoints (one core each, three runs at
once), so a run to READY, 3.3 times as long, costs hours of one core at
the 0.1 us step and stands outside CI: the row start_2k moved to
long/quadsine_ready.toml, which `make ready2k` runs with signoff sim,
and scripts/record_ready.py writes its figures into doc/ready2k.md.
`make ready2k` at commit 22ed906 (the three corners at once, beside a
clean-clone run of .ci/run): f over the 4 periods before READY 2.061,
2.068 and 2.155 kHz, start_err_pct 0.70, 2.10 and 1.80% (198.6, 195.8
and 196.4 mVpp of I) at tt, ss_cold and ff_hot, the analog RST falling
0.16, 0.22 and 0.08 ms after EN; 459,319, 459,556 and 422,612 accepted
timepoints, 11,802, 11,779 and 10,810 s. The row is met at every corner
and left signoff/pending. In the clean-clone run of .ci/run at 22ed906,
beside those three runs (11 ngspice runs on 8 cores), the tune bench took
4,985 s at tt against its 90 minutes; in the run of 5a2aeba its tune_lo
took 28 minutes.

D58. CI did not finish within its 7,200 s. The clean-clone run of .ci/run
at commit 22ed906 took 195 minutes beside `make ready2k`'s three runs and
1,005 minutes of user time, so at least 126 minutes on 8 cores with
nothing beside it; the run of 18d9712, with the same benches, was stopped
at 7,200 s. Of its accepted timepoints the tune bench took 734,000 (each
20 ms tune_lo run 231,000 at the 0.1 us step), the osc20k and osc200k
benches 697,000 and 699,000, of which 345,000 in trim trials, the ripple
bench 97,000 and the detector's det bench 193,000. Changes:
- tune_lo takes RST from a source falling 66 us after EN, with no clock
  and no d_cosim, and a largest step of 1 us in backward Euler: f is 15 Hz
  to 0.7 kHz there, so 1 us is under a 1000th of a period. Scratch runs
  (signoff sim signoff/quadsine.toml tune, three corners at once, a
  scratch tree whose tune_lo deck commit 7df21fa keeps; its tune_hi also
  took RST from a source): 24,814, 25,250 and 24,443 accepted timepoints (428, 424, 411
  s) at tt, ss_cold and ff_hot, the analog RST falling 8.486, 17.61 and
  0.1634 ms after EN (8.474, 17.6 and 0.1628 ms in the run of 22ed906).
  tune_hi with RST from a source stopped with 'timestep too small' at
  ff_hot, 2.2 us after EN, so it keeps the sequencer in d_cosim.
- The final runs take the VTUNE that the trim trials of the run of
  22ed906 computed, at each corner and for each mismatch sample by the
  seed of its model header, so CI runs no trial; a run with none on
  record is trimmed as before. The stop of D32 and D56 moves with a run's
  trajectory: a first version (commit 7df21fa) started the samples'
  trials from the typical corner's trim and gave the samples' final runs
  RST from a source, and in its clean-clone run of .ci/run, stopped after
  25 minutes, sample 2's 20 kHz final run stopped at 1.025 ms and sample
  8's 20 kHz trial at 0.525 ms, where the runs of 22ed906 had no stop. With
  the VTUNE as computed, each final run takes the steps of that run's
  final run, which no stop voided.
- A mismatch sample's run ends 30 periods after release at 20 kHz and 50
  at 200 kHz (was 40 and 60, at its VREF step), its settled figures over
  the last 10 cycles: the slowest sample settled 0.87 ms after EN (17
  periods) in the run of 22ed906, and its window now opens 20 periods
  after release. The corners keep the step at 40 and 60 periods and 20
  cycles.
Clean-clone run of .ci/run at commit ca5b6ee on 8 cores: 82 minutes in
all, 593 minutes of user time (1,005 at 22ed906). No run stopped. Every
corner's figure equals that of the run of 22ed906 to the printed digit
but f at VTUNE 0.1 V (0.0363, 0.0155 and 0.692 kHz at tt, ss_cold and
ff_hot). Over the 8 samples: 196.5 to 208.2 mVpp, THD 0.13 to 0.67%,
0.02 to 0.32 deg and settling in 0.30 to 0.81 ms at 20 kHz, and 194.9 to
205.5 mVpp at 200 kHz, where sample 3 now has a figure, so amp_200k_mc is
met and left signoff/pending. The sign-off also asked for the pending
row flatness_model to go, since a stretch row not measured fails
nothing; the part 'sweep' keeps it listed. The ripple bench, 2,514 s and
the longest run, started 40 minutes into the run, after the osc20k and
osc200k points: the sign-off starts them in the order of the rows, not
of the benches in signoff/quadsine.toml (a run with the benches
reordered started the osc20k points first all the same).

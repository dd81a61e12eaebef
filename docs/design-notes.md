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
circuit at tt, 27 kHz, 2.2 ms; docs/wake_tt.png). Suspected cause: the
integral path's two 1/128 copies are unlike devices (NMOS 0.5u/64u from
ea; PMOS 0.5u/16u from a 1:1 PMOS copy of eb), so C_PI balances at unequal
diode currents, an error of tens of mV at the PI's input. A version with
like NMOS copies for both sides and a 1:1 PMOS mirror did not regulate at
all in the same run (V1 still growing at 476 mVpp after 1.9 ms, vctl
rising): not understood yet; the first version is kept. Open: a bench of
the pi alone (offset against err at zero, both versions) comes next.

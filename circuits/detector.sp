* detector: the maxima-sampling amplitude detector (the drawn core).
* A comparator on the buffered V2 marks V1's extremes: V2's falling zero
* crossing is V1's maximum, its rising crossing V1's minimum. Each node of
* V1 reaches the holds only through a PMOS follower (gate load only, the
* same on V1 and V2, no switched capacitor on the integrator nodes), and
* each hold is copied to its output through an NMOS follower once held, so
* every output is steady for a whole half cycle:
*   err = (hmaxp - hminp) + (hminn - hmaxn) - 2 (hrefh - hrefl)
* One PMOS follower per node feeds both its max and its min hold, so its
* offset cancels in max - min; the reference pair passes through channels
* of the same kind, switched like the max (refh) and the min (refl), so the
* common gain of the followers (about 0.8 for the NMOS ones) and the common
* part of the pedestals cancel in err.
* Phases, from cmp (high while V2 > 0) and d (cmp about 30 ns late):
*   A = cmp and d, B = not cmp and not d (never both high)
*   max and refh: track on A, copy on B; min and refl: track on B, copy on A
* So a max hold opens at once when cmp falls and is copied only after d has
* fallen. rst high closes every switch: hmax = hmin on each node (held Vpp
* 0) and the reference channels follow refh and refl, so the PI reads
* Vpp = 0 against VREF at release, whatever power-down left behind.
* Logic runs on vdd directly: a PMOS header on its supply (first tried, for
* power-down leakage), and a Schmitt input stage, both made ngspice stop
* with 'timestep too small' at the comparator's edges.
* Ports: ibias 2 uA sourced into the block (zero in power-down); h* the
* held outputs, loaded by gates only; cmp the comparator's output.
.subckt detector vdd vss en enb rst ibias v1p v1n v2p v2n refh refl
+ hmaxp hmaxn hminp hminn hrefh hrefl cmp
* ---- bias: ibias (2 uA) into an NMOS diode -------------------------
xnd ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS copy (1 uA; 2u/2u against the 4u/2u diode) into a PMOS diode
* (4u/2u) behind an enable PMOS (off in power-down).
xnc1 pd1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpe1 pds enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd1 pd1 pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- input followers: PMOS, body to source, 1 uA each (4u/2u copies)
* 8u/0.5u in weak inversion: Vsg about 0.4 V lifts V1's 0.2 to 0.4 V
* common mode to where the first holds and their switches sit; gate load
* about 10 fF on each integrator node, the same on V1 and V2.
xs1p f1p pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf1p vss v1p f1p f1p sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1n f1n pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf1n vss v1n f1n f1n sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2p f2p pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf2p vss v2p f2p f2p sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2n f2n pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf2n vss v2n f2n f2n sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsrh frh pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfrh vss refh frh frh sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsrl frl pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfrl vss refl frl frl sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ---- comparator on the buffered V2: NMOS pair (4u/0.5u) with a PMOS
* mirror, tail 4 uA (8u/2u from the 4u/2u diode) behind a minimum-L enable.
* At 200 kHz V2 crosses at 126 mV/us; the pair's gain of about 50 puts the
* output edge well inside the 100 ns budget at tt (not yet measured at
* ss_cold). No hysteresis: the benches are noiseless.
xct ct ibias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcte cts en ct vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp co f2p cts vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcn cd f2n cts vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcld cd cd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclo co cd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpu co en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* co is low while V2 > 0; inverters: cmp high while V2 > 0.
xi1p cmp co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n cmp co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Delay: two slow inverters (L = 1u) on 20 fF: d follows cmp about 30 ns
* late, the non-overlap between tracking and copying.
xd1p d1 cmp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1n d1 cmp vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cd1 d1 vss 20f
xd2p d d1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2n d d1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cd2 d vss 20f
xd3p db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3n db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* A = cmp and d = NOR(cmpb, db); B = NOR(cmp, d).
xa1 na1 cmpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 pa db na1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 pa cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa4 pa db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1 nb1 cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 pb d nb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3 pb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4 pb d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* With rst: sA = A or rst (sAb its complement), sB likewise.
xra1 nra1 pa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra2 sab rst nra1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra3 sab pa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra4 sab rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra5 sa sab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra6 sa sab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb1 nrb1 pb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb2 sbb rst nrb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb3 sbb pb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb4 sbb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb5 sb sbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb6 sb sbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- channels: track (t) / copy (c) phases ------------------------
* max: track sA, copy sB; min: track sB, copy sA (refh as max, refl as min)
xchmp vdd vss ibias f1p hmaxp sa sab sb sbb det_chan
xchmn vdd vss ibias f1n hmaxn sa sab sb sbb det_chan
xchnp vdd vss ibias f1p hminp sb sbb sa sab det_chan
xchnn vdd vss ibias f1n hminn sb sbb sa sab det_chan
xchrh vdd vss ibias frh hrefh sa sab sb sbb det_chan
xchrl vdd vss ibias frl hrefl sb sbb sa sab det_chan
* Estimated wire loads of the follower outputs to the channels.
cwf1 f1p vss 10f
cwf2 f1n vss 10f
.ends detector

* det_chan: one channel. Transmission gate (0.5u/0.13u pair, at about
* 0.45 to 0.8 V where both devices conduct at 1.08 V) onto a 0.5 pF hold
* (cap_cmim 18.3 um square; 0.5 pF keeps the switch's charge near 1 mV,
* common to all channels), an NMOS follower (8u/0.5u, 1 uA from the 2u/2u
* sink) down to the PI's input level, a second gate onto a 0.5 pF output
* hold. Ports: nb is the block's NMOS bias line.
.subckt det_chan vdd vss nb in out t tb c cb
xt1n in t h1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1p in tb h1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1 h1 vss cap_cmim w=18.3u l=18.3u
* (bottom plate on vss: its parasitic is in parallel with vss and needs
* no estimate here)
xfn vdd h1 b1 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfs b1 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2n b1 c out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2p b1 cb out vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2 out vss cap_cmim w=18.3u l=18.3u
.ends det_chan

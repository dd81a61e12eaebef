* pi: the amplitude loop's OTA-C PI controller, biased from Itune.
*   err = (hmaxp - hminp) + (hminn - hmaxn) - 2 (hrefh - hrefl)
*       = Vpp(V1) - VREF     (the detector's channels cancel offsets)
* An input stage of four PMOS pairs sums err into NMOS diodes ea/eb. The
* proportional path is ea itself: its follower drives vbal, the damping
* side of lossctl (Kp = n_n/(8 n_p), about 0.125 V/V). The integral path
* copies the difference of the diode currents through a fixed 1/128
* current divider into C_PI (10 pF); its follower drives vctl, the start
* side. All currents are copies of Itune, so gm_I/C_PI and Kp's crossover
* stay at fixed fractions of w0: crossover near w0/15, zero near w0/45
* (loop gain 0.2 S w0 per volt of steering, S = 2.7/V from lossctl).
* RST presets C_PI to a replica of ea at zero error (Geq about 0), through
* a T-switch whose middle node is held at the replica when open.
* VREF enters through a V-I stage: an OTA forces VREF across 32 kOhm of
* rsil; a 1:1 PMOS copy of that current through 16 kOhm of matched rsil
* makes refh - refl = VREF/2, with refl on an NMOS diode at the density of
* the VCM replica (so refl sits at V1's common mode).
.subckt pi vdd vss en enb rst vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal
* ---- input stage: four pairs, tails 4u/2u = Itune/2 each --------------
xt1 t1 vpt vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt2 t2 vpt vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt3 t3 vpt vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt4 t4 vpt vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The '+' gate of each pair drains into eb, the '-' gate into ea, so a
* positive err moves current from eb to ea. 8u/4u devices (32 um2) keep
* each pair's offset near 1 mV (sigma).
xp1a eb hmaxp t1 t1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1b ea hminp t1 t1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2a eb hminn t2 t2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2b ea hmaxn t2 t2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp3a eb hrefl t3 t3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp3b ea hrefh t3 t3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4a eb hrefl t4 t4 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4b ea hrefh t4 t4 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* NMOS diodes: each carries Itune at zero error (4u/4u, as the vnt unit).
xdea ea ea vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdeb eb eb vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ---- integral path: 1/128 copies into C_PI ------------------------------
* Sink: copy of ea at 0.5u/64u, 1/128 of the 4u/4u diode (32 um2, sigma
* about 3%). Source: eb copied 1:1 into a PMOS diode (8u/2u), then
* 0.5u/16u (1/128 of that diode). The two 1/128 copies are unlike devices:
* in the whole circuit at tt the loop settled at 128 mVpp for 200, which
* this systematic ratio can explain. (Like NMOS copies for both sides with
* a 1:1 PMOS mirror, tried last, did not regulate at all in the same run:
* open, see the design notes.)
xia vi ea vss vss sg13_lv_nmos w=0.5u l=64u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* (The diode's source sits behind an enable PMOS: in power-down the off
* 4u/4u NMOS below it would leak about 30 nA at ff_hot through the diode.)
xib1 pb eb vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xibe pbs enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xib2 pb pb pbs vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xib3 vi pb pbs vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* C_PI: 10 pF of cap_cmim (82 um square, 6700 um2); bottom plate to vss.
xcpi vi vss cap_cmim w=81.6u l=81.6u
* ---- replica of ea at zero error, and the RST T-switch ----------------
xrp vrep vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrd vrep vrep vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsw1 vi rst tm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2 tm rst vrep vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Middle node held at vrep while open, so the switch next to C_PI sees no
* voltage and leaks nothing into it.
xinr rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinr2 rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw3 tm rstb vrep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ---- followers to the steering gates (unit copies of Itune) ----------
xfa vss vi vctl vctl sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfab vctl vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb vss ea vbal vbal sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfbb vbal vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* ---- VREF V-I stage ----------------------------------------------------
* ibpi (1 uA) into an NMOS diode, copied into a PMOS diode for the tail.
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rib ibpi nb 1
xnc pbb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbe pbbs enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbd pbb pbb pbbs vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvt vt pbb pbbs vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* OTA: PMOS pair (VREF sits 0.2 V above vss), 4u/8u: narrow so that its
* Vsg (about 0.5 V) lifts the tail far enough above vo (Ms's gate, about
* 0.45 V) to keep xvb saturated (16u/4u in weak inversion left it 0.09 V
* and a loop gain of 13: vx read 0.93 VREF). 32 um2 each for matching.
* NMOS mirror (2u/16u: long for output resistance; 4u read 0.97 VREF),
* diode on the VREF side.
xva vd vref vt vt sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvb vo vx vt vt sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvc vd vd vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvd vo vd vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Dominant pole at vo (0.5 pF).
xcv vo vss cap_cmim w=18u l=18u
* Ms (32u/1u, weak inversion: low gate voltage): source at vx; R_a = two 16 kOhm units to vss: I_v = VREF/32k.
xms md vo vx vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xra1 vx ra vss rsil w=0.5u l=1140u b=0
xra2 ra vss vss rsil w=0.5u l=1140u b=0
* PMOS mirror 1:1 (8u/4u, large for matching: 1% of I_v is 1% of VREF),
* each behind its own enable PMOS at the supply (full Vsg when on, a few
* mV of drop, equal on both sides; long off device in power-down). An
* enable below the diode, tried first, had only the diode's 0.6 V of Vsg,
* dropped 0.36 V and pushed Ms into triode: 15 mV of error at vx.
xme1 sd1 enb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrd md md sd1 vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme2 sd2 enb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrc refh md sd2 vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* R_b: one 16 kOhm unit, matched to R_a's units.
xrb refh refl vss rsil w=0.5u l=1140u b=0
* refl: NMOS diode at 6 uA sized to the VCM diode's density (taco:
* 0.5 uA in 4u/4u... here 48u/4u, twelve times).
xrl1 refl refl vss vss sg13_lv_nmos w=48u l=4u ng=4 as=16.32p ad=16.32p ps=96.68u pd=96.68u
.ends pi

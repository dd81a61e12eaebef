* expvi: exponential voltage-to-current converter that tunes the loop.
* Two grounded-emitter npn13G2: Q1 at the reference current (Nx = 8 at
* ibexp, about 0.5 uA), Q2 (Nx = 1) with its base at
*   vb2 = vb1 + k (vtune - vb1),  k = 22k / (78k + 22k) = 0.22,
* so Itune = Ic1/8 exp(k (vtune - vb1) / VT): about 2.8 decades over
* 0.1..1.0 V at 85 C and 3.9 at -20 C. vb1 is held low-impedance by a PMOS
* follower closing Q1's loop (the divider's current, up to 6 uA at
* vtune = 0.1 V, comes from ibf and from the vtune pin). Q2's collector
* feeds the PMOS diode that is the unit of the tuning line vpt (8u/2u);
* a unit copy into an NMOS diode makes vnt. The HBT collectors stay above
* 0.3 V at ss_cold, 1.08 V: Q2's is vdd minus one weak-inversion Vsg,
* Q1's is vb1 minus the follower's Vsg (wide PMOS, about 0.3 V).
.subckt expvi vdd vss en vtune ibexp ibf vpt vnt
* enb for the power-down switches.
xinp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* selft=0 on both HBTs: at microamps their self-heating is microkelvin,
* and with it on the operating point met NaN in the thermal limit. (The
* npn13G2_5t with its thermal node on vss left the operating point with EN
* low unsolved, the HBTs at zero current.)
* Reference device: eight emitters, so Q2 at the same Vbe carries an eighth.
xq1 c1 vb1 vss vss npn13G2 Nx=8 selft=0
* Follower closing the loop: vb1 up -> Ic1 up -> c1 down -> vb1 down.
* W/L = 64u/0.5u keeps its Vsg near 0.3 V at 4 uA, so c1 = vb1 - Vsg
* stays near 0.35 V (Q1 out of saturation).
xmf vss c1 vb1 vb1 sg13_lv_pmos w=128u l=0.3u ng=16 as=43.52p ad=43.52p ps=256.7u pd=256.7u
* Loop compensation: c1 is the high-impedance node; 0.5 pF makes it dominant.
xcc c1 vss cap_cmim w=18u l=18u
* ibexp and ibf arrive from the bias block's PMOS copies.
* Divider of rsil (0.5 um wide, 7 ohm/sq): 78 kOhm from vtune to vb2,
* 22 kOhm from vb2 to vb1 (k = 0.22, about 5000 um2 with spacing).
xra vtune vb2 vss rsil w=0.5u l=5570u b=0
xrb vb2 vb1 vss rsil w=0.5u l=1570u b=0
* Tuning device; its collector reaches the diode through an enable NMOS
* (2 mV drop at 2 uA), which opens in power-down so that a driven vtune
* cannot draw supply current through Q2.
xq2 c2 vb2 vss vss npn13G2 Nx=1 selft=0
xsc2 c2s en c2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Unit diode of the tuning line: 8u/2u, weak inversion up to a few uA.
xmpd c2s c2s vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* vpt is c2s; a PMOS switch ties it to vdd in power-down.
rvpt c2s vpt 1
xpdp vpt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vnt: a unit copy into an NMOS diode (4u/4u, weak inversion).
xmpn nd vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnd nd nd vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rvnt nd vnt 1
xpdn vnt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The bias inputs terminate in the loop: ibexp into c1, ibf into vb1.
rie ibexp c1 1
rif ibf vb1 1
* Estimated wire load of the tuning lines across the macro.
cwp vpt vss 30f
cwn vnt vss 30f
.ends expvi

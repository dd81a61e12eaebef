.subckt ota vdd vss vpt inp inn outp outn vcm

* pair tails, 1.5 Itune each: a unit and a series half, all 8u/2u like the
* expvi diode. Every ratioed pmos keeps one finger width, because the kit's
* vt moves about 60 mV between 4u and 24u fingers.
xtap rap vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaph hap vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaps rap vpt hap vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtan ran vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtanh han vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtans ran vpt han vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbp rbp vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbph hbp vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbps rbp vpt hbp vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbn rbn vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbnh hbn vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbns rbn vpt hbn vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail cascodes, so the copies' drains sit near vpt: the Itune diode has
* only 3 UT of vsd at ff_hot and 5 nA
xcap sap gc rap vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcan san gc ran vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcbp sbp gc rbp vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcbn sbn gc rbn vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* cascode gate, Itune/4 through four units (q near vpt) and one finger
xq1 q1 q vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq2 q2 q q1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq3 q3 q q2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq4 q q q3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xqc gc gc q vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqk1 qk1 vn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqk2 qk2 vn qk1 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqk3 qk3 vn qk2 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqk4 gc vn qk3 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* leakage dummies: at ff_hot the junctions on each pair's sources leak
* ~2.8 nA against 15 nA of tails at 5 nA. A dummy with its well on the
* tail's cascode node takes the same current back out into the output;
* 154u and 22.4u give half the junction edge on the 280u and 14u sides.
xlap outn outn outn rap sg13_lv_pmos w=154u l=0.13u ng=55 as=29.68p ad=29.68p ps=178u pd=178u
xlan outp outp outp ran sg13_lv_pmos w=22.4u l=0.13u ng=8 as=5.096p ad=4.256p ps=31.64u pd=25.44u
xlbp outn outn outn rbp sg13_lv_pmos w=22.4u l=0.13u ng=8 as=5.096p ad=4.256p ps=31.64u pd=25.44u
xlbn outp outp outp rbn sg13_lv_pmos w=154u l=0.13u ng=55 as=29.68p ad=29.68p ps=178u pd=178u

* estimated n-well load of the dummies
cwlap rap vss 50f
cwlan ran vss 10f
cwlbp rbp vss 10f
cwlbn rbn vss 50f

* doublet, 20:1 by fingers of 2.8u (offset UT ln 20 at the sources); wide
* enough for weak inversion at 1 uA, short for gate load
xap outn inp sap vdd sg13_lv_pmos w=280u l=0.35u ng=100 as=54.04p ad=53.2p ps=324.2u pd=318u
xan outp inn san vdd sg13_lv_pmos w=14u l=0.35u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xbp outn inp sbp vdd sg13_lv_pmos w=14u l=0.35u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xbn outp inn sbn vdd sg13_lv_pmos w=280u l=0.35u ng=100 as=54.04p ad=53.2p ps=324.2u pd=318u

* degeneration halves, 9x the midpoint diode; 9x keeps Gm flat to 1 uA at ss_cold
xrap sap ga ma vdd sg13_lv_pmos w=18u l=0.5u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xran san ga ma vdd sg13_lv_pmos w=18u l=0.5u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xrbp sbp gb mb vdd sg13_lv_pmos w=18u l=0.5u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u
xrbn sbn gb mb vdd sg13_lv_pmos w=18u l=0.5u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u

* midpoint diodes fed with Itune/4 (four units in series)
xfa1 fa1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa2 fa2 vpt fa1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa3 fa3 vpt fa2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa4 ma vpt fa3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xda ga ga ma vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfb1 fb1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb2 fb2 vpt fb1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb3 fb3 vpt fb2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb4 mb vpt fb3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdb gb gb mb vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos line, Itune/2 into two 0.5u/8u in series. At ff_hot and 5 nA its
* sinks run ~30% high; through q the tails rise with them, so Gm holds.
xlin1 ln1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlin2 vn vpt ln1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlin3 vn1 vn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlin4 vn vn vn1 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* diode sinks, Itune/4: four of the line unit in series
xka1 ka1 vn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xka2 ka2 vn ka1 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xka3 ka3 vn ka2 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xka4 ga vn ka3 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb1 kb1 vn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb2 kb2 vn kb1 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb3 kb3 vn kb2 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb4 gb vn kb3 vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loads, self-cascoded: a plain long nmos here has VA near 1.5 V. 1u/2u leaks
* about 6 nA at ff_hot against 15 nA at 5 nA, and leaves 0.25 V of output
* swing at 3 Itune of 1 uA.
xldp lmp vcmfb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldpc outp vcmfb lmp vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xldn lmn vcmfb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldnc outn vcmfb lmn vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* cmfb tails, a unit each, for phase margin of the cm loop
xtc1 tc1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtc2 tc2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cmfb pairs
xc1a vss outp tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1b vcmfb vcm tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2a vss outn tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2b vcmfb vcm tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cmfb diode, three load units in series: Itune sets 3 Itune in each load
xcd1 cd1 vcmfb vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd2 cd2 vcmfb cd1 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd3 cm vcmfb cd2 vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdc vcmfb vcmfb cm vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* estimated wire load on the outputs
cwp outp vss 5f
cwn outn vss 5f
.ends ota

.subckt ota vdd vss vpt inp inn outp outn vcm

* pair tails, 1.5 Itune each: a unit and a series half, all 8u/2u like the
* expvi diode. Every ratioed pmos keeps one finger width, because the kit's
* vt moves about 60 mV between 4u and 24u fingers.
xtap sap vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaph hap vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaps sap vpt hap vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtan san vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtanh han vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtans san vpt han vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbp sbp vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbph hbp vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbps sbp vpt hbp vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbn sbn vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbnh hbn vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbns sbn vpt hbn vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* doublet, 20:1 by fingers of 2.8u (offset UT ln 20 at the sources); wide
* enough for weak inversion at 1 uA, short for gate load and the ff_hot
* junction leakage, which goes with w
xap outn inp sap vdd sg13_lv_pmos w=280u l=0.35u ng=100 as=54.04p ad=53.2p ps=324.2u pd=318u
xan outp inn san vdd sg13_lv_pmos w=14u l=0.35u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xbp outn inp sbp vdd sg13_lv_pmos w=14u l=0.35u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xbn outp inn sbn vdd sg13_lv_pmos w=280u l=0.35u ng=100 as=54.04p ad=53.2p ps=324.2u pd=318u

* degeneration halves, 8x the midpoint diode at the same density
xrap sap ga ma vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xran san ga ma vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xrbp sbp gb mb vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xrbn sbn gb mb vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* midpoint diodes fed with Itune/4 (four units in series)
xfa1 fa1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa2 fa2 vpt fa1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa3 fa3 vpt fa2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa4 ma vpt fa3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xda ga ga ma vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xfb1 fb1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb2 fb2 vpt fb1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb3 fb3 vpt fb2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb4 mb vpt fb3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdb gb gb mb vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* nmos line, Itune/2 into two 0.5u/8u in series. Narrow and long so that its
* vgs stays above 4 UT at 5 nA, where an unsaturated diode makes the copies
* run high.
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

.subckt ota vdd vss vpt inp inn outp outn vcm

* pair tails, 1.5 Itune each: three series halves of 8u/2u units, like the
* expvi diode, six units a tail for matching. Every ratioed pmos keeps one
* finger width, because the kit's vt moves about 60 mV between 4u and 24u
* fingers.
xtap1 hap1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaps1 rap vpt hap1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtap2 hap2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaps2 rap vpt hap2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtap3 hap3 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtaps3 rap vpt hap3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtan1 han1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtans1 ran vpt han1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtan2 han2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtans2 ran vpt han2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtan3 han3 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtans3 ran vpt han3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbp1 hbp1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbps1 rbp vpt hbp1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbp2 hbp2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbps2 rbp vpt hbp2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbp3 hbp3 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbps3 rbp vpt hbp3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbn1 hbn1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbns1 rbn vpt hbn1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbn2 hbn2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbns2 rbn vpt hbn2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbn3 hbn3 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtbns3 rbn vpt hbn3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
xqk1 qk1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqk2 qk2 vn qk1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqk3 qk3 vn qk2 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqk4 gc vn qk3 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leakage dummies: at ff_hot the junctions on each pair's sources leak
* ~2.8 nA against 15 nA of tails at 5 nA. A dummy with its well on the
* tail's cascode node takes the same current back out into the output.
* Each matches the junction edge on its source node, the degeneration
* halves' included, plus half the edge on the midpoint.
xlap outn outn outn rap sg13_lv_pmos w=170.8u l=0.13u ng=61 as=32.87p ad=32.87p ps=197.1u pd=197.1u
xlan outp outp outp ran sg13_lv_pmos w=39.2u l=0.13u ng=14 as=8.288p ad=7.448p ps=50.72u pd=44.52u
xlbp outn outn outn rbp sg13_lv_pmos w=39.2u l=0.13u ng=14 as=8.288p ad=7.448p ps=50.72u pd=44.52u
xlbn outp outp outp rbn sg13_lv_pmos w=170.8u l=0.13u ng=61 as=32.87p ad=32.87p ps=197.1u pd=197.1u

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

* degeneration halves, 9x the midpoint diode; 9x keeps Gm flat to 1 uA at
* ss_cold. They carry the doublet's standing imbalance, so their mismatch
* shows in the output offset: 4u/1u fingers for area.
xrap sap ga ma vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xran san ga ma vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xrbp sbp gb mb vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xrbn sbn gb mb vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* midpoint diodes fed with Itune/4 (four units in series)
xfa1 fa1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa2 fa2 vpt fa1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa3 fa3 vpt fa2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfa4 ma vpt fa3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xda ga ga ma vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfb1 fb1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb2 fb2 vpt fb1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb3 fb3 vpt fb2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb4 mb vpt fb3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdb gb gb mb vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos line, Itune/2 into two 1u/16u in series; the sinks' mismatch moves
* the output offset through the midpoints. At ff_hot and 5 nA its sinks run
* ~30% high; through q the tails rise with them, so Gm holds.
xlin1 ln1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlin2 vn vpt ln1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlin3 vn1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlin4 vn vn vn1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* diode sinks, Itune/4: four of the line unit in series
xka1 ka1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka2 ka2 vn ka1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka3 ka3 vn ka2 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka4 ga vn ka3 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb1 kb1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb2 kb2 vn kb1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb3 kb3 vn kb2 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb4 gb vn kb3 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loads, self-cascoded: a plain long nmos here has VA near 1.5 V. 6u/12u has
* the W/L of 1u/2u, so the swing at 3 Itune of 1 uA holds, and 36x its area
* for the output offset.
xldp lmp vcmfb vss vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xldpc outp vcmfb lmp vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xldn lmn vcmfb vss vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xldnc outn vcmfb lmn vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* cmfb tails, a unit each, for phase margin of the cm loop
xtc1 tc1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtc2 tc2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cmfb pairs
xc1a vss outp tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1b vcmfb vcm tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2a vss outn tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2b vcmfb vcm tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cmfb diode, three load units and three cascodes in series, so Itune sets 3
* Itune in each load at the loads' own cascode ratio
xcd1 cd1 vcmfb vss vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcd2 cd2 vcmfb cd1 vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcd3 cm vcmfb cd2 vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcdc1 cdc1 vcmfb cm vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcdc2 cdc2 vcmfb cdc1 vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcdc3 vcmfb vcmfb cdc2 vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* feedforward from the outputs to vcmfb: the loads' gate area puts a pole on
* vcmfb near the cm loop's crossover. 23u square is 0.8 pF.
xffp outp vcmfb cap_cmim w=23u l=23u
xffn outn vcmfb cap_cmim w=23u l=23u

* estimated MIM bottom plates, both on vcmfb
cbpff vcmfb vss 48f

* estimated wire load on the outputs
cwp outp vss 5f
cwn outn vss 5f
.ends ota

quadsine loops: loop gain and phase margin of every local feedback amplifier, .ac by Tian's double injection

* Each loop is broken at one wire: v_L (0 V, + on the load side l_L) in
* series and i_L (0 A) into the driving side d_L. Two ac runs, v_L at ac 1
* and then i_L at ac 1, give T = (Tv Ti - 1) / (Tv + Ti + 2), where
* Tv = -v(d_L) / v(l_L) and Ti is the current into d_L's side over the
* current into l_L's side. pm_deg is 180 deg plus T's phase, continuous
* from 1 Hz, at a unity crossing of |T|, the least over the crossings from
* 1 Hz to 1 GHz; a loop whose |T| stays below 1 prints its comment only.
*
* The loops of circuits/*.sp:
*   cm1, cm2  the integrator OTAs' common-mode feedback (taco's ota1 on V1,
*             ota2 on V2), broken between the CMFB diode node vcmfb (sense
*             pair drains, diode stack, 0.8 pF feedforward) and the loads'
*             gates, at the Itune of 2 and 200 kHz
*   pc        the PI plates' common-mode loop, broken at xcdc's drain ahead
*             of the gcm diode, at the Itune of 2 and 200 kHz
*   pv        the PI's VREF V-I stage, broken between the stage's output vo
*             (0.5 pF) and xms's gate, at the Itune of 20 kHz
*   cv        the converter's loop in expvi, broken between the base
*             follower's source and well and the base line ibf, at VTUNE
*             0.1 V, at the VTUNE of the 2 kHz Itune and at 1.0 V
*   bl        the bias cell's beta multiplier, broken between the diode
*             vbpd and M3's gate, the start-up's path to vbpd kept inside
* The rest of the cells' feedback is no amplifier loop: diodes, mirrors
* and followers, lossctl's crossed pairs (the oscillator's negative
* conductance), the detector's comparator and holds, the bias cell's
* Schmitt trigger; the oscillator and the amplitude loop have their own
* benches.
*
* Every break is inside a cell, so the deck holds private copies (ota_lb,
* taco_lb, pi_lb, expvi_lb, bias_lb): the cell's devices with the broken
* wire split into two ports, nothing else changed. Each copy has a twin
* built of the cells themselves, whose node at the break takes the same
* current injection (it_L, through vt_L), and the deck stops with an error
* if a copy's operating point or response there departs from the cell's.
* With a mismatch sample the copies draw other devices than the cells, so
* this guard holds for the nominal sample only (loop_pm has no samples).

.option method=gear reltol=1e-4 abstol=1e-11 trtol=1

* Itune for 20 kHz per corner, read off the supply as in the detpi bench;
* fk scales it to the Itune of fk kHz
.param it20 = {vdd < 1.14 ? 56.9n : (vdd > 1.26 ? 81.4n : 68n)}
.param fk=20 itune={it20 * fk / 20}

.include ../circuits/taco.sp

* private copies

* private copy of ota (circuits/ota.sp) for the cm breaks: the loads'
* gates (xldp, xldpc, xldn, xldnc) on the port vcmfbl, apart from vcmfb,
* which is now a port too; all else as in ota
.subckt ota_lb vdd vss vpt inp inn outp outn vcm vcmfb vcmfbl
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
xcap sap gc rap vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcan san gc ran vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcbp sbp gc rbp vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcbn sbn gc rbn vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xq1 q1 q vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq2 q2 q q1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq3 q3 q q2 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xq4 q q q3 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xqc gc gc q vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqk1 qk1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqk2 qk2 vn qk1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqk3 qk3 vn qk2 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqk4 gc vn qk3 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlap outn outn outn rap sg13_lv_pmos w=170.8u l=0.13u ng=61 as=32.87p ad=32.87p ps=197.1u pd=197.1u
xlan outp outp outp ran sg13_lv_pmos w=39.2u l=0.13u ng=14 as=8.288p ad=7.448p ps=50.72u pd=44.52u
xlbp outn outn outn rbp sg13_lv_pmos w=39.2u l=0.13u ng=14 as=8.288p ad=7.448p ps=50.72u pd=44.52u
xlbn outp outp outp rbn sg13_lv_pmos w=170.8u l=0.13u ng=61 as=32.87p ad=32.87p ps=197.1u pd=197.1u
cwlap rap vss 50f
cwlan ran vss 10f
cwlbp rbp vss 10f
cwlbn rbn vss 50f
xap outn inp sap vdd sg13_lv_pmos w=280u l=0.35u ng=100 as=54.04p ad=53.2p ps=324.2u pd=318u
xan outp inn san vdd sg13_lv_pmos w=14u l=0.35u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xbp outn inp sbp vdd sg13_lv_pmos w=14u l=0.35u ng=5 as=3.08p ad=3.08p ps=19u pd=19u
xbn outp inn sbn vdd sg13_lv_pmos w=280u l=0.35u ng=100 as=54.04p ad=53.2p ps=324.2u pd=318u
xrap sap ga ma vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xran san ga ma vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xrbp sbp gb mb vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xrbn sbn gb mb vdd sg13_lv_pmos w=36u l=1u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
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
xlin1 ln1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlin2 vn vpt ln1 vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlin3 vn1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlin4 vn vn vn1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka1 ka1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka2 ka2 vn ka1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka3 ka3 vn ka2 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xka4 ga vn ka3 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb1 kb1 vn vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb2 kb2 vn kb1 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb3 kb3 vn kb2 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkb4 gb vn kb3 vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldp lmp vcmfbl vss vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xldpc outp vcmfbl lmp vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xldn lmn vcmfbl vss vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xldnc outn vcmfbl lmn vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xtc1 tc1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtc2 tc2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1a vss outp tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1b vcmfb vcm tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2a vss outn tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2b vcmfb vcm tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcd1 cd1 vcmfb vss vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcd2 cd2 vcmfb cd1 vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcd3 cm vcmfb cd2 vss sg13_lv_nmos w=6u l=12u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcdc1 cdc1 vcmfb cm vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcdc2 cdc2 vcmfb cdc1 vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xcdc3 vcmfb vcmfb cdc2 vss sg13_lv_nmos w=12u l=3u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xffp outp vcmfb cap_cmim w=23u l=23u
xffn outn vcmfb cap_cmim w=23u l=23u
cbpff vcmfb vss 48f
cwp outp vss 5f
cwn outn vss 5f
.ends ota_lb

* private copy of taco (circuits/taco.sp) on the two ota copies, their
* vcmfb and vcmfbl out as cm1, cm1l, cm2, cm2l; all else as in taco
.subckt taco_lb vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb vcm cm1 cm1l cm2 cm2l
xota1 vdd vss vpt v2p v2n v1p v1n vcm cm1 cm1l ota_lb
xota2 vdd vss vpt v1n v1p v2p v2n vcm cm2 cm2l ota_lb
xloss vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal lossctl
xc1a v1p v1n cap_cmim w=57.7u l=57.7u
xc1b v1n v1p cap_cmim w=57.7u l=57.7u
xc2a v2p v2n cap_cmim w=57.7u l=57.7u
xc2b v2n v2p cap_cmim w=57.7u l=57.7u
cbp1p v1p vss 0.15p
cbp1n v1n vss 0.15p
cbp2p v2p vss 0.15p
cbp2n v2n vss 0.15p
xvcm vcm vcm vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvcm vcm vss cap_cmim w=18.3u l=18.3u
xkt kt0 vpt vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xks kt rstb kt0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkp kdp v1p kt kt sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xkn kdn v1n kt kt sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkip kdp rst v1p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkin kdn rst v1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xks2 v2p rst v2n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends taco_lb

* private copy of expvi (circuits/expvi.sp) for the cv break: the base
* follower xmf's source and well on the port fs, apart from ibf; all else
* as in expvi
.subckt expvi_lb vdd vss en vtune ibexp ibf vpt vnt fs
xinp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq1 ibexp ibf vss vss npn13G2 Nx=8 selft=0
xcc ibexp vss cap_cmim w=25.5u l=25.5u
xlsen top enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls top ibexp gate vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlss gate ibf vss vss sg13_lv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmf vss gate fs fs sg13_lv_pmos w=128u l=0.3u ng=16 as=43.52p ad=43.52p ps=256.7u pd=256.7u
xcb ibf vss cap_cmim w=25.8u l=25.8u
xra vtune vb2 vss rsil w=0.5u l=5570u b=0
xrb vb2 ibf vss rsil w=0.5u l=1570u b=0
xq2 c2 vb2 vss vss npn13G2 Nx=1 selft=0
xsc2 vpt en c2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd vpt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpn vnt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnd vnt vnt vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdp vpt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdn vnt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdc ibexp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdt top enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwp vpt vss 30f
cwn vnt vss 30f
.ends expvi_lb

* private copy of pi (circuits/pi.sp) for the pv and pc breaks: xms's
* gate on the port vog, apart from vo, and xcdc's drain on the port gcd,
* apart from gcm; vo and gcm are ports too; all else as in pi
.subckt pi_lb vdd vss en enb rst vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal vo vog gcd gcm
xt1 t1 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xt2 t2 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xt3 t3 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xt4 t4 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xp1a eb hmaxp t1 t1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1b ea hrefh t1 t1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2a eb hrefl t2 t2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2b ea hminp t2 t2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp3a eb hminn t3 t3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp3b ea hrefh t3 t3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4a eb hrefl t4 t4 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4b ea hmaxn t4 t4 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdea ea ea vss vss sg13_lv_nmos w=12u l=48u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u
xdeb eb eb vss vss sg13_lv_nmos w=12u l=48u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u
xia01 vi ea ia01 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia02 ia01 ea ia02 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia03 ia02 ea ia03 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia04 ia03 ea ia04 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia05 ia04 ea ia05 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia06 ia05 ea ia06 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia07 ia06 ea ia07 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia08 ia07 ea ia08 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia09 ia08 ea ia09 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia10 ia09 ea ia10 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia11 ia10 ea ia11 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xia12 ia11 ea vss vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib01 w eb ib01 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib02 ib01 eb ib02 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib03 ib02 eb ib03 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib04 ib03 eb ib04 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib05 ib04 eb ib05 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib06 ib05 eb ib06 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib07 ib06 eb ib07 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib08 ib07 eb ib08 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib09 ib08 eb ib09 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib10 ib09 eb ib10 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib11 ib10 eb ib11 vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xib12 ib11 eb vss vss sg13_lv_nmos w=1.2u l=31.2u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xcpi vi w cap_cmim w=81.6u l=81.6u
cpw w vss 0.1p
* plate caps to vss, 0.3 pF each: the plates' common-mode loop crosses near
* 150 kHz at the Itune of 200 kHz and kept 24 deg without them
xcpv vi vss cap_cmim w=14.1u l=14.1u
xcpw w vss cap_cmim w=14.1u l=14.1u
xcse sc enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsd gcm gcm sc sc sg13_lv_pmos w=24u l=6u ng=8 as=8.16p ad=8.16p ps=53.36u pd=53.36u
xqa01 vi gcm qa01 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa02 qa01 gcm qa02 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa03 qa02 gcm qa03 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa04 qa03 gcm qa04 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa05 qa04 gcm qa05 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa06 qa05 gcm qa06 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa07 qa06 gcm qa07 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqa08 qa07 gcm sc sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb01 w gcm qb01 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb02 qb01 gcm qb02 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb03 qb02 gcm qb03 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb04 qb03 gcm qb04 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb05 qb04 gcm qb05 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb06 qb05 gcm qb06 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb07 qb06 gcm qb07 sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqb08 qb07 gcm sc sc sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xct1 ct1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xct2 ct2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1a dc vi ct1 ct1 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1b vss pv ct1 ct1 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2a dc w ct2 ct2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2b vss pv ct2 ct2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdn dc dc vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcdc gcd dc vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpvb pv pbb pbbs vdd sg13_lv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpvd pv pv vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno1 no1 rst vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno2 swb enb no1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno3 swb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno4 swb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni1 sw swb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xni2 sw swb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xta1 vi sw tma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xta2 tma sw pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xta3 tma swb pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtb1 w sw tmb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtb2 tmb sw pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtb3 tmb swb pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf1 vss vi vctl vctl sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xf2 vss w vbal vbal sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfe sf enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfan fa ea vss vss sg13_lv_nmos w=8u l=32u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xfad fa fa sf sf sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xfab vbal fa sf sf sg13_lv_pmos w=6u l=2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u
xfbn fb eb vss vss sg13_lv_nmos w=8u l=32u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xfbd fb fb sf sf sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xfbb vctl fb sf sf sg13_lv_pmos w=3u l=2u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
xfrs er vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfrd er er vss vss sg13_lv_nmos w=8u l=32u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xfrn fr er vss vss sg13_lv_nmos w=8u l=32u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xfrp fr fr sf sf sg13_lv_pmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xfrc vbal fr sf sf sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xfrb vctl fr sf sf sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xnb ibpi ibpi vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc pbb ibpi vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbe pbbs enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbd pbb pbb pbbs vdd sg13_lv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvt vt pbb pbbs vdd sg13_lv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xva vd vref vt vt sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvb vo vx vt vt sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvc vd vd vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvd vo vd vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcv vo vss cap_cmim w=18u l=18u
xmk md vt mk vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xms mk vog vx vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xra1 vx ra vss rsil w=0.5u l=1140u b=0
xra2 ra vss vss rsil w=0.5u l=1140u b=0
xme1 sd1 enb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrd md md sd1 vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme2 sd2 enb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrc refh md sd2 vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb refh refl vss rsil w=0.5u l=1140u b=0
xrl1 refl refl vss vss sg13_lv_nmos w=24u l=8u ng=24 as=8.16p ad=8.16p ps=64.32u pd=64.32u
.ends pi_lb

* private copy of bias (circuits/bias.sp) for the bl break: M3's gate
* (xm3) on the port vbpg, apart from vbpd, which is now a port too; all
* else as in bias
.subckt bias_lb vdd vss en bias_ok ibexp ibdet ibpi ibcm ibf vbpd vbpg
xm1 vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2a m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2b m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2c m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2d m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsm2 vbpd en m2d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs ns vss vss rsil w=0.5u l=2000u b=0
xm3 vbn vbpg vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 vbpd vbpd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmo1 o1 vbpd vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xso1 ibexp enb o1 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2a o2 vbpd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmo2b o2 vbpd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xso2 ibf enb o2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo3 o3 vbpd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xso3 ibdet enb o3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo4 o4 vbpd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xso4 ibpi enb o4 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo5 o5 vbpd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso5 ibcm enb o5 vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdp vbpd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xien_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xien_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsup dead vss sen vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsue sen enb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsun dead vbn vss vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsud dead enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu vbpd dead vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xok1 okn vbpd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xok2 okn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xok3 okn vss vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xokd okn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst1 sp okn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst2 okb okn sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst3 okb okn sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst4 sn okn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst5 sp okb vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst6 sn okb vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhr ha vbpd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhq ha ha hb vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhq2 hb hb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhm okh hb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhu okh vbpd vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xohd okh enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno1 nx okb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno2 ny enb nx vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno5 bias_ok okh ny vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno3 bias_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno4 bias_ok enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno6 bias_ok okh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwb vbpd vss 20f
.ends bias_lb

* fixtures

* Itune into the unit pmos diode (vpt) and its copy into the nmos diode (vnt), as expvi
.subckt itune_diode vdd vpt vnt
iit vpt 0 {itune}
xud vpt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xuc vnt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xun vnt vnt 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends itune_diode

* the pi bench's detector stand-in: held extremes at +-A/4 about hcm, A
* the amplitude plus vctl - vbal through a 1 GOhm, 1 F low-pass, so the
* amplitude loop is closed at DC (vi - w at the integral path's null) and
* open in every ac run
.subckt agc_hold vctl vbal vcm refh refl hmaxp hmaxn hminp hminn hrefh hrefl
.param hcm=0.47 hgain=0.87
va0 a0 0 0.2
eloop a a0 lp 0 1
bstr str 0 v = v(vctl) - v(vbal)
rlp str lp 1g
clp lp 0 1
bmp smp 0 v = hcm + hgain * v(a) / 4
bnp snp 0 v = hcm - hgain * v(a) / 4
bmn smn 0 v = hcm - hgain * v(a) / 4
bnn snn 0 v = hcm + hgain * v(a) / 4
brh srh 0 v = hcm + hgain * (v(refh) - v(vcm))
brl srl 0 v = hcm + hgain * (v(refl) - v(vcm))
rmp smp hmaxp 10k
rnp snp hminp 10k
rmn smn hmaxn 10k
rnn snn hminn 10k
rrh srh hrefh 10k
rrl srl hrefl 10k
cmp hmaxp 0 0.5p
cnp hminp 0 0.5p
cmn hmaxn 0 0.5p
cnn hminn 0 0.5p
crh hrefh 0 0.5p
crl hrefl 0 0.5p
.ends agc_hold

* the expvi bench's loads: the bias cell's other outputs into their users'
* diodes, the 19 vpt copies as one 152u/2u device, vnt into a 4u/4u tail
.subckt conv_loads vdd ibdet ibpi ibcm vpt vnt
xldet ibdet ibdet 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlpi ibpi ibpi 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcm ibcm ibcm 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlvpt tails vpt vdd vdd sg13_lv_pmos w=152u l=2u ng=19 as=51.68p ad=51.68p ps=310u pd=310u
vtails tails 0 0.4
xlvnt steer vnt 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsteer steer 0 0.5
.ends conv_loads

vdd vdd 0 {vdd}
vvrf vrefs 0 0.2
vvt vt_src 0 1.0

* taco and pi as in the macro, on one Itune diode: taco's vcm replica fed
* 0.5 uA (ibcm), 0.5 pF demodulator input and 30 fF of wire on each
* integrator node, the steering gates on the PI's vctl and vbal, the
* detector's reference followers on refh and refl, VREF through 1 kOhm.
* Copies first (c), then the twin of cells (r).
xidc vdd vptc vntc itune_diode
iicmc vdd vcmc 0.5u
xtc vdd 0 vdd vptc vntc v1pc v1nc v2pc v2nc vctlc vbalc 0 vdd vcmc d_cm1 l_cm1 d_cm2 l_cm2 taco_lb
c1pc v1pc 0 0.53p
c1nc v1nc 0 0.53p
c2pc v2pc 0 0.53p
c2nc v2nc 0 0.53p
iipc vdd ibpic 1u
rvrc vrefs vrefc 1k
xpc vdd 0 vdd 0 0 vptc vntc vrefc ibpic vcmc hmaxpc hmaxnc hminpc hminnc hrefhc hreflc refhc reflc vctlc vbalc
+ d_pv l_pv d_pc l_pc pi_lb
xhc vctlc vbalc vcmc refhc reflc hmaxpc hmaxnc hminpc hminnc hrefhc hreflc agc_hold
crfhc refhc 0 10f
crflc reflc 0 10f

xidr vdd vptr vntr itune_diode
iicmr vdd vcmr 0.5u
xtr vdd 0 vdd vptr vntr v1pr v1nr v2pr v2nr vctlr vbalr 0 vdd vcmr taco
c1pr v1pr 0 0.53p
c1nr v1nr 0 0.53p
c2pr v2pr 0 0.53p
c2nr v2nr 0 0.53p
iipr vdd ibpir 1u
rvrr vrefs vrefr 1k
xpr vdd 0 vdd 0 0 vptr vntr vrefr ibpir vcmr hmaxpr hmaxnr hminpr hminnr hrefhr hreflr refhr reflr vctlr vbalr pi
xhr vctlr vbalr vcmr refhr reflr hmaxpr hmaxnr hminpr hminnr hrefhr hreflr agc_hold
crfhr refhr 0 10f
crflr reflr 0 10f

* bias cell and converter as in the expvi bench, EN through 1 kOhm, the
* converter enabled by bias_ok, VTUNE through 1 kOhm: the converter's copy
* on the bias cell (e), the bias cell's copy under the converter (b), and
* the twin of cells (q)
rene vdd ene 1k
xbe vdd 0 ene oke ibexpe ibdete ibpie ibcme l_cv bias
xee vdd 0 oke vtunee ibexpe l_cv vpte vnte d_cv expvi_lb
rvte vt_src vtunee 1k
xlde vdd ibdete ibpie ibcme vpte vnte conv_loads

renb vdd enb 1k
xbb vdd 0 enb okb ibexpb ibdetb ibpib ibcmb ibfb d_bl l_bl bias_lb
xeb vdd 0 okb vtuneb ibexpb ibfb vptb vntb expvi
rvtb vt_src vtuneb 1k
xldb vdd ibdetb ibpib ibcmb vptb vntb conv_loads

renq vdd enq 1k
xbq vdd 0 enq okq ibexpq ibdetq ibpiq ibcmq ibfq bias
xeq vdd 0 okq vtuneq ibexpq ibfq vptq vntq expvi
rvtq vt_src vtuneq 1k
xldq vdd ibdetq ibpiq ibcmq vptq vntq conv_loads

* the breaks: v_L from the driving side d_L to the load side l_L, i_L into
* d_L; vt_L and it_L reach the same node of the twin
v_cm1 l_cm1 d_cm1 dc 0 ac 0
i_cm1 0 d_cm1 dc 0 ac 0
vt_cm1 t_cm1 xtr.xota1.vcmfb dc 0
it_cm1 0 t_cm1 dc 0 ac 0
v_cm2 l_cm2 d_cm2 dc 0 ac 0
i_cm2 0 d_cm2 dc 0 ac 0
vt_cm2 t_cm2 xtr.xota2.vcmfb dc 0
it_cm2 0 t_cm2 dc 0 ac 0
v_pc l_pc d_pc dc 0 ac 0
i_pc 0 d_pc dc 0 ac 0
vt_pc t_pc xpr.gcm dc 0
it_pc 0 t_pc dc 0 ac 0
v_pv l_pv d_pv dc 0 ac 0
i_pv 0 d_pv dc 0 ac 0
vt_pv t_pv xpr.vo dc 0
it_pv 0 t_pv dc 0 ac 0
v_cv l_cv d_cv dc 0 ac 0
i_cv 0 d_cv dc 0 ac 0
vt_cv t_cv ibfq dc 0
it_cv 0 t_cv dc 0 ac 0
v_bl l_bl d_bl dc 0 ac 0
i_bl 0 d_bl dc 0 ac 0
vt_bl t_bl xbq.vbpd dc 0
it_bl 0 t_bl dc 0 ac 0

.csparam it2k={it20 / 10}

.control
* the VTUNE of the 2 kHz Itune (Q2's collector current in the twin), by
* secant steps on log Itune from 1.0 and 0.7 V; a sweep would cross the
* range below it where the converter's loop is cut off and ngspice
* converges only by its transient fallback
let lt = log10(it2k)
set lt = "$&lt"
set v2k = -1
set x1 = 1.0
alter vvt dc = 1.0
op
let yy = log10(@q.xeq.xq2.qnpn13g2[ic])
set y1 = "$&yy"
set x0 = 0.7
alter vvt dc = 0.7
op
let yy = log10(@q.xeq.xq2.qnpn13g2[ic])
set y0 = "$&yy"
foreach step 1 2 3 4 5 6
  let dy = abs(($y0) - ($lt))
  let dd = abs(($y1) - ($y0))
  if dy > 1e-4 & dd > 1e-6
    let xn = ($x0) + (($lt) - ($y0)) * (($x1) - ($x0)) / (($y1) - ($y0))
    if xn < 0.1
      let xn = 0.1
    end
    if xn > 1.0
      let xn = 1.0
    end
    set x1 = $x0
    set y1 = $y0
    set x0 = "$&xn"
    alter vvt dc = $x0
    op
    let yy = log10(@q.xeq.xq2.qnpn13g2[ic])
    set y0 = "$&yy"
  end
end
let err = abs(($y0) - ($lt))
if err < 0.01
  set v2k = "$x0"
  set passes = ( 2 200 20 0.1 $v2k 1.0 )
else
  set passes = ( 2 200 20 0.1 1.0 )
  echo "Error: no VTUNE between 0.1 and 1.0 V gives Q2 the Itune of 2 kHz"
end
destroy all
set fkv = 20
alter vvt dc = 1.0

* passes: the Itune of 2, 200 and 20 kHz (VTUNE 1.0 V), then VTUNE at
* 0.1 V, at the 2 kHz Itune and at 1.0 V
foreach pass $passes
  if $pass = 2
    set loops = ( cm1 cm2 pc )
    set at = "2k"
  end
  if $pass = 200
    set loops = ( cm1 cm2 pc )
    set at = "200k"
  end
  if $pass = 20
    set loops = ( pv )
    set at = "20k"
  end
  if $pass = 0.1
    set loops = ( cv )
    set at = "vtune_0v1"
  end
  if $pass = $v2k
    set loops = ( cv )
    set at = "vtune_2k"
  end
  if $pass = 1.0
    set loops = ( cv bl )
    set at = "vtune_1v0"
  end
  if $pass > 1.5
    set fkv = $pass
    alterparam fk = $pass
    reset
  else
    alter vvt dc = $pass
  end
  op
  let vtn = v(vt_src)
  let itn = it2k * $fkv / 2
  echo "* pass $at: VTUNE $&vtn V, Itune of taco and pi $&itn A"
  if $pass > 1.5
    let dlp = abs(v(xhc.lp) - v(xhc.str)) + abs(v(xhr.lp) - v(xhr.str))
    if dlp > 1m
      echo "Error: the amplitude stand-in's low-pass is $&dlp V off its input, so this is no DC operating point"
    end
  end
  foreach L $loops
    let dv = abs(v(d_$L) - v(t_$L))
    if dv > 1m
      echo "Error: the private copy at loop $L sits $&dv V from its cell's operating point"
    end
  end
  foreach L $loops
    set tag = "{$L}_$at"
    alter v_$L acmag = 1
    ac dec 40 1 1g
    set p1 = $curplot
    alter v_$L acmag = 0
    alter i_$L acmag = 1
    alter it_$L acmag = 1
    ac dec 40 1 1g
    alter i_$L acmag = 0
    alter it_$L acmag = 0
    let dev = vecmax(mag(v(d_$L) - v(t_$L))) / vecmax(mag(v(t_$L)))
    if dev > 1m
      echo "Error: the private copy at loop $L departs from its cell by $&dev of the response"
    end
    let vx = {$p1}.v(d_$L)
    let i2 = -i(v_$L)
    let tv = -vx / (vx + 1)
    let ti = (1 - i2) / i2
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tm = mag(t)
    let ph = cph(t) * 180 / pi
    let fr = real(frequency)
    let t0_db = 20 * log10(tm[0])
    let tmax_db = 20 * log10(vecmax(tm))
    let ph0 = ph[0]
    let ncross = 0
    let pm = 1e9
    let ugf = 0
    let k = 0
    while k < length(tm) - 1
      if (tm[k] - 1) * (tm[k + 1] - 1) <= 0 & tm[k] <> tm[k + 1]
        let x = log10(tm[k]) / (log10(tm[k]) - log10(tm[k + 1]))
        let pc = 180 + ph[k] + x * (ph[k + 1] - ph[k])
        let ncross = ncross + 1
        if pc < pm
          let pm = pc
          let ugf = fr[k] * (fr[k + 1] / fr[k]) ^ x
        end
      end
      let k = k + 1
    end
    if ncross = 0 & tmax_db < 0
      echo "* $tag: no unity crossing, |T| at most $&tmax_db dB, at 1 Hz $&t0_db dB and $&ph0 deg: no phase margin to judge"
    end
    if ncross = 0 & tmax_db >= 0
      echo "pm_deg = failed"
      echo "* $tag: |T| above 1 from 1 Hz to 1 GHz ($&t0_db dB at 1 Hz)"
    end
    if ncross > 0 & abs(ph0) > 90
      echo "pm_deg = failed"
      echo "* $tag: positive feedback with |T| above 1 ($&t0_db dB and $&ph0 deg at 1 Hz)"
    end
    if ncross > 0 & abs(ph0) <= 90
      echo "pm_deg = $&pm"
      echo "* $tag: ugf $&ugf Hz, pm $&pm deg, |T| at 1 Hz $&t0_db dB, unity crossings $&ncross"
    end
    destroy all
  end
end
.endc
.end

.subckt taco vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb vcm

* integrators: V2 drives V1 (+), V1 drives V2 (-)
xota1 vdd vss vpt v2p v2n v1p v1n vcm ota
xota2 vdd vss vpt v1n v1p v2p v2n vcm ota

* loss control on both node pairs
xloss vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal lossctl

* 10 pF per pair as two 5 pF halves crossed, equal bottom plate on each node
xc1a v1p v1n cap_cmim w=57.7u l=57.7u
xc1b v1n v1p cap_cmim w=57.7u l=57.7u
xc2a v2p v2n cap_cmim w=57.7u l=57.7u
xc2b v2n v2p cap_cmim w=57.7u l=57.7u

* estimated MIM bottom plate, 3% of the plate
cbp1p v1p vss 0.15p
cbp1n v1n vss 0.15p
cbp2p v2p vss 0.15p
cbp2n v2n vss 0.15p

* vcm replica: ibcm (0.5 uA) into a dense NMOS diode, 4 uA/square:
* 0.35, 0.40, 0.30 V at tt, ss_cold, ff_hot, the least the OTA's loads need
xvcm vcm vcm vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvcm vcm vss cap_cmim w=18.3u l=18.3u

* reset clamp on V1: 2 Itune tail, 7:4 diode pair at l=1u, ~20mV offset
xkt kt0 vpt vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xks kt rstb kt0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkp kdp v1p kt kt sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xkn kdn v1n kt kt sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* drains through switches, open after release: the tail's off switch leaks
* ~6 nA into kt at ff_hot, which the 7:4 pair passed to V1 unequally
xkip kdp rst v1p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkin kdn rst v1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* V2 short in reset
xks2 v2p rst v2n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends taco

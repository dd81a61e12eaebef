* taco: the 4OTA2C loop (wiring level, no devices of its own but the
* capacitors, the VCM replica and the reset clamp):
*   C dV1/dt = +Gm V2,  C dV2/dt = -Gm V1,  w0 = Gm / C,  C = 10 pF
* with lossctl setting the net loss on both node pairs. Each node pair
* carries 10 pF differential as two 5 pF cap_cmim crossed, so each node
* sees the same bottom-plate load.
* Reset (rst high): V2 is shorted differentially and a diode-connected
* PMOS pair of width ratio 7:4 (offset n UT ln 1.75, about 20 mV) clamps V1
* at about +20 mV through its conductance; both scale with Itune, so the
* release starts from the same state (V1 = 20 mV, V2 = 0) at every
* frequency, whatever power-down left on the nodes.
.subckt taco vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal rst rstb ibcm vcm
* Integrators: V2 drives V1 (+), V1 drives V2 (-).
xota1 vdd vss vpt v2p v2n v1p v1n vcm ota
xota2 vdd vss vpt v1n v1p v2p v2n vcm ota
* Loss control on both node pairs.
xloss vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal lossctl
* 10 pF differential per pair: 2 x 5 pF (57.7 um square, 3333 um2 each).
xc1a v1p v1n cap_cmim w=57.7u l=57.7u
xc1b v1n v1p cap_cmim w=57.7u l=57.7u
xc2a v2p v2n cap_cmim w=57.7u l=57.7u
xc2b v2n v2p cap_cmim w=57.7u l=57.7u
* Bottom-plate parasitic of the MIM (its model has none): estimated at
* 3% of the plate, 0.15 pF on each node from the two crossed halves.
cbp1p v1p vss 0.15p
cbp1n v1n vss 0.15p
cbp2p v2p vss 0.15p
cbp2n v2n vss 0.15p
* VCM replica: ibcm (0.5 uA) into an NMOS diode at 0.125 uA/square; the
* PMOS-input OTAs want their inputs near 0.3 to 0.45 V, which leaves their
* tails 0.2 V at ss_cold and the NMOS loads 0.3 V.
xvcm ibcm ibcm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rvcm ibcm vcm 1
cvcm vcm vss 0.5p
* Reset clamp on V1: tail 16u/2u (2 Itune) through a PMOS switch on while
* rst is high; pair 7u:4u at L = 1u, each device's gate on its drain.
xkt kt0 vpt vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xks kt rstb kt0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkp v1p v1p kt kt sg13_lv_pmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xkn v1n v1n kt kt sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* V2 short while rst is high.
xks2 v2p rst v2n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends taco

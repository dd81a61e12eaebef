* lossctl: start (negative conductance) and damping (positive conductance)
* OTAs on both integrator node pairs, steered by the PI's output. An NMOS
* pair (vctl to the start side, vbal to the damping side) splits a copy of
* Itune, so Geq = Gstart - Gdamp scales with the integrators' Gm and the
* envelope's growth rate is a fixed fraction of w0 at every frequency:
* Geq/Gm = r tanh((vctl - vbal) / (2 n UT)) with r about 0.15, enough for
* start-up at 0.1 w0 and far more than the cells' own loss (go/Gm < 1/30).
* Each of start and damp is split in halves on both node pairs, so V1 and V2
* see equal loss (exact quadrature and equal I/Q amplitude when settled).
.subckt lossctl vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal
* Steering tail: NMOS 4u/4u from vnt (unit 4u/4u diode) = 1 Itune, with a
* minimum-L enable in series: in power-down the PMOS diodes above pull the
* tail's drain to vdd, and an off 4u/4u NMOS leaks about 30 nA at ff_hot
* (long-L NMOS leak about 8 nA/um there), a 1u/0.13u one about 2 nA.
xmse st en sts vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmst sts vnt vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Steering pair: wide, weak inversion; gates near 0.65 V (PMOS followers
* in pi), source node near 0.3 V leaves the tail 0.3 V.
xmss ds vctl st vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsd dd vbal st vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS diodes (8u/2u, the unit) take the start and damp shares.
xmds ds ds vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmdd dd dd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Tails of the four loss pairs: 4u/2u copies, half of each share.
xts1 ts1 ds vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xts2 ts2 ds vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtd1 td1 dd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtd2 td2 dd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Loss pairs: PMOS, 8u/1u, weak inversion. A PMOS drain on its own gate's
* node is a positive conductance (damping); crossed, a negative one (start).
* Start on V1 and V2 (crossed):
xs1a v1n v1p ts1 ts1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1b v1p v1n ts1 ts1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2a v2n v2p ts2 ts2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2b v2p v2n ts2 ts2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Damping on V1 and V2 (straight):
xd1a v1p v1p td1 td1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd1b v1n v1n td1 td1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2a v2p v2p td2 td2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2b v2n v2n td2 td2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends lossctl

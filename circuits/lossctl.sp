.subckt lossctl vdd vss en vpt vnt v1p v1n v2p v2n vctl vbal

* steering tail, 1 Itune from the 4u/4u vnt unit; minimum-L enable: an off
* 4u/4u NMOS leaks ~30nA at ff_hot, a 1u/0.13u one ~2nA
xmse st en sts vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmst sts vnt vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering pair, weak inversion: gates ~0.65V, tail node ~0.3V
xmss ds vctl st vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsd dd vbal st vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* start and damp shares, 8u/2u unit diodes
xmds ds ds vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmdd dd dd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* loss pair tails, half a share each
xts1 ts1 ds vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xts2 ts2 ds vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtd1 td1 dd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtd2 td2 dd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start pairs, crossed: negative conductance on V1 and V2
xs1a v1n v1p ts1 ts1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1b v1p v1n ts1 ts1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2a v2n v2p ts2 ts2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2b v2p v2n ts2 ts2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* damping pairs, straight: positive conductance on V1 and V2
xd1a v1p v1p td1 td1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd1b v1n v1n td1 td1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2a v2p v2p td2 td2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2b v2n v2n td2 td2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends lossctl

.subckt expvi vdd vss en vtune ibexp ibf vpt vnt

* enable
xinp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference device, Nx=8, so Q2 at the same Vbe carries an eighth.
* selft=0 on every HBT: with self-heating the operating point met NaN.
xq1 ibexp ibf vss vss npn13G2 Nx=8 selft=0

* compensation, dominant pole at Q1's collector; 1 pF, since 0.5 pF left
* 40 deg at ff_hot with VTUNE low
xcc ibexp vss cap_cmim w=25.5u l=25.5u

* level shift, Vce1 = Vbe - Vsg + Vgs; 0.5u/4u so that Q1's collector
* sits above its base (~0.79V at ss_cold against 0.67V)
* its sink's gate is on Q1's base: 0.43 to 0.83 uA without a bias line
xlsen top enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls top ibexp gate vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlss gate ibf vss vss sg13_lv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* follower holding Q1's base, wide for a low Vsg at up to 10uA
xmf vss gate ibf ibf sg13_lv_pmos w=128u l=0.3u ng=16 as=43.52p ad=43.52p ps=256.7u pd=256.7u

* 1 pF on the base line: without it ngspice stops on 'timestep too small' at
* Q1 more often (design notes D39); the loop keeps 73 deg of phase margin or more
xcb ibf vss cap_cmim w=25.8u l=25.8u

* divider, k = 22k / 100k = 0.22
xra vtune vb2 vss rsil w=0.5u l=5570u b=0
xrb vb2 ibf vss rsil w=0.5u l=1570u b=0

* tuning device, its collector opened in power-down: no current from vdd through q2
xq2 c2 vb2 vss vss npn13G2 Nx=1 selft=0
xsc2 vpt en c2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit diode of vpt, 8u/2u
xmpd vpt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vnt, a unit copy into a 4u/4u diode
xmpn vnt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnd vnt vnt vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down
xpdp vpt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdn vnt enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdc ibexp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdt top enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load of the tuning lines across the macro
cwp vpt vss 30f
cwn vnt vss 30f

.ends expvi

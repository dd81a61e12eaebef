.subckt pi vdd vss en enb rst vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal

* input tails, Itune/2 each, 128 um2 for matching
xt1 t1 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xt2 t2 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xt3 t3 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xt4 t4 vpt vdd vdd sg13_lv_pmos w=16u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* input pairs: each held extreme against the nearer reference; with the
* references near vcm -+ VREF/4 every pair stands near zero at balance
xp1a eb hmaxp t1 t1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1b ea hrefh t1 t1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2a eb hrefl t2 t2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2b ea hminp t2 t2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp3a eb hminn t3 t3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp3b ea hrefh t3 t3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4a eb hrefl t4 t4 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp4b ea hmaxn t4 t4 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input loads, Itune each at balance: four 3u/48u units, W/L 1/4 so that
* at ff_hot and 7 nA they stand above their zero-Vgs leakage
xdea ea ea vss vss sg13_lv_nmos w=12u l=48u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u
xdeb eb eb vss vss sg13_lv_nmos w=12u l=48u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u

* integral path: C_PI floats between vi and w, each plate sunk by a copy
* of its load, twelve 1.2u/31.2u units in series: nominally 1/78, about 1/97
* against the wider diode units, which sets ki. 449 um2 a side for
* matching, 374 um of channel. Both sides are alike, so the standing
* current and that ratio error cancel in vi - w.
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
* estimated MIM bottom-plate parasitic
cpw w vss 0.1p
* plate caps to vss, 0.3 pF each: the plates' common-mode loop crosses near
* 150 kHz at the Itune of 200 kHz and kept 24 deg without them
xcpv vi vss cap_cmim w=14.1u l=14.1u
xcpw w vss cap_cmim w=14.1u l=14.1u

* common-mode sources, matched 1/64 copies of gcm, 144 um2 a side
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

* common-mode feedback: vi and w against pv, as in ota
xct1 ct1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xct2 ct2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc1a dc vi ct1 ct1 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1b vss pv ct1 ct1 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2a dc w ct2 ct2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2b vss pv ct2 ct2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcdn dc dc vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcdc gcm dc vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* balance level pv: nmos diode at 0.5 uA; vctl then sits at 0.35 to 0.77 V
* (lossctl's steering pair saturates up to about 0.85 V at ss_cold, 200 kHz)
xpvb pv pbb pbbs vdd sg13_lv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpvd pv pv vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset switches, closed on rst and in power-down; minimum-L nmos and
* 0.5u pmos leak least at ff_hot
xno1 no1 rst vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno2 swb enb no1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno3 swb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno4 swb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni1 sw swb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xni2 sw swb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* T-switches to pv, middles held at pv when open. Minimum size: closed in
* power-down, their gates tunnel about 5 nA/um2 at ff_hot.
xta1 vi sw tma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xta2 tma sw pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xta3 tma swb pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtb1 w sw tmb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtb2 tmb sw pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtb3 tmb swb pv vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* followers to the steering gates, each biased at Itune: vbal's from 3/4
* of the ea current and 1/4 of a replica at Itune, vctl's from 3/8 of the
* eb current and 5/8 of the replica, through like 1u/2u fingers. This is
* the proportional path, vctl - vbal falling as Vpp rises; the fractions
* set kp.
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

* VREF V-I stage: ibpi (1 uA) into an nmos diode, copied into a pmos
* diode; the tail and its diode are long, so the tail current holds still
* under supply ripple
xnb ibpi ibpi vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc pbb ibpi vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbe pbbs enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbd pbb pbb pbbs vdd sg13_lv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvt vt pbb pbbs vdd sg13_lv_pmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ota: pmos pair 4u/8u, whose 0.5 V of Vsg keeps xvb saturated above vo
xva vd vref vt vt sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvb vo vx vt vt sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror, long for output resistance
xvc vd vd vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvd vo vd vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dominant pole, 0.5 pF
xcv vo vss cap_cmim w=18u l=18u

* VREF across two 16 kOhm units: I_v = VREF/32k. The cascode, its gate on
* the ota's tail node, keeps md's supply ripple off vo through xms.
xmk md vt mk vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xms mk vo vx vss sg13_lv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xra1 vx ra vss rsil w=0.5u l=1140u b=0
xra2 ra vss vss rsil w=0.5u l=1140u b=0

* pmos mirror 1:1, 8u/4u for matching, enables at the supply side
xme1 sd1 enb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrd md md sd1 vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xme2 sd2 enb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrc refh md sd2 vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* one unit across refh-refl: VREF/2
xrb refh refl vss rsil w=0.5u l=1140u b=0

* refl: nmos diode of 1u/8u units at a quarter of the density of taco's
* vcm diode, about 50 mV (44 to 58 mV by corner) below vcm, so refl and
* refh sit near vcm -+ VREF/4 and the input pairs stand near zero
xrl1 refl refl vss vss sg13_lv_nmos w=24u l=8u ng=24 as=8.16p ad=8.16p ps=64.32u pd=64.32u

.ends pi

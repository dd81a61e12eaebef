.subckt detector vdd vss en enb rst ibias v1p v1n v2p v2n refh refl
+ hmaxp hmaxn hminp hminn hrefh hrefl cmp

* bias, ibias 2uA into an NMOS diode
xnd ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 1uA copy into a PMOS diode behind its enable
xnc1 pd1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpe1 pds enb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd1 pd1 pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sink bias, 1uA into a diode of the sinks' size, held low in power-down
* so that no channel conducts
xps nbs pd1 pds vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd nbs nbs vss vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdo nbs enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* followers, body to source, 1uA each; Vsg ~0.45V lifts V1 to the holds'
* level. The reference pair counts twice in the PI's sum, so every follower
* and every source is 32 um2, the sources at the diode's W/L. Input and
* reference followers are alike, so they match in level and gain.
xs1p f1p pd1 pds vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xf1p vss v1p f1p f1p sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xs1n f1n pd1 pds vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xf1n vss v1n f1n f1n sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xs2p f2p pd1 pds vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xf2p vss v2p f2p f2p sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xs2n f2n pd1 pds vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xf2n vss v2n f2n f2n sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xsrh frh pd1 pds vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfrh vss refh frh frh sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xsrl frl pd1 pds vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfrl vss refl frl frl sg13_lv_pmos w=16u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* comparator on the buffered V2, 4uA tail behind a minimum-L enable
xct ct ibias vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcte cts en ct vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp co f2p cts vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcn cd f2n cts vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcld cd cd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclo co cd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpu co en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cmp high while V2 > 0
xi1p cmp co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n cmp co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* d follows cmp ~30ns late: the non-overlap of track and copy
xd1p d1 cmp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1n d1 cmp vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd1 d1 vss cap_cmim w=3.65u l=3.65u
xd2p d d1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2n d d1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd2 d vss cap_cmim w=3.65u l=3.65u
xd3p db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3n db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* A = cmp and d, B = not cmp and not d
xa1 na1 cmpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 pa db na1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 pa cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa4 pa db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1 nb1 cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 pb d nb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3 pb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4 pb d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* rst and power-down close every switch, so the holds sit on the followers:
* sA = A or rst or enb, sB = B or rst or enb. The logic stays on vdd: on a
* switched supply ngspice stopped at comparator edges (design notes D6, D43).
xra1 nra1 pa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra2 nra2 rst nra1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra8 sab enb nra2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra3 sab pa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra4 sab rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra7 sab enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra5 sa sab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra6 sa sab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb1 nrb1 pb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb2 nrb2 rst nrb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb8 sbb enb nrb2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb3 sbb pb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb4 sbb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb7 sbb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb5 sb sbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb6 sb sbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* channels: max track on sA and copy on sB, min the other way. Both
* references take the max's phases, so the supply's ripple sampled into
* hrefh and hrefl cancels as it does between hmaxp and hmaxn.
xchmp vdd vss en nbs f1p hmaxp sa sab sb sbb det_chan
xchmn vdd vss en nbs f1n hmaxn sa sab sb sbb det_chan
xchnp vdd vss en nbs f1p hminp sb sbb sa sab det_chan
xchnn vdd vss en nbs f1n hminn sb sbb sa sab det_chan
xchrh vdd vss en nbs frh hrefh sa sab sb sbb det_chan
xchrl vdd vss en nbs frl hrefl sa sab sb sbb det_chan

.ends detector

.subckt det_chan vdd vss en nb in out t tb c cb

* track gate onto a 0.5 pF hold: ~1mV of charge, common to all channels
xt1n in t h1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1p in tb h1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1 h1 vss cap_cmim w=18.3u l=18.3u

* NMOS follower, 1uA, down to the PI's input level; copy gate onto 0.5 pF.
* 64 um2 for matching; the sink long, so its offset hardly moves Vgs.
xfn vdd h1 b1 vss sg13_lv_nmos w=16u l=4u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xfs b1 nb sx vss sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum-L enable under the sink: the off 2u/16u alone leaks 2.5 nA at ff_hot
xfse sx en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2n b1 c out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2p b1 cb out vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2 out vss cap_cmim w=18.3u l=18.3u

.ends det_chan

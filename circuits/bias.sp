* bias: beta-multiplier reference of the macro, 2 uA in its core, with a
* start-up that injects only while the loop is dead, power-down on en and a
* bias_ok flag (loop alive) that forms EN_INT with EN. Weak inversion makes
* the core current n UT ln(K) / R: PTAT over an rsil whose +3100 ppm/K
* nearly cancels it, so the fixed currents stay within a few % over
* -20 to 85 C, and weak-inversion gm/I (1/(n UT)) is what tracks.
* Outputs are PMOS mirror drains, each sunk by an NMOS diode in its user:
*   ibexp 0.4 uA (expvi reference HBT), ibf 4 uA (expvi base follower),
*   ibdet 2 uA (detector), ibpi 1 uA (pi VREF stage), ibcm 0.5 uA (VCM).
.subckt bias vdd vss en bias_ok ibexp ibdet ibpi ibcm ibf
* Core: M1 unit, M2 four units (ln 4 = 1.39; n UT ln 4 is about 70 mV
* at 27 C across rs, since the kit's n is near 2 here: eight units gave
* 2.9 uA in the first run); L = 2u for matching; both in weak inversion.
xm1 vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2a m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2b m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2c m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2d m2d vbn ns vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* Series enable in M2's drain: in power-down vbpd sits at vdd, and four
* off 4u/2u NMOS would leak about 135 nA at ff_hot (long-L NMOS leak about
* 8 nA/um there); a minimum-L NMOS leaks a quarter of that per um. Its
* 2 mV drop at 2 uA is inside the loop and changes nothing.
xsm2 vbpd en m2d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rs: 35 kOhm of rsil (5000 squares of 0.5 um, about 1750 um2) for 2 uA.
xrs ns vss vss rsil w=0.5u l=2000u b=0
* PMOS mirror 1:1, vbpd is the diode side (drain of M2); L = 2u for
* matching and output resistance (the loop's gain against VDD).
xm3 vbn vbpd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 vbpd vbpd vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Outputs: copies at W ratio from the 8u/2u diode (2 uA), each with an
* enable PMOS in series (off in power-down, gate at enb).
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
* Power-down: en low pulls vbpd to vdd and vbn to vss (no current can
* start); enb from a local inverter.
xpdp vbpd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xien_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xien_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Start-up: sense node dead is pulled up by a weak long PMOS (about 20 nA,
* on only when en is high) and pulled down by an NMOS on vbn, which wins
* once the core runs (vbn near 0.3 V). While vbn is low, dead is high and
* xsu pulls the diode line vbpd down, which starts the loop; once alive,
* dead falls and xsu is off (it injects only while the loop is dead).
xsup dead vss sen vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsue sen enb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsun dead vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsud dead enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu vbpd dead vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bias_ok: a 1 uA PMOS copy against a 0.26 uA NMOS copy (1/8 of M1) at
* node okn: high only while the loop carries current. When the loop is
* dead both are off; an off NMOS (gate at vss, leaking more than the off
* PMOS at every corner) holds okn low. (A gate-at-vdd long NMOS first used
* here sank 1.8 uA in strong inversion and kept bias_ok low.) Schmitt inverter then a
* plain inverter; bias_ok is also forced low by en through the NAND-like
* stack of the output stage.
xok1 okn vbpd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xok2 okn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xok3 okn vss vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Schmitt trigger (six transistors): input okn, output okb.
xst1 sp okn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst2 okb okn sp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst3 okb okn sn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst4 sn okn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst5 sp okb vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst6 sn okb vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Headroom replica of the tallest analog stack, the converter's reference
* loop (a PMOS source from vdd into an npn13G2 base at Vbe, 0.76 V at
* ss_cold): a 0.5 uA PMOS source into two stacked NMOS diodes at a high
* density (1u/4u each, about 0.35 V apiece), a stack about as tall as Vbe.
* While VDD is too low, the source leaves saturation and the stack's
* current falls; its copy from the lower diode then loses to a 0.4 uA PMOS
* copy and okh goes high, which holds bias_ok low. So a slow supply ramp
* with EN high releases the sequencer only once the analog stacks can
* work. (A PMOS-diode over NMOS-diode replica of the OTA stack tripped at
* 0.56 V at tt; an npn13G2 diode replica left the operating point with EN
* low unsolved, the HBT at zero current.)
xhr ha vbpd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhq ha ha hb vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhq2 hb hb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhm okh hb vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhu okh vbpd vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* NOR(okb, enb, okh) = bias_ok: high only with en high, the loop alive and
* the headroom there.
xno1 nx okb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno2 ny enb nx vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno5 bias_ok okh ny vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xno3 bias_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno4 bias_ok enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xno6 bias_ok okh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Estimated wire load of the bias lines across the macro.
cwb vbpd vss 20f
.ends bias

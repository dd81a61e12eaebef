* ota: fully differential weak-inversion transconductor of the 4OTA2C loop.
* Gm must stay proportional to its tail over 100:1 of tuning (Gm 0.126 uS
* at 2 kHz to 12.6 uS at 200 kHz with 10 pF), so the linearisation may not
* hold a fixed resistor: a multi-tanh doublet of PMOS pairs in weak
* inversion, whose built-in offset (n UT ln 4) scales with nothing but
* temperature, stretches the linear range for the 200 mVpp input.
* Output current into outp = +Gm (inp - inn). The tails and the CMFB tails
* are copies of Itune from the gate line vpt (unit: the expvi diode at
* W/L = 8u/2u); vpt at vdd turns the cell off.
.subckt ota vdd vss vpt inp inn outp outn vcm
* Tails: two unit copies per pair (W/L 16u/2u against the 8u/2u diode in
* expvi gives 2x Itune each); L = 2u for matching and for an output
* resistance far above the source's.
xmta ta vpt vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmtb tb vpt vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* Doublet A: 4:1 width ratio (offset n UT ln 4 = 47 mV at 27 C); the inp
* device is the wide one. Widths put the pair deep in weak inversion
* (about 20 nA/square at 200 kHz), L = 1u keeps the gate load near
* 0.1 pF per input against the 10 pF integrating capacitor.
xma1 outn inp ta ta sg13_lv_pmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xma2 outp inn ta ta sg13_lv_pmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Doublet B: the mirror image, so the offsets are +47 mV and -47 mV.
xmb1 outn inp tb tb sg13_lv_pmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 outp inn tb tb sg13_lv_pmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
* Loads: NMOS sinks set by the CMFB, each carrying half of the four tails
* (2 Itune x 2 / 2 = 2 Itune) plus the loss OTAs' share; L = 4u for
* Gm/go above 30 (quadrature error atan(go/Gm)).
xmlp outp vcmfb vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmln outn vcmfb vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CMFB: two PMOS pairs compare outp and outn with vcm; tanh(v) + tanh(-v)
* = 0, so a purely differential swing leaves the sensed common mode exact.
* Each CMFB tail is a unit copy (Itune); the vcm-side drains feed the
* diode that sets the loads: a higher output common mode raises vcmfb.
xmtc1 tc1 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtc2 tc2 vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmc1a vss outp tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmc1b vcmfb vcm tc1 tc1 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmc2a vss outn tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmc2b vcmfb vcm tc2 tc2 sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* CMFB diode: carries Itune (two half tails) against loads carrying 2 Itune
* each: 1:2 by W at the same L.
xmcd vcmfb vcmfb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Estimated wire load on the output nodes (routing to the next stage).
cwp outp vss 5f
cwn outn vss 5f
.ends ota

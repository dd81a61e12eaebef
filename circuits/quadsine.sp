.subckt quadsine vdd vss en clk vtune vref outi_p outi_n outq_p outq_n ready

* EN buffer for the bias block, minimum-L NMOS for the least leakage at ff_hot
xe1p enx en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe1n enx en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe2p enb1 enx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xe2n enb1 enx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* EN_INT = EN and bias_ok
xa1p en_intb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa2p en_intb bias_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa1n en_intb en na1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa2n na1 bias_ok vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa3p en_int en_intb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xa3n en_int en_intb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CLK gate at the pin, no clock reaches a flop in power-down
xc1p clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc2p clkb en_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc1n clkb clk nc1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc2n nc1 en_int vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3p clkg clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3n clkg clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sequencer supply header: the kit's cells leak ~620nA at ff_hot, so vddl
* is switched off in power-down; ~1k on, 7nA off; 2 pF holds vddl through
* a clock edge
xhdr vddl en_intb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcl vddl vss cap_cmim w=36.5u l=36.5u

* clear held until vddl is up: vddl sensed on vdd (tens of ns), and EN_INT
xv1p vdl1 vddl vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv1n vdl1 vddl vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcvd1 vdl1 vss cap_cmim w=5.8u l=5.8u
xv2p vdl2 vdl1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xv2n vdl2 vdl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1p en_seqb en_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2p en_seqb vdl2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs1n en_seqb en_int ns1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2n ns1 vdl2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3p en_seq en_seqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3n en_seq en_seqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sequencer
xseq clkg en_seq rst_s ready_s vddl vss seq_logic

* release gate: RST reaches the analog once the integrating nodes' common
* mode is near vcm, which at a few nA of Itune takes longer than RST's count
* cml: four sense copies of the 0.5u/16u reference against three times its
* current, falls with the nodes' mean about 30 mV below vcm; 1.4 mV sigma a
* device (A_VT 3.9 mV um), about 2 mV on that point with the mirror's
xgr pm vcm vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror 2u/2u: 1.1 mV sigma a device (A_VT 2.2 mV um); xgu and xgpd hold
* pm high and cml low in power-down
xgd pm pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgu pm en_int vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgc1 cml pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgc2 cml pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgc3 cml pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgs1 cml outi_p vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgs2 cml outi_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgs3 cml outq_p vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgs4 cml outq_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgpd cml en_intb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* logic at the pin logic's 0.6u/0.3u
xgo1p cmok cml vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgo1n cmok cml vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* release latch, rel = not rst_s and EN_INT and (cmok or rel): once
* released, the swing on the sense copies cannot reset the loop
xgx1p gx1 cmok vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgx2p gx rel gx1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgx1n gx cmok vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgx2n gx rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgq1p gq1 rst_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgq2p gq2 en_intb gq1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgq3p rel gx gq2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgq1n rel rst_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgq2n rel en_intb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgq3n rel gx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgip relb rel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgin relb rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RST to the analog = relb and EN_INT
xr1p rstb_a relb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2p rstb_a en_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1n rstb_a relb nr1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2n nr1 en_int vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr3p rst_a rstb_a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xr3n rst_a rstb_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* READY = ready_s and EN_INT
xy1p readyb ready_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xy2p readyb en_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xy1n readyb ready_s ny1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xy2n ny1 en_int vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xy3p ready readyb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xy3n ready readyb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* analog blocks
xbias vdd vss enb1 bias_ok ibexp ibdet ibpi vcm ibf bias
xexp vdd vss en_int vtune ibexp ibf vpt vnt expvi
xtaco vdd vss en_int vpt vnt outi_p outi_n outq_p outq_n vctl vbal rst_a rstb_a vcm taco
xdet vdd vss en_int en_intb rst_a ibdet outi_p outi_n outq_p outq_n refh refl
+ hmaxp hmaxn hminp hminn hrefh hrefl cmp detector
xpi vdd vss en_int en_intb rst_a vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn
+ hrefh hrefl refh refl vctl vbal pi

* output pull-downs in power-down, 0.3u/0.13u: ~0.5nA onto the nodes at ff_hot
xpd1 outi_p en_intb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd2 outi_n en_intb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd3 outq_p en_intb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd4 outq_n en_intb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load, ~300um of Metal2 to the pins and the detector
cw1 outi_p vss 30f
cw2 outi_n vss 30f
cw3 outq_p vss 30f
cw4 outq_n vss 30f

.ends quadsine

quadsine pi: held Vpp at the integral null, against VREF

.param hcm=0.47 hgain=0.87

* supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vrst rst 0 0

* Itune into the unit pmos diode (vpt) and its copy into the nmos diode (vnt), as expvi
iit vpt 0 68n
xud vpt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xuc vnt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xun vnt vnt 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias, VREF through 1 kOhm, V1's common mode from a replica of taco's
* vcm diode, so that refl keeps its place against it at every corner
iib vdd ibpi 1u
iicm vdd vcm 0.5u
xvcm vcm vcm 0 0 sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vvref vrefs 0 0.2
rvref vrefs vref 1k

* amplitude A of V1 (Vpp): a0 plus the loop's correction. The correction
* passes a 1 GOhm, 1 F low-pass, so the loop is closed at DC (A settles at
* the integral path's null) and open for the ac and transient runs.
va0 a0 0 dc 0.2 ac 1 pwl(0 0.2 1 0.2)
eloop a a0 lp 0 1
bstr str 0 v = v(vctl) - v(vbal)
rlp str lp 1g
clp lp 0 1

* detector stand-in: one level shift and gain for V1's nodes (+-A/4 about
* vcm) and for refh and refl; 10 kOhm into the 0.5 pF holds
bmp smp 0 v = hcm + hgain * v(a) / 4
bnp snp 0 v = hcm - hgain * v(a) / 4
bmn smn 0 v = hcm - hgain * v(a) / 4
bnn snn 0 v = hcm + hgain * v(a) / 4
brh srh 0 v = hcm + hgain * (v(refh) - v(vcm))
brl srl 0 v = hcm + hgain * (v(refl) - v(vcm))
rmp smp hmaxp 10k
rnp snp hminp 10k
rmn smn hmaxn 10k
rnn snn hminn 10k
rrh srh hrefh 10k
rrl srl hrefl 10k
cmp hmaxp 0 0.5p
cnp hminp 0 0.5p
cmn hmaxn 0 0.5p
cnn hminn 0 0.5p
crh hrefh 0 0.5p
crl hrefl 0 0.5p

xpi vdd 0 en enb rst vpt vnt vref ibpi vcm hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal pi

* loads: steering gates, detector reference followers
cctl vctl 0 20f
cbal vbal 0 20f
crfh refh 0 10f
crfl refl 0 10f

.control
foreach it 7n 68n 0.68u
  alter iit dc = $it
  op
  let vpp_null_mv = 1000 * v(a)
  let null_err_pct = 100 * (v(a) / v(vref) - 1)
  let refdiff_mv = 1000 * (v(refh) - v(refl))
  echo "vpp_null_mv = $&vpp_null_mv"
  echo "null_err_pct = $&null_err_pct"
  echo "refdiff_mv = $&refdiff_mv"
end

* pole at ea (ea - eb per volt of Vpp) at the Itune of 2 kHz
alter iit dc = 7n
ac dec 20 100 1meg
let hea = mag(v(xpi.ea) - v(xpi.eb))
let hrel = hea / hea[0]
meas ac ea_pole_hz when hrel = 0.7071 fall=1

* loop at 20 kHz: vctl - vbal per volt of Vpp (positive kp damps a large
* Vpp), integral gain from the 1 Hz point, and vctl's slew after A steps to
* 0 V (growth, up) and to 0.4 V (damping, down); vbal moves the other way
alter iit dc = 68n
ac lin 1 20k 20k
let kp_vv = -real(v(vctl) - v(vbal))
echo "kp_vv = $&kp_vv"
ac lin 1 1 1
let ki_per_s = 2 * pi * imag(v(vctl) - v(vbal))
echo "ki_per_s = $&ki_per_s"
alter @va0[pwl] = [ 0 0.2 10u 0.2 11u 0 ]
tran 1u 160u
linearize v(vctl)
let up = v(vctl)
let vctl_slew_up_v_per_s = (up[160] - up[60]) / 100u
echo "vctl_slew_up_v_per_s = $&vctl_slew_up_v_per_s"
alter @va0[pwl] = [ 0 0.2 10u 0.2 11u 0.4 ]
tran 1u 160u
linearize v(vctl)
let down = v(vctl)
let vctl_slew_down_v_per_s = (down[160] - down[60]) / 100u
echo "vctl_slew_down_v_per_s = $&vctl_slew_down_v_per_s"
.endc
.end

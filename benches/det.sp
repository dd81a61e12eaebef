quadsine det: the detector alone, 200 mVpp at 200 kHz, held Vpp against the input's
.param f0=200k amp=0.1 vcm=0.35 refd=0.1 gnode=12.6u rip=0 frip=1meg

* supply with the second run's ripple in series, enables, reset for the first 10 us
vdd vdd 0 sin({vdd} {rip} {frip})
vss vss 0 0
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src en 1k
venb enb_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
renb enb_src enb 1k
vrst rst_src 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rrst rst_src rst 1k

* bias current from the bias block's mirror
iib vdd ibias 2u

* integrator nodes: the OTA's output current into the node capacitance,
* V1 = A cos(w0 t), V2 = -A sin(w0 t), started at their t = 0 values; 10 pF across each pair (two 5 pF halves crossed),
* 0.15 pF bottom plate, 0.5 pF demodulator input and 30 fF wire per node,
* the OTA's output resistance (Gm/go = 30) to the common mode
.param cnode={20p + 0.15p + 0.5p + 30f}
.param iamp={amp / 2 * 6.283185307 * f0 * cnode}
.param rout={30 / gnode}
i1p vcmn v1p sin(0 {iamp} {f0} 0 0 180)
i1n vcmn v1n sin(0 {iamp} {f0} 0 0 0)
i2p vcmn v2p sin(0 {iamp} {f0} 0 0 270)
i2n vcmn v2n sin(0 {iamp} {f0} 0 0 90)
vcmv vcmn 0 {vcm}
c1p v1p 0 {cnode}
c1n v1n 0 {cnode}
c2p v2p 0 {cnode}
c2n v2n 0 {cnode}
r1p v1p vcmn {rout}
r1n v1n vcmn {rout}
r2p v2p vcmn {rout}
r2n v2n vcmn {rout}
.ic v(v1p)={vcm + amp / 2} v(v1n)={vcm - amp / 2} v(v2p)={vcm} v(v2n)={vcm}

* reference from the V-I stage: refh - refl = VREF/2, VREF/4 either side of the common mode
vrl refl_src 0 {vcm - refd / 2}
rrl refl_src refl 2k
vrh refh_src 0 {vcm + refd / 2}
rrh refh_src refh 16k

xdet vdd vss en enb rst ibias v1p v1n v2p v2n refh refl hmaxp hmaxn hminp hminn hrefh hrefl cmp detector

* the PI's input gates, about 0.15 pF each
ch1 hmaxp vss 0.15p
ch2 hmaxn vss 0.15p
ch3 hminp vss 0.15p
ch4 hminn vss 0.15p
ch5 hrefh vss 0.15p
ch6 hrefl vss 0.15p
ccmp cmp vss 5f

* a 1e12 ohm shunt on every node: the channels' stack nodes are off both ways before EN
.option method=gear reltol=1e-4 abstol=1e-11 trtol=1 rshunt=1e12
.control
tran 5n 160u 0 5n
let v1 = v(v1p) - v(v1n)
meas tran v1max max v1 from=140u to=160u
meas tran v1min min v1 from=140u to=160u
let sig = (v(hmaxp) - v(hminp)) + (v(hminn) - v(hmaxn))
let ref = 2 * (v(hrefh) - v(hrefl))
meas tran sig_avg avg sig from=150u to=160u
meas tran ref_avg avg ref from=150u to=160u
meas tran refin_avg avg v(refh) from=150u to=160u
meas tran refl_avg avg v(refl) from=150u to=160u
meas tran hrefl_avg avg v(hrefl) from=150u to=160u
let vpp_in = v1max - v1min
let vpp_held = 2 * (refin_avg - refl_avg) * sig_avg / ref_avg
let vpp_in_mv = 1e3 * vpp_in
let vpp_held_mv = 1e3 * vpp_held
let vpp_err_pct = 100 * abs(vpp_held / vpp_in - 1)
echo "vpp_in_mv = $&vpp_in_mv"
echo "vpp_held_mv = $&vpp_held_mv"
echo "vpp_err_pct = $&vpp_err_pct"
echo "hrefl_v = $&hrefl_avg"
rusage all
destroy all

* 50 mVpp of 1 MHz on vdd. f0 is 1 MHz / 5.125, so the phase at which the
* maxima sample the ripple steps by 1/8 cycle and 8 cycles show every phase.
* The held Vpp is read once a half cycle, late in each phase.
alterparam rip=25m
alterparam f0=195.1219512k
reset
tran 5n 83u 0 5n
let v1 = v(v1p) - v(v1n)
meas tran v1max_r max v1 from=35u to=83u
meas tran v1min_r min v1 from=35u to=83u
let vh = 100 * (v(refh) - v(refl)) * ((v(hmaxp) - v(hminp)) + (v(hminn) - v(hmaxn))) / (v(hrefh) - v(hrefl)) / (v1max_r - v1min_r)
linearize vh
let tper = 1 / 195.1219512e3
let k = 0
let hi = -1e3
let lo = 1e3
while k < 16
  let idx = floor((7 * tper + (k + 0.9) * tper / 2) / 5e-9 + 0.5)
  let x = vh[idx]
  if x > hi
    let hi = x
  end
  if x < lo
    let lo = x
  end
  let k = k + 1
end
let ripple_err_pct = hi - lo
echo "ripple_err_pct = $&ripple_err_pct"
rusage all
.endc
.end

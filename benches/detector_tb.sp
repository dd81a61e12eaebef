* detector_tb: the detector alone: held-Vpp error and supply current, 20 kHz
* V1 and V2 (200 mVpp differential about a 0.23 V common mode) come from
* sine sources through 10 kOhm with 10 pF on each node (a stand-in for the
* integrator nodes); refh - refl = 100 mV (VREF/2 for VREF = 200 mV). rst is
* high for the first 20 us. Prints err_mv: the PI's error
* (hmaxp - hminp) + (hminn - hmaxn) - 2 (hrefh - hrefl) at the end, minus
* (Vpp(V1) - VREF) with Vpp(V1) measured on the nodes over the last cycle;
* idet_ua: the supply current, its 2 uA bias input included, mean of the
* last two cycles.
.include ../circuits/detector.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vrst rst 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
iib vdd ib 2u
v1ps v1ps 0 sin(0.23 0.05 20k 0 0 90)
v1ns v1ns 0 sin(0.23 -0.05 20k 0 0 90)
v2ps v2ps 0 sin(0.23 -0.05 20k)
v2ns v2ns 0 sin(0.23 0.05 20k)
r1p v1ps v1p 10k
r1n v1ns v1n 10k
r2p v2ps v2p 10k
r2n v2ns v2n 10k
c1p v1p 0 10p
c1n v1n 0 10p
c2p v2p 0 10p
c2n v2n 0 10p
vrh refh 0 0.33
vrl refl 0 0.23
xd vdd 0 en enb rst ib v1p v1n v2p v2n refh refl hmaxp hmaxn hminp hminn hrefh hrefl cmp detector
* The PI's input gates.
ch1 hmaxp 0 50f
ch2 hmaxn 0 50f
ch3 hminp 0 50f
ch4 hminn 0 50f
ch5 hrefh 0 50f
ch6 hrefl 0 50f
.option method=gear reltol=1e-4 trtol=1
.control
tran 0.25u 300u
let v1 = v(v1p) - v(v1n)
meas tran vmax max v1 from=250u to=300u
meas tran vmin min v1 from=250u to=300u
let errv = (v(hmaxp) - v(hminp)) + (v(hminn) - v(hmaxn)) - 2 * (v(hrefh) - v(hrefl))
meas tran e_end find errv at=299u
let err_mv = 1e3 * (e_end - ((vmax - vmin) - 0.2))
echo "err_mv = $&err_mv"
meas tran iavg avg i(vdd) from=200u to=300u
let idet_ua = -1e6 * iavg
echo "idet_ua = $&idet_ua"
.endc
.end

* detector_tb: detector block bench: held-Vpp error, hold instant, supply current, V1 kick, power-down
* The detector is fed from {vdd}. V1 and V2 come from sine sources through
* 100 kOhm with 10 pF to vss on each node (an approximation of the
* integrator nodes); each source is scaled and advanced by the RC's gain and
* phase, so the nodes carry V1 = A cos(w t), V2 = -A sin(w t), A = 100 mV
* (200 mVpp differential) around vcm. A replica of each V1 node (same source,
* same RC, one unswitched follower device as gate load) gives the
* undisturbed waveform; the difference is the kick of the switching.
* Runs: 20 kHz (312.5 us) and 200 kHz (101.25 us), rst high for the first
* 64 us, then a power-down run (en low, ibias 0, rst high).
* Prints per frequency (suffix _20k, _200k) and the worst of the two:
*   err_mv     (hmaxp-hminp)+(hminn-hmaxn)-2(hrefh-hrefl) - (Vpp - VREF) at
*              the end of the run, Vpp the node's over the last cycle
*   t_hold_ns  V2's zero crossing at the node to the first-stage switch
*              gate's 50% point, the later of the max and min holds
*   idet_ua    mean vdd current over the last cycle
*   kick_mv    largest differential V1 disturbance after rst falls
*   ipd_det_na power-down vdd current (mean of the last 10 us of 30 us)
.include ../circuits/detector.sp

.param vcm = {vdd/3}            $ integrator common mode, 0.36 to 0.44 V
.param amp = 0.1                $ differential peak of V1 and V2 at the nodes
.param vref = 0.2               $ VREF; refh - refl = VREF/2
.param fsig = 20e3
.param en_on = 1
.param tau = {100k*10p}
.param twopi = 6.283185307
.param ks = {sqrt(1 + (twopi*fsig*tau)**2)}
.param phs = {atan(twopi*fsig*tau)*360/twopi}

vdd vdd 0 {vdd}

* digital inputs through 1 kOhm with 2 ns edges; the run starts in
* power-down and en rises at 1 us (a defined start for the latches and the
* ring oscillator, as after a real power-down)
ven  en_s  0 pwl(0 0 1u 0 1.002u {vdd*en_on})
venb enb_s 0 pwl(0 {vdd} 1u {vdd} 1.002u {vdd*(1-en_on)})
vrst rst_s 0 pulse({vdd} 0 64u 2n 2n 1 2)
ren  en_s  en  1k
renb enb_s enb 1k
rrst rst_s rst 1k

* bias current from the bias block (zero in power-down), rising over 1 us
* as the bias block starts
iib 0 ibias pwl(0 0 1u 0 2u {2u*en_on})

* reference pair at the V1 common mode, through 1 kOhm
vrh refh_s 0 {vcm + vref/2}
vrl refl_s 0 {vcm}
rrh refh_s refh 1k
rrl refl_s refl 1k

* V1 = A cos(wt), V2 = -A sin(wt) at the nodes
vs1p s1p 0 sin({vcm} {ks*amp/2} {fsig} 0 0 {90+phs})
vs1n s1n 0 sin({vcm} {ks*amp/2} {fsig} 0 0 {270+phs})
vs2p s2p 0 sin({vcm} {ks*amp/2} {fsig} 0 0 {180+phs})
vs2n s2n 0 sin({vcm} {ks*amp/2} {fsig} 0 0 {phs})
r1p s1p v1p 100k
r1n s1n v1n 100k
r2p s2p v2p 100k
r2n s2n v2n 100k
c1p v1p 0 10p
c1n v1n 0 10p
c2p v2p 0 10p
c2n v2n 0 10p

* undisturbed replicas of the V1 nodes, each with one follower device
* (the detector's input device, 1 uA) as its gate load
rq1p s1p q1p 100k
rq1n s1n q1n 100k
cq1p q1p 0 10p
cq1n q1n 0 10p
xqfp 0 q1p qfp qfp sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqfn 0 q1n qfn qfn sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
iqfp 0 qfp 1u
iqfn 0 qfn 1u

xdut vdd 0 en enb rst ibias v1p v1n v2p v2n refh refl
+ hmaxp hmaxn hminp hminn hrefh hrefl cmp detector

* next stage: PMOS input pairs of the PI, about 50 fF of gate each
cl1 hmaxp 0 50f
cl2 hmaxn 0 50f
cl3 hminp 0 50f
cl4 hminn 0 50f
cl5 hrefh 0 50f
cl6 hrefl 0 50f
ccmp cmp 0 5f

.option method=gear reltol=1e-4 rshunt=1e14
.save v(vdd) v(v1p) v(v1n) v(v2p) v(v2n) v(q1p) v(q1n) i(vdd)
+ v(hmaxp) v(hmaxn) v(hminp) v(hminn) v(hrefh) v(hrefl) v(cmp)
+ v(xdut.gp1x) v(xdut.gp1n)

.control
* ---- 20 kHz: T = 50 us, end a quarter period after the 6th maximum
alterparam fsig = 20e3
reset
tran 20n 312.5u 0 200n
meas tran vdd_now find v(vdd) at=1u
let vh = vdd_now/2
let vd1 = v(v1p) - v(v1n)
let vd2 = v(v2p) - v(v2n)
let kk = vd1 - (v(q1p) - v(q1n))
meas tran a_vmax max vd1 from=262.5u to=312.5u
meas tran a_vmin min vd1 from=262.5u to=312.5u
meas tran a_hxp find v(hmaxp) at=312.5u
meas tran a_hxn find v(hmaxn) at=312.5u
meas tran a_hnp find v(hminp) at=312.5u
meas tran a_hnn find v(hminn) at=312.5u
meas tran a_hrh find v(hrefh) at=312.5u
meas tran a_hrl find v(hrefl) at=312.5u
meas tran a_tx trig vd2 val=0 fall=1 td=262.5u targ v(xdut.gp1x) val=$&vh rise=1 td=262.5u
meas tran a_tn trig vd2 val=0 rise=1 td=262.5u targ v(xdut.gp1n) val=$&vh rise=1 td=262.5u
meas tran a_id avg i(vdd) from=262.5u to=312.5u
meas tran a_kmax max kk from=66u to=312.5u
meas tran a_kmin min kk from=66u to=312.5u
let err_mv_20k = 1e3*((a_hxp - a_hnp) + (a_hnn - a_hxn) - 2*(a_hrh - a_hrl) - (a_vmax - a_vmin - 0.2))
let t_hold_ns_20k = 1e9*(a_tx + a_tn + abs(a_tx - a_tn))/2
let idet_ua_20k = -1e6*a_id
let kick_mv_20k = 1e3*(a_kmax - a_kmin + abs(a_kmax + a_kmin))/2
echo "vpp_mv_20k = $&a_vmax $&a_vmin"
echo "err_mv_20k = $&err_mv_20k"
echo "t_hold_ns_20k = $&t_hold_ns_20k"
echo "idet_ua_20k = $&idet_ua_20k"
echo "kick_mv_20k = $&kick_mv_20k"
* ---- 200 kHz: T = 5 us, end a quarter period after the 20th maximum
alterparam fsig = 200e3
reset
tran 2n 101.25u 0 20n
meas tran vdd_now find v(vdd) at=1u
let vh = vdd_now/2
let vd1 = v(v1p) - v(v1n)
let vd2 = v(v2p) - v(v2n)
let kk = vd1 - (v(q1p) - v(q1n))
meas tran b_vmax max vd1 from=96.25u to=101.25u
meas tran b_vmin min vd1 from=96.25u to=101.25u
meas tran b_hxp find v(hmaxp) at=101.25u
meas tran b_hxn find v(hmaxn) at=101.25u
meas tran b_hnp find v(hminp) at=101.25u
meas tran b_hnn find v(hminn) at=101.25u
meas tran b_hrh find v(hrefh) at=101.25u
meas tran b_hrl find v(hrefl) at=101.25u
meas tran b_tx trig vd2 val=0 fall=1 td=96.25u targ v(xdut.gp1x) val=$&vh rise=1 td=96.25u
meas tran b_tn trig vd2 val=0 rise=1 td=96.25u targ v(xdut.gp1n) val=$&vh rise=1 td=96.25u
meas tran b_id avg i(vdd) from=96.25u to=101.25u
meas tran b_kmax max kk from=66u to=101.25u
meas tran b_kmin min kk from=66u to=101.25u
let err_mv_200k = 1e3*((b_hxp - b_hnp) + (b_hnn - b_hxn) - 2*(b_hrh - b_hrl) - (b_vmax - b_vmin - 0.2))
let t_hold_ns_200k = 1e9*(b_tx + b_tn + abs(b_tx - b_tn))/2
let idet_ua_200k = -1e6*b_id
let kick_mv_200k = 1e3*(b_kmax - b_kmin + abs(b_kmax + b_kmin))/2
echo "err_mv_200k = $&err_mv_200k"
echo "t_hold_ns_200k = $&t_hold_ns_200k"
echo "idet_ua_200k = $&idet_ua_200k"
echo "kick_mv_200k = $&kick_mv_200k"
* ---- the worst of the two
if abs(err_mv_20k) > abs(err_mv_200k)
  let err_mv = err_mv_20k
else
  let err_mv = err_mv_200k
end
let t_hold_ns = (t_hold_ns_20k + t_hold_ns_200k + abs(t_hold_ns_20k - t_hold_ns_200k))/2
let idet_ua = (idet_ua_20k + idet_ua_200k + abs(idet_ua_20k - idet_ua_200k))/2
let kick_mv = (kick_mv_20k + kick_mv_200k + abs(kick_mv_20k - kick_mv_200k))/2
echo "err_mv = $&err_mv"
echo "t_hold_ns = $&t_hold_ns"
echo "idet_ua = $&idet_ua"
echo "kick_mv = $&kick_mv"
* ---- power-down: en low, ibias 0, rst high
alterparam en_on = 0
reset
tran 10n 30u 0 100n
meas tran c_ipd avg i(vdd) from=20u to=30u
let ipd_det_na = -1e9*c_ipd
echo "ipd_det_na = $&ipd_det_na"
.endc
.end

* detector_tb: detector block bench: held-Vpp error, hold instant, supply current, V1 kick, power-down
* The detector is fed from {vdd}. V1 and V2 come from sine sources through
* 100 kOhm with 10 pF to vss on each node (an approximation of the
* integrator nodes); each source is scaled and advanced by the RC's gain and
* phase, so the nodes carry V1 = A cos(w t), V2 = -A sin(w t), A = 100 mV
* (200 mVpp differential) around VCM. A replica of each V1 node (same source,
* same RC, one unswitched follower device as gate load) gives the
* undisturbed waveform; the difference is the kick of the switching.
* A run that stops early ends the deck with exit code 1 and no figures.
* Runs: 20 kHz (312.5 us) and 200 kHz (101.25 us), rst high for the first
* 64 us, then a power-down run (en low and ibias 0 from 1 us, rst high).
* Prints per frequency (suffix _20k, _200k), then a summary:
*   vpp_mv       V1's differential peak-to-peak at the node, last cycle
*   err_mv       mean over the last cycle of
*                (hmaxp-hminp)+(hminn-hmaxn)-2(hrefh-hrefl), minus
*                (Vpp - VREF): what the PI's integrator sees. At any one
*                instant one output of each pair is on its buffer and the
*                other held, so the instantaneous error carries a ripple at
*                f0 of twice the output switch's pedestal, whose mean is 0.
*   err_end_mv   the same at the last instant (one phase of that ripple)
*   t_hold_ns    V2's zero crossing at the node to the first-stage switch
*                gate's 50% point, the later of the max and min holds;
*                the summary gives the 200 kHz value, where it matters
*   hold_err_pct 1 - cos(w t_hold): the held peak's loss if V1 is not
*                delayed on its way (it is, by about the same, in tracking)
*   idet_ua      mean vdd current over the last cycle
*   kick_mv      largest |V1 - replica| (differential) after 66 us
*   ipd_det_na   power-down vdd current (mean of 20 to 30 us, en low from 1 us)
.include ../circuits/detector.sp

.param amp = 0.1                $ differential peak of V1 and V2 at the nodes
.param vref = 0.2               $ VREF; refh - refl = VREF/2
.param fsig = 20e3
.param en_on = 1
.param tau = {100k*10p}
.param twopi = 6.283185307
.param ks = {sqrt(1 + (twopi*fsig*tau)**2)}
.param phr = {atan(twopi*fsig*tau)}

vdd vdd 0 {vdd}

* digital inputs through 1 kOhm with 2 ns edges. The signal runs start
* awake with rst high (the operating point then has every hold connected);
* the power-down run starts awake too and takes en low at 1 us.
ven  en_s  0 pwl(0 {vdd} 1u {vdd} 1.002u {vdd*en_on})
venb enb_s 0 pwl(0 0 1u 0 1.002u {vdd*(1-en_on)})
vrst rst_s 0 pulse({vdd} 0 64u 2n 2n 1 2)
ren  en_s  en  1k
renb enb_s enb 1k
rrst rst_s rst 1k

* bias current from the bias block (zero in power-down)
iib 0 ibias pwl(0 2u 1u 2u 1.1u {2u*en_on})

* common mode: a copy of the taco's VCM replica (0.5 uA into a 4u/4u NMOS
* diode: 0.22, 0.29, 0.15 V at tt, ss_cold, ff_hot)
ivcm 0 vcm 0.5u
xvcm vcm vcm 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm 0 1p

* reference pair at the V1 common mode, through 1 kOhm
brh refh_s 0 v = v(vcm) + vref/2
brl refl_s 0 v = v(vcm)
rrh refh_s refh 1k
rrl refl_s refl 1k

* V1 = A cos(wt), V2 = -A sin(wt) at the nodes (sources scaled and
* advanced by the RC's gain and phase)
bs1p s1p 0 v = v(vcm) + ks*amp/2*cos(twopi*fsig*time + phr)
bs1n s1n 0 v = v(vcm) - ks*amp/2*cos(twopi*fsig*time + phr)
bs2p s2p 0 v = v(vcm) - ks*amp/2*sin(twopi*fsig*time + phr)
bs2n s2n 0 v = v(vcm) + ks*amp/2*sin(twopi*fsig*time + phr)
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

.option method=gear maxord=1 reltol=1e-4 rshunt=1e14
.save v(vdd) v(v1p) v(v1n) v(v2p) v(v2n) v(q1p) v(q1n) i(vdd)
+ v(hmaxp) v(hmaxn) v(hminp) v(hminn) v(hrefh) v(hrefl) v(cmp)
+ v(xdut.gp1x) v(xdut.gp1n)

.control
* ---- 20 kHz: T = 50 us, end a quarter period after the 6th maximum
alterparam fsig = 20e3
reset
tran 20n 312.5u 0 200n
let tlast = time[length(time)-1]
if tlast < 312.4u
  echo "error: the 20 kHz run stopped at $&tlast s"
  quit 1
end
meas tran vdd_now find v(vdd) at=1u
let vh = vdd_now/2
let vd1 = v(v1p) - v(v1n)
let vd2 = v(v2p) - v(v2n)
let kk = vd1 - (v(q1p) - v(q1n))
let ee = (v(hmaxp) - v(hminp)) + (v(hminn) - v(hmaxn)) - 2*(v(hrefh) - v(hrefl))
meas tran a_vmax max vd1 from=262.5u to=312.5u
meas tran a_vmin min vd1 from=262.5u to=312.5u
meas tran a_em avg ee from=262.5u to=312.5u
meas tran a_ee find ee at=312.5u
meas tran a_tx trig vd2 val=0 fall=1 td=262.5u targ v(xdut.gp1x) val=$&vh rise=1 td=262.5u
meas tran a_tn trig vd2 val=0 rise=1 td=262.5u targ v(xdut.gp1n) val=$&vh rise=1 td=262.5u
meas tran a_id avg i(vdd) from=262.5u to=312.5u
meas tran a_kmax max kk from=66u to=312.5u
meas tran a_kmin min kk from=66u to=312.5u
let vpp_mv_20k = 1e3*(a_vmax - a_vmin)
let err_mv_20k = 1e3*(a_em - (a_vmax - a_vmin - 0.2))
let err_end_mv_20k = 1e3*(a_ee - (a_vmax - a_vmin - 0.2))
let t_hold_ns_20k = 1e9*(a_tx + a_tn + abs(a_tx - a_tn))/2
let hold_err_pct_20k = 100*(1 - cos(6.283185307*20e3*t_hold_ns_20k*1e-9))
let idet_ua_20k = -1e6*a_id
let kick_mv_20k = 1e3*(a_kmax - a_kmin + abs(a_kmax + a_kmin))/2
echo "vpp_mv_20k = $&vpp_mv_20k"
echo "err_mv_20k = $&err_mv_20k"
echo "err_end_mv_20k = $&err_end_mv_20k"
echo "t_hold_ns_20k = $&t_hold_ns_20k"
echo "hold_err_pct_20k = $&hold_err_pct_20k"
echo "idet_ua_20k = $&idet_ua_20k"
echo "kick_mv_20k = $&kick_mv_20k"
set s_err20 = "$&err_mv_20k"
set s_th20 = "$&t_hold_ns_20k"
set s_he20 = "$&hold_err_pct_20k"
set s_id20 = "$&idet_ua_20k"
set s_kk20 = "$&kick_mv_20k"
* ---- 200 kHz: T = 5 us, end a quarter period after the 20th maximum
alterparam fsig = 200e3
reset
tran 2n 101.25u 0 20n
let tlast = time[length(time)-1]
if tlast < 101.2u
  echo "error: the 200 kHz run stopped at $&tlast s"
  quit 1
end
meas tran vdd_now find v(vdd) at=1u
let vh = vdd_now/2
let vd1 = v(v1p) - v(v1n)
let vd2 = v(v2p) - v(v2n)
let kk = vd1 - (v(q1p) - v(q1n))
let ee = (v(hmaxp) - v(hminp)) + (v(hminn) - v(hmaxn)) - 2*(v(hrefh) - v(hrefl))
meas tran b_vmax max vd1 from=96.25u to=101.25u
meas tran b_vmin min vd1 from=96.25u to=101.25u
meas tran b_em avg ee from=96.25u to=101.25u
meas tran b_ee find ee at=101.25u
meas tran b_tx trig vd2 val=0 fall=1 td=96.25u targ v(xdut.gp1x) val=$&vh rise=1 td=96.25u
meas tran b_tn trig vd2 val=0 rise=1 td=96.25u targ v(xdut.gp1n) val=$&vh rise=1 td=96.25u
meas tran b_id avg i(vdd) from=96.25u to=101.25u
meas tran b_kmax max kk from=66u to=101.25u
meas tran b_kmin min kk from=66u to=101.25u
let vpp_mv_200k = 1e3*(b_vmax - b_vmin)
let err_mv_200k = 1e3*(b_em - (b_vmax - b_vmin - 0.2))
let err_end_mv_200k = 1e3*(b_ee - (b_vmax - b_vmin - 0.2))
let t_hold_ns_200k = 1e9*(b_tx + b_tn + abs(b_tx - b_tn))/2
let hold_err_pct_200k = 100*(1 - cos(6.283185307*200e3*t_hold_ns_200k*1e-9))
let idet_ua_200k = -1e6*b_id
let kick_mv_200k = 1e3*(b_kmax - b_kmin + abs(b_kmax + b_kmin))/2
echo "vpp_mv_200k = $&vpp_mv_200k"
echo "err_mv_200k = $&err_mv_200k"
echo "err_end_mv_200k = $&err_end_mv_200k"
echo "t_hold_ns_200k = $&t_hold_ns_200k"
echo "hold_err_pct_200k = $&hold_err_pct_200k"
echo "idet_ua_200k = $&idet_ua_200k"
echo "kick_mv_200k = $&kick_mv_200k"
* ---- summary: err the larger in size, t_hold at 200 kHz (where the
* hold-instant budget is set), the rest the worse of the two
let e1 = $s_err20
let e2 = err_mv_200k
let sel = abs(e1) ge abs(e2)
let err_mv = sel*e1 + (1 - sel)*e2
let t_hold_ns = t_hold_ns_200k
let h1 = $s_he20
let hold_err_pct = (h1 + hold_err_pct_200k + abs(h1 - hold_err_pct_200k))/2
let i1 = $s_id20
let idet_ua = (i1 + idet_ua_200k + abs(i1 - idet_ua_200k))/2
let k1 = $s_kk20
let kick_mv = (k1 + kick_mv_200k + abs(k1 - kick_mv_200k))/2
echo "err_mv = $&err_mv"
echo "t_hold_ns = $&t_hold_ns"
echo "hold_err_pct = $&hold_err_pct"
echo "idet_ua = $&idet_ua"
echo "kick_mv = $&kick_mv"
* ---- power-down: en low, ibias 0, rst high
alterparam en_on = 0
reset
tran 10n 30u 0 100n
let tlast = time[length(time)-1]
if tlast < 29.9u
  echo "error: the power-down run stopped at $&tlast s"
  quit 1
end
meas tran c_ipd avg i(vdd) from=20u to=30u
let ipd_det_na = -1e9*c_ipd
echo "ipd_det_na = $&ipd_det_na"
.endc
.end

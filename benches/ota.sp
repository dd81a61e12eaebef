quadsine ota: Gm over the tuning range, linear range at 100 mV peak, go, offset, even cm shift, tail headroom

* Itune into the expvi unit diode, on its own supply so vdd carries the ota alone
.param itune=68n
vdd vdd 0 {vdd}
vdu vdu 0 {vdd}
iit vpt 0 {itune}
xmpd vpt vpt vdu vdu sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* stands for expvi's power-down pull-up on vpt, which keeps vpt from floating
* at itune = 0. A resistor, since the kit's pmos leaks 1 nA at ff_hot.
.param rpu=1e15
rpd vpt vdu {rpu}

* common mode mid of the 0.3 to 0.45 V the pmos inputs want
vcm vcm 0 0.4

* differential input around vcm, 1 kOhm per side
vid vd 0 0 ac 1 sin(0 0.1 17k)
bip ips 0 v=v(vcm)+v(vd)/2
bin ins 0 v=v(vcm)-v(vd)/2
rip ips ipm 1k
rin ins inm 1k
vip ipm inp 0
vin inm inn 0

* outputs held at vcm, with a differential offset for go and a common one
vod vo 0 0
voc oc 0 0
bop ops 0 v=v(vcm)+v(oc)+v(vo)/2
bon ons 0 v=v(vcm)+v(oc)-v(vo)/2
vop outp ops 0
von outn ons 0

xdut vdd 0 vpt inp inn outp outn vcm ota

.control
* Gm at zero input for each Itune, 68 nA first as the reference; chord and
* incremental Gm at 100 mV peak
set devmax = 0
foreach it 68n 5n 20n 200n 680n 1u
  alterparam itune = $it
  reset
  dc vid -0.11 0.11 2.5m
  let iout = (i(vop) - i(von)) / 2
  let g0 = (iout[45] - iout[43]) / 5m
  let gpu = g0 / $it
  let chord = (iout[84] - iout[4]) / (0.2 * g0)
  let incr = ((iout[85] - iout[83]) + (iout[5] - iout[3])) / (2 * 5m * g0)
  echo "itune $it: gm/itune $&gpu uS/uA, chord $&chord, incremental $&incr"
  if $it eq 68n
    let offset = 1000 * iout[44] / g0
    set offset_ref = "$&offset"
    set g0_ref = "$&g0"
    set gpu_ref = "$&gpu"
    set chord_ref = "$&chord"
    set incr_ref = "$&incr"
  end
  let dev = 100 * abs(gpu / $gpu_ref - 1)
  if dev > $devmax
    set devmax = "$&dev"
  end
end
echo "gm_itune_dev_pct = $devmax"
echo "gm_per_itune_us_ua = $gpu_ref"
echo "gm_chord_100mv = $chord_ref"
echo "gm_incr_100mv = $incr_ref"
echo "offset_mv = $offset_ref"

* output conductance at 68 nA: outputs moved +-5 mV each, inputs at zero
alterparam itune = 68n
reset
dc vod -10m 10m 5m
let io = (i(vop) - i(von)) / 2
let go = -(io[4] - io[0]) / 20m
let gm_go = $g0_ref / go
echo "gm_go = $&gm_go"

* common-mode shift at +-50 mV differential, even part (the part a sine turns
* into 2f): the outputs' common-mode current over the cm loop's transconductance
dc voc -5m 5m 5m
let icm = (i(vop) + i(von)) / 2
let gcm = (icm[2] - icm[0]) / 10m
set gcm_ref = "$&gcm"
dc vod -0.1 0.1 0.1
let icm = (i(vop) + i(von)) / 2
let cm_even_mv = -1000 * ((icm[0] + icm[2]) / 2 - icm[1]) / $gcm_ref
echo "cm_even_mv = $&cm_even_mv"

* input capacitance of one input node and excess phase of Gm, at f0 of 10 pF
let f0 = $g0_ref / (2 * pi * 10p)
set f0v = "$&f0"
ac lin 1 $f0v $f0v
let cin_pf = imag(i(vip)) / (2 * pi * $f0v * 0.5) * 1e12
let iac = (i(vop) - i(von)) / 2
let gm_phase_deg = 180 / pi * cph(iac)
echo "cin_pf = $&cin_pf"
echo "gm_phase_deg = $&gm_phase_deg"

* third harmonic of the output current at 100 mV peak, 17 kHz, over the
* last four of five periods
tran 0.5u 294.12u
linearize
let iout_t = (i(vop) - i(von)) / 2
let w = 2 * pi * 17k
let win = time gt 58.8u
let a1 = mean(win * iout_t * sin(w * time))
let b1 = mean(win * iout_t * cos(w * time))
let a3 = mean(win * iout_t * sin(3 * w * time))
let b3 = mean(win * iout_t * cos(3 * w * time))
let hd3_100mv_pct = 100 * sqrt(a3^2 + b3^2) / sqrt(a1^2 + b1^2)
echo "hd3_100mv_pct = $&hd3_100mv_pct"

* supply current at 0.68 uA (200 kHz)
alterparam itune = 680n
reset
op
let iota_ua = -i(vdd) * 1e6
echo "iota_ua = $&iota_ua"

* tail headroom at 1 uA: vds - vdsat of the lower device of each series
* half, least over the four tails
alterparam itune = 1u
reset
op
let margin = 1
foreach t xtaps1 xtaps2 xtaps3 xtans1 xtans2 xtans3 xtbps1 xtbps2 xtbps3 xtbns1 xtbns2 xtbns3
  let m = abs(@n.xdut.{$t}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$t}.nsg13_lv_pmos[vdss])
  if m < margin
    let margin = m
  end
end
let tail_margin_mv = 1000 * margin
echo "tail_margin_mv = $&tail_margin_mv"

* power-down: no Itune, vpt pulled to vdd
alterparam itune = 0
alterparam rpu = 1k
reset
op
let ioff_na = -i(vdd) * 1e9
echo "ioff_na = $&ioff_na"
.endc
.end

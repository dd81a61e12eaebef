quadsine detpi: detector and PI on transistors, input Vpp at the integral path's null against VREF

* corner read off the supply: V1's common mode as taco's vcm replica
* (0.35, 0.40, 0.30 V) and Itune for 20 kHz from the ota bench's Gm per
* Itune (15.2, 18.2, 12.7 uS/uA at tt, ss_cold, ff_hot)
.param vcm = {vdd < 1.14 ? 0.40 : (vdd > 1.26 ? 0.30 : 0.35)}
.param it20 = {vdd < 1.14 ? 56.9n : (vdd > 1.26 ? 81.4n : 68n)}
.param f0=20k vpp=0.2 itune={it20 * f0 / 20k}
.param amp={vpp / 2} gnode={6.283185307 * f0 * 10p}

* supply, enabled from t = 0 (with EN low the operating point failed at
* ss_cold and the fallback left V1 far from its .ic), reset for the first 5 us
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
venb enb_src 0 0
renb enb_src enb 1k
vrst rst_src 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rrst rst_src rst 1k

* Itune into the unit pmos diode (vpt) and its copy into the nmos diode (vnt), as expvi
iit vpt 0 {itune}
xud vpt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xuc vnt vpt vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xun vnt vnt 0 0 sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bias currents from the bias block's mirrors, VREF through 1 kOhm
iidet vdd ibias 2u
iipi vdd ibpi 1u
vvref vrefs 0 0.2
rvref vrefs vref 1k

* integrator nodes: the OTA's output current into the node capacitance,
* V1 = A cos(w0 t), V2 = -A sin(w0 t), started at their t = 0 values; 10 pF
* across each pair (two 5 pF halves crossed), 0.15 pF bottom plate, 0.5 pF
* demodulator input and 30 fF wire per node, the OTA's output resistance
* (Gm/go = 30) to the common mode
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

xdet vdd 0 en enb rst ibias v1p v1n v2p v2n refh refl hmaxp hmaxn hminp hminn hrefh hrefl cmp detector
xpi vdd 0 en enb rst vpt vnt vref ibpi vcmn hmaxp hmaxn hminp hminn hrefh hrefl refh refl vctl vbal pi

* loads: steering gates, wire on cmp
cctl vctl 0 20f
cbal vbal 0 20f
ccmp cmp 0 5f

.save v(v1p) v(v1n) v(vref) v(xpi.vi) v(xpi.w)

* the integral path's current into C_PI shows as the drift of vi - w.
* Three input amplitudes at each frequency, the drift over whole cycles
* once the holds and the copies have settled, then the line through the
* three points gives the Vpp of zero drift.
* a 1e12 ohm shunt on every node, as in the det bench
.option rshunt=1e12
.control
let ntp = 0
foreach fk 20 200
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  foreach vp 0.18 0.2 0.22
    alterparam vpp = $vp
    if $fk = 20
      alterparam f0 = 20k
    else
      alterparam f0 = 200k
    end
    reset
    let per = 1e-3 / $fk
    if $fk = 20
      let t1 = 5u + 2 * per
      let t2 = 5u + 4 * per
    else
      let t1 = 5u + 8 * per
      let t2 = 5u + 16 * per
    end
    let tmax = per / 400
    let tstop = t2 + per / 20
    tran $&tmax $&tstop 0 $&tmax
    * every accepted timepoint is saved, so this is rusage's accepted count
    let ntp = ntp + length(time)
    let drift = v(xpi.vi) - v(xpi.w)
    let v1 = v(v1p) - v(v1n)
    meas tran d1 find drift at=$&t1
    meas tran d2 find drift at=$&t2
    meas tran v1max max v1 from=$&t1 to=$&t2
    meas tran v1min min v1 from=$&t1 to=$&t2
    meas tran vref_v avg v(vref) from=$&t1 to=$&t2
    let slope = (d2 - d1) / (t2 - t1)
    let vin = v1max - v1min
    echo "* $fk kHz, $vp Vpp: input $&vin V, drift $&slope V/s"
    let sx = sx + vin
    let sy = sy + slope
    let sxx = sxx + vin * vin
    let sxy = sxy + vin * slope
  end
  let b = (3 * sxy - sx * sy) / (3 * sxx - sx * sx)
  let a = (sy - b * sx) / 3
  let null_pct = 100 * (-a / b / vref_v - 1)
  if $fk = 20
    echo "null_20k_pct = $&null_pct"
  else
    echo "null_200k_pct = $&null_pct"
  end
end
echo "* accepted timepoints: $&ntp"
.endc
.end

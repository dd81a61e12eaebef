quadsine expvi: Itune and HBT headroom over the VTUNE range, fed by the bias cell

* bias cell as in the macro, its other outputs into their users' diodes
vdd vdd 0 {vdd}
vss vss 0 0
ren vdd en 1k
xbias vdd vss en bias_ok ibexp ibdet ibpi ibcm ibf bias
xldet ibdet ibdet vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlpi ibpi ibpi vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcm ibcm ibcm vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* converter, enabled by bias_ok as EN_INT is in the macro
vvt vt_src 0 0.6
rvt vt_src vtune 1k
xexp vdd vss bias_ok vtune ibexp ibf vpt vnt expvi

* vpt carries 19 unit copies in the macro (two OTAs 96u, pi 40u, kick 16u at
* l=2u), one 152u/2u device here: 0.7 to 2.5 pF of gate over the range
xlvpt tails vpt vdd vdd sg13_lv_pmos w=152u l=2u ng=19 as=51.68p ad=51.68p ps=310u pd=310u
vtails tails vss 0.4

* vnt drives the loss control's 4u/4u steering tail
xlvnt steer vnt vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsteer steer vss 0.5

.control
save v(vt_src) v(ibexp) v(xexp.c2) @q.xexp.xq2.qnpn13g2[ic]
dc vvt 0.1 1.0 5m
let itune = @q.xexp.xq2.qnpn13g2[ic]
let vce1 = v(ibexp)
let vce2 = v(xexp.c2)

* least Vce of either HBT over the sweep
let vce_min_mv = 1000 * vecmin(vce1)
if vecmin(vce2) < vecmin(vce1)
  let vce_min_mv = 1000 * vecmin(vce2)
end
echo "vce_min_mv = $&vce_min_mv"

* ends of the range
let last = length(itune) - 1
let itune_lo_na = 1e9 * itune[0]
let itune_hi_ua = 1e6 * itune[last]
echo "itune_lo_na = $&itune_lo_na"
echo "itune_hi_ua = $&itune_hi_ua"

* source voltages (behind 1 kOhm) for 7 nA, 68 nA and 0.68 uA, by
* interpolation of log Itune; a figure that is not found is not printed
let vsrc = v(vt_src)
let logi = log10(abs(itune) + 1e-20)
let target = vector(3)
let target[0] = log10(7e-9)
let target[1] = log10(68e-9)
let target[2] = log10(0.68e-6)
let cross = vector(3) * 0 - 1
let k = 0
while k < last
  let j = 0
  while j < 3
    if logi[k] < target[j] & logi[k+1] >= target[j]
      let cross[j] = vsrc[k] + (target[j] - logi[k]) / (logi[k+1] - logi[k]) * (vsrc[k+1] - vsrc[k])
    end
    let j = j + 1
  end
  let k = k + 1
end
let vtune_2k_v = cross[0]
let vtune_20k_v = cross[1]
let vtune_200k_v = cross[2]
if vtune_2k_v > 0
  echo "vtune_2k_v = $&vtune_2k_v"
end
if vtune_20k_v > 0
  echo "vtune_20k_v = $&vtune_20k_v"
end
if vtune_200k_v > 0
  echo "vtune_200k_v = $&vtune_200k_v"
end
.endc
.end

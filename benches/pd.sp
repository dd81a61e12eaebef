quadsine pd: supply current with EN low, after a fast and a slow supply ramp
* taco and quadsine with a 0 V source in each block's supply (make all)
.include ../build/bench/quadsine_idd.sp
.include ../build/rtl/seq_gates.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the sequencer as its gate netlist of the kit's cells, so its leakage counts
.subckt seq_logic clk en_int rst ready vdd vss
xg clk en_int rst ready vdd vss seq_gates
.ends seq_logic

* supply from 0 V: an operating point at the full supply with EN low does
* not solve at tt and ss_cold
.param tramp=5u tburst=0.5u tmeas=305u
vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 1
vss vss 0 0
ren en vss 1k

* clock at 1 MHz in two bursts, during the ramp and over the measurement
* The clock stops in between: each period costs about 54 timepoints, so a
* clock through the whole 1 ms ramp would cost 57,000.
vclka clk_a 0 pulse(0 {vdd} {tburst} 2n 2n 498n 1u 10)
vclkb clk_src clk_a pulse(0 {vdd} {tmeas} 2n 2n 498n 1u 15)
rclk clk_src clk 100

vvt vt_src 0 0.6
rvt vt_src vtune 1k
vvr vr_src 0 0.2
rvr vr_src vref 1k

xdut vdd vss en clk vtune vref outi_p outi_n outq_p outq_n ready quadsine
cl1 outi_p vss 0.5p
cl2 outi_n vss 0.5p
cl3 outq_p vss 0.5p
cl4 outq_n vss 0.5p
cl5 ready vss 10f

.option method=gear reltol=1e-4 abstol=1e-11 trtol=1
.control
* fast ramp, 300 us flat, mean over the last 10 clock periods
tran 1u 320u
meas tran ifast avg i(vdd) from=310u to=320u
let ipd_na = -ifast * 1e9
echo "ipd_na = $&ipd_na"
rusage all
destroy all

* slow ramp over 1 ms with the first burst at mid-ramp, 1 ms flat, the same window
alterparam tramp=1m
alterparam tburst=0.5m
alterparam tmeas=2.005m
reset
tran 5u 2.02m
meas tran islow avg i(vdd) from=2.01m to=2.02m
let ipd_na = -islow * 1e9
echo "ipd_na = $&ipd_na"

* by block, slow ramp: the rest is the pin logic, the header and taco's own devices
meas tran ibias avg i(v.xdut.vxbias_idd) from=2.01m to=2.02m
meas tran iexp avg i(v.xdut.vxexp_idd) from=2.01m to=2.02m
meas tran idet avg i(v.xdut.vxdet_idd) from=2.01m to=2.02m
meas tran ipi avg i(v.xdut.vxpi_idd) from=2.01m to=2.02m
meas tran iota1 avg i(v.xdut.xtaco.vxota1_idd) from=2.01m to=2.02m
meas tran iota2 avg i(v.xdut.xtaco.vxota2_idd) from=2.01m to=2.02m
meas tran iloss avg i(v.xdut.xtaco.vxloss_idd) from=2.01m to=2.02m
let ipd_bias_na = ibias * 1e9
let ipd_expvi_na = iexp * 1e9
let ipd_detector_na = idet * 1e9
let ipd_pi_na = ipi * 1e9
let ipd_ota_na = (iota1 + iota2) * 1e9
let ipd_lossctl_na = iloss * 1e9
let ipd_rest_na = ipd_na - ipd_bias_na - ipd_expvi_na - ipd_detector_na - ipd_pi_na - ipd_ota_na - ipd_lossctl_na
echo "ipd_bias_na = $&ipd_bias_na"
echo "ipd_expvi_na = $&ipd_expvi_na"
echo "ipd_detector_na = $&ipd_detector_na"
echo "ipd_pi_na = $&ipd_pi_na"
echo "ipd_ota_na = $&ipd_ota_na"
echo "ipd_lossctl_na = $&ipd_lossctl_na"
echo "ipd_rest_na = $&ipd_rest_na"
rusage all
.endc
.end

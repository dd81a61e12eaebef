quadsine pd: supply current with EN low, after a fast and a slow supply ramp
.include ../circuits/taco.sp
.include ../circuits/quadsine.sp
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

.option method=gear reltol=1e-4 trtol=1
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
rusage all
.endc
.end

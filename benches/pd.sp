* pd: power-down supply current, EN low, CLK running at 1 MHz
* The sequencer is its gate netlist of the kit's standard cells (built by
* make gates), so its leakage and any clock that passed the pin gate are
* counted; VTUNE and VREF stay driven, the outputs carry their loads.
.include ../circuits/taco.sp
.include ../circuits/quadsine.sp
.include ../build/rtl/seq_gates.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.subckt seq_logic clk en_int rst ready vdd vss
xg clk en_int rst ready vdd vss seq_gates
.ends seq_logic
* VDD ramps up over 5 us with EN low (the operating point at the full
* supply failed to solve at tt and ss_cold; at 0 V it is the all-off state).
vdd vdd_src 0 pwl(0 0 5u {vdd})
rvdd vdd_src vdd 1
vss vss 0 0
ren en vss 1k
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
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
tran 50n 30u
* Mean over the last 20 whole clock periods.
meas tran iavg avg i(vdd) from=10u to=30u
let ipd_na = -iavg * 1e9
echo "ipd_na = $&ipd_na"
rusage elapsed
.endc
.end

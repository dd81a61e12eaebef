* quadsine_tb: the whole circuit from EN, with a late VREF step
* The command benches (osc20k, osc200k, ripple, tune: benches/osc.py)
* write this deck after the model header and the cells, with the .param
* and .csparam lines of each trial after it (the last .param wins).
* Every input comes through a source impedance with real edges; each
* output pin carries 0.5 pF of demodulator input.
.param vtune=0.6 vrefv=0.2 vstep=0.21 t_en=10u t_step=2.6m t_stop=3.8m
.param tmax=0.25u t_clkoff=120u ripple=0 f_ripple=1e6
.csparam t_stop={t_stop}
.csparam tmax={tmax}
* Supply through 1 ohm, with 50 mVpp of ripple in series when asked.
vdd vdd_src 0 dc {vdd} sin({vdd} {ripple/2} {f_ripple})
rvdd vdd_src vdd 1
vss vss 0 0
* EN: 2 ns edge at t_en, through 1 kOhm.
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_src en 1k
* CLK: 1 MHz, 2 ns edges, through 100 ohm; held low from t_clkoff on
* (20 us after RST falls): the bench judges no READY, see the README.
vclk clk_raw 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
bclk clk_src 0 v=v(clk_raw)*(time < {t_clkoff})
rclk clk_src clk 100
* VTUNE and VREF (referred to vss) through 1 kOhm; VREF steps +5% late.
vvt vt_src 0 {vtune}
rvt vt_src vtune 1k
vvr vr_src 0 pwl(0 {vrefv} {t_step} {vrefv} {t_step+1u} {vstep})
rvr vr_src vref 1k
xdut vdd vss en clk vtune vref outi_p outi_n outq_p outq_n ready quadsine
* Demodulator inputs and READY's load.
cl1 outi_p vss 0.5p
cl2 outi_n vss 0.5p
cl3 outq_p vss 0.5p
cl4 outq_n vss 0.5p
cl5 ready vss 10f
.option method=gear reltol=1e-4 chgtol=1e-15
.control
set wr_singlescale
save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) v(xdut.cmp) v(xdut.rst_a) v(xdut.xexp.c1) v(xdut.xexp.c2) v(xdut.vctl) v(xdut.vbal)
tran $&tmax $&t_stop 0 $&tmax
wrdata run.txt v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) v(xdut.cmp)
wrdata aux.txt v(xdut.rst_a) v(xdut.xexp.c1) v(xdut.xexp.c2) v(xdut.vctl) v(xdut.vbal)
.endc

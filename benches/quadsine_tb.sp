* quadsine_tb: the whole circuit from EN, with a late VREF step
* The command benches (osc20k, osc200k, ripple, tune: benches/osc.py)
* write this deck after the model header and the cells, with the .param
* and .csparam lines of each trial after it (the last .param wins).
* Every input comes through a source impedance with real edges; each
* output pin carries 0.5 pF of demodulator input.
.param vtune=0.6 vrefv=0.2 vstep=0.21 t_en=10u t_step=2.6m t_stop=3.8m
.param tmax=0.25u ripple=0 f_ripple=1e6 t_ramp=5u en_tied=0
.csparam t_stop={t_stop}
.csparam tmax={tmax}
* Supply through 1 ohm: VDD ramps from 0 over t_ramp (5 us by default,
* with EN low: the operating point is then the all-off state at 0 V (a
* point at the full supply failed to solve in CI runs), settled long before
* EN at 10 us, and carries 'ripple' Vpp of f_ripple in series when asked. The 0 V source vdd
* measures the current (negative while it delivers).
bvdd vdd_b 0 v = {vdd} * ({t_ramp} < 2n ? 1 : min(1, time / {t_ramp})) + {ripple / 2} * sin(6.283185307 * {f_ripple} * time)
vdd vdd_src vdd_b 0
rvdd vdd_src vdd 1
vss vss 0 0
* EN: a 2 ns edge at t_en, through 1 kOhm; with en_tied = 1, EN is the
* supply itself (a supply ramp with EN tied high).
ven en_a 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ben en_src 0 v = {en_tied} * v(vdd_src) + (1 - {en_tied}) * v(en_a)
ren en_src en 1k
* CLK: 1 MHz, 2 ns edges, through 100 ohm. The bench runs it from when VDD
* passes 0.6 V and holds it low from 20 us after RST falls (the bench
* judges no READY, see the README); two bench integrators remember RST's
* high time (t_rsthi, s) and the time since it fell (t_after, s).
vclk clk_raw 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
brh 0 t_rsthi i = (v(xdut.rst_a) > v(vdd) / 2) ? 1 : 0
crh t_rsthi 0 1
rrh t_rsthi 0 1e15
brl 0 t_after i = (v(t_rsthi) > 30e-6 && v(xdut.rst_a) < v(vdd) / 2) ? 1 : 0
crl t_after 0 1
rrl t_after 0 1e15
bclk clk_src 0 v = v(clk_raw) * (v(t_after) < 20e-6 ? 1 : 0) * (v(vdd_src) > 0.6 ? 1 : 0)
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
.option method=gear reltol=1e-4 trtol=1
.control
set wr_singlescale
save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) v(xdut.cmp) v(xdut.rst_a) v(xdut.xexp.c1) v(xdut.xexp.c2) v(xdut.vctl) v(xdut.vbal) v(xdut.en_int) v(ready) v(vdd) v(clk)
tran $&tmax $&t_stop 0 $&tmax
wrdata run.txt v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) v(xdut.cmp)
wrdata aux.txt v(xdut.rst_a) v(xdut.xexp.c1) v(xdut.xexp.c2) v(xdut.vctl) v(xdut.vbal) v(xdut.en_int) v(ready) v(vdd) v(clk)
.endc

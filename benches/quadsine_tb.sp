quadsine tb: the whole circuit from EN, VREF stepped +5% late
.param vtune=0.6 vrefv=0.2 vstep=0.21 t_en=10u t_step=2.6m t_stop=3.8m
.param tmax=0.25u ripple=0 f_ripple=1e6 t_ramp=5u en_tied=0 n_clk=72 t_release=76u
.csparam t_stop={t_stop}
.csparam tmax={tmax}

* supply through 1 ohm, ripple in series; vdd measures the current
vsup vdd_a 0 pwl(0 0 {t_ramp} {vdd})
vrip vdd_b vdd_a sin(0 {ripple / 2} {f_ripple})
vdd vdd_src vdd_b 0
rvdd vdd_src vdd 1
vss vss 0 0

* EN through 1 kOhm, 2 ns edge; en_tied=1 ties it to the supply instead
ven en_a 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_a en {en_tied > 0.5 ? 1e12 : 1k}
rent vdd_src en {en_tied > 0.5 ? 1k : 1e12}

* CLK: n_clk periods of 1 MHz from EN, then low; 66 release RST
vclk clk_src 0 pulse(0 {vdd} {t_en + 0.5u} 2n 2n 498n 1u {n_clk})
rclk clk_src clk 100

* VTUNE and VREF through 1 kOhm
vvt vt_src 0 {vtune}
rvt vt_src vtune 1k
vvr vr_src 0 pwl(0 {vrefv} {t_step} {vrefv} {t_step + 1u} {vstep})
rvr vr_src vref 1k

xdut vdd vss en clk vtune vref outi_p outi_n outq_p outq_n ready quadsine

* demodulator inputs, READY's load
cl1 outi_p vss 0.5p
cl2 outi_n vss 0.5p
cl3 outq_p vss 0.5p
cl4 outq_n vss 0.5p
cl5 ready vss 10f

.option method=gear reltol=1e-4 abstol=1e-11 trtol=1 rshunt=1e12
.control
set wr_singlescale
save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) v(xdut.cmp) v(xdut.rst_a) v(xdut.ibexp) v(xdut.xexp.c2) v(xdut.vctl) v(xdut.vbal) v(xdut.en_int) v(ready) v(vdd) v(clk)
tran $&tmax $&t_stop 0 $&tmax
wrdata run.txt v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd) v(xdut.cmp)
wrdata aux.txt v(xdut.rst_a) v(xdut.ibexp) v(xdut.xexp.c2) v(xdut.vctl) v(xdut.vbal) v(xdut.en_int) v(ready) v(vdd) v(clk)
rusage all
.endc

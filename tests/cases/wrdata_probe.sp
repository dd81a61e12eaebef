* wrdata_probe: writes tests/cases/wrdata_paired.txt and wrdata_single.txt,
* the two layouts of ngspice's wrdata that measure.load_wrdata reads.
* Run from tests/cases: ngspice -b wrdata_probe.sp
vs a 0 sin(0 0.1 20k)
r1 a b 10k
c1 b 0 1n
.control
tran 2u 50u
wrdata wrdata_paired.txt v(a) v(b) i(vs)
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b) i(vs)
.endc
.end

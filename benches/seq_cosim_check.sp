* seq_cosim_check: d_cosim sequencer in ngspice; rst falls N_RST + 2 = 66 clocks after en_int
.include ../circuits/seq_cosim.sp

vdd  vdd 0 {vdd}
* 1 MHz bench clock, 2 ns edges, through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
* en_int rises at 5 us (bias_ok and EN), through 1 kOhm
ven  en_src 0 pulse(0 {vdd} 5u 2n 2n 1 2)
ren  en_src en_int 1k

xseq clk en_int rst ready vdd 0 seq_cosim

.control
  save vdd clk en_int rst ready
  tran 2n 75u
  * Logic threshold: half the bench's supply.
  let vhalf = 0.5 * v(vdd)[0]
  * A failed measure keeps an old value: start from a sentinel.
  let t_en = -1
  let t_rst = -1
  let t_c1 = -1
  let t_c2 = -1
  meas tran t_en  when v(en_int)=vhalf rise=1
  meas tran t_rst when v(rst)=vhalf fall=1
  meas tran t_c1  when v(clk)=vhalf rise=1 td=$&t_en
  meas tran t_c2  when v(clk)=vhalf rise=2 td=$&t_en
  if t_en < 0 or t_rst < 0 or t_c1 < 0 or t_c2 < 0
    echo "seq_cosim_check: a measure failed"
    quit 1
  end
  if t_c1 < t_en
    echo "seq_cosim_check: first clock edge found before en_int"
    quit 1
  end
  * clock edges from en_int rising to rst falling, the first counting 1
  let period = t_c2 - t_c1
  let rst_fall_edge = 1 + floor((t_rst - t_c1) / period)
  let rst_fall_us = t_rst * 1e6
  let rst_delay_ns = (t_rst - t_c1 - (rst_fall_edge - 1) * period) * 1e9
  echo "rst_fall_us = $&rst_fall_us"
  echo "rst_fall_edge = $&rst_fall_edge"
  echo "rst_delay_ns = $&rst_delay_ns"
  * rst held high from 1 ns until 10 ns before its fall; READY low all
  * through (it comes 32768 clocks later)
  let t_hold = t_rst - 10n
  meas tran rst_hold_min_v min v(rst) from=1n to=$&t_hold
  meas tran ready_max_v max v(ready)
  echo "rst_hold_min_v = $&rst_hold_min_v"
  echo "ready_max_v = $&ready_max_v"
.endc
.end

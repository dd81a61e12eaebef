.subckt seq_logic clk en_int rst ready vdd vss
* the trim trials read only f: RST from a source, no d_cosim, no clock
vrst rst vss pwl(0 {vdd} {t_release} {vdd} {t_release + 2n} 0)
vready ready vss 0
.ends seq_logic

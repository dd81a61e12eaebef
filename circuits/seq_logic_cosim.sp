* seq_logic as the RTL in d_cosim: the sequencer of the transient benches.
* (The power-down bench defines seq_logic from the gate netlist instead.)
.include seq_cosim.sp
.subckt seq_logic clk en_int rst ready vdd vss
xcosim clk en_int rst ready vdd vss seq_cosim
.ends seq_logic

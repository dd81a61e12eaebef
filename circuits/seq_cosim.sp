* seq_cosim: the wake-up sequencer (rtl/quadsine_seq.sv) for ngspice decks,
* run by Icarus inside d_cosim. A behavioural stand-in: it draws no supply
* current (the power-down bench uses the gate netlist, seq_gates, instead).
* rst falls on the 66th rising clk edge after en_int rises (N_RST + 2),
* READY on the 32834th (N_RST + N_READY + 2); see the RTL header.
* Icarus's library starts once per ngspice process: one transient a deck.
* The outputs drive MOS gates only (the NAND/NOR with EN_INT in quadsine),
* never an analog switch: a dac_bridge is an ideal source.
* Ports as seq_gates (build/rtl/seq_gates.sp), so either can stand in the
* top cell; vdd is used only there. At the DC point and for the first
* 0.4 ns, rst and ready read 0 V (Icarus's first event comes after it);
* the EN_INT gates in quadsine define them meanwhile. rst fell 0.5 to
* 1.4 ns after the clock's mid-point in runs at 1.32 to 1.08 V: 0.45 ns
* of the delays below, the rest from Icarus's time steps (up to 1 ns).
.subckt seq_cosim clk en_int rst ready vdd vss

* Input pin loads, estimated: one cell input (about 2 fF) plus wire.
cclk clk    vss 5f
cen  en_int vss 5f

* Inputs to logic at a single threshold, VDD/2 from the corner's supply.
* in_low = in_high leaves no band of unknown: an x between 0 and 1 would
* be two rising edges to Icarus and count the clock twice.
* 50 ps stands for an input buffer's delay.
ain [%vd(clk vss) %vd(en_int vss)] [dclk den] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p)

* The compiled RTL (make -C rtl). Ports in RTL order: inputs clk, en_int;
* outputs rst, ready. 300 ps stands for a flop's clk-to-Q at tt.
aseq [dclk den] [drst drdy] seq_vvp
.model seq_vvp d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/quadsine_seq.vvp"] delay=300p)

* Outputs to VDD levels with a small cell's edges (200 ps at a few fF);
* an unknown shows as VDD/2.
aout [drst drdy] [%vd(rst vss) %vd(ready vss)] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p)

.ends seq_cosim

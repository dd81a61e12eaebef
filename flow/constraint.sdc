# constraint.sdc: timing of quadsine_seq (the wake-up sequencer) for the
# OpenROAD flow (flow/config.mk) and for the routed check (flow/sta.tcl).
# Units: ns and pF (the kit's Liberty).
current_design quadsine_seq

# 1 MHz system clock.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
# Margin for the clock source's jitter (setup) and for the difference
# between the flow's estimate and the routed parasitics (hold).
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input is driven by a kit buffer of drive 4; every output loads
# 10 fF (the integrator's reset switch, the READY line and their wires).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# en_int (EN and bias_ok) is asynchronous to clk and drives only the
# active-low clears of the flops. It is stated at the clock edge, with no
# budget of its own:
set_input_delay -max 0.0 -clock clk [get_ports en_int]
set_input_delay -min 0.0 -clock clk [get_ports en_int]
# Its fall clears every flop with no clock. Its rise is taken up by the
# two-flop synchroniser sync1/sync2, and every other flop keeps its state
# while sync2 is low, so a release that misses a flop's recovery time
# costs one clock of delay and never a wrong count. Removal has no meaning
# for an input with no clock relation: no hold (removal) check on it.
set_false_path -hold -from [get_ports en_int]
# The release still has a bound: half a period from the pin to every
# clear, so that all flops leave the clear within the same clock.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency \
    -from [get_ports en_int]

# rst and ready are taken by the analog integrator and the READY line,
# with 20% of the period to spare for their wiring.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

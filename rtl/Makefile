# rtl/Makefile: the sequencer's build products and checks.
#   make -C rtl              build/rtl/quadsine_seq.vvp (d_cosim in ngspice)
#   make -C rtl test         reset bench (Icarus) and its planted fault, the
#                            netlist generator's tests, the d_cosim check
#                            (about 20 s)
#   make -C rtl gates        build/rtl/seq_gates.sp (Yosys, kit cells)
#   make -C rtl gates-check  gate netlist on transistors in ngspice: supply
#                            current at tt and ff_hot, counts (about 3 min
#                            on 2 cores)
# Paths are relative to this folder; build/ sits at the project root.

BUILD    := ../build/rtl
SRC      := quadsine_seq.sv
IVERILOG ?= iverilog

.PHONY: all test gates gates-check clean

all: $(BUILD)/quadsine_seq.vvp

$(BUILD)/quadsine_seq.vvp: $(SRC)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s quadsine_seq -o $@ $(SRC)

test: all
	../tb/run_reset.sh
	../tests/test_seq_fault.sh
	../tests/test_seq_netlist.sh
	../tests/test_seq_cosim.sh

gates: $(BUILD)/seq_gates.sp

$(BUILD)/seq_gates.sp: $(SRC) ../flow/gates.sh ../flow/gates.py
	../flow/gates.sh $@

gates-check: gates
	../tests/test_seq_gates.sh

clean:
	rm -rf $(BUILD) ../build/tb

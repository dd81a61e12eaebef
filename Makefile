# quadsine: build everything from source, run the main job, run the tests.
#   make main   set-up, build, the whole circuit at 20 kHz, typical corner
#   make test   set-up, build, the measurements' and the sequencer's tests
#   make all    build: the sequencer for d_cosim and its gate netlist
.PHONY: all setup rtl gates main test clean

all: rtl gates

setup:
	./scripts/setup.sh

rtl:
	$(MAKE) -s -C rtl

gates:
	$(MAKE) -s -C rtl gates

main: setup all
	signoff sim signoff/quadsine.toml osc20k --corner tt --samples 0
	python3 doc/plot_wake.py build/signoff/quadsine.sim.osc20k/spec/osc20k/tt/final doc/wake_tt.png "osc20k final run, tt, schematic (signoff sim signoff/quadsine.toml osc20k --corner tt)"

test: setup all
	python3 -m pytest -q tests
	$(MAKE) -s -C rtl test
	bash tests/test_seq_cosim.sh

clean:
	rm -rf build

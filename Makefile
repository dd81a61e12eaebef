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

# The main job lets each ngspice run take 25 minutes (CI's benches stop a
# run at 3: see signoff/pending), then plots the wake-up from the record.
main: setup all
	QS_RUN_MINUTES=25 signoff sim signoff/quadsine.toml osc20k --corner tt --samples 0
	python3 docs/plot_wake.py build/signoff/quadsine.sim.osc20k/spec/osc20k/tt/final docs/wake_tt.png

test: setup all
	python3 -m pytest -q tests
	$(MAKE) -s -C rtl test
	bash tests/test_seq_cosim.sh

clean:
	rm -rf build

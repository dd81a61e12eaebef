# quadsine: build everything from source, run the main job, run the tests.
#   make main   set-up, build, the whole circuit at 20 kHz, typical corner
#   make test   set-up, build, the measurements' and the sequencer's tests
#   make all    build: the sequencer for d_cosim, its gate netlist, the pd bench's probed levels, the detector's layout
#   make plots  the datasheet's plots in doc/: wake-up from the osc20k run that make main leaves, the detector's layout
#   make ready2k  outside CI: the start at 2 kHz read before READY at each corner, recorded in doc/ready2k.md
.PHONY: all setup rtl gates probe layout main plots ready2k test clean

all: rtl gates probe layout

setup:
	./scripts/setup.sh

rtl:
	$(MAKE) -s -C rtl

gates:
	$(MAKE) -s -C rtl gates

# taco and quadsine with a 0 V source in each block's supply, for the pd bench
probe: build/bench/quadsine_idd.sp

build/bench/quadsine_idd.sp: benches/supply_probe.py circuits/taco.sp circuits/quadsine.sp circuits/*.sp
	python3 benches/supply_probe.py $@ circuits/taco.sp circuits/quadsine.sp

# the detector's GDS, from the kit's PCells
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
layout: build/layout/detector.gds

build/layout/detector.gds: layout/detector.py circuits/detector.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/detector.py

WAKE_RUN := build/signoff/quadsine.sim.osc20k/spec/osc20k/tt/final
WAKE_TITLE := "osc20k final run, tt, schematic (signoff sim signoff/quadsine.toml osc20k --corner tt)"

main: setup all
	signoff sim signoff/quadsine.toml osc20k --corner tt --samples 0
	mkdir -p build/plots
	python3 doc/plot_wake.py $(WAKE_RUN) build/plots/wake_tt.png $(WAKE_TITLE)

READY2K := signoff sim long/quadsine_ready.toml osc2k --corner tt,ss_cold,ff_hot -j 3

ready2k: setup all
	-$(READY2K)
	python3 scripts/record_ready.py build/signoff/quadsine_ready.sim.osc2k/spec doc/ready2k.md --command "$(READY2K)"

plots: layout
	python3 doc/plot_wake.py $(WAKE_RUN) doc/wake_tt.png $(WAKE_TITLE)
	$(PYTHON_EXE) doc/plot_layout.py build/layout/detector.gds doc/detector_layout.png

test: setup all
	python3 -m pytest -q tests
	$(MAKE) -s -C rtl test
	bash tests/test_seq_cosim.sh

clean:
	rm -rf build

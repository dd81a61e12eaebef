# flow/Makefile: the sequencer through the kit's OpenROAD flow.
#   make -C flow          runs flow/run.sh: builds build/flow afresh and
#                         prints violations, setup_slack_ns, hold_slack_ns
#                         (about 2 min on 2 cores)
#   make -C flow clean    removes build/flow
# Paths are relative to this folder; build/ sits at the project root.

NUM_CORES ?= 2
export NUM_CORES

.PHONY: all clean

all:
	bash run.sh

clean:
	rm -rf ../build/flow

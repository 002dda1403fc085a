# Sequencer: synthesis, SPICE netlist and benches
# Included from the top Makefile with: include rtl/Makefile.inc

SEQUENCER_BUILD := build/rtl
SEQUENCER_SYNTH := $(SEQUENCER_BUILD)/sequencer_synth.v
SEQUENCER_JSON  := $(SEQUENCER_BUILD)/sequencer_synth.json
SEQUENCER_SPICE := $(SEQUENCER_BUILD)/sequencer.sp

.PHONY: sequencer seq-bench seq-bench-netlist seq-spice

sequencer: $(SEQUENCER_SPICE)

# abc hangs under a long TMPDIR, so yosys runs with /tmp
$(SEQUENCER_SYNTH) $(SEQUENCER_JSON) &: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p $(SEQUENCER_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_BUILD)/synth.log -c rtl/synth.tcl

$(SEQUENCER_SPICE): $(SEQUENCER_JSON) rtl/spice.py
	python3 rtl/spice.py $(SEQUENCER_JSON) $@

seq-bench:
	benches/seq_bench.sh

seq-bench-netlist: $(SEQUENCER_SYNTH)
	benches/seq_bench.sh --netlist

seq-spice: $(SEQUENCER_SPICE)
	python3 benches/seq_spice.py --corner tt

# Sequencer: synthesis, SPICE netlists, the co-simulated core and benches
# Included from the top Makefile with: include rtl/Makefile.inc

SEQUENCER_BUILD   := build/rtl
SEQUENCER_SYNTH   := $(SEQUENCER_BUILD)/sequencer_synth.v
SEQUENCER_JSON    := $(SEQUENCER_BUILD)/sequencer_synth.json
SEQUENCER_SPICE   := $(SEQUENCER_BUILD)/sequencer.sp
SEQUENCER_COSIM   := $(SEQUENCER_BUILD)/sequencer_cosim.sp
SEQUENCER_WRAPPER := $(SEQUENCER_BUILD)/sequencer_core_cosim.v
SEQUENCER_CORE    := $(SEQUENCER_BUILD)/sequencer_core.vvp
SEQUENCER_CELLS    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: sequencer seq-bench seq-bench-netlist seq-spice

sequencer: $(SEQUENCER_SPICE) $(SEQUENCER_COSIM) $(SEQUENCER_CORE)

# abc hangs under a long TMPDIR, so yosys runs with /tmp
$(SEQUENCER_SYNTH) $(SEQUENCER_JSON) &: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p $(SEQUENCER_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_BUILD)/synth.log -c rtl/synth.tcl

$(SEQUENCER_SPICE): $(SEQUENCER_JSON) rtl/spice.py
	python3 rtl/spice.py $(SEQUENCER_JSON) $@

$(SEQUENCER_COSIM) $(SEQUENCER_WRAPPER) &: $(SEQUENCER_JSON) rtl/cosim.py
	python3 rtl/cosim.py $(SEQUENCER_JSON) --core $(SEQUENCER_CORE) \
		--wrapper $(SEQUENCER_WRAPPER) --spice $(SEQUENCER_COSIM)

# Icarus warns once for each ifnone path of the kit's specify blocks, which it
# ignores, so the log is kept and shown only on failure.
$(SEQUENCER_CORE): $(SEQUENCER_WRAPPER) $(SEQUENCER_SYNTH)
	iverilog -g2012 -s sequencer_core_cosim -o $@ $(SEQUENCER_WRAPPER) $(SEQUENCER_SYNTH) \
		$(SEQUENCER_CELLS)/sg13g2_stdcell.v $(SEQUENCER_CELLS)/sg13g2_udp.v \
		> $(SEQUENCER_BUILD)/core_compile.log 2>&1 || { cat $(SEQUENCER_BUILD)/core_compile.log; rm -f $@; exit 1; }

seq-bench:
	benches/seq_bench.sh

seq-bench-netlist: $(SEQUENCER_SYNTH)
	benches/seq_bench.sh --netlist

seq-spice: $(SEQUENCER_SPICE)
	python3 benches/seq_spice.py --corner tt

# Drawn blocks: GDS for signoff, merged extracted netlists and pictures for the documents
# Included from the top Makefile with: include layout/Makefile.inc

LAYOUT_BUILD := build/layout
MERGED_BUILD := build/merged
LAYOUT_CELLS := cal_cap slow_reset csa_amp
PYTHON_EXE ?= python3

.PHONY: layout layout-pictures

all signoff sim: layout

# The benches simulate the merged netlists, so the layout is not built without them.
layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds) $(LAYOUT_CELLS:%=$(MERGED_BUILD)/%.spice)

$(LAYOUT_BUILD)/%.gds: layout/draw.py
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/draw.py $* $@

# Magic's netlist goes to build/extracted/CELL.spice; the block's configuration names
# the merged one through its var merged, which is set empty here because signoff
# extract refuses a netlist that does not exist yet.
$(MERGED_BUILD)/%.spice: $(LAYOUT_BUILD)/%.gds design/%.sp signoff/%.toml layout/merge.py
	mkdir -p $(MERGED_BUILD)
	signoff extract -D merged= --out $(MERGED_BUILD)/log/$* signoff/$*.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

layout-pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: layout/draw.py
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/draw.py $* $(LAYOUT_BUILD)/$*.gds --png $@

# Drawn blocks: GDS for signoff and pictures for the documents
# Included from the top Makefile with: include layout/Makefile.inc

LAYOUT_BUILD := build/layout
LAYOUT_CELLS := cal_cap slow_reset csa_amp
PYTHON_EXE ?= python3

.PHONY: layout layout-pictures

all signoff: layout

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/%.gds: layout/draw.py
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/draw.py $* $@

layout-pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: layout/draw.py
	mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/draw.py $* $(LAYOUT_BUILD)/$*.gds --png $@

# ottava-reset: build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

.PHONY: all test signoff pending release-bench weighting clean

all: sequencer

include rtl/Makefile.inc

test: sequencer
	$(PYTHON) -m pytest -q tests
	benches/seq_bench.sh

signoff: sequencer
	signoff run signoff/ottava.toml

pending:
	@cat signoff/pending

# one bench at one corner while designing: make sim BENCH=function CORNER=tt
BENCH ?= function
CORNER ?= tt
sim: sequencer
	signoff sim signoff/ottava.toml $(BENCH) --corner $(CORNER)

release-bench:
	mkdir -p build/release && cp .spiceinit build/release/
	cd build/release && ngspice -b ../../benches/release.sp

clean:
	rm -rf build

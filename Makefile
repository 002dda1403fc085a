# ottava-reset: build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

.PHONY: all setup test signoff pending sim release-bench weighting enc clean

all: sequencer

include rtl/Makefile.inc
include layout/Makefile.inc

# Debian and Python packages; the kit, ngspice, yosys, Icarus and signoff come with the machine image
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch > /dev/null
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest
	@for tool in ngspice yosys iverilog vvp signoff; do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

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

# weighting function at tt: two decks of 24 crossings side by side, about 15 minutes each
weighting: sequencer
	mkdir -p build/weighting && cp .spiceinit build/weighting/
	rm -f build/weighting/weighting_*.raw build/weighting/weighting_*.start
	cd build/weighting && { ngspice -b ../../benches/weighting_1.sp > run_1.log 2>&1 & \
		ngspice -b ../../benches/weighting_2.sp > run_2.log 2>&1; wait; }
	$(PYTHON) benches/weighting.py --folder build/weighting --plot build/weighting/weighting.png

# ENC estimate at tt by hand, about 10 minutes
enc: sequencer
	$(PYTHON) benches/enc.py

clean:
	rm -rf build

# ottava-reset: build, tests and sign-off

export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

.PHONY: all setup test signoff pending sim release-bench weighting enc ranges mode-change clean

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

# every configuration, each to its own verdict; the channel's runs longest
SIGNOFF_CONFIGS = ottava cal_cap slow_reset csa_amp
signoff: sequencer
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml || status=1; done; exit $$status

pending:
	@cat signoff/pending

# one bench at one corner while designing: make sim BENCH=function CORNER=tt
BENCH ?= function
CORNER ?= tt
sim: sequencer
	signoff sim signoff/ottava.toml $(BENCH) --corner $(CORNER) --samples 0

release-bench:
	mkdir -p build/release && cp .spiceinit build/release/
	cd build/release && ngspice -b ../../benches/release.sp

# weighting function at tt: one deck of 48 crossings, four of them empty, about 40 minutes of one core
weighting: sequencer
	mkdir -p build/weighting && cp .spiceinit build/weighting/
	rm -f build/weighting/weighting.raw build/weighting/weighting.start
	cd build/weighting && ngspice -b ../../benches/weighting.sp > run.log 2>&1
	$(PYTHON) benches/weighting.py --folder build/weighting --plot build/weighting/weighting.png

# ENC estimate at tt by hand, about 10 minutes
enc: sequencer
	$(PYTHON) benches/enc.py

# runs outside CI, each writing a committed table under doc/runs/
RANGE_CASES = --case ss_cold_high_supply --case ff_hot_low_supply --case ff_mos_wcs_passives --case ss_mos_bcs_passives
RANGE_DECKS = --deck pm_csa_cal --deck pm_csa_sci --deck pm_ota --deck release --deck int_block \
	--deck buffer_gain --deck bias_startup
ranges: sequencer
	mkdir -p doc/runs
	@# both tables are written whatever the first finds; a miss in either fails the target
	status=0; \
	$(PYTHON) benches/outside.py $(RANGE_CASES) $(RANGE_DECKS) --jobs 3 --table doc/runs/ranges.md || status=1; \
	$(PYTHON) benches/outside.py --case ss_cold_high_supply --case ff_hot_low_supply --deck seq_spice \
		--figure failures --figure gap_phi1_phi2_ns --figure gap_phi2_phi1_ns --jobs 2 \
		--table doc/runs/ranges_sequencer.md || status=1; \
	exit $$status

# mode change and over-range at tt and ss_cold, channel decks from the operating point
MODE_NOTES = --note "Crossings count from tready (crossing 2, the first after the bypass opens). The empty calibration reference is crossing 4 in both decks (crossing 2 has not settled from the bypass); the science reference is crossing 8, the last science crossing. cal_c2_pct and cal_c3_pct are crossings 2 and 3 against crossing 4." \
	--note "mode_change: calibration in crossings 2 to 4, science in 5 to 8 with 18 pC in crossing 6, calibration in 9 and 10; cal_change_pct is crossing 9, cal_second_pct crossing 10, sci_change_pct crossing 5, sci_after_full_pct crossing 7. over_range: 0.8 pC in crossing 5; *_first_pct is crossing 6, *_second_pct crossing 7; csa_* is out_sci in period 7.5 against 0.25 V." \
	--note "Limit: each baseline within 1 % of full scale (0.44 V calibration, the measured 18 pC step science) in the first crossing after the change."
mode-change: sequencer
	mkdir -p doc/runs
	$(PYTHON) benches/outside.py --case tt --case ss_cold --deck mode_change --deck over_range \
		--jobs 3 --table doc/runs/mode_change.md $(MODE_NOTES)

clean:
	rm -rf build

# filigree-tuner downconverter

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downconverter.toml
SPREAD_NETLIST := build/signoff/if_ppf/spec/if_ppf_block/typical/cells.spice
CROSSINGS := benches/crossings.toml
CORNERS := typical slow_cold slow_hot fast_cold
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_rc_low,fast_rc_high
SPLIT_GROUPS := switches rf_filter lo_filter if_section
SPLIT_CORNER ?= slow_hot
UHF_CENTRES := $(shell seq -s, 474 8 858)
comma := ,
space := $(empty) $(empty)

.PHONY: all test pytest signoff layout-spread chain channels model-channels ports mismatch-uhf noise other-corners gmid poles layout band-table tuning settling split mismatch16 mismatch16-10dbm crossings lo-level review r1 r2 r3 r5 r6 r8 datasheet clean

all: gmid layout

# tests and the sign-off, as CI runs them
test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both sign-off configurations side by side, then the extracted IF filter's phase spread
signoff: layout
	@mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/if_ppf.toml -j 2 > build/if_ppf_signoff.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$drawn || status=1; \
	cat build/if_ppf_signoff.log; \
	$(PYTHON) scripts/if_ppf_spread.py $(SPREAD_NETLIST) || status=1; \
	exit $$status

# phase-to-phase capacitance of the extracted IF filter array, from its block bench
layout-spread: layout
	$(SIGNOFF) sim signoff/if_ppf.toml if_ppf_block --corner typical --out build/if_ppf_spread
	$(PYTHON) scripts/if_ppf_spread.py build/if_ppf_spread/spec/if_ppf_block/typical/cells.spice

# the chain at typical, at the 1220 MHz mode and channels 21, 45 and 69, into build/chain/spec
chain: layout
	@echo "chain: the 1220 MHz mode and channels 21, 45 and 69 at typical, four runs side by side, about 12 minutes"
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0 --out build/chain
	@echo "chain: figures in build/chain/spec/table.md and build/chain/spec/values.csv"

# noise figure estimate at typical
noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner typical --samples 0

# noise and compression at the corners that their rows leave out
other-corners: layout
	$(SIGNOFF) sim $(CONFIG) noise compression --corner slow_cold,slow_hot,fast_cold --samples 0 --out build/other_corners

# runs for the design review findings, outside CI
review: layout r1 r2 r3 r5 r6 r8

# chain mismatch with one group of blocks at a time, 16 samples at slow_hot
split: layout
	for group in $(SPLIT_GROUPS); do $(PYTHON) scripts/mismatch_split.py $$group --corner $(SPLIT_CORNER) || exit 1; done

# chain mismatch in every block, 16 samples at typical and slow_hot
mismatch16: layout
	for corner in typical slow_hot; do $(PYTHON) scripts/mismatch_split.py all --corner $$corner || exit 1; done

# chain mismatch in every block with the LO at +10 dBm, 16 samples at slow_hot
mismatch16-10dbm: layout
	$(PYTHON) scripts/mismatch_split.py all --corner slow_hot --plo-dbm 10

# each block's shortest bench at the crossings of the ranges, with the UHF band edges, and
# the LO at +6 and +10 dBm (a missed row fails the target only after every run has been made)
crossings: layout
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) if_op bias_loop tuning --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/blocks || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) chain lo_stress --corner $(CROSSING_CORNERS) --samples 0 --at fch_mhz=474,858,1220 --out build/crossings/corners || status=1; \
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0 --at plo_dbm=6,10 --out build/crossings/lo_level || status=1; \
	exit $$status

# conduction against LO level at every corner, and the chain against LO level at typical and
# slow_hot, at the 1220 MHz mode, for the datasheet
lo-level: layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) lo_conduction --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --at fch_mhz=1220 --at plo_dbm=0,2,3,4,5,6,8,10 --out build/lo_level/conduction || status=1; \
	$(SIGNOFF) sim $(CONFIG) chain --corner typical,slow_hot --samples 0 --at fch_mhz=1220 --at plo_dbm=2,4,6,8,10 --out build/lo_level/chain || status=1; \
	mkdir -p build/lo_level/spec; \
	rm -rf build/lo_level/spec/lo_conduction build/lo_level/spec/chain; \
	cp -r build/lo_level/conduction/spec/lo_conduction build/lo_level/chain/spec/chain build/lo_level/spec/ || status=1; \
	exit $$status

# the chain at every UHF channel at typical, without mismatch
channels: layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0 --at fch_mhz=$(UHF_CENTRES) --out build/channels

# the model at every UHF channel at typical, with its rms rejection, into build/model_channels
model-channels: layout
	$(SIGNOFF) sim $(CONFIG) model --corner typical --samples 0 --at model_channels=1 --out build/model_channels

# RF and LO port impedances with the LO at +8 dBm, channels 21, 45 and 69 and the 1220 MHz mode
ports: layout
	$(SIGNOFF) sim $(CONFIG) lo_conduction --corner typical --samples 0 --at fch_mhz=474,666,858,1220 --at plo_dbm=8 --out build/ports

# chain mismatch in every block at channel 21, 16 samples at typical and slow_hot
mismatch-uhf: layout
	for corner in typical slow_hot; do $(PYTHON) scripts/mismatch_split.py all --corner $$corner --fch-mhz 474 || exit 1; done

r1:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) if_op --corner $$corner --samples 0 || exit 1; done
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) bias_loop --corner $$corner --samples 0 || exit 1; done

r2:
	scripts/lo_cap_scaled.sh 0.8
	$(SIGNOFF) sim $(CONFIG) if_ppf_block --corner typical --samples 0

r3:
	$(SIGNOFF) sim $(CONFIG) if_ppf_block --corner typical --samples 0

r5:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) chain --corner $$corner --samples 0 || exit 1; done

r6:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lo_stress --corner $$corner --samples 0 || exit 1; done
	$(SIGNOFF) sim $(CONFIG) lo_stress --corner typical --samples 0 --at plo_dbm=22

r8: noise

# gm/ID tables from the kit's models
gmid: build/gmid/.done
build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py
	touch $@

# IF filter pole placement
poles:
	$(PYTHON) scripts/place_if_poles.py

# band code table from the LO filter sweep at typical: cells/band_table.csv and benches/band_table.spice
band-table:
	$(PYTHON) scripts/band_table.py

# LO and RF quadrature with the band code table at every corner
tuning:
	$(SIGNOFF) sim $(CONFIG) tuning --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out build/tuning

# gate bias settling after the LO starts, LO alone, every corner at +6 and +10 dBm, 1.5 us a run
settling: layout
	@echo "settling: eight LO-alone runs of 1.5 us, three side by side, about 12 minutes"
	$(SIGNOFF) sim $(CONFIG) gate_settling --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --at plo_dbm=6,10 -j 3 --out build/settling
	$(PYTHON) scripts/settling_table.py build/settling/spec

# IF filter array: build/gds/if_ppf.gds and doc/if_ppf_layout.png
layout:
	@mkdir -p build/gds
	@$(PYTHON) scripts/draw_if_ppf.py > build/gds/if_ppf_layout.log 2>&1 || { cat build/gds/if_ppf_layout.log; exit 1; }
	@tail -n 2 build/gds/if_ppf_layout.log
	@echo "layout: wire resistance and capacitance tables in build/gds/if_ppf_layout.log"

# datasheet curves in doc/ from the sign-off outputs in build/
datasheet:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build

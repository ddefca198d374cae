# filigree-tuner downconverter

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downconverter.toml
CONFIGS := signoff/if_ppf.toml $(CONFIG)
CROSSINGS := benches/crossings.toml
CORNERS := typical slow_cold slow_hot fast_cold
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_rc_low,fast_rc_high
SPLIT_GROUPS := switches if_amp rf_lo if_ppf
comma := ,
space := $(empty) $(empty)

.PHONY: all test pytest signoff chain noise other-corners gmid poles layout band-table tuning split mismatch16 crossings review r1 r2 r3 r5 r6 r8 datasheet clean

all: gmid layout

# tests and the sign-off, as CI runs them
test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the drawn IF filter first
signoff: layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# the chain at typical, figures only
chain: layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0

# noise figure estimate at typical
noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner typical --samples 0

# noise and compression at the corners that their rows leave out
other-corners: layout
	$(SIGNOFF) sim $(CONFIG) noise compression --corner slow_cold,slow_hot,fast_cold --samples 0 --out build/other_corners

# runs for the design review findings, outside CI
review: layout r1 r2 r3 r5 r6 r8

# chain mismatch with one group of blocks at a time, 16 samples at typical
split: layout
	for group in $(SPLIT_GROUPS); do $(PYTHON) scripts/mismatch_split.py $$group || exit 1; done

# chain mismatch in every block, 16 samples at typical and slow_hot
mismatch16: layout
	for corner in typical slow_hot; do $(PYTHON) scripts/mismatch_split.py all --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, and the LO at +6 and +10 dBm
# (a missed row fails the target only after both runs have been made)
crossings: layout
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) if_op bias_loop lo_stress chain --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/corners || status=1; \
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0 --at plo_dbm=6,10 --out build/crossings/lo_level || status=1; \
	exit $$status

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
	$(SIGNOFF) sim $(CONFIG) lo_stress --corner typical --samples 0 --at plo_dbm=20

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

# IF filter array: build/gds/if_ppf.gds and doc/if_ppf_layout.png
layout:
	$(PYTHON) scripts/draw_if_ppf.py

# datasheet curves in doc/ from the sign-off outputs in build/
datasheet:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build

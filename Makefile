# filigree-tuner downconverter

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downconverter.toml
CORNERS := typical slow_cold slow_hot fast_cold

.PHONY: all test pytest signoff chain noise other-corners gmid poles review r1 r2 r3 r5 r6 r8 clean

all: gmid

# tests and the sign-off, as CI runs them
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# the chain at typical, figures only
chain:
	$(SIGNOFF) sim $(CONFIG) chain --corner typical --samples 0

# noise figure estimate at typical
noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner typical --samples 0

# noise and compression at the corners that their rows leave out
other-corners:
	$(SIGNOFF) sim $(CONFIG) noise compression --corner slow_cold,slow_hot,fast_cold --samples 0 --out build/other_corners

# runs for the design review findings, outside CI
review: r1 r2 r3 r5 r6 r8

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

clean:
	rm -rf build

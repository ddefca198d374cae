# filigree-tuner downconverter

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downconverter.toml
CORNERS := typical slow_cold slow_hot fast_cold

.PHONY: all test pytest signoff chain gmid poles if-corners if-match r1 r2 r3 r5 r6 r8 clean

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

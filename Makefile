# SCORA build and sign-off

PYTHON ?= python3
CORNERS = typical slow_cold fast_hot

.PHONY: setup signoff test gmid block

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Sign off the whole circuit at every corner
signoff: setup
	signoff run signoff/scora.toml

# Run the unit tests of the measurement, trim and model code
test: setup
	$(PYTHON) -m pytest -q tests

# Regenerate the gm/ID tables
gmid: setup
	$(PYTHON) gmid/gmid.py

# Run one bench at every corner, e.g. make block BENCH=core_block
block:
	for corner in $(CORNERS); do \
	  signoff sim signoff/scora.toml $(BENCH) --corner $$corner --out build/block-$(BENCH)-$$corner || exit 1; \
	done

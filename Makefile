# SCORA build and sign-off

PYTHON ?= python3
CORNERS = typical slow_cold fast_hot

.PHONY: setup signoff test gmid block layout pictures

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

# Draw each block's layout from the kit's PCells into build/gds
LAYOUTS = scora_core

layout: setup
	for cell in $(LAYOUTS); do $(PYTHON) layout/$$cell.py || exit 1; done

# Draw a PNG picture of each layout for the documents
pictures: layout
	for cell in $(LAYOUTS); do \
	  $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# SCORA build and sign-off

PYTHON ?= python3
CORNERS = typical slow_cold fast_hot

.PHONY: setup signoff test gmid block layout pictures plots record-mismatch record-slow-cold record-crossings record-model \
	record-core-rc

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
LAYOUTS = scora_core scora_opamp

layout: setup
	for cell in $(LAYOUTS); do $(PYTHON) layout/$$cell.py || exit 1; done

# Draw a PNG picture of each layout for the documents
pictures: layout
	for cell in $(LAYOUTS); do \
	  $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# Simulate the datasheet's benches at every corner, then plot them into doc/
PLOTS = drift transfer noise wake ramp loop

plots: setup
	for bench in $(PLOTS); do \
	  for corner in $(CORNERS); do \
	    signoff sim signoff/scora.toml $$bench --corner $$corner --out build/plots/$$bench-$$corner || exit 1; \
	  done; \
	done
	$(PYTHON) doc/plots.py --runs build/plots --out doc

# Recorded runs outside CI, written up in records/README.md
record-mismatch: layout
	signoff sim signoff/scora.toml mismatch --corner typical --samples 300 -j 4 --out build/rec-mismatch300

record-slow-cold: layout
	signoff sim records/slow_cold_mismatch.toml wake ramp --corner slow_cold --samples 300 -j 8 --out build/rec-slowcold300

record-crossings: layout
	signoff sim records/crossings.toml function trim wake noise core_block opamp_block --corner fast_hot_low,ss_bcs_low,ss_bcs_high,ff_wcs_low,ff_wcs_high -j 8 --out build/rec-crossings

# Trim range against temperature and trimmed mismatch spread, from the model fitted at each corner
record-model: layout
	signoff sim signoff/scora.toml model --corner typical,slow_cold,fast_hot -j 3 --out build/rec-model
	$(PYTHON) -m scora.model_records build/rec-model/spec/model/typical/model.json \
	  build/rec-model/spec/model/slow_cold/model.json build/rec-model/spec/model/fast_hot/model.json \
	  --out records/model.txt

# Wiring resistance of the core's resistor strings, from an extraction with wire resistance
record-core-rc: layout
	signoff extract records/core_rc.toml scora_core --out build/rec-core-rc/log --to build/rec-core-rc
	$(PYTHON) -m scora.wiring build/rec-core-rc/scora_core.spice

# SCORA build and sign-off

PYTHON ?= python3
CORNERS = typical slow_cold fast_hot

.PHONY: setup signoff test gmid block layout pictures plots record-mismatch record-slow-cold record-startup record-crossings record-model \
	record-core-rc

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Sign off the whole circuit at every corner, on the layouts drawn from source
signoff: layout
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
# A bench that misses a row still gives its traces, so its status is reported and the plot script,
# which refuses a missing or garbled trace, decides.
PLOTS = drift transfer noise wake ramp loop psrr enable

plots: setup
	for bench in $(PLOTS); do \
	  for corner in $(CORNERS); do \
	    signoff sim signoff/scora.toml $$bench --corner $$corner --out build/plots/$$bench-$$corner \
	      || echo "plots: $$bench at $$corner exited $$?, plotted from its traces"; \
	  done; \
	done
	$(PYTHON) doc/plots.py --runs build/plots --out doc

# Recorded runs outside CI, written up in records/README.md
record-mismatch: layout
	signoff sim signoff/scora.toml mismatch --corner typical --samples 300 -j 4 --out build/rec-mismatch300

record-slow-cold: layout
	signoff sim records/slow_cold_mismatch.toml wake ramp --corner slow_cold --samples 300 -j 8 --out build/rec-slowcold300

# Start-up from the 2 ms supply ramp over mismatch, run in the background with its log in STARTUP_RUN
STARTUP_RUN ?= build/rec-startup
STARTUP_SLOW_COLD ?= 300
STARTUP_FAST_HOT ?= 100
STARTUP_JOBS ?= 2
STARTUP_RECORD ?= records/startup_ramp.txt
STARTUP_SIM = signoff sim records/startup_ramp.toml ramp_2ms -j $(STARTUP_JOBS)

record-startup: layout
	mkdir -p $(STARTUP_RUN)
	nohup sh -c 'commit=$$(git describe --always --dirty); echo "record-startup: commit $$commit, started $$(date -Is)"; \
	  $(STARTUP_SIM) --corner slow_cold --samples $(STARTUP_SLOW_COLD) --out $(STARTUP_RUN)/slow_cold; \
	  echo "record-startup: slow_cold ended $$(date -Is)"; \
	  $(STARTUP_SIM) --corner fast_hot --samples $(STARTUP_FAST_HOT) --out $(STARTUP_RUN)/fast_hot; \
	  echo "record-startup: fast_hot ended $$(date -Is)"; \
	  $(PYTHON) -m scora.startup_records records/startup_ramp.toml \
	    --corner slow_cold $(STARTUP_SLOW_COLD) $(STARTUP_RUN)/slow_cold \
	    --corner fast_hot $(STARTUP_FAST_HOT) $(STARTUP_RUN)/fast_hot \
	    --commit $$commit --out $(STARTUP_RECORD)' \
	  > $(STARTUP_RUN)/record.log 2>&1 < /dev/null &
	@echo "record-startup: running in the background, log in $(STARTUP_RUN)/record.log"

record-crossings: layout
	signoff sim records/crossings.toml function trim wake overshoot noise loop compliance mirror_block core_block \
	  --corner fast_hot_low,slow_hot_low,ss_bcs_low,ss_bcs_high,ff_wcs_low,ff_wcs_high -j 8 --out build/rec-crossings

# Trim range against temperature and trimmed mismatch spread, from the model fitted at each corner
record-model: layout
	signoff sim signoff/scora.toml model --corner typical,slow_cold,fast_hot -j 3 --out build/rec-model
	signoff sim records/model.toml model_terms_every_corner --corner typical,slow_cold,fast_hot -j 3 \
	  --out build/rec-model-terms
	$(PYTHON) -m scora.model_records \
	  --models build/rec-model/spec/model/typical/model.json build/rec-model/spec/model/slow_cold/model.json \
	  build/rec-model/spec/model/fast_hot/model.json \
	  --terms build/rec-model-terms/spec/model_terms_every_corner/typical/terms.json \
	  build/rec-model-terms/spec/model_terms_every_corner/slow_cold/terms.json \
	  build/rec-model-terms/spec/model_terms_every_corner/fast_hot/terms.json \
	  --out records/model.txt

# Wiring resistance of the core's resistor strings, from an extraction with wire resistance
record-core-rc: layout
	signoff extract records/core_rc.toml scora_core --out build/rec-core-rc/log --to build/rec-core-rc
	$(PYTHON) -m scora.wiring build/rec-core-rc/scora_core.spice

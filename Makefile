# ===========================================================================
# Makefile: set-up, the mixer at tt, and the tests
# ===========================================================================

PYTHON  ?= python3
CONFIG  := signoff/reimix.toml
CORE    := signoff/core.toml
CORNERS := tt slow_hot slow_cold fast_cold

.PHONY: setup tt test pytest signoff bias lo-sweep wakeup crossings clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing: $$tool"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing: PDK_ROOT/ihp-sg13g2"; exit 1; }

# ---------------------------------------------------------------------------
# The mixer at tt
# ---------------------------------------------------------------------------
tt: setup extract
	signoff sim $(CONFIG) conversion --corner tt

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test: setup pytest extract signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@echo "signoff/pending:"
	@cat signoff/pending
	status=0; \
	signoff run $(CORE) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Block benches that no row runs
# ---------------------------------------------------------------------------
bias: setup extract
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) bias --corner $$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# Long sweeps, recorded in doc/lo_sweep.rst
# ---------------------------------------------------------------------------
lo-sweep: setup extract
	status=0; for corner in tt slow_cold; do \
	  signoff sim $(CONFIG) conversion --corner $$corner --at plo=-9,-6,-3,0 || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
.PHONY: layout layout-png extract

layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

layout-png: layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py

# Magic's netlist has one MOS a gate stripe; the mixer benches simulate it
# with the parallel fingers merged back into multi-finger devices.
extract: layout
	signoff extract $(CORE)
	$(PYTHON) layout/reduce.py build/extracted/core.spice build/extracted/core_reduced.spice

# ---------------------------------------------------------------------------
# Wake-up at every corner, recorded in doc/wakeup.rst
# ---------------------------------------------------------------------------
wakeup: setup extract
	status=0; for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) wakeup --corner $$corner --out build/signoff/wakeup_$$corner || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# Crossed corners, recorded in doc/crossings.rst
# ---------------------------------------------------------------------------
CROSSINGS := fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,slow_hbt_fast_mos,fast_hbt_slow_mos,slow_cold

crossings: setup extract
	status=0; \
	signoff sim benches/crossings.toml tia_loop bias xfmr conversion headroom --corner $(CROSSINGS) -j 6 \
	  --out build/signoff/crossings || status=1; \
	signoff sim benches/crossings_core.toml core_gm --corner $(CROSSINGS) -j 6 \
	  --out build/signoff/crossings_core || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Model and transistor records, doc/records.rst
# ---------------------------------------------------------------------------
# Both corners run at once, each in its own folder. Every record is copied
# again or removed, so that doc/records never keeps a table of an older run.
RECORD_CORNERS := tt slow_hot
RECORD_TABLES  := rf_power lo_power rf_frequency if_frequency noise

.PHONY: records plots

records: setup extract
	mkdir -p build/records doc/records
	status=0; pids=""; \
	for corner in $(RECORD_CORNERS); do \
	  signoff sim benches/records.toml records --corner $$corner --out build/records/$$corner \
	    > build/records/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(RECORD_CORNERS); do \
	  cat build/records/$$corner.log; \
	  for table in $(RECORD_TABLES); do \
	    source=build/records/$$corner/spec/records/$$corner/$$table.csv; \
	    rm -f doc/records/$${corner}_$$table.csv; \
	    if [ -f $$source ]; then cp $$source doc/records/$${corner}_$$table.csv; \
	    else echo "missing: $$source"; status=1; fi; \
	  done; \
	done; exit $$status

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m reimix.plots

clean:
	rm -rf build

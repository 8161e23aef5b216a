# ===========================================================================
# Makefile: set-up, the mixer at tt, and the tests
# ===========================================================================

PYTHON  ?= python3
CONFIG  := signoff/reimix.toml
CORNERS := tt slow_hot slow_cold fast_cold

.PHONY: setup tt test pytest signoff bias lo-sweep clean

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
tt: setup
	signoff sim $(CONFIG) conversion --corner tt

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Block benches that no row runs
# ---------------------------------------------------------------------------
bias: setup
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) bias --corner $$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# Long sweeps, recorded in doc/lo_sweep.rst
# ---------------------------------------------------------------------------
lo-sweep: setup
	status=0; for corner in tt slow_cold; do \
	  signoff sim $(CONFIG) conversion --corner $$corner --at plo=-9,-6,-3,0 || status=1; \
	done; exit $$status

clean:
	rm -rf build

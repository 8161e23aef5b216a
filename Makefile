# ===========================================================================
# Makefile: set-up, the mixer at tt, and the tests
# ===========================================================================

PYTHON  ?= python3
CONFIG  := signoff/reimix.toml
CORNERS := tt slow_hot slow_cold fast_cold

.PHONY: setup tt test pytest signoff bias clean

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
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# Block benches that no row runs
# ---------------------------------------------------------------------------
bias: setup
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) bias --corner $$corner || exit 1; \
	done

clean:
	rm -rf build

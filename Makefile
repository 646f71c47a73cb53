# =============================================================================
# Makefile          KEDRI simulation, sizing and sign-off
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
TYPICAL  := dc tc line loop startup

# composite target TC at 27 C, from the bias bench's d ln V(rtop)/dT
TARGET_PPM ?= 553

.PHONY: all typical check test signoff sizing clean

all: typical

# -----------------------------------------------------------------------------
# Reference at typical
# -----------------------------------------------------------------------------

typical:
	@for bench in $(TYPICAL); do $(SIGNOFF) sim signoff/kedri.toml $$bench --corner tt || exit 1; done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Design commands
# -----------------------------------------------------------------------------

sizing:
	$(PYTHON) -m kedri.sizing --target-ppm $(TARGET_PPM)

clean:
	rm -rf build

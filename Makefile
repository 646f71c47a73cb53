# =============================================================================
# Makefile          KEDRI simulation, sizing and sign-off
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
TYPICAL  := dc tc line loop startup

# composite target TC at 27 C, from the bias bench's d ln V(rtop)/dT
TARGET_PPM ?= 553

.PHONY: all typical check test signoff layout sizing crossings clean

all: typical

# -----------------------------------------------------------------------------
# Reference at typical
# -----------------------------------------------------------------------------

typical:
	@for bench in $(TYPICAL); do $(SIGNOFF) sim signoff/kedri.toml $$bench --corner tt || exit 1; done

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# Magic runs each script in batch from build/layout, where it writes the .mag
# files and a GDS. Magic can exit 0 after a Tcl error, so the rule deletes the
# old view first and fails when no new one was written.

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := kedri_rcomp kedri_mirror

layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $< wrote no $@" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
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

# Shortest benches at the crossing corners, outside CI. iout_typ is a typical
# row, so its misses there are expected and listed.
CROSSINGS := ss_reslow,ff_reshigh,ff_hot_low

crossings:
	-$(SIGNOFF) sim crossings/kedri_crossings.toml dc tc line loop startup \
		--corner $(CROSSINGS) --out build/crossings
	{ echo "Written by make crossings from build/crossings/spec/table.md, on the schematic,"; \
	  echo "at the corners ss_reslow, ff_reshigh and ff_hot_low of crossings/kedri_crossings.toml."; \
	  echo "iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners."; \
	  echo; cat build/crossings/spec/table.md; } > crossings/results.md

clean:
	rm -rf build

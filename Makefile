# =============================================================================
# Makefile          KEDRI simulation, sizing and sign-off
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
TYPICAL  := dc tc line loop startup

# composite target TC at 27 C, from the bias bench's d ln V(rtop)/dT
TARGET_PPM ?= 553

.PHONY: all typical check test signoff layout model rtl flow cards pictures plots records loop-codes sizing crossings clean

all: typical

# -----------------------------------------------------------------------------
# Reference at typical
# -----------------------------------------------------------------------------

typical: layout
	@for bench in $(TYPICAL); do $(SIGNOFF) sim signoff/kedri.toml $$bench --corner tt || exit 1; done

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# Magic runs each script in batch from build/layout, where it writes the .mag
# files and a GDS. Magic can exit 0 after a Tcl error, so the rule deletes the
# old view first and fails when no new one was written.

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := kedri_rcomp kedri_mirror kedri_ota kedri_pass kedri_qdac kedri_bypass kedri_bias kedri_mdac

layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >$*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $< wrote no $@" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Behavioural model
# -----------------------------------------------------------------------------

model: build/model/kedri.osdi

build/model/kedri.osdi: model/kedri.va
	@mkdir -p build/model
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "model: openvaf wrote no $@" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Controller
# -----------------------------------------------------------------------------
# Icarus image of the RTL for the mixed-signal bench's d_cosim instance

rtl: build/rtl/kedri_ctrl.vvp

build/rtl/kedri_ctrl.vvp: rtl/kedri_ctrl.sv
	@mkdir -p build/rtl
	@rm -f $@
	verilator --lint-only -Wall $<
	iverilog -g2012 -o $@ $<
	@test -s $@ || { echo "rtl: iverilog wrote no $@" >&2; exit 1; }

# The stock OpenROAD flow into build/flow/orfs, for a look at the layout
# outside the sign-off, which runs it again in its own folder.
flow:
	flow/run.sh

# Fitted cards of tt, ss and ff for the datasheet's users, from fresh runs of
# the model bench. Each card names the run that wrote it, and the tt card's
# values become the defaults of model/kedri.va.
CARD_RUNS := build/cards

cards: layout model
	rm -rf $(CARD_RUNS)
	$(SIGNOFF) sim signoff/kedri.toml model --corner tt,ss,ff --out $(CARD_RUNS)
	@for corner in tt ss ff; do \
		$(PYTHON) -m kedri.model card --run $(CARD_RUNS)/spec/model/$$corner --corner $$corner \
			--out model/kedri_$$corner.model || exit 1; \
	done
	$(PYTHON) -m kedri.model defaults --card model/kedri_tt.model --source model/kedri.va

# -----------------------------------------------------------------------------
# Datasheet pictures and plots
# -----------------------------------------------------------------------------

# Layout pictures for the documents: KLayout draws each GDS in batch, and
# kedri.picture adds the scale in um and the legend of the layers.
pictures: layout
	$(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/pictures
	@for cell in $(DRAWN); do \
		klayout -b -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=build/pictures/$$cell.png -rd width=700 \
		&& $(PYTHON) -m kedri.picture --png build/pictures/$$cell.png --out doc/$$cell.png --title $$cell \
		|| exit 1; \
	done

# Curves for the datasheet from fresh bench runs. The old runs are removed
# first, so that no sample of an earlier, longer run is plotted.
PLOT_RUNS := build/plots

plots: layout
	$(PYTHON) -m pip install --quiet matplotlib
	rm -rf $(PLOT_RUNS)
	$(SIGNOFF) sim signoff/kedri.toml tc line startup enable psrr loop --corner tt,ss,ff --out $(PLOT_RUNS)/corners
	$(SIGNOFF) sim signoff/kedri.toml skew --corner tt --out $(PLOT_RUNS)/skew
	$(SIGNOFF) sim signoff/kedri.toml match --corner tt --samples 30 --out $(PLOT_RUNS)/match
	$(SIGNOFF) sim signoff/kedri.toml tcode --corner tt,ss,ff --out $(PLOT_RUNS)/codes
	$(PYTHON) -m kedri.plots --runs $(PLOT_RUNS) --out doc

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

check: test layout model signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model rtl
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no row is pending)"; fi
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Design commands
# -----------------------------------------------------------------------------

sizing:
	$(PYTHON) -m kedri.sizing --target-ppm $(TARGET_PPM)

# Benches at the crossing corners, outside CI. The corners are those
# of crossings/kedri_crossings.toml. iout_typ is a typical row, so its misses
# there are expected and listed.
CROSSING_CONFIG := crossings/kedri_crossings.toml
CROSSING_BENCHES := dc tc line loop startup enable tcode codestep

crossings: layout
	@mkdir -p build
	@corners=$$($(PYTHON) -c 'import sys, tomllib; print(",".join(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $(CROSSING_CONFIG)) \
	&& echo "== corners $$corners" \
	&& { $(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corners --out build/crossings \
	     > build/crossings.log 2>&1; echo "signoff sim exit status $$?" >> build/crossings.log; } \
	&& netlists=$$(grep -h '^Not a sign-off' build/crossings.log | head -n 1 | sed 's/^Not a sign-off. //; s/; runs in.*//') \
	&& { echo "Written by make crossings from build/crossings/spec/table.md."; \
	     echo "Benches: $(CROSSING_BENCHES), at the corners $$corners of $(CROSSING_CONFIG)."; \
	     echo "Netlists: $$netlists, as signoff sim reports them. Every block listed in signoff/kedri.toml with a layout is simulated from its extracted layout, wiring capacitance only."; \
	     echo "iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners."; \
	     echo; cat build/crossings/spec/table.md; } > crossings/results.md
	@tail -n 1 build/crossings.log

# Model records over opposite sheet skew up to 30 %, supply and temperature,
# outside CI. A few of the points run on the transistors as well.
RECORD_RUNS := build/records

records: layout model
	$(PYTHON) -m pip install --quiet matplotlib
	rm -rf $(RECORD_RUNS)
	$(SIGNOFF) sim records/kedri_records.toml records --corner tt --out $(RECORD_RUNS)
	cp $(RECORD_RUNS)/spec/records/tt/records.csv $(RECORD_RUNS)/spec/records/tt/samples.csv records/
	$(PYTHON) -m kedri.records report --runs records --table records/results.md --plot doc/records.png

# Loop at the end codes, once at each corner, for the datasheet
loop-codes: layout
	$(SIGNOFF) sim signoff/kedri.toml loop --corner tt,ss,ff --at tcode=-8,7 --out build/loop-codes

clean:
	rm -rf build

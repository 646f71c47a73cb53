# =============================================================================
# Makefile          KEDRI simulation, sizing and sign-off
# =============================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
TYPICAL  := dc tc line loop startup

# composite target TC at 27 C, from the bias bench's d ln V(rtop)/dT
TARGET_PPM ?= 553

.PHONY: all typical check test signoff layout model rtl flow cards pictures plots records loop-codes sizing crossings macro-figures xschem clean

comma := ,
space := $(empty) $(empty)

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
MACRO    := kedri

layout: $(DRAWN:%=build/layout/%.mag) build/layout/$(MACRO).mag

# The macro places the leaves as they are drawn, and writes its LEF beside
# its layout.
build/layout/$(MACRO).mag: $(DRAWN:%=build/layout/%.mag)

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

# The xschem symbol's testbench, netlisted and run on the schematics at tt
xschem:
	xschem/run.sh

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
	@for cell in $(DRAWN) $(MACRO); do \
		klayout -b -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=build/pictures/$$cell.png -rd width=700 \
		&& $(PYTHON) -m kedri.picture --png build/pictures/$$cell.png --out doc/$$cell.png --title $$cell \
		|| exit 1; \
	done
	klayout -b -r layout/picture.py -rd gds=build/layout/$(MACRO).gds -rd png=build/pictures/$(MACRO)_wiring.png \
		-rd width=900 -rd top=1
	$(PYTHON) -m kedri.picture --png build/pictures/$(MACRO)_wiring.png --out doc/$(MACRO)_wiring.png \
		--title "$(MACRO), top-level wiring"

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

# The reference's rows keep every core busy, but its planted faults leave
# most cores idle, so the short runs of the blocks and the macro start on four
# cores each once its faults folder appears, or once it has ended. Each run's
# output is kept and printed whole once all have ended.
MAIN_CONFIG   := signoff/kedri.toml
MAIN_FAULTS   := build/signoff/kedri/faults
SIGNOFF_LOGS  := build/signoff-logs

signoff: layout model rtl
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no row is pending)"; fi
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@status=0; \
	$(SIGNOFF) run $(MAIN_CONFIG) > $(SIGNOFF_LOGS)/$(notdir $(MAIN_CONFIG)).log 2>&1 & main=$$!; \
	sleep 10; \
	while kill -0 $$main 2>/dev/null && [ ! -d $(MAIN_FAULTS) ]; do sleep 5; done; \
	for config in $(filter-out $(MAIN_CONFIG) %.limits.toml,$(CONFIGS)); do \
		$(SIGNOFF) run $$config -j 4 > $(SIGNOFF_LOGS)/$$(basename $$config).log 2>&1 || status=1; \
	done; \
	wait $$main || status=1; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		cat $(SIGNOFF_LOGS)/$$(basename $$config).log; \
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
	&& { grep '^enable ' build/crossings.log > build/crossings.enable \
	     || { echo "crossings: build/crossings.log holds no enable figures" >&2; false; }; } \
	&& { echo "Written by make crossings from build/crossings/spec/table.md and the enable lines of build/crossings.log."; \
	     echo "Benches: $(CROSSING_BENCHES), at the corners $$corners of $(CROSSING_CONFIG)."; \
	     echo "Netlists: $$netlists, as signoff sim reports them. Every block listed in signoff/kedri.toml with a layout is simulated from its extracted layout, wiring capacitance only."; \
	     echo "iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners."; \
	     echo; cat build/crossings/spec/table.md; \
	     echo; echo "The enable bench's figures at each corner, codes -8, 0 and +7, as signoff sim prints them. glitch_ua and glitch_pc are the largest current and charge into an output in the first microsecond after en rises, and glitch_code the code of the largest current."; \
	     echo; sed 's/^/    /' build/crossings.enable; } > crossings/results.md
	@tail -n 1 build/crossings.log

# The main benches once at each corner on the whole extracted macro, and on
# the extracted leaves for comparison, outside CI. The series pair cannot be
# swapped into the flat macro, so only the leaves' run prints its skew.
MACRO_RUNS    := build/macro-figures
MACRO_BENCHES := tc line startup enable skew psrr

macro-figures: layout
	rm -rf $(MACRO_RUNS)
	$(SIGNOFF) sim signoff/kedri.toml $(MACRO_BENCHES) --corner tt,ss,ff --out $(MACRO_RUNS)/leaves \
		> $(MACRO_RUNS).leaves.log 2>&1 || { tail -n 20 $(MACRO_RUNS).leaves.log; exit 1; }
	$(SIGNOFF) sim macro/kedri_macro_figures.toml $(MACRO_BENCHES) --corner tt,ss,ff --out $(MACRO_RUNS)/macro \
		> $(MACRO_RUNS).macro.log 2>&1 || { tail -n 20 $(MACRO_RUNS).macro.log; exit 1; }
	$(PYTHON) -m kedri.compare --leaves $(MACRO_RUNS)/leaves --macro $(MACRO_RUNS)/macro \
		--benches $(subst $(space),$(comma),$(MACRO_BENCHES)) --corners tt,ss,ff --skip dtc_series_ppm \
		--note "Written by make macro-figures from $(MACRO_RUNS)." \
		--note "Leaves: signoff/kedri.toml, every leaf extracted, wiring capacitance only." \
		--note "Macro: macro/kedri_macro_figures.toml, the whole macro extracted flat, wiring capacitance only." \
		--note "" --out macro/results.md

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

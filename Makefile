PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/quasp.toml
CORNER ?= tt_1v80_27c

# The drawn blocks' own configurations take a few minutes, and they run together after the main
# one. Beside it at a lower priority they got too little of a main run that keeps every core busy,
# and the drawn DSC's bench, 1.8 minutes alone, passed its 15-minute time-out at every corner.
DRAWN := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
BESIDE := nice -n 10

# Each drawn configuration's output is printed after the main run's, from its log.
SIGNOFF_ALL = verdict=0; \
	signoff run $(CONFIG) || verdict=1; \
	drawn=""; for config in $(DRAWN); do signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & drawn="$$drawn $$!"; done; \
	for job in $$drawn; do wait $$job || verdict=1; done; \
	for config in $(DRAWN); do cat build/$$(basename $$config .toml).log; done

.PHONY: setup layout test unit signoff loop loop-full vco sense model dsc dsc_sign frontend trimstep taps logic spacing comparator dsc-drawn dsc-ring dsc-ring-mismatch decks plots layout-plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The GDS of each drawn block, written by its script and never committed.
layout:
	mkdir -p build/gds
	for script in layout/qsp_*.py; do $(LAYOUT_PYTHON) $$script || exit 1; done

# The unit tests hold one long transistor run, so they go alongside the sign-off runs at a lower
# priority.
test: layout
	mkdir -p build
	$(BESIDE) $(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(SIGNOFF_ALL); \
	wait $$unit; tests=$$?; \
	echo "Unit tests:"; cat build/unit.log; \
	test $$verdict -eq 0 -a $$tests -eq 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF_ALL); test $$verdict -eq 0

loop vco sense model dsc dsc_sign frontend trimstep taps logic spacing:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The drawn blocks' benches on their extracted netlists.
comparator:
	signoff sim signoff/quasp_comparator.toml comparator --corner $(CORNER)

dsc-drawn:
	signoff sim signoff/quasp_dsc.toml dsc --corner $(CORNER)

dsc-ring:
	signoff sim signoff/quasp_dsc.toml ring --corner $(CORNER)

# The ring bench with mismatch in the sensing path alone, outside CI: ten samples of about 16 CPU
# minutes each, a line per sample after signoff's summary. The bench has no row, so signoff's
# values.csv stays empty and the figures come from each sample's command.log.
JOBS ?= 4
RING_MISMATCH_OUT ?= build/dsc-ring-mismatch-$(CORNER)
RING_MISMATCH_FIGURES := right_sign t1_minus_t2_pos_ps t1_minus_t2_neg_ps ab_pos_mv ab_neg_mv offset_ps gain_mv_per_ps

dsc-ring-mismatch:
	signoff sim signoff/quasp_dsc.toml ring_mismatch --corner $(CORNER) --samples 10 -j $(JOBS) --out $(RING_MISMATCH_OUT); \
	status=$$?; \
	$(PYTHON) scripts/sample_figures.py $(RING_MISMATCH_OUT) ring_mismatch $(RING_MISMATCH_FIGURES) || status=1; \
	exit $$status

# The corner's models and the leaf cells where the committed decks include them, so that a deck
# runs by hand in benches/ (cd benches && ngspice taps.spice).
decks:
	$(PYTHON) -c 'from quasp import spice; spice.hand_includes("$(CORNER)")'

# The whole loop on transistors from preset, about half an hour of one core, outside CI.
loop-full:
	mkdir -p build
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop_full.py > build/loop-full-$(CORNER).log 2>&1; \
	status=$$?; cat build/loop-full-$(CORNER).log; exit $$status

# Redraws doc/plots from the runs under build/runs/plots, and names the command of any run that is missing.
plots:
	$(PYTHON) scripts/plots.py

layout-plots: layout
	$(LAYOUT_PYTHON) scripts/layout_plot.py

# Each block's shortest bench at the crossings, outside CI; the table goes to build/crossings/results.md.
CROSSINGS ?= frontend trimstep vco sense

.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py $(CROSSINGS)

clean:
	rm -rf build

PYTHON ?= python3
CONFIG := signoff/quasp.toml
CORNER ?= tt_1v80_27c

.PHONY: setup test unit signoff loop loop-full vco sense model dsc frontend trimstep taps logic plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The unit tests hold one long transistor run, so they go alongside the sign-off run.
test:
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(CONFIG); verdict=$$?; \
	wait $$unit; tests=$$?; \
	echo "Unit tests:"; cat build/unit.log; \
	test $$verdict -eq 0 -a $$tests -eq 0

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

loop vco sense model dsc frontend trimstep taps logic:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The whole loop on transistors from preset, about an hour of one core, outside CI.
loop-full:
	mkdir -p build
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop_full.py > build/loop-full-$(CORNER).log 2>&1; \
	status=$$?; cat build/loop-full-$(CORNER).log; exit $$status

# Redraws doc/plots from the runs under build/runs/plots, and names the command of any run that is missing.
plots:
	$(PYTHON) scripts/plots.py

# Each block's shortest bench at the crossings, outside CI; the table goes to build/crossings/results.md.
CROSSINGS ?= frontend trimstep vco sense

.PHONY: crossings
crossings:
	$(PYTHON) benches/crossings.py $(CROSSINGS)

clean:
	rm -rf build

PYTHON ?= python3
CONFIG := signoff/quasp.toml
CORNER ?= tt_1v80_27c

.PHONY: setup test unit signoff loop vco sense plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

loop vco sense:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

# ESCARP data slice
SHELL = /bin/bash
PYTHON ?= python3
CONFIG = signoff/escarp.toml
CORNER ?= tt

.PHONY: test unit signoff lane channel budget plots clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# sign-off: SIGNOFF FAIL stops the build, OPEN and PASS go on
signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; tail -n 1 build/signoff.log | grep -q 'SIGNOFF FAIL' && exit 1; exit $$status

lane:
	$(PYTHON) -m escarp.lane --corner $(CORNER) --out build/lane/$(CORNER)
	$(PYTHON) -m escarp.plots build/lane/$(CORNER) doc/plots

budget:
	$(PYTHON) model/budget.py --corner $(CORNER)

clean:
	rm -rf build

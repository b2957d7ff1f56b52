# ESCARP data slice
SHELL = /bin/bash
PYTHON ?= python3
CONFIG = signoff/escarp.toml
CORNER ?= tt

.PHONY: setup test unit signoff lane plots budget crossed margins logic model-params model offset summer-curves clean

test: setup unit signoff

# the same install step as CI
setup:
	bash .ci/setup

unit:
	$(PYTHON) -m pytest -q tests

# sign-off: SIGNOFF FAIL stops the build, OPEN and PASS go on
signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; tail -n 1 build/signoff.log | grep -q 'SIGNOFF FAIL' && exit 1; exit $$status

lane: setup
	$(PYTHON) -m escarp.lane --corner $(CORNER) --out build/lane/$(CORNER)
	$(PYTHON) -m escarp.plots lane build/lane/$(CORNER) doc/plots

plots:
	$(PYTHON) -m escarp.plots channel doc/plots

budget:
	$(PYTHON) model/budget.py --corner $(CORNER)

# the byte logic around its model, and the reset test
logic: setup
	$(PYTHON) -m escarp.logic

# the model's parameter file at a corner, from the block benches (under build/, not committed)
model-params: setup
	$(PYTHON) -m escarp.params --corner $(CORNER)

# the model bench: block benches at the corner, training on the model, the trained codes of slice 0
model: setup
	$(PYTHON) -m escarp.model --corner $(CORNER)

# the offset bench: mismatch seeds and the trim search (under build/offset)
offset: setup
	$(PYTHON) -m escarp.offset --corner $(CORNER)

# every summer DAC's curve over every code, nominal and 8 seeds, outside CI (10 to 31 CPU minutes)
summer-curves: setup
	$(PYTHON) -m escarp.summer --corner $(CORNER)

# block benches and the model bench at the crossed corners, outside CI (the model bench about 7 CPU
# minutes a crossing)
crossed: setup
	$(PYTHON) -m escarp.crossed

# margins at the estimated and the doubled wire loads, outside CI: two lanes and six block benches a
# corner, about 45 CPU minutes, written to doc/margins.rst
MARGIN_CORNERS ?= ss
margins: setup
	$(PYTHON) -m escarp.margins $(foreach corner,$(MARGIN_CORNERS),--corner $(corner))

clean:
	rm -rf build

PYTHON ?= python3
LEAF := build/leaf

.PHONY: leaf lef test signoff check flexcell-trial clean

leaf:
	$(PYTHON) -m kodyn leaf --all --out $(LEAF)

lef: leaf
	cp $(LEAF)/*.lef lef/

test:
	$(PYTHON) -m pytest -q tests

signoff: leaf
	signoff run signoff/kodyn.toml

check:
	PYTHON=$(PYTHON) bash tools/check

flexcell-trial:
	$(PYTHON) tools/flexcell_trial.py --out build/flexcell

clean:
	rm -rf build

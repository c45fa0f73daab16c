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

KIT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

flexcell-trial:
	$(PYTHON) tools/flexcell_trial.py --out build/flexcell
	$(KIT_PYTHON) $(KIT_DRC) --path=build/flexcell/inv_x1.gds --topcell=inv_x1 \
		--run_dir=build/flexcell/drc --mp=1 --no_density

clean:
	rm -rf build

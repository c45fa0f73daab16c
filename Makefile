PYTHON ?= python3
LEAF := build/leaf
EXTRACTED := build/extracted
LIB := build/lib
MODELS := kodyn_out_x2 kodyn_cpgmux8_x2

.PHONY: leaf lef extract lib models test signoff check flexcell-trial clean

leaf:
	$(PYTHON) -m kodyn leaf --all --out $(LEAF)

lef: leaf
	cp $(LEAF)/*.lef lef/

extract: leaf
	signoff extract signoff/kodyn.toml $(MODELS)

lib: extract
	$(PYTHON) -m kodyn characterise --netlists $(EXTRACTED) --out $(LIB)

# Refresh the committed Liberty and Verilog views from a characterisation run.
models: lib
	cp $(LIB)/*.lib lib/
	cp $(addprefix $(LIB)/,$(addsuffix .v,$(MODELS))) cells/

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

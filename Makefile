VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
SHELL := /bin/bash

.PHONY: all views lib update pinaccess block signoff sizing comparison charlib pdkmaster test clean

CORNERS := tt,ss,fs
JOBS ?= 2

all: views pinaccess block signoff

# the virtual environment is built from requirements.txt when it is missing or older
$(VENV)/installed: requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(VENV)/installed
	$(PYTHON) -m afkeep.build --out $(BUILD)

# Liberty at every corner, characterised on the netlists that signoff extracts from the built layouts
lib: views
	signoff extract signoff/afkeep.toml
	$(PYTHON) -m afkeep.char --netlists $(BUILD)/extracted --out $(BUILD)/char --lib $(BUILD)/lib --corners $(CORNERS) --jobs $(JOBS)

# copy rebuilt views over the committed ones, after a change to a generator; the Verilog view takes its
# specify delays from the committed tt Liberty, so it is built again once that is in place
update: lib
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/afkeep.lef lef/afkeep.lef
	cp $(BUILD)/lef/afkeep_tracks.tcl lef/afkeep_tracks.tcl
	cp $(BUILD)/doc/template_numbers.rst doc/template_numbers.rst
	cp $(BUILD)/lib/afkeep_tt.lib $(BUILD)/lib/afkeep_ss.lib $(BUILD)/lib/afkeep_fs.lib lib/
	$(PYTHON) -m afkeep.build --out $(BUILD)
	cp $(BUILD)/verilog/afkeep.v verilog/afkeep.v

# the tt delay of afkeep_inv_1 against a hand calculation from its drive current, written to runs/
.PHONY: handcheck
handcheck: views
	signoff extract signoff/afkeep.toml afkeep_inv_1
	$(PYTHON) -m afkeep.char.hand --netlist $(BUILD)/extracted/afkeep_inv_1.spice --lib lib/afkeep_tt.lib \
		--out runs/inverter_hand.md

# OpenROAD's pin access on every row cell in R0 and MX rows
pinaccess: views
	$(PYTHON) -m afkeep.studies.pinaccess --lef $(BUILD)/lef/afkeep.lef --out $(BUILD)/pinaccess

# the block tree4 placed and routed by ORFS on a copy of the kit's platform with the Afkeep cells
# (doc/block.rst); the flow's own folders are under build/block/flow
FLOW_HOME ?= /opt/orfs/flow
TREE4 := $(BUILD)/block/flow/results/ihp-sg13g2/tree4/base

block: views
	$(PYTHON) -m afkeep.block.netlist tree4 --out $(BUILD)/block/tree4.v
	$(PYTHON) -m afkeep.block.platform --out $(BUILD)/block/platform --lef $(BUILD)/lef/afkeep.lef \
		--tracks $(BUILD)/lef/afkeep_tracks.tcl --gds $(BUILD)/gds
	rm -rf $(BUILD)/block/flow && mkdir -p $(BUILD)/block/flow
	$(MAKE) -C $(BUILD)/block/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/tree4/config.mk NUM_CORES=$(JOBS)
	$(PYTHON) -m afkeep.block.compare $(BUILD)/block/tree4.v $(TREE4)/6_final_cells.v
	$(PYTHON) -m afkeep.block.picture $(TREE4)/6_final.gds --layers $(BUILD)/block/platform/sg13g2.lyp \
		--out $(BUILD)/block/tree4.png

# signoff exits non-zero on SIGNOFF FAIL and SIGNOFF ERROR, and the log's last line is the verdict
signoff: lib block
	signoff run signoff/afkeep.toml 2>&1 | tee $(BUILD)/signoff-afkeep.log; test $${PIPESTATUS[0]} -eq 0
	signoff run signoff/hardening.toml 2>&1 | tee $(BUILD)/signoff-hardening.log; test $${PIPESTATUS[0]} -eq 0

# sizing runs of afkeep_and2dr_1 on the netlist that signoff extracted, so after make signoff; about
# 25 minutes on two cores, and not part of all
sizing: $(VENV)/installed
	$(PYTHON) -m afkeep.studies.sizing --out $(BUILD)/sizing --jobs 2 --extracted $(BUILD)/signoff/afkeep/netlists \
		--report runs/and2dr_sizing.md

# the kit's inverter, AND2 and XOR2, characterised as the library is, beside the Afkeep cells
comparison: views
	signoff extract signoff/afkeep.toml sg13g2_inv_1 sg13g2_and2_1 sg13g2_xor2_1
	$(PYTHON) -m afkeep.char --kit --netlists $(BUILD)/extracted --out $(BUILD)/char --lib $(BUILD)/lib --corners tt,ss --jobs $(JOBS)
	$(PYTHON) -m afkeep.studies.kitcompare --kit $(BUILD)/lib/kit_{corner}.lib --out doc/kit_comparison.rst

# CharLib needs numpy older than the project's, and PDKMaster a KLayout of its own, so each has a venv
.venv-charlib/installed: requirements-charlib.txt
	python3.11 -m venv .venv-charlib
	.venv-charlib/bin/pip install --quiet --disable-pip-version-check -r requirements-charlib.txt
	touch $@

.venv-pdkmaster/installed: requirements-pdkmaster.txt
	python3.11 -m venv .venv-pdkmaster
	.venv-pdkmaster/bin/pip install --quiet --disable-pip-version-check -r requirements-pdkmaster.txt
	touch $@

# a second characterisation of afkeep_inv_1 at tt, by CharLib, compared with the project's own
charlib: views .venv-charlib/installed
	signoff extract signoff/afkeep.toml afkeep_inv_1
	$(PYTHON) -m afkeep.studies.charlib_run --python .venv-charlib/bin/python --out $(BUILD)/charlib
	$(PYTHON) -m afkeep.char.compare lib/afkeep_tt.lib $(BUILD)/charlib/afkeep_inv_1_tt.lib --cell afkeep_inv_1

# c4m-flexcell's afkeep_inv_1 on the template, judged by signoff; it fails today (runs/pdkmaster.md)
pdkmaster: .venv-pdkmaster/installed
	.venv-pdkmaster/bin/python -m afkeep.flexcell.route --out $(BUILD)/pdkmaster
	signoff run signoff/pdkmaster.toml --only drc,lvs,lef 2>&1 | tee $(BUILD)/signoff-pdkmaster.log; test $${PIPESTATUS[0]} -eq 0

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

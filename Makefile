VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
SHELL := /bin/bash

.PHONY: all views update pinaccess signoff sizing test clean

all: views pinaccess signoff

# the virtual environment is built from requirements.txt when it is missing or older
$(VENV)/installed: requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(VENV)/installed
	$(PYTHON) -m afkeep.build --out $(BUILD)

# copy rebuilt views over the committed ones, after a change to a generator
update: views
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/afkeep.lef lef/afkeep.lef
	cp $(BUILD)/lef/afkeep_tracks.tcl lef/afkeep_tracks.tcl
	cp $(BUILD)/verilog/afkeep.v verilog/afkeep.v
	cp $(BUILD)/doc/template_numbers.rst doc/template_numbers.rst

# OpenROAD's pin access on every row cell in R0 and MX rows
pinaccess: views
	$(PYTHON) -m afkeep.studies.pinaccess --lef $(BUILD)/lef/afkeep.lef --out $(BUILD)/pinaccess

# signoff exits non-zero on SIGNOFF FAIL and SIGNOFF ERROR, and the log's last line is the verdict
signoff: views
	signoff run signoff/afkeep.toml 2>&1 | tee $(BUILD)/signoff-afkeep.log; test $${PIPESTATUS[0]} -eq 0
	signoff run signoff/hardening.toml 2>&1 | tee $(BUILD)/signoff-hardening.log; test $${PIPESTATUS[0]} -eq 0

# sizing runs of afkeep_and2dr_1 on the netlist that signoff extracted, so after make signoff; about
# 25 minutes on two cores, and not part of all
sizing: $(VENV)/installed
	$(PYTHON) -m afkeep.studies.sizing --out $(BUILD)/sizing --jobs 2 --extracted $(BUILD)/signoff/afkeep/netlists \
		--report runs/and2dr_sizing.md

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

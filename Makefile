PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BUILD := build
SHELL := /bin/bash

.PHONY: all views update signoff test clean

all: views signoff

views:
	$(PYTHON) -m afkeep.build --out $(BUILD)

# copy rebuilt views over the committed ones, after a change to a generator
update: views
	cp $(BUILD)/cells/*.spice cells/
	cp $(BUILD)/lef/afkeep.lef lef/afkeep.lef
	cp $(BUILD)/verilog/afkeep.v verilog/afkeep.v
	cp $(BUILD)/doc/template_numbers.rst doc/template_numbers.rst

# signoff exits non-zero on SIGNOFF FAIL and SIGNOFF ERROR, and the log's last line is the verdict
signoff: views
	signoff run signoff/afkeep.toml 2>&1 | tee $(BUILD)/signoff-afkeep.log; test $${PIPESTATUS[0]} -eq 0

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

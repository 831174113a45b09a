TCLSH ?= tclsh
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches' post scripts and the measurement helpers run "python3", so the venv goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv test test-python test-tcl signoff check filter-tt clean

all: venv

# PYTHON ENVIRONMENT
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q numpy scipy pytest
	touch $@

# TESTS
test: test-python test-tcl

test-python: venv
	$(PYTHON) -m pytest -q tests

test-tcl:
	$(TCLSH) tests/all.tcl

# SIGN-OFF
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff

# Whole filter at the typical corner, trimmed, with its response figures
filter-tt: venv
	signoff sim signoff/amaf.toml filter --corner tt --samples 0

clean:
	rm -rf build

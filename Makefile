PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
SOURCES := $(shell find gisqr -name '*.py') specs/mixer_2g45.toml

# a copy of the project (signoff's fault runs) must import its own gisqr, not the editable install's
export PYTHONPATH := $(CURDIR)

.PHONY: all test signoff pending check-guards check-antenna check-rules trim check-trim clean

all: $(BUILD)/.views

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

$(BUILD)/.views: $(VENV)/.installed $(SOURCES)
	$(PY) -m gisqr.build --out $(BUILD)
	touch $@

test: all trim
	$(PY) -m pytest -q tests
	$(MAKE) check-guards
	$(MAKE) check-antenna
	$(MAKE) check-rules
	signoff run signoff/mixer.toml

# both judge what build/ holds now, so a damaged view is seen, never rebuilt first
check-guards:
	$(PY) -m gisqr.checks.guards signoff/mixer.toml

check-antenna:
	$(PY) -m gisqr.checks.antenna signoff/mixer.toml --out $(BUILD)/antenna

check-rules:
	$(PY) -m gisqr.checks.rules signoff/mixer.toml

# the controller's lint, its Icarus testbench and its ngspice library (build/trim/trim_ctrl.so)
trim:
	$(MAKE) -C trim

check-trim: trim
	$(PY) -m pytest -q tests/test_trim.py

signoff: all
	signoff run signoff/mixer.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

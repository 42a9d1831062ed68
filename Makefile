# terramp flow

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= 2
SOURCES := $(shell find terramp -name '*.py') pyproject.toml

.PHONY: all venv layouts geometry test check signoff crossings bench clean

all: layouts

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# GDS and SPICE of every sweep instance
layouts: build/.layouts

build/.layouts: $(VENV)/.installed $(SOURCES)
	$(PY) -m terramp build --jobs $(JOBS)
	touch $@

geometry: layouts
	$(PY) -m terramp geometry --sweep build/gds

test: venv
	$(PY) -m pytest

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layouts
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the benches at the corner crossings, outside CI
crossings: layouts
	signoff run signoff/crossings/primitives.toml --only spec

check: test signoff

# time from parameters to GDS, one instance at a time
bench: venv
	$(PY) -m terramp build --jobs 1 --out build/bench

clean:
	rm -rf build

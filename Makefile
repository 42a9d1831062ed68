# terramp flow

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= 2
SOURCES := $(shell find terramp -name '*.py') pyproject.toml

.PHONY: all venv layouts geometry test check signoff bench clean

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

signoff: layouts
	signoff run signoff/primitives.toml

check: test signoff

# time from parameters to GDS, one instance at a time
bench: venv
	$(PY) -m terramp build --jobs 1 --out build/bench

clean:
	rm -rf build

# terramp flow

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= 2
SOURCES := $(shell find terramp -name '*.py') pyproject.toml

.PHONY: all venv layouts netlists blocks geometry plots test check signoff crossings full lock-typical bench clean

all: layouts netlists blocks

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

# block netlists from the xschem schematics
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and an undo store in memory when runs start together.
# Every schematic is a prerequisite, because a block netlist holds its subcells.
build/spice/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym) $(SCHEMATICS)
	@mkdir -p build/spice build/xschem/home/.xschem
	HOME=$(CURDIR)/build/xschem/home xschem --rcfile xschem/xschemrc -n -s -q --no_x \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "$<: a symbol was not found" >&2; rm -f $@; exit 1; }

# block cells, drawn from their netlisted schematics over the primitives' GDS
blocks: build/.blocks

build/.blocks: build/.layouts $(NETLISTS)
	$(PY) -m terramp blocks --jobs $(JOBS)
	touch $@

geometry: layouts
	$(PY) -m terramp geometry --sweep build/gds

# pictures of the block cells and the floorplan for the documents, committed with them
plots: blocks
	$(PY) -m terramp.plots --gds build/gds --out doc
	$(PY) -m terramp.floorplan --gds build/gds --spice build/spice --out doc

# each check's process tree is sampled for its CPU time (terramp/cputime.py)
CPU = $(PYTHON) -m terramp.cputime run --out

test: venv layouts netlists blocks
	$(CPU) build/cpu/pytest.json -- $(PY) -m pytest

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layouts netlists blocks
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(CPU) build/cpu/signoff-$$(basename $$config .toml).json -- signoff run $$config || exit 1; \
	done

# the benches at the corner crossings, outside CI
crossings: layouts netlists blocks
	-signoff run signoff/crossings/primitives.toml --only spec
	-signoff run signoff/crossings/pwll_cross.toml --only spec

# pytest and signoff side by side: make -j2 check
check: test signoff

# Outside CI, at tt: loop_factor of the lock bench against a plain 20-period settling run; Tinf
# of the start from below against the lock bench's ramp time (design review T3); and the starts
# with the other pairings of flip-flop and REFCLK phase (below: DN with REFCLK low, UP with
# REFCLK high, UP with REFCLK low; above: DN with REFCLK high, DN with REFCLK low, UP with
# REFCLK high)
LOCK_LOG = build/full/lock/spec/lock/tt/run.log
PAIRINGS = 0,0,0,1 1,1,0,0 1,0,1,1

full: layouts netlists blocks
	signoff sim signoff/pwll.toml lock --corner tt --schematic --samples 0 --out build/full/lock
	signoff sim signoff/full/pwll_full.toml settle --corner tt --schematic --out build/full/settle \
		--at vfound=$$($(PY) -m terramp figure $(LOCK_LOG) vcont_v)
	$(PY) -m terramp loop-check $(LOCK_LOG) $$(ls build/full/settle/spec/settle/tt*/run.log)
	signoff sim signoff/pwll.toml startup --corner tt --schematic --samples 0 --out build/full/startup
	$(PY) -m terramp tinf-check $(LOCK_LOG) build/full/startup/spec/startup/tt/run.log
	$(PY) -m terramp startup-worst build/full/startup/spec/startup/tt/run.log build/full/startup/spec/startup/tt_case_1*/run.log
	$(PY) -m terramp lock-typical --check $(LOCK_LOG)
	@for pairing in $(PAIRINGS); do \
		set -- $$(echo $$pairing | tr , ' '); \
		echo "== startup with below_up=$$1 below_high=$$2 above_up=$$3 above_high=$$4"; \
		signoff sim signoff/pwll.toml startup --corner tt --schematic --samples 0 --at case=0,1 \
			--at below_up=$$1 --at below_high=$$2 --at above_up=$$3 --at above_high=$$4 \
			--out build/full/startup_$$1$$2$$3$$4 || exit 1; \
		$(PY) -m terramp startup-worst build/full/startup_$$1$$2$$3$$4/spec/startup/*case_[01]*/run.log || exit 1; \
	done

# the typical start of the lock bench's mismatch samples, from a lock run at tt; run again
# whenever a schematic or a primitive of the block changes, and commit benches/lock_typical.inc
lock-typical: layouts netlists blocks
	signoff sim signoff/pwll.toml lock --corner tt --schematic --samples 0 --out build/typical
	$(PY) -m terramp lock-typical build/typical/spec/lock/tt/run.log \
		--named "make lock-typical: signoff sim signoff/pwll.toml lock --corner tt --schematic --samples 0, at $$(git rev-parse --short HEAD)"

# time from parameters to GDS, one instance at a time
bench: venv
	$(PY) -m terramp build --jobs 1 --out build/bench

clean:
	rm -rf build

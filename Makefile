CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CORNER ?= tt

.PHONY: all netlists test pytest signoff benches loop loop-full model-sweep clean
all: netlists

-include rtl/build.mk

netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# TESTS
test: pytest signoff

pytest: all
	python3 -m pytest -q tests

# The pending list comes first, so that signoff's verdict is the last line.
signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	signoff run signoff/igla.toml

# BLOCK BENCHES
# Each block's own bench at one corner, outside the rows
BENCHES := refbuf bias outbuf dco div presc tdc loop_behav
benches: all
	@for bench in $(BENCHES); do signoff sim signoff/igla.toml $$bench --corner $(CORNER) || exit 1; done

# MAIN JOB
loop: all
	signoff sim signoff/igla.toml loop --corner tt

# The whole transistor loop, 150 reference cycles from the DCO start; about 1.5 CPU-hours a corner
loop-full: all
	signoff sim signoff/igla.toml loop_full --corner $(CORNER)

# Saturated integral weight of the filter over the relock cases, on every parameter set
model-sweep:
	python3 benches/sat_sweep.py $(wildcard tests/cases/params_*.json)

clean:
	rm -rf build

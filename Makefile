CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists clean
all: netlists

-include rtl/build.mk

netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

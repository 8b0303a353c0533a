CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
CORNER ?= tt

.PHONY: all netlists gds layout-plot test pytest signoff benches loop loop-full crossings model-sweep clean
all: netlists gds

-include rtl/build.mk

netlists: $(NETLISTS)

# xschem needs a writable HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# SYMBOLS
# A cell placed in another schematic gets a symbol drawn by xschem from its schematic,
# pointing back at it.
build/sym/%.sym: xschem/%.sch xschem/xschemrc
	@mkdir -p build/sym $(XSCHEM_HOME)/.xschem
	cp $< build/sym/$*.sch
	cd build/sym && HOME=$(XSCHEM_HOME) xschem -n -q -x --rcfile ../../xschem/xschemrc --command "xschem make_symbol; xschem exit" $$PWD/$*.sch
	rm build/sym/$*.sch
	sed -i '0,/^K {type=subcircuit/s//K {type=subcircuit\nschematic=$*.sch/' $@

build/xschem/tdc_core.spice: build/sym/tdc_line.sym build/sym/tdc_mux.sym build/sym/saff.sym \
	xschem/tdc_line.sch xschem/tdc_mux.sch xschem/saff.sch

# LAYOUT
# The drawn TDC core, about 2 s of Magic. Magic goes on after a script error, so the GDS
# is removed first and its absence fails the build.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
gds: build/gds/tdc_core.gds

build/gds/tdc_core.gds: layout/tdc_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/tdc_core.log 2>&1
	@test -s $@ || { tail -20 build/gds/tdc_core.log; exit 1; }

layout-plot: build/gds/tdc_core.gds
	$(PYTHON_EXE) layout/plot_layout.py

# TESTS
test: pytest signoff

pytest: all
	python3 -m pytest -q tests

# The pending list comes first, so that signoff's verdict is the last line.
# The drawn TDC core's run goes beside the main one and its log is shown first, so that
# the main verdict is the last line. Either run failing fails the target.
# The TDC core's run takes one core, so that its layout checks and bench runs go beside
# the main run (signoff -j 1 was seen to start its runs at tt and slow together, and the
# one at fast after them). The main run takes six runs at once: its
# model and loop benches run up to three ngspice processes each on the one core that
# signoff gives a command (the loop bench waits on the runs that the model bench shares
# with it), and with every bench started together the load stood at 16 on 8 cores and
# each run took over twice its CPU time alone.
TDC_CORES := 1
IGLA_CORES := 6
signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build
	@signoff run signoff/tdc.toml -j $(TDC_CORES) > build/signoff_tdc.log 2>&1 & tdc=$$!; \
	signoff run signoff/igla.toml -j $(IGLA_CORES) > build/signoff_igla.log 2>&1; igla=$$?; \
	wait $$tdc; tdc=$$?; \
	cat build/signoff_tdc.log; echo; cat build/signoff_igla.log; \
	test $$tdc -eq 0 -a $$igla -eq 0

# BLOCK BENCHES
# Each block's own bench at one corner, outside the rows
BENCHES := refbuf bias outbuf dco div presc tdc loop_behav
benches: all
	@for bench in $(BENCHES); do signoff sim signoff/igla.toml $$bench --corner $(CORNER) || exit 1; done

# MAIN JOB
# The loop bench at tt under an entry of its own that no row judges, so that a row not
# built yet cannot fail it while a failed run still does. signoff keeps a command's
# output in its log, so the stage lines are followed there, and signoff's own lines and
# the table are shown once the run has ended.
LOOP_LOG := build/loop/spec/loop_summary/tt/command.log
loop: all
	@rm -rf build/loop build/loop_sim.txt
	@echo "signoff sim signoff/igla.toml loop_summary --corner tt --out build/loop"
	@signoff sim signoff/igla.toml loop_summary --corner tt --out build/loop > build/loop_sim.txt 2>&1 & sim=$$!; \
	tail --pid=$$sim -s 1 -F $(LOOP_LOG) 2>/dev/null | grep --line-buffered '^stage: '; \
	wait $$sim; status=$$?; \
	cat build/loop_sim.txt; \
	sed -n '/^Loop bench at /,$$p' $(LOOP_LOG) 2>/dev/null; \
	exit $$status

# The whole transistor loop, 160 reference cycles from the DCO start; about 20 CPU-minutes a corner
loop-full: all
	signoff sim signoff/igla.toml loop_full --corner $(CORNER)

# CROSSINGS
# Each block's shortest bench once at the crossings of process, supply, temperature and
# passives, outside CI. The corners are in benches/crossings.toml. make -j2 runs two at once.
CROSS_CONFIG := benches/crossings.toml
TEMPERATURE_CROSSINGS := slow_cold fast_hot
PASSIVE_CROSSINGS := slow_low_rc fast_high_rc
ALL_CROSSINGS := $(TEMPERATURE_CROSSINGS) $(PASSIVE_CROSSINGS)

# DCO top frequency at each crossing (bench dco), rounded up
FTOP_slow_cold := 1.1e9
FTOP_fast_hot := 1.9e9
FTOP_slow_low_rc := 1.35e9
FTOP_fast_high_rc := 1.85e9

CROSS_RUNS := \
  $(ALL_CROSSINGS:%=refbuf-%) \
  $(PASSIVE_CROSSINGS:%=bias-%) \
  $(ALL_CROSSINGS:%=outbuf-%) \
  $(ALL_CROSSINGS:%=div_top-%) \
  $(ALL_CROSSINGS:%=presc-%) \
  $(TEMPERATURE_CROSSINGS:%=tdc-%) \
  $(ALL_CROSSINGS:%=dco-%)

crossings: $(CROSS_RUNS:%=build/crossings/%.log)
	@for run in $(CROSS_RUNS); do grep -hv "^Not a sign-off" build/crossings/$$run.log; done

# The log is written only when the run succeeds, so that make repeats a failed run.
build/crossings/div_top-%.log: | all
	@mkdir -p build/crossings
	signoff sim $(CROSS_CONFIG) div_top --corner $* --at ftop=$(FTOP_$*) --out build/crossings/div_top-$* > $@.part
	@mv $@.part $@

build/crossings/%.log: | all
	@mkdir -p build/crossings
	signoff sim $(CROSS_CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) --out build/crossings/$* > $@.part
	@mv $@.part $@

# Saturated integral weight of the filter over the relock cases, on every parameter set
model-sweep:
	python3 benches/sat_sweep.py $(wildcard tests/cases/params_*.json)

clean:
	rm -rf build

# RTL AND CO-SIMULATION
# The wrapper goes first so that its timescale covers every module of the image.
RTL_SOURCES := $(filter-out rtl/igla_cosim.sv,$(wildcard rtl/*.sv))
COSIM_IMAGE := build/cosim/igla_cosim.vvp

.PHONY: rtl cosim
all: rtl
rtl: cosim
cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/igla_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s igla_cosim -o $@ rtl/igla_cosim.sv $(RTL_SOURCES)

# bhinna-pixel build
IVERILOG ?= iverilog
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
BUILD    := build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= function
CORNER   ?= tt

.PHONY: all rtl main sim test test-tcl signoff plots clean

all: rtl main

# Icarus image of the sequencer, loaded by ngspice's d_cosim
rtl: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD):
	mkdir -p $@

# main job: the whole circuit with the sequencer at the typical corner
main: rtl
	$(SIGNOFF) sim signoff/bhinna_pixel.toml function --corner tt

# one bench at one corner, nominal only
sim: rtl
	$(SIGNOFF) sim signoff/bhinna_pixel.toml $(BENCH) --corner $(CORNER) --samples 0

test: test-tcl signoff

test-tcl:
	$(TCLSH) tests/all.tcl

# every configuration, whole
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# datasheet plots from the tt runs (needs gnuplot)
plots: rtl
	$(SIGNOFF) sim signoff/bhinna_pixel.toml function --corner tt
	$(SIGNOFF) sim signoff/bhinna_pixel.toml threshold --corner tt --samples 0
	gnuplot -e "function_run='$(BUILD)/signoff/bhinna_pixel.sim.function/spec/function/tt/function.txt'; \
	  threshold_run='$(BUILD)/signoff/bhinna_pixel.sim.threshold/spec/threshold/tt'; out='doc/plots'" doc/plots/plots.gp

clean:
	rm -rf $(BUILD)

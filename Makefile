# bhinna-pixel build
IVERILOG ?= iverilog
BUILD    := build

.PHONY: all rtl clean

all: rtl

# Icarus image of the sequencer, loaded by ngspice's d_cosim
rtl: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer.vvp

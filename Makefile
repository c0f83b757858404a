# bhinna-pixel build
IVERILOG ?= iverilog
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
LAYOUT   := $(BUILD)/layout
LEAVES   := photoreceptor source_follower change_amp comparator_on comparator_off reset_switch
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= function
CORNER   ?= tt

.PHONY: all rtl layout layout-plot main sim test test-tcl signoff model model-args flow plots clean review crossed \
	review-ramp review-mismatch review-noise review-phase review-wakeup \
	review-supply mim-leak

all: rtl main

# Icarus image of the sequencer, loaded by ngspice's d_cosim
rtl: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD) $(LAYOUT):
	mkdir -p $@

# drawn core: one Magic script a leaf block, then the pixel from the leaves
layout: $(LAYOUT)/pixel.gds

$(LAYOUT)/%.gds: layout/%.tcl | $(LAYOUT)
	LAYOUT_OUT=$(LAYOUT) PDK_ROOT=$(PDK_ROOT) $(MAGIC) $< </dev/null > $(LAYOUT)/$*.log 2>&1 \
	  || { tail -20 $(LAYOUT)/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

$(LAYOUT)/pixel.gds: $(foreach leaf,$(LEAVES),$(LAYOUT)/$(leaf).gds)

# the datasheet's picture of the drawn core
layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	  -rd gds=$(LAYOUT)/pixel.gds -rd png=doc/plots/pixel_layout.png -r doc/plots/pixel_layout.py

# main job: the whole circuit with the sequencer at the typical corner
main: rtl layout
	$(SIGNOFF) sim signoff/bhinna_pixel.toml function --corner tt

# one bench at one corner, nominal only
sim: rtl layout
	$(SIGNOFF) sim signoff/bhinna_pixel.toml $(BENCH) --corner $(CORNER) --samples 0

test: test-tcl signoff

test-tcl:
	$(TCLSH) tests/all.tcl

# every configuration, whole
signoff: rtl layout model
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Pixel model: the real-number SystemVerilog pixel and its runs, in Verilator
VERILATOR ?= verilator
MODEL     := $(BUILD)/model
MODEL_SV  := $(sort $(wildcard model/*.sv))

model: $(MODEL)/model_tb

$(MODEL)/model_tb: $(MODEL_SV) model/bench/model_tb.sv
	mkdir -p $(MODEL)
	$(VERILATOR) --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module model_tb -Mdir $(MODEL)/obj \
	  -o ../model_tb $(MODEL_SV) model/bench/model_tb.sv > $(MODEL)/build.log 2>&1 \
	  || { tail -20 $(MODEL)/build.log; exit 1; }

# the model's parameters at tt, from the extracted blocks, for the runs below
model-args: layout model
	$(SIGNOFF) sim signoff/bhinna_pixel.toml model --corner tt --samples 0 --out $(MODEL)/args
	{ echo "# Pixel model at tt from the extracted blocks, written by make model-args"; \
	  cat $(MODEL)/args/spec/model/tt/plusargs.txt; } > model/typical.args

# Model plots: 100 Hz flicker and the step contrast response of the pixel
# model at tt, in doc/plots, with their figures in build/model/plots
.PHONY: model-plots
model-plots: model
	$(TCLSH) model/plots.tcl
# end of model plots

# Sequencer flow: the stock OpenROAD flow on rtl/sequencer.sv, with its GDS,
# LEF, reports and logs in build/flow
flow:
	sh flow/run.sh

# datasheet plots from the tt runs (needs gnuplot)
plots: rtl layout
	$(SIGNOFF) sim signoff/bhinna_pixel.toml function --corner tt
	$(SIGNOFF) sim signoff/bhinna_pixel.toml threshold --corner tt --samples 0
	gnuplot -e "function_run='$(BUILD)/signoff/bhinna_pixel.sim.function/spec/function/tt/function.txt'; \
	  threshold_run='$(BUILD)/signoff/bhinna_pixel.sim.threshold/spec/threshold/tt'; out='doc/plots'" doc/plots/plots.gp

# Review runs, outside CI. Each leaves its figures in build/review/NAME, and
# the datasheet records them with the run that made them.
REVIEW  := review/review.toml
JOBS    ?= 4
CROSSED := ss_cold_3v6,ff_hot_3v0,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs
SUPPLY_MOVES := 0.005,0.01,0.02,0.03,0.05,0.07,0.1,0.15,0.2
SUPPLY_EACH_WAY := $(SUPPLY_MOVES),$(subst 0.,-0.,$(SUPPLY_MOVES))
SUPPLY  := $(BUILD)/review/supply

review: review-ramp review-mismatch review-noise review-phase review-wakeup review-supply crossed mim-leak

# thresholds on the 1 ms ramp and on one three times slower
review-ramp: rtl layout
	$(SIGNOFF) sim $(REVIEW) threshold --corner tt,ss_hot --samples 0 -j $(JOBS) --out $(BUILD)/review/ramp

# 300 fixed-seed mismatch samples at the typical and slow corners
review-mismatch: rtl layout
	$(SIGNOFF) sim signoff/bhinna_pixel.toml threshold --corner tt,ss_cold --samples 300 -j $(JOBS) --out $(BUILD)/review/mismatch

# photoreceptor noise at 1 nA, an estimate from .noise
review-noise: layout
	$(SIGNOFF) sim $(REVIEW) noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) --out $(BUILD)/review/noise

# photoreceptor phase margin at 20 nA, and at 1 and 10 nA for comparison
review-phase: layout
	$(SIGNOFF) sim $(REVIEW) phase_margin --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iph=1e-9,1e-8,2e-8 -j $(JOBS) --out $(BUILD)/review/phase

# wake-up with the least count, which the sequencer raises to 8
review-wakeup: rtl layout
	$(SIGNOFF) sim signoff/bhinna_pixel.toml wakeup --at count=0 -j $(JOBS) --out $(BUILD)/review/wakeup

# smallest step (1 us) and slow ramp (1 ms) of the 3.3 V rail, and smallest
# step of the IP's vss, that raise a request, each way up to 200 mV. A move
# that raises one misses the sweep's row, so the runs' verdicts are not
# errors here; the summary fails when a move gave no value.
review-supply: rtl layout
	-$(SIGNOFF) sim $(REVIEW) supply_sweep --corner tt,ss_cold --at dv=$(SUPPLY_EACH_WAY) --at edge=1e-6 -j $(JOBS) --out $(SUPPLY)/rail_step
	-$(SIGNOFF) sim $(REVIEW) supply_sweep --corner tt,ss_cold --at dv=$(SUPPLY_EACH_WAY) --at edge=1e-3 -j $(JOBS) --out $(SUPPLY)/rail_ramp
	-$(SIGNOFF) sim $(REVIEW) supply_sweep --corner tt,ss_cold --at dvss=$(SUPPLY_EACH_WAY) --at edge=1e-6 -j $(JOBS) --out $(SUPPLY)/vss_step
	$(TCLSH) bench/supply_summary.tcl $(SUPPLY_MOVES) $(foreach kind,rail_step rail_ramp vss_step,$(SUPPLY)/$(kind)/spec/values.csv) \
	  > $(SUPPLY)/summary.md; status=$$?; cat $(SUPPLY)/summary.md; exit $$status

# each block's shortest bench at the crossed corners
crossed: rtl layout
	for bench in overshoot change_amp drift release threshold latency startup wakeup; do \
	  $(SIGNOFF) sim $(REVIEW) $$bench --corner $(CROSSED) --samples 0 -j $(JOBS) --out $(BUILD)/review/crossed/$$bench || exit 1; \
	done

# the MIM's series resistor on a floating node, with no transistor
mim-leak:
	$(SIGNOFF) sim $(REVIEW) mim_leak --corner tt --out $(BUILD)/review/mim_leak

clean:
	rm -rf $(BUILD)

# sequencer bench: Verilator testbench with the pixel model, and the reset test in Icarus
.PHONY: sequencer-bench
sequencer-bench:
	$(TCLSH) bench/sequencer.tcl

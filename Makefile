# KORUND-LADDER: build, test and sign-off.
#   make demo   the filter passes a 100 kHz tone at the typical corner, and its plot (build/demo/tone.png)
#   make test   what CI runs: builds the logic, runs the measurement tests, then signoff on every configuration
SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout unit demo test signoff pending trim-transistor drift-seeds crossings clean

all: rtl layout

# The trim controller with the tester's fuse step, compiled for ngspice's d_cosim (Icarus).
rtl: build/rtl/trim_cosim.vvp build/rtl/trim_model_tb.vvp build/rtl/trim_rtl_tb.vvp build/rtl/reset_tb.vvp
build/rtl/trim_cosim.vvp: rtl/trim_ctrl.sv tb/trim_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/trim_cosim.sv rtl/trim_ctrl.sv

build/rtl/trim_model_tb.vvp: rtl/trim_ctrl.sv tb/trim_model_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/trim_model_tb.sv rtl/trim_ctrl.sv

# The controller's own benches on the real-number model (trim_rtl, reset)
build/rtl/%_tb.vvp: tb/%_tb.sv rtl/trim_ctrl.sv model/korund_ladder_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# integ1 drawn by its Magic script; the GDS stays in build/ (signoff/integ1.toml, and integ1 in signoff/korund.toml)
layout: build/layout/integ1.gds
build/layout/integ1.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl < /dev/null
	@test -s $@

# Measurement code and the LDI mapping: short tests with known answers.
unit: rtl
	$(PYTHON) -m pytest -q tests

demo: rtl
	signoff sim signoff/korund.toml tone --corner tt
	@mkdir -p build/demo
	$(PYTHON) tools/plot_tone.py build/signoff/korund.sim.tone/spec/tone/tt/adc.dat build/demo/tone.png
	@echo "plot: build/demo/tone.png"

# signoff run on each configuration; every one must end in PASS or OPEN (all that fails is pending).
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# The whole trim on transistors, the controller in Icarus through d_cosim: about 35 min of CPU a sample, so not in
# CI (the trim bench there takes the search to the model). SAMPLES mismatch samples at tt; results in
# build/signoff/korund.sim.trim_transistor/spec.
SAMPLES ?= 2
# parallel ngspice runs of the hand targets (one thread each)
JOBS ?= 4
trim-transistor: rtl
	signoff sim signoff/korund.toml trim_transistor --corner tt --samples $(SAMPLES)

# The drift bench over 20 seeds at the three corners that its row names (CI runs two a corner): about 10 CPU-minutes
# a seed and corner, so outside CI. Results in build/drift-seeds/spec.
drift-seeds: rtl layout
	signoff sim signoff/korund.toml drift --corner ss_hot,ss_cold,ff_cold --samples 20 -j $(JOBS) --out build/drift-seeds

# Each block's shortest bench at the crossings of the specification's ranges (signoff/crossings/crossings.toml),
# outside CI; doc/crossings.md records the run.
CROSS_CORNERS := ff_hot_low,ss_cold_rclow,ff_cold_rchigh
CROSS_BENCHES := switches clk_phases comparator trimdac startup startup_en integ loop stability
crossings: rtl layout
	signoff sim signoff/crossings/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) --out build/crossings

pending:
	@echo "== signoff/pending (rows not yet met, parts not yet built)"
	@cat signoff/pending

test: rtl unit
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

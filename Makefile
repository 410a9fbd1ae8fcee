# haapulsewidth

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all rtl model model-run sim test unit signoff layout layout-png flow plots clean

all: rtl model

# Compile the conversion control for d_cosim
rtl: build/rtl/hpw_ctrl

build/rtl/hpw_ctrl: rtl/hpw_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Build the real-number model with Verilator
# Verilator runs the code-density sweep about eight times faster than Icarus.
MODEL_SOURCES := rtl/hpw_ctrl.sv model/hpw_model.sv model/hpw_model_run.sv

model: build/model/hpw_model

build/model/hpw_model: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing -O3 -CFLAGS -O2 -Wno-fatal -Wno-lint -Wno-style \
	  --top-module hpw_model_run -Mdir build/model/obj -o ../hpw_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

# Run the model alone: make model-run WIDTHS="9.3 31.4" VEX="1.5 3.0"
WIDTHS ?=
VEX ?= 1.5 2.25 3.0
comma := ,
empty :=
space := $(empty) $(empty)

model-run: model
	@$(if $(strip $(WIDTHS)),build/model/hpw_model +width=$(subst $(space),$(comma),$(strip $(WIDTHS))) $(MODEL_ARGS);)
	@$(if $(strip $(VEX)),build/model/hpw_model +vex=$(subst $(space),$(comma),$(strip $(VEX))) $(MODEL_ARGS);)

# Run the whole circuit at tt and print the codes for 1.5, 2.25 and 3.0 V
sim: rtl layout
	tclsh scripts/simulate.tcl

# Draw the core from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/hpw_core.gds build/extracted/hpw_core.merged.spice

build/layout/hpw_core.gds: layout/hpw_core.tcl
	@mkdir -p build
	$(MAGIC) layout/hpw_core.tcl < /dev/null 2>&1 | tee build/layout.log | grep --line-buffered "^hpw_core:"
	@! grep -i "error" build/layout.log
	@test -s $@

# Extract the core and merge its parallel fingers for simulation
build/extracted/hpw_core.merged.spice: build/layout/hpw_core.gds scripts/merge_devices.tcl
	signoff extract layout/extract.toml hpw_core --to build/extracted
	tclsh scripts/merge_devices.tcl build/extracted/hpw_core.spice $@

# Draw the picture of the core in doc/
layout-png: doc/hpw_core.png

doc/hpw_core.png: build/layout/hpw_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/hpw_core.gds $@

# Place and route the conversion control
flow: build/flow/hpw_ctrl.routed.v

build/flow/hpw_ctrl.routed.v: rtl/hpw_ctrl.sv $(wildcard flow/*) scripts/logic_flow.tcl
	tclsh scripts/logic_flow.tcl build/flow

# Draw the datasheet's plots from a whole sign-off run
PLOT_RUN ?= build/signoff/haapulsewidth

plots: model
	tclsh scripts/plots.tcl $(PLOT_RUN) doc

# Project tests, then sign-off of every configuration
# The builds, the tests and the sign-off runs go side by side, four jobs at most.
# hpw_core needs only the layout, so its run starts while the flow still runs.
test:
	$(MAKE) -j4 unit signoff

unit: rtl model
	tclsh tests/run.tcl

signoff: $(CONFIGS:signoff/%.toml=signoff-%)

signoff-hpw_core: layout
	@echo "== signoff run signoff/hpw_core.toml"
	signoff run signoff/hpw_core.toml

signoff-%: rtl model layout flow
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

clean:
	rm -rf build

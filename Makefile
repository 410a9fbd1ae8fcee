# haapulsewidth

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all rtl sim test unit signoff layout layout-png flow clean

all: rtl

# Compile the conversion control for d_cosim
rtl: build/rtl/hpw_ctrl

build/rtl/hpw_ctrl: rtl/hpw_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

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

# Project tests, then sign-off of every configuration
test: unit layout signoff

unit: rtl
	tclsh tests/run.tcl

signoff: rtl layout flow
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

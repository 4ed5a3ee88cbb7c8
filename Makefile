PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := sense_amp bitcell precharge_write predecoder wl_driver clock_gen sense_timer out_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
ARRAY := spice/column.spice spice/row_decoder.spice spice/sram16x16.spice
PROGRAMS := pattern power standby
STIMULUS := $(PROGRAMS:%=benches/%_stimulus.sp)

.PHONY: all netlists array stimulus check-generated unit signoff test clean

all: netlists array stimulus

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(dir $@) $<
	@test -s $@

array: $(ARRAY)

$(ARRAY) &: scripts/gen_array.tcl
	tclsh scripts/gen_array.tcl spice

stimulus: $(STIMULUS)

benches/%_stimulus.sp: scripts/gen_stimulus.tcl
	tclsh scripts/gen_stimulus.tcl $* $@

# committed generated files must equal a fresh run of their generators
check-generated:
	@mkdir -p build/array build/stimulus
	tclsh scripts/gen_array.tcl build/array
	@for f in $(notdir $(ARRAY)); do cmp spice/$$f build/array/$$f || exit 1; done
	@for p in $(PROGRAMS); do tclsh scripts/gen_stimulus.tcl $$p build/stimulus/$${p}_stimulus.sp && cmp benches/$${p}_stimulus.sp build/stimulus/$${p}_stimulus.sp || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists check-generated
	signoff run signoff/sram.toml

test: netlists check-generated unit signoff

clean:
	rm -rf build

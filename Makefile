PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := sense_amp bitcell precharge_write predecoder wl_driver clock_gen sense_timer out_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
ARRAY := spice/column.spice spice/row_decoder.spice spice/sram16x16.spice

.PHONY: all netlists array check-array unit signoff test clean

all: netlists array

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(dir $@) $<
	@test -s $@

array: $(ARRAY)

$(ARRAY) &: scripts/gen_array.tcl
	tclsh scripts/gen_array.tcl spice

# the committed array netlists must equal a fresh run of their generator
check-array:
	@mkdir -p build/array
	tclsh scripts/gen_array.tcl build/array
	@for f in $(notdir $(ARRAY)); do cmp spice/$$f build/array/$$f || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists check-array
	signoff run signoff/sram.toml

test: netlists check-array unit signoff

clean:
	rm -rf build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := sense_amp bitcell precharge_write predecoder wl_driver clock_gen sense_timer out_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
ARRAY := spice/column.spice spice/row_decoder.spice spice/sram16x16.spice
PROGRAMS := pattern power read_power standby
STIMULUS := $(PROGRAMS:%=benches/%_stimulus.sp)
MODEL_DECK := benches/model_timing.sp

JOBS ?= 4

.PHONY: all netlists array stimulus check-generated unit signoff test clean weakest-cell crossings hold-sweep cycle-sweep clock-sweep read-power layout plot-layout datasheet-plots

all: netlists array stimulus $(MODEL_DECK)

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

$(MODEL_DECK): scripts/gen_model.tcl
	tclsh scripts/gen_model.tcl $@

# committed generated files must equal a fresh run of their generators
check-generated:
	@mkdir -p build/array build/stimulus
	tclsh scripts/gen_array.tcl build/array
	@for f in $(notdir $(ARRAY)); do cmp spice/$$f build/array/$$f || exit 1; done
	@for p in $(PROGRAMS); do tclsh scripts/gen_stimulus.tcl $$p build/stimulus/$${p}_stimulus.sp && cmp benches/$${p}_stimulus.sp build/stimulus/$${p}_stimulus.sp || exit 1; done
	tclsh scripts/gen_model.tcl build/stimulus/model_timing.sp
	cmp $(MODEL_DECK) build/stimulus/model_timing.sp

unit:
	$(PYTHON) -m pytest -q tests

# The macro's configuration runs beside a chain of the drawn blocks' own, in the order of DRAWN, and
# the target fails when any of them ends SIGNOFF FAIL or can't be read. A
# whole-macro ngspice run on the extracted blocks holds about 2.3 GB, so the
# runs at once are bounded by memory (3 GB each) as well as by cores. The
# chain takes one core. The macro takes half the cores from four cores up, and
# every core below that, because a read at tt spent 193 s with four to six
# whole-macro runs beside it against 82 s with one. Its own set-up takes 7 to 9 s.
signoff: netlists check-generated layout
	@mkdir -p build
	cores=$$(nproc); runs=$$(awk '/MemAvailable/ {print int($$2 / 3000000)}' /proc/meminfo); \
	[ $$runs -ge 2 ] || runs=2; \
	share=$$(( cores >= 4 ? cores / 2 : cores )); \
	sram_jobs=$$(( runs - 1 < share ? runs - 1 : share )); \
	echo "signoff runs: $$sram_jobs for sram, 1 for $(DRAWN) in turn"; \
	( status=0; for block in $(DRAWN); do \
	    signoff run -j 1 signoff/$$block.toml > build/signoff_$$block.log 2>&1 || status=1; \
	  done; exit $$status ) & blocks=$$!; \
	signoff run -j $$sram_jobs signoff/sram.toml; sram=$$?; \
	wait $$blocks; blocks_status=$$?; \
	for block in $(DRAWN); do cat build/signoff_$$block.log; done; \
	test $$sram -eq 0 && test $$blocks_status -eq 0

test: netlists check-generated unit signoff

# every drawn block, one Magic script each, sharing the paint helpers
DRAWN := column wl_driver predecoder clock_gen sense_timer out_latch
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null > build/layout/$*.log
	@test -s $@

plot-layout: doc/column_layout.png

doc/column_layout.png: scripts/plot_column.py build/layout/column.gds
	$${PYTHON_EXE:-$(PYTHON)} $< build/layout/column.gds $@

# the datasheet's curves, from a read and a butterfly at tt and the offset samples of every corner
datasheet-plots: netlists array layout
	rm -rf build/datasheet
	signoff sim signoff/sram.toml read --corner tt --out build/datasheet/read
	signoff sim signoff/sram.toml snm --corner tt --samples 0 --out build/datasheet/snm
	signoff sim signoff/sram.toml sense_offset -j $(JOBS) --out build/datasheet/sense_offset
	$(PYTHON) scripts/plot_datasheet.py build/datasheet doc

# runs outside CI, recorded in the design notes

weakest-cell: netlists array layout
	signoff sim signoff/sram.toml read --corner sf --samples 30 -j $(JOBS) --out build/weakest_cell

crossings: netlists array layout
	signoff sim signoff/sram.toml sense_offset snm write_trip read --corner ss --at temp=105 -j $(JOBS) --out build/crossing_ss_hot
	signoff sim signoff/sram.toml sense_offset snm write_trip read --corner ff --at temp=-40 -j $(JOBS) --out build/crossing_ff_cold
	signoff sim signoff/sram.toml sense_offset snm write_trip read --corner ff --at temp=105 --at vdd=1.62 -j $(JOBS) --out build/crossing_ff_hot_low
	signoff sim trials/passives.toml read -j $(JOBS) --out build/crossing_passives

# Both corners run in one call, so that they share one copy of the netlists.
hold-sweep: netlists array layout
	rm -rf build/hold_sweep
	signoff sim trials/hold.toml hold --corner ss,ff --at hold_ns=0.3,0.275,0.25,0.225,0.2,0.175,0.15,0.125,0.1,0.05,0 -j $(JOBS) --out build/hold_sweep

cycle-sweep: netlists array layout
	rm -rf build/cycle_sweep
	signoff sim trials/cycle.toml pattern --corner ss,sf --at period_ns=6,5,4,3.75,3.5,3.25,3,2.75,2.5 -j $(JOBS) --out build/cycle_sweep

# At a 5 ns period, high_ns up to 1.75 sweeps the CLK high time with the low
# time at 3.25 ns or more, and from 3.25 up sweeps the low time likewise.
clock-sweep: netlists array layout
	rm -rf build/clock_sweep
	signoff sim trials/cycle.toml pattern --corner ss,sf --at period_ns=5 --at high_ns=0.5,0.75,1,1.25,1.5,1.75,3.25,3.5,3.75,4 -j $(JOBS) --out build/clock_sweep

read-power: netlists array layout
	rm -rf build/read_power
	signoff sim trials/read_power.toml read_power --corner tt --out build/read_power

clean:
	rm -rf build

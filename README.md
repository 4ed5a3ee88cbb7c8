# wolken-bank

wolken-bank is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 at 1.8 V, made for the flow tables of a network-interface chip. A rising CLK edge starts an access that reads or writes one word, and Q holds the last word read. Its sense amplifier is an isolated latch type: PMOS isolation devices decouple the bitlines, an NMOS footer fires the latch, and a short inverter chain delays sense enable from the access phase.

```
CLK ── clock_gen ──┬── PHI1, PCHB ───────────────── precharge in 16 columns
                   ├── LATCH ────────────────────── 21 input latches (A, WE, D)
                   └── PHI2 ──┬── row_decoder ──── WL[15:0] ──────┐
                              └── sense_timer ──── SAE, ISO, WEN ─┴── column x16 ── out_latch x16 ── Q[15:0]
```

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, the rising edge starts an access |
| WE | in | write enable, captured with A and D |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held from one read to the next and through writes |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 105 C |

Inputs are latched while CLK is low and must be stable from 0.5 ns before the rising edge of CLK to 0.3 ns after it, at the pins. The pattern bench applies these times at every corner, placing its edges by the input buffer's delay at tt (0.13 ns). At the slow corners the buffers are slower, so the applied setup is shorter and the applied hold longer than the figures above.

## Results

The figures below come from the CI run of 2026-12-25 (`.ci/run` on a clean clone of commit f5fd713, with an empty HOME), which ran `signoff run` on both configurations. The datasheet (`doc/datasheet.rst`) gives every row at every corner from the same run. Corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C).

In the whole-macro benches (read, pattern, power, standby and the model's transistor read) all 16 columns are the extracted layout of the drawn column, with capacitance only, and the rest of the macro is simulated from the schematics with estimated wire loads. Each run's netlist says so ("column, extracted by Magic"), although the sign-off table of `signoff/sram.toml` labels these rows "schematic", because the rest of the macro is. The bitcell and sense-amplifier rows are judged on the schematic, as the specification asks.

| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read access, CLK to the last Q crossing | at most 4.0 ns | extracted column | 1.368 | 2.029 | 1.099 | 1.696 | 1.115 |
| Checkerboard and inverse, errors | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Checkerboard and inverse at 200 MHz, errors (stretch) | 0 | extracted column | 0 | | | | |
| Sense offset sigma, 30 samples (mV) | at most 15 | schematic | 5.69 | 5.47 | 5.79 | 5.54 | 5.88 |
| Bitline split at sense enable (mV) | at least 120 | extracted column | 548 | 474 | 684 | 526 | 563 |
| Read SNM, mean minus three sigma, 30 samples (mV) | at least 80 | schematic | 245 | 273 | 173 | 146 | 342 |
| Write trip, mean minus three sigma, 30 samples (mV) | at least 250 | schematic | 723 | 544 | 911 | 714 | 734 |
| Write power at 100 MHz (mW) | at most 0.7 | extracted column | 0.629 | | | | |
| Standby current, clock stopped (uA, stretch) | at most 2 at ff | extracted column | | | 0.201 | | |
| Model against transistors, read access error (%) | at most 15 | model, extracted column | 1.52 | 0.15 | 0.89 | 0.05 | 1.09 |
| March C- controller around the model, wrong verdicts | 0 | controller, Icarus | 0 | | | | |
| Controller reset test, unknown outputs | 0 | controller, Icarus | 0 | | | | |
| Controller setup slack, slow corner, 5% derate (ns) | at least 0 | routed controller | 2.595 | | | | |
| Controller hold slack, fast corner, 5% derate (ns) | at least 0 | routed controller | 0.125 | | | | |
| Controller routing violations | 0 | routed controller | 0 | | | | |
| Column split, column configuration (mV) | at least 120 | extracted column | 526 | 474 | 679 | 539 | 525 |
| Read errors (own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Read accesses with a wrong wordline (own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Precharge off to first wordline (ns, own row) | at least 0.1 | extracted column | 0.251 | 0.405 | 0.179 | 0.315 | 0.201 |
| Time with two wordlines high (ns, own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Time with WEN and SAE both high (ns, own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Split against the offset budget (mV, own row) | at least 150 | extracted column | 548 | 474 | 684 | 526 | 563 |
| Model read access (ns, own row) | at most 4.0 | model | 1.347 | 2.032 | 1.089 | 1.697 | 1.103 |
| Model split at sense enable (mV, own row) | at least 150 | model | 565 | 518 | 711 | 571 | 586 |
| Leakage of one cell (nA, own row) | at most 3.9 at ff | schematic | | | 0.129 | | |

The controller's rows are judged once: its bench and reset test run at zero delay, and its flow times its own slow (`ss_n40C_1v60`) and fast (`ff_n40C_1v95`) Liberty corners in one run. The controller synthesises to 186 cells of `sky130_fd_sc_hd`, with 40 flip-flops, and is placed and routed as 296 instances on a core of 4,723 um2 at 55% utilisation. Its reference is in the controller notes (`doc/self_test.rst`).

Every row of the specification is met at every corner, the standby stretch row included. The column configuration (`signoff/column.toml`) ended SIGNOFF PASS with zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of 122 devices and 25 ports, and its split row met at every corner. Its read bench differs from the macro's only in that the kit's standard cells of the bench and input latches are extracted from the kit's layouts there. The five planted faults were caught: `narrow_wordline_pullup` by `bitline_split`, `half_decoder` by `read_wordline`, `long_sense_enable_driver` by `model_access`, `down_elements_upwards` by `bist_bench`, and the layout fault `missing_bitline_contact` by LVS. Both configurations ended SIGNOFF PASS. The pending list of that run held only the datasheet, which has been written since from the run's figures, so the list is now empty.

Runs outside CI are recorded in the design notes under Corners, crossings and the weakest cell (30 mismatch samples of the read at sf, least split 347 mV and no read error, and the crossings of the specification's ranges, where every block works and every row holds), made on the circuits before the third to fifth standby attempts, which changed only the clock generator and the sense timer.

## Column layout

The column is drawn by `layout/column.tcl`, a Magic script (`make layout`, written to `build/layout/column.gds`), and `doc/column_layout.png` is made from it by `scripts/plot_column.py` (`make plot-layout`). It is 7.2 um wide, which is the bitcell pitch, and 56.9 um tall. From the bottom edge it holds the sense amplifier, `precharge_write` (to 21.4 um) and 16 bitcells of 7.2 by 2.2 um, mirrored in pairs that share their supply rails and bitline contacts, with well and substrate taps at every pair. BL and BLB run on metal2 as mirror images, and the wordlines, controls and supplies reach both side edges on metal3 and metal1. The 16 abutted columns take 115.2 by 56.9 um (6,560 um2). With a 10 um strip beside them for the row decoder and a 10 um strip below for the clock generator, sense timer and latches, none of which is drawn yet, the macro is estimated at 125 by 67 um, about 8,400 um2.

The sense amplifier's cross-coupled pairs and isolation pair are mirror images about the centre line, each device its own instance, with dummy poly at the outer ends of the latch rows. The row of isolation and output devices is too full at the column edges for dummy poly, and the footer and the latch's crossing wires are not symmetric. Sixteen columns side by side have not been drawn, so their abutment is not checked.

## Use

Only `signoff` judges the macro. It is a tool that the project needs and does not contain, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which also names every part not built yet.

Run the checkerboard and its inverse at the typical corner, and print the errors and the invariant figures:

    make netlists && signoff sim signoff/sram.toml pattern --corner tt

Run the tests, which build every netlist and the column layout, check the generated files, run the unit tests of the measurement scripts and then the whole sign-off of both configurations side by side:

    make test

Draw the column and check it alone (DRC, LVS and extraction):

    make layout && signoff run signoff/column.toml --only drc,lvs,pex

The runs outside CI are `make weakest-cell` and `make crossings` (`JOBS` sets the cores, 4 by default). `make datasheet-plots` runs a read and a butterfly at tt and the offset samples of every corner, and draws the datasheet's plots with matplotlib, which `.ci/run` does not install (`python3 -m pip install matplotlib`). The datasheet's table of figures is written from the sign-off values of a CI run by `python3 scripts/figure_table.py RUN doc/figures.rst signoff/sram.toml build/signoff/sram/spec/values.csv signoff/column.toml build/signoff/column/spec/values.csv`, which takes each row's limit from the configuration.

Run the model's read against the transistors at one corner, or the controller's testbench and reset test:

    signoff sim signoff/sram.toml model --corner ss
    tclsh tb/run.tcl bench && tclsh tb/run.tcl reset

`.ci/run` installs what the tests need and runs `make test` from an empty HOME.

## Run time

The CI run of 2026-12-25 on commit f5fd713 was held to two cores of an 8-core machine (`taskset -c 0,1`), as on the smallest machine that CI may run on. The whole of `.ci/run` took 89.9 minutes of wall time and 158 CPU-minutes (user and system time of all its processes, from `/usr/bin/time -v`), against an aim of 30 minutes that it misses by three times, and under the 120-minute limit with 30 minutes to spare. The spec check of `signoff/sram.toml` took 70 minutes of it and its faults 19, while the column configuration ran beside it for its first 16 minutes. Each figure below is the time from the start to the last write of each run's log, with two runs of the macro and, for the first quarter hour, the column's run sharing the two cores, so the early runs are counted a little long.

| Configuration | Bench or check | Runs | Minutes |
|---|---|---|---|
| sram | pattern, 5 corners at 100 MHz and tt at 200 MHz | 6 | 79.3 |
| sram | read | 5 | 13.9 |
| sram | sense_offset | 150 | 12.1 |
| sram | snm | 150 | 2.8 |
| sram | write_trip | 150 | 2.1 |
| sram | power | 1 | 6.3 |
| sram | standby | 1 | 3.3 |
| sram | cell_leakage | 1 | 0.0 |
| sram | model, 5 corners (block run, offset, Icarus read and transistor read each) | 5 | 10.5 |
| sram | bist and bist_reset | 2 | 0.0 |
| sram | bist_flow | 1 | 2.2 |
| sram | fault `narrow_wordline_pullup` (read) | 5 | 8.0 |
| sram | fault `half_decoder` (read) | 5 | 8.2 |
| sram | fault `long_sense_enable_driver` (model) | 5 | 11.4 |
| sram | fault `down_elements_upwards` (bist) | 1 | 0.0 |
| column | read | 5 | 14.9 |
| column | drc, lvs, pex and the layout fault | | 0.3 |

The pattern runs are half of the whole, and they are the first place to cut for the 30-minute aim: a copy of the pattern bench with a step cap of 1 ns in place of 0.5 ns, run at tt outside CI on the sources of commit bcceee0, took 1% less time than the bench with the same figures, so it was not taken. A whole-macro run spends one to four minutes setting up the kit's device models before its transient starts, and that setup slows with the number of runs at once, so the `signoff` target gives the macro half the cores on a machine of four or more, and bounds the runs at once by memory as well, because a whole-macro run on the extracted column holds about 2.3 GB (design failure note Sign-off runs killed for memory). Outside CI, `make weakest-cell` took about 59 CPU-minutes and `make crossings` about 20, on the circuits before the third standby attempt.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem` | leaf cells as xschem schematics |
| `spice` | column, row decoder and macro netlists, typed out by `scripts/gen_array.tcl` |
| `benches` | ngspice decks, their input sources typed out by `scripts/gen_stimulus.tcl`, the model's block run typed out by `scripts/gen_model.tcl`, and the model bench `benches/model.tcl` |
| `measure` | read-SNM and write-trip measurements in Python |
| `layout` | Magic script of the drawn column |
| `model` | real-number SystemVerilog model of the macro and its read testbench |
| `rtl` | March C- self-test controller |
| `tb` | the controller's testbench, reset test and their runner |
| `flow` | the controller's OpenROAD flow settings, constraints and run script |
| `signoff` | sign-off configurations of the macro and the column, the specification's locked limits and the pending list |
| `trials` | a configuration outside CI for the passives crossing |
| `scripts` | generators of the array netlists, stimulus and model block run, and the plot and figure-table scripts of the datasheet |
| `tests` | unit tests of the measurements, the planted faults and the model's typical parameters |
| `doc` | datasheet, controller reference, design review, notes on corners and standby leakage, notes on design failures, and the plots |

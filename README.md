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

The figures below come from the CI run of 2026-12-26 (`.ci/run` on a clean clone of commit b56a4ed, with an empty HOME), which ran `signoff run` on both configurations. The datasheet (`doc/datasheet.rst`) gives every row at every corner from the same run. Corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C).

In the whole-macro benches (read, pattern, power, standby and the model's transistor read) all 16 columns are the extracted layout of the drawn column, with capacitance only, and the rest of the macro is simulated from the schematics with estimated wire loads. Each run's netlist says so ("column, extracted by Magic"), although the sign-off table of `signoff/sram.toml` labels these rows "schematic", because the rest of the macro is. The bitcell and sense-amplifier rows are judged on the schematic, as the specification asks.

| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read access, CLK to the last Q crossing | at most 4.0 ns | extracted column | 1.353 | 2.029 | 1.077 | 1.668 | 1.092 |
| Checkerboard and inverse, errors | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Checkerboard and inverse at 200 MHz, errors (stretch) | 0 | extracted column | 0 | | | | |
| Sense offset sigma, 30 samples (mV) | at most 15 | schematic | 5.69 | 5.46 | 5.79 | 5.54 | 5.88 |
| Bitline split at sense enable (mV) | at least 120 | extracted column | 485 | 414 | 642 | 483 | 492 |
| Read SNM, mean minus three sigma, 30 samples (mV) | at least 80 | schematic | 245 | 273 | 173 | 146 | 342 |
| Write trip, mean minus three sigma, 30 samples (mV) | at least 250 | schematic | 723 | 543 | 911 | 714 | 734 |
| Write power at 100 MHz (mW) | at most 0.7 | extracted column | 0.639 | | | | |
| Standby current, clock stopped low, 1.9 to 2.0 us after the last access (uA, stretch) | at most 2 at ff | extracted column | | | 0.109 | | |
| Model against transistors, read access error (%) | at most 15 | model, extracted column | 0.78 | 0.76 | 0.35 | 0.49 | 0.62 |
| March C- controller around the model, wrong verdicts | 0 | controller, Icarus | 0 | | | | |
| Controller reset test, unknown outputs | 0 | controller, Icarus | 0 | | | | |
| Controller setup slack, slow corner, 5% derate (ns) | at least 0 | routed controller | 2.595 | | | | |
| Controller hold slack, fast corner, 5% derate (ns) | at least 0 | routed controller | 0.125 | | | | |
| Controller routing violations | 0 | routed controller | 0 | | | | |
| Column split, column configuration (mV) | at least 120 | extracted column | 485 | 416 | 642 | 486 | 491 |
| Read errors (own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Read accesses with a wrong wordline (own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Precharge off to first wordline (ns, own row) | at least 0.1 | extracted column | 0.273 | 0.440 | 0.193 | 0.344 | 0.215 |
| WEN at 0.45 V after a write to PCHB at VDD - 0.6 V (ns, own row) | at least 0.05 | extracted column | 0.199 | 0.340 | 0.128 | 0.316 | 0.106 |
| Time with two wordlines high (ns, own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Time with WEN and SAE both high (ns, own row) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Split against the offset budget (mV, own row) | at least 150 | extracted column | 485 | 414 | 642 | 483 | 492 |
| Model read access (ns, own row) | at most 4.0 | model | 1.364 | 2.044 | 1.081 | 1.676 | 1.099 |
| Model split at sense enable (mV, own row) | at least 150 | model | 506 | 464 | 664 | 507 | 515 |
| Leakage of one cell (nA, own row) | at most 3.9 at ff | schematic | | | 0.129 | | |
| Standby 0.9 to 1.0 us against 1.9 to 2.0 us after the last access (%, own row) | at most 5 at ff | extracted column | | | 2.7 | | |
| Standby current, clock stopped high after a read (uA, own row) | at most 2 at ff | extracted column | | | 0.181 | | |
| Standby with the clock stopped high, 0.9 to 1.0 us against 1.9 to 2.0 us (%, own row) | at most 5 at ff | extracted column | | | 2.1 | | |

The controller's rows are judged once: its bench and reset test run at zero delay, and its flow times its own slow (`ss_n40C_1v60`) and fast (`ff_n40C_1v95`) Liberty corners in one run. The controller synthesises to 186 cells of `sky130_fd_sc_hd`, with 40 flip-flops, and is placed and routed as 296 instances on a core of 4,723 um2 at 55% utilisation. Its reference is in the controller notes (`doc/self_test.rst`).

The model resolves each read against an offset budget of the offset mean's magnitude plus six sigma plus 30 mV, from 20 fixed-seed mismatch samples of the offset deck at each corner, and prints it as `model.offset_budget_mv`: 71.4 mV at tt, 70.1 at ss, 72.9 at ff, 70.4 at sf and 72.8 at fs in the same run. The datasheet gives the samples' mean and sigma.

Every row of the specification is met at every corner, the standby stretch row included. The column configuration (`signoff/column.toml`) ended SIGNOFF PASS with zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of 122 devices and 25 ports, and its split row met at every corner. Its read bench differs from the macro's only in that the kit's standard cells of the bench and input latches are extracted from the kit's layouts there. The five planted faults were caught: `narrow_wordline_pullup` by `bitline_split` (0.04 to 0.73 mV at the five corners), `half_decoder` by `read_wordline` (5 wrong wordlines at every corner), `long_sense_enable_driver` by `model_access_slow`, the model's access at ss alone (5.028 ns), `down_elements_upwards` by `bist_bench`, and the layout fault `missing_bitline_contact` by LVS. Both configurations ended SIGNOFF PASS, and the pending list was empty.

Against the CI run on commit 715f524, the repairs of this release lengthened the read access by 2.1 to 2.7% and changed the split by -2.4 to +0.4%, and the write power went from 0.629 to 0.639 mW. They hold the precharge off until WEN has fallen after a write (row `write_to_precharge`, design failure note Precharge on before the write drivers let go), put the PMOS that are off with the clock stopped high on `pfet_01v8_hvt` (row `standby_clock_high`, 8.92 uA before them, design notes under Standby leakage), widen the NMOS that closes the input latches (design failure note Input hold resting on the latch's own delay) and mirror the sense amplifier's wiring (under Column layout below). The hold margin from `make hold-sweep`, outside CI, on the circuits of commit 1946c40, is 0.073 ns at ss and 0.135 ns at ff against the 0.3 ns hold, timed at the pins (datasheet, Pin rules).

Runs outside CI are recorded in the design notes under Corners, crossings and the weakest cell (30 mismatch samples of the read at sf, least split 347 mV and no read error, and the crossings of the specification's ranges, where every block works and every row holds), made on the circuits before the third to fifth standby attempts and before the repairs of this release, none of which changed the cell or the sense amplifier's devices.

## Column layout

The column is drawn by `layout/column.tcl`, a Magic script (`make layout`, written to `build/layout/column.gds`), and `doc/column_layout.png` is made from it by `scripts/plot_column.py` (`make plot-layout`). It is 7.2 um wide, which is the bitcell pitch, and 56.9 um tall. From the bottom edge it holds the sense amplifier, `precharge_write` (to 21.4 um) and 16 bitcells of 7.2 by 2.2 um, mirrored in pairs that share their supply rails and bitline contacts, with well and substrate taps at every pair. BL and BLB run on metal2 as mirror images, and the wordlines, controls and supplies reach both side edges on metal3 and metal1. The 16 abutted columns take 115.2 by 56.9 um (6,560 um2). With a 10 um strip beside them for the row decoder and a 10 um strip below for the clock generator, sense timer and latches, none of which is drawn yet, the macro is estimated at 125 by 67 um, about 8,400 um2.

The sense amplifier's cross-coupled pairs and isolation pair are mirror images about the centre line, each device its own instance. The latch nfets have dummy poly at their outer ends, and every isolation device and latch pfet has poly 0.365 um from its gate on both sides. The footer lies across the centre line with its gate contacted at both ends, and the two cross-coupling wires are mirror images that cross on the centre line, where one steps over on metal1 and the other carries the same contacts and pads. The data line D runs over the right half of the sense amplifier on metal2 on its way to the write driver, so a metal2 line tied to D runs over the left half as its mirror. The extraction of the drawn column (`signoff extract signoff/column.toml column`) gives the wiring capacitance of each pair below, before these changes and after them, on the present layout. Sixteen columns side by side have not been drawn, so their abutment is not checked.

| Net pair | Before (fF) | After (fF) | Difference after |
|---|---|---|---|
| Latch nodes, `sense_bl` and `sense_blb` | 2.736, 2.818 | 3.152, 3.155 | 0.1% |
| Bitlines, BL and BLB | 11.97, 12.16 | 11.99, 12.16 | 1.4% |

The 0.1% of the latch nodes is partly a sum of small differences that cancel: their coupling to D is 0.156 and 0.174 fF, to VSS 0.935 and 0.911 fF and to ISO 0.097 and 0.105 fF. The bitlines' 1.4% comes from `precharge_write`, which was not changed for matching.

## Use

Only `signoff` judges the macro. It is a tool that the project needs and does not contain, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which also names every part not built yet.

Run the checkerboard and its inverse at the typical corner, and print the errors and the invariant figures:

    make netlists layout && signoff sim signoff/sram.toml pattern --corner tt

Run the tests, which build every netlist and the column layout, check the generated files, run the unit tests of the measurement scripts and then the whole sign-off of both configurations side by side:

    make test

Draw the column and check it alone (DRC, LVS and extraction):

    make layout && signoff run signoff/column.toml --only drc,lvs,pex

The runs outside CI are `make weakest-cell`, `make crossings` and `make hold-sweep` (`JOBS` sets the cores, 4 by default). `make datasheet-plots` runs a read and a butterfly at tt and the offset samples of every corner, and draws the datasheet's plots with matplotlib, which `.ci/run` does not install (`python3 -m pip install matplotlib`). The datasheet's table of figures is written from the sign-off values of a CI run by `python3 scripts/figure_table.py RUN doc/figures.rst signoff/sram.toml build/signoff/sram/spec/values.csv signoff/column.toml build/signoff/column/spec/values.csv`, which takes each row's limit from the configuration.

Run the model's read against the transistors at one corner, or the controller's testbench and reset test:

    signoff sim signoff/sram.toml model --corner ss
    tclsh tb/run.tcl bench && tclsh tb/run.tcl reset

`.ci/run` installs what the tests need and runs `make test` from an empty HOME.

## Run time

The CI run of 2026-12-26 on commit b56a4ed was held to two cores of an 8-core machine (`taskset -c 0,1`), as on the smallest machine that CI may run on, with the rest of the machine idle. The whole of `.ci/run` took 74.4 minutes of wall time and 138 CPU-minutes (user and system time of all its processes, from `/usr/bin/time -v`), against an aim of 30 minutes, and under the 100-minute and 160-CPU-minute bounds that the project keeps. The run before it, on commit 1946c40, held to the same two cores while a fresh-clone try of the README's main command ran on the other six for its first 20 minutes, gave the same figures and took 93.9 minutes and 162 CPU-minutes, over the CPU bound. The model fault then reran the model bench at all five corners (30.5 summed minutes), while only ss crosses the limit, so commit b56a4ed judges the fault on the project's row `model_access_slow`, the model's access at ss alone, and keeps `model_access` at every corner. The runs on commits 715f524 and 55105db took 87.8 and 88.8 minutes and 151 CPU-minutes each. In the table, the summed minutes add each run's time from the write of its command to the last write of its log, and the span runs from the start of a bench's first run to the end of its last. Two runs of the macro and, for the first quarter hour, the column's run shared the two cores, so the summed minutes count waiting as well.

| Configuration | Bench or check | Runs | Summed minutes | Span (minutes) | Summed on 1946c40 |
|---|---|---|---|---|---|
| sram | pattern, 5 corners at 100 MHz and tt at 200 MHz | 6 | 68.8 | 56.2 | 78.2 |
| sram | read | 5 | 14.4 | 7.4 | 13.8 |
| sram | sense_offset | 150 | 7.0 | 7.1 | 7.2 |
| sram | snm | 150 | 1.7 | 1.8 | 1.6 |
| sram | write_trip | 150 | 1.0 | 0.6 | 1.0 |
| sram | power | 1 | 3.8 | 3.8 | 4.0 |
| sram | standby | 1 | 2.6 | 2.6 | 2.4 |
| sram | standby_high | 1 | 2.3 | 2.3 | 2.8 |
| sram | cell_leakage | 1 | 0.0 | 0.0 | 0.0 |
| sram | model, 5 corners (block run, offset with mismatch off and 20 samples, Icarus read and transistor read each) | 5 | 15.5 | 10.1 | 15.2 |
| sram | bist and bist_reset | 2 | 0.0 | 0.0 | 0.0 |
| sram | bist_flow | 1 | 1.9 | 1.9 | 1.6 |
| sram | fault `narrow_wordline_pullup` (read) | 5 | 14.4 | 8.0 | 15.0 |
| sram | fault `half_decoder` (read) | 5 | 14.5 | 8.0 | 15.2 |
| sram | fault `long_sense_enable_driver` (model, at ss alone on b56a4ed) | 1 | 2.9 | 2.9 | 30.5 (5 runs) |
| sram | fault `down_elements_upwards` (bist) | 1 | 0.0 | 0.0 | 0.0 |
| column | read | 5 | 25.5 | 14.5 | 25.8 |
| column | drc, lvs, pex and the layout fault | | 0.3 | 0.3 | 0.3 |

The spec check of `signoff/sram.toml` took 63 minutes and its faults 11. Against the run on commit 1946c40, the pattern runs were 12% shorter in summed time on the same circuits and sources, so a run's time on this machine varies by about a tenth from one run to the next. The paragraphs below were written for the run on commit 715f524 and its comparisons.

KLU halved the time of each transient side by side (below), yet the whole run is only 2% shorter in wall time and 4% in CPU time than the run on commit f5fd713, for two reasons. The pattern bench's tighter truncation-error tolerance made each of its runs about half as long again as with the default tolerance (671 s against 439 s at ff, below), the model bench now runs 20 offset samples at each corner and its block run takes the read's tighter tolerance, which the model fault's five runs repeat. The six other simulations on the rest of the machine did not slow the first run, as the second shows. The pattern runs are still half of the whole, and they are the first place to cut for the 30-minute aim. A whole-macro run spends one to four minutes setting up the kit's device models before its transient starts, and that setup slows with the number of runs at once, so the `signoff` target gives the macro half the cores on a machine of four or more, and bounds the runs at once by memory as well, because a whole-macro run on the extracted column holds about 2.3 GB (design failure note Sign-off runs killed for memory). Outside CI, `make weakest-cell` took about 59 CPU-minutes and `make crossings` about 20, on the circuits before the third standby attempt.

### Solver

Every configuration sets `[spice] options = "klu"`, ngspice's sparse KLU solver. Each pair below ran side by side on free cores of the same machine, one thread a run, from two clones of one commit, one of them with the `[spice]` block taken out; the times are wall times of `signoff sim` for one bench at one corner.

| Bench, corner | Commit | Figures with KLU | Figures with the default solver | KLU (s) | Default (s) |
|---|---|---|---|---|---|
| read, tt | 08f2a6d | 1.3233 ns, 493.33 mV, 0 errors | the same | 105 | 182 |
| read, ss | 08f2a6d | 1.9878 ns, 423.11 mV, 0 errors | the same | 107 | 210 |
| pattern, tt, 100 MHz | 715f524 | 0 errors, gap 0.2443 ns, no overlaps | the same; 13 of its 1,736 measured values differ, all of them output levels, by at most 1e-14 V | 737 | 1520 |
| pattern, ss, 100 MHz | 715f524 | 0 errors, gap 0.3975 ns, no overlaps | the same; 114 of 1,736 values differ, output levels and wordline peaks under 0.3 V, by at most 4e-8 V, and every peak above 0.3 V is the same to 7 digits | 767 | 1573 |
| model, tt | 715f524 | access 1.330 ns against 1.3233 ns (0.51%), budget 71.42 mV (mean 2.118, sigma 6.550 mV) | access and error the same, budget 71.43 mV (mean 2.116, sigma 6.552 mV) | 227 | 326 |
| column's read, tt | 715f524 | 1.3252 ns, 493.52 mV, 0 errors | the same | 114 | 200 |
| column's read, ss | 715f524 | 1.9891 ns, 431.17 mV, 0 errors | the same | 120 | 236 |

Every row's figure held, so KLU stays in both configurations and in the passives trial, which was not run side by side. The model's offset samples differ in the fourth digit, which moves the budget by 0.01 mV.

### Time step

The read bench caps its step at 100 ps and sets ngspice's truncation-error tolerance `trtol` to 1 in place of its default of 7, and the model's block run does the same. Its figures were compared with a 10 ps cap as the reference, with KLU, at tt and ss on the sources of commit 81ce6e7, whose read deck and circuits are those of the present read but for the step control (design failure note Read figures from too coarse a time step).

| Step control | Access, tt (ns) | Split, tt (mV) | Access, ss (ns) | Split, ss (mV) |
|---|---|---|---|---|
| 10 ps cap, reference | 1.3180 | 485.85 | 1.9833 | 418.28 |
| 100 ps cap, trapezoidal, as on commit bbc8266 | 1.3678 (+3.8%) | 547.87 (+12.8%) | 2.0289 (+2.3%) | 473.86 (+13.3%) |
| 100 ps cap, gear | 1.3349 (+1.3%) | 522.03 (+7.4%) | | |
| 50 ps cap, gear | 1.3356 (+1.3%) | 525.54 (+8.2%) | | |
| 50 ps cap | 1.3413 (+1.8%) | 507.42 (+4.4%) | | |
| 40 ps cap | 1.3511 (+2.5%) | 498.30 (+2.6%) | | |
| 35 ps cap | 1.3466 (+2.2%) | 503.56 (+3.6%) | 1.9999 (+0.8%) | 432.43 (+3.4%) |
| 25 ps cap | 1.3323 (+1.1%) | 490.19 (+0.9%) | 1.9866 (+0.2%) | 422.08 (+0.9%) |
| 100 ps cap, `trtol=1`, chosen | 1.3233 (+0.4%) | 493.33 (+1.5%) | 1.9878 (+0.2%) | 423.11 (+1.2%) |

Side by side at tt the 25 ps cap took 157 s and the chosen control 114 s. The read plot of the datasheet, made with the chosen control, holds 104 time points in the 3.5 ns around the read of word 10, against 52 with the old cap and 356 with the reference, and Q rises to 1.804 V where the old cap showed it ringing to 1.963 V.

The pattern bench caps its step at 0.5 ns and sets `trtol` to 2. Its only figure that is not a count is the gap from precharge off to the first wordline, compared at ff at 200 MHz on the circuits of commit bbc8266, which have not changed since, with KLU; every run gave 0 errors and no overlaps.

| Step control | Gap (ns) | Time (s) |
|---|---|---|
| 10 ps cap, reference | 0.1658 | |
| 0.5 ns cap, as on commit bbc8266 | 0.1786 (+7.7%) | 439 |
| 100 ps cap | 0.1786 (+7.7%) | 492 |
| 25 ps cap | 0.1700 (+2.5%) | |
| 0.5 ns cap, gear | 0.1699 (+2.4%) | 632 |
| 0.5 ns cap, `trtol=3` | 0.1699 (+2.4%) | 598 |
| 0.5 ns cap, `trtol=2`, chosen | 0.1682 (+1.4%) | 671 |
| 0.5 ns cap, `trtol=1` | 0.1663 (+0.3%) | 868 |

The times in this table and of the 25 ps read cap are of runs side by side with the chosen control on the same machine; the references and the 25 ps pattern cap ran beside other work and their times are not given.

The power bench keeps its 0.5 ns cap and the default tolerance: at tt on the sources of commit eb0a437 it gave 0.6288 mW against 0.6280 mW with a 10 ps cap (+0.1%, 241 s against 1595 s), and 0.6272 mW with `trtol=2` (351 s). The standby bench caps its step at 2 ns, and a copy with a 0.5 ns cap gave both of its windows within 0.1% at ff in twice the time. The write and bitcell benches were not compared.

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
| `trials` | configurations outside CI for the passives crossing and the hold sweep |
| `scripts` | generators of the array netlists, stimulus and model block run, and the plot and figure-table scripts of the datasheet |
| `tests` | unit tests of the measurements, the planted faults and the model's typical parameters |
| `doc` | datasheet, controller reference, design review, notes on corners and standby leakage, notes on design failures, and the plots |

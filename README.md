# wolken-bank

wolken-bank is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 at 1.8 V, made for the flow tables of a network-interface chip. A rising CLK edge starts an access that reads or writes one word, and Q holds the last word read. Its sense amplifier is an isolated latch type: PMOS isolation devices decouple the bitlines, an NMOS footer fires the latch, and a short inverter chain delays sense enable from the access phase.

```
CLK ── clock_gen ──┬── PHI1, PCHB ───────────────── precharge in 16 columns
                   ├── LATCH ────────────────────── 21 input latches (A, WE, D)
                   ├── PHI2 ──┬── row_decoder ──── WL[15:0] ──────┐
                   │          └── sense_timer ──── SAE, ISO, WEN ─┴── column x16 ── out_latch x16 ── Q[15:0]
                   └── PHI2_EARLY ─────┘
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

The figures below come from the CI run of 2026-12-27 (`.ci/run` on a clean clone of commit 14c166d, with an empty HOME), which ran `signoff run` on the macro's configuration and on the six configurations of the drawn blocks. The datasheet (`doc/datasheet.rst`) gives every row at every corner from the same run. Corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C).

In the whole-macro benches (read, pattern, power, standby and the model's transistor read) all 16 columns and every periphery block are the extractions of the drawn blocks, with capacitance only: the column, the wordline drivers, the predecoders, the clock generator, the sense timer and the output latches. The 21 input latches are Magic's extraction of the kit's own layout of `sky130_fd_sc_hd__dlxtp_1`, the bench's drivers and loads are the kit's cells on their schematics, and the wires that no drawn block carries yet (PHI2, LATCH, the predecoded lines and the latched inputs) keep estimated loads. Each run's netlist says so ("column, extracted by Magic" and the same for each block), although the sign-off table of `signoff/sram.toml` labels these rows "schematic", because the kit's cells are. The bitcell and sense-amplifier rows are judged on the schematic, as the specification asks. The decoder bench holds the clock generator, the sense timer, the address latches and the row decoder, all drawn blocks extracted, with the access devices and the extracted wordline wiring of 16 columns on every wordline. The column's configuration reads with the extracted column and the kit's cells extracted, and the periphery on its schematics. Each drawn block's own row is judged in its own configuration, on its extraction and, for the wordline driver, clock generator and sense timer, with 16 extracted columns on its lines.

| Row | Limit | Netlist | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read access, CLK to the last Q crossing | at most 4.0 ns | extracted column and periphery | 1.435 | 2.213 | 1.144 | 1.795 | 1.136 |
| Checkerboard and inverse, errors | 0 | extracted column and periphery | 0 | 0 | 0 | 0 | 0 |
| Checkerboard and inverse at 200 MHz, errors (stretch) | 0 | extracted column and periphery | 0 | | | | |
| Sense offset sigma, 30 samples (mV) | at most 15 | schematic | 5.67 | 5.42 | 5.76 | 5.53 | 5.86 |
| Bitline split at sense enable (mV) | at least 120 | extracted column and periphery | 693 | 754 | 972 | 710 | 686 |
| Read SNM, mean minus three sigma, 30 samples (mV) | at least 80 | schematic | 245 | 273 | 173 | 146 | 342 |
| Write trip, mean minus three sigma, 30 samples (mV) | at least 250 | schematic | 723 | 543 | 911 | 714 | 734 |
| Write power at 100 MHz, zeros and then ones written to every word in address order, 32 flipping writes (mW) | at most 0.7 | extracted column and periphery | 0.661 | | | | |
| Standby current, clock stopped low, 1.9 to 2.0 us after the last access (uA, stretch) | at most 2 at ff | extracted column and periphery | | | 0.133 | | |
| Model against transistors, read access error (%) | at most 15 | model, extracted column and periphery | 0.42 | 0.13 | 0.20 | 0.56 | 0.49 |
| March C- controller around the model, wrong verdicts | 0 | controller, Icarus | 0 | | | | |
| Controller reset test, unknown outputs | 0 | controller, Icarus | 0 | | | | |
| Controller setup slack, slow corner, 5% derate (ns) | at least 0 | routed controller | 2.595 | | | | |
| Controller hold slack, fast corner, 5% derate (ns) | at least 0 | routed controller | 0.125 | | | | |
| Controller routing violations | 0 | routed controller | 0 | | | | |
| Column split, column configuration (mV) | at least 120 | extracted column, schematic periphery | 387 | 354 | 576 | 392 | 391 |
| Read errors (own row) | 0 | extracted column and periphery | 0 | 0 | 0 | 0 | 0 |
| Read accesses with a wrong wordline (own row) | 0 | extracted column and periphery | 0 | 0 | 0 | 0 | 0 |
| Decoder bench accesses with a wrong wordline (own row) | 0 | extracted periphery, array load | 0 | 0 | 0 | 0 | 0 |
| PHI2 to the highest wordline, decoder bench (ns, own row) | at most 0.4 | extracted periphery, array load | 0.215 | 0.338 | 0.165 | 0.278 | 0.165 |
| Precharge off to first wordline, read bench (ns, own row) | at least 0.1 | extracted column and periphery | 0.287 | 0.487 | 0.192 | 0.367 | 0.222 |
| PCHB at VDD - 0.6 V to WEN at 0.45 V in a write, read bench (ns, own row) | at least 0.05 | extracted column and periphery | 0.164 | 0.284 | 0.090 | 0.208 | 0.128 |
| WEN at 0.45 V after a write to PCHB at VDD - 0.6 V, read bench (ns, own row) | at least 0.05 | extracted column and periphery | 0.542 | 0.766 | 0.475 | 0.753 | 0.369 |
| Time with two wordlines high (ns, own row) | 0 | extracted column and periphery | 0 | 0 | 0 | 0 | 0 |
| Time with WEN and SAE both high (ns, own row) | 0 | extracted column and periphery | 0 | 0 | 0 | 0 | 0 |
| Split against the offset budget (mV, own row) | at least 150 | extracted column and periphery | 693 | 754 | 972 | 710 | 686 |
| Model read access (ns, own row) | at most 4.0 | model | 1.441 | 2.216 | 1.146 | 1.805 | 1.142 |
| Model split at sense enable (mV, own row) | at least 150 | model | 713 | 828 | 992 | 728 | 699 |
| Leakage of one cell (nA, own row) | at most 3.9 at ff | schematic | | | 0.129 | | |
| Standby 0.9 to 1.0 us against 1.9 to 2.0 us after the last access (%, own row) | at most 5 at ff | extracted column and periphery | | | 1.4 | | |
| Standby current, clock stopped high after a read (uA, own row) | at most 2 at ff | extracted column and periphery | | | 0.207 | | |
| Standby with the clock stopped high, 0.9 to 1.0 us against 1.9 to 2.0 us (%, own row) | at most 5 at ff | extracted column and periphery | | | 0.3 | | |
| Wordline driver, PHI2 to its wordline (ns, `signoff/wl_driver.toml`) | at most 0.4 | extracted driver, 16 extracted columns | 0.213 | 0.333 | 0.161 | 0.274 | 0.163 |
| Predecoder, latched address to predecoded line (ns, `signoff/predecoder.toml`) | at most 0.5 | extracted predecoder, estimated line load | 0.315 | 0.474 | 0.245 | 0.370 | 0.264 |
| Clock generator, CLK to PHI2 (ns, `signoff/clock_gen.toml`) | at most 1.2 | extracted clock generator, 16 extracted columns | 0.558 | 0.838 | 0.461 | 0.682 | 0.454 |
| Sense timer, PHI2 to SAE (ns, `signoff/sense_timer.toml`) | at most 1.1 | extracted sense timer, 16 extracted columns | 0.387 | 0.645 | 0.314 | 0.484 | 0.304 |
| Output latch, OUT to Q (ns, `signoff/out_latch.toml`) | at most 0.8 | extracted output latch, pin load | 0.262 | 0.390 | 0.204 | 0.328 | 0.208 |

The controller's rows are judged once: its bench and reset test run at zero delay, and its flow times its own slow (`ss_n40C_1v60`) and fast (`ff_n40C_1v95`) Liberty corners in one run. The controller synthesises to 186 cells of `sky130_fd_sc_hd`, with 40 flip-flops, and is placed and routed as 296 instances on a core of 4,723 um2 at 55% utilisation. Its reference is in the controller notes (`doc/self_test.rst`).

The model resolves each read against an offset budget of the offset mean's magnitude plus six sigma plus 30 mV, from 20 fixed-seed mismatch samples of the offset deck at each corner, and prints it as `model.offset_budget_mv`: 71.0 mV at tt, 69.9 at ss, 72.6 at ff, 70.4 at sf and 73.3 at fs in the same run. The datasheet gives the samples' mean and sigma.

Every row of the specification is met at every corner, the standby stretch row included, with the column and all five periphery blocks extracted. Each of the six drawn blocks' configurations ended SIGNOFF PASS with zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match (column 122 devices and 25 ports, wordline driver 8 and 6, predecoder 28 and 8, clock generator 38 and 8, sense timer 24 and 8, output latch 18 and 6) and its row at every corner. The five planted faults were caught: `narrow_wordline_pullup`, which narrows the drawn wordline driver's pull-up in its schematic and its layout script together, by `wordline_delay` (0.477 ns against 0.4 ns at ss, 0.220 to 0.383 ns at the other corners), `half_decoder` by `decoder_wordline` (both accesses with a wrong wordline at every corner), `long_sense_enable_driver`, which draws the sense timer's SAE driver ten times as long in schematic and layout, by `model_access_slow` (5.094 ns at ss), `down_elements_upwards` by `bist_bench`, and the layout fault `missing_bitline_contact` by LVS. The macro's configuration and the six blocks' configurations ended SIGNOFF PASS. The pending list names the assembled macro, which is not built yet, the passives crossing, which the sign-off's single extraction at nominal can't run (design notes, Crossings), and the two-core CPU time of CI, which this release's CI run missed (under Run time).

This release measures the write power on the specification's whole workload and lowers it. The power bench writes zeros to every word in address order, reads word 0, and averages over the 32 writes of ones and then zeros that follow, each flipping its whole word, where it wrote words 0 to 7 before, and every whole-macro run now simulates the input latches as the extraction of the kit's layout. On the circuits of the release before, that bench gave 0.686 mW at tt, within 2% of the limit. In a flipping write the wordline rose 45 ps before the write drivers at tt, and the cell drained the bitline that the write holds high until it flipped. The write drivers now start from PHI2_EARLY, the clock generator's PHI2 two stages ahead of its buffers, and lead the wordline by 0.10 to 0.22 ns at 0.45 V (0.13 ns at tt, in the read bench of the CI run on commit 14c166d), which brings the power to 0.661 mW (design failure note Write power with every word flipped). Against the CI run on commit 82ceaa3, read access is 0.7 to 1.7% longer (1.417 to 1.435 ns at tt, 2.176 to 2.213 ns at ss), because the write enable's gate and wiring load PHI2_EARLY, and the release of the write drivers before precharge grew (0.422 to 0.542 ns at tt, 0.264 to 0.369 ns at fs). The write drivers now turn on 0.090 ns after PCHB crosses VDD - 0.6 V at ff, at the least, which the project's row `precharge_before_write` holds to at least 0.05 ns. The datasheet's clock ratings were checked on these circuits at ss and sf (datasheet, Clock): the high-time rating keeps its 20% margin, the low-time rating of 2.25 ns has less than 20% at ss, where 2.0 ns fails. The read power of 0.743 mW and the hold margins of 0.073 ns at ss and 0.135 ns at ff come from sweeps on the schematic periphery (datasheet, Power and Pin rules) and have not been repeated on the drawn blocks.

Runs outside CI are recorded in the design notes under Corners, crossings and the weakest cell, made on the drawn periphery with the circuits of commit df5a4d4, before the write drivers were moved to PHI2_EARLY, and not repeated since: 30 mismatch samples of the read at sf, least split 552 mV and no read error, worst access 1.808 ns, and the crossings of the specification's ranges, where every block works and every row holds.

## Layout

Every block above the bitcell is drawn by a short Magic script under `layout/`, and `make layout` writes each to `build/layout/BLOCK.gds`. The scripts share the paint, contact and device-placement helpers of `layout/paint.tcl`, place the kit's own device generators and paint the wiring between them. Devices whose matching sets a timing or an offset are mirror images about a common line, and every port is labelled on metal in the top cell. Each block has its own configuration of kind analog, `signoff/BLOCK.toml`, which checks DRC in Magic's full rules and the kit's KLayout deck, matches the layout with its schematic, and holds its stage of the timing budget on a short bench with its real load. Every whole-macro run of `signoff/sram.toml` simulates the six extractions, with capacitance only.

| Block | Width x height (um) | Place in the macro's floorplan | Lines that meet it |
|---|---|---|---|
| `column` | 7.2 x 56.6 | 16 side by side | WL[15:0], PCHB, WEN, ISO, SAE across both side edges; D, OUT, OUTB at the bottom |
| `wl_driver` | 9.95 x 2.2 | left of each bitcell row, mirrored in pairs like the cells | WL on metal3 at the row's wordline height, at the right edge |
| `clock_gen` | 10.0 x 21.4 | left strip, beside the sense timer | PCHB on metal3 at the column's height, PHI2 at 19.3 um and PHI2_EARLY at 18.635 um, at the right edge |
| `sense_timer` | 9.2 x 20.7 | left strip, beside the column periphery | PHI2 and PHI2_EARLY from the clock generator at its left edge; SAE, ISO and WEN on metal3 at the column's heights, at the right edge |
| `predecoder` | 11.41 x 6.29 | bottom-left corner, two of them | four predecoded lines to the wordline drivers |
| `out_latch` | 7.2 x 5.63 | under each column | OUT and OUTB from the column's bottom edge, Q at its own bottom edge |

The drivers of PCHB, SAE, ISO and WEN sit at the right edges of the clock generator and the sense timer, where their lines start, and the wordline driver's pull-up at the right of its row. The clock generator is as tall as the column periphery (21.4 um), the sense timer 0.7 um less, and their rail heights are those of the column periphery, so that their supplies abut. The macro is not assembled from these blocks yet, so the seams between them are not checked. By the block sizes, 16 columns with the two strips beside them (19.2 um) and the output latches and D latches below (about 8.4 um) come to about 134.4 by 65.0 um, 8,740 um2.

The column is 7.2 um wide, which is the bitcell pitch. From the bottom edge it holds the sense amplifier, `precharge_write` (to 21.4 um) and 16 bitcells of 7.2 by 2.2 um, mirrored in pairs that share their supply rails and bitline contacts, with well and substrate taps at every pair. BL and BLB run on metal2 as mirror images, and the wordlines, controls and supplies reach both side edges on metal3 and metal1. `doc/column_layout.png` is made from it by `scripts/plot_column.py` (`make plot-layout`).

The sense amplifier's cross-coupled pairs and isolation pair are mirror images about the centre line, each device its own instance. The latch nfets have dummy poly at their outer ends, and every isolation device and latch pfet has poly 0.365 um from its gate on both sides. The footer lies across the centre line with its gate contacted at both ends, and the two cross-coupling wires are mirror images that cross on the centre line, where one steps over on metal1 and the other carries the same contacts and pads. The data line D runs over the right half of the sense amplifier on metal2 on its way to the write driver, so a metal2 line tied to D runs over the left half as its mirror. The extraction of the drawn column (`signoff extract signoff/column.toml column`) gives the wiring capacitance of each pair below, before these changes and after them, on the present layout. Sixteen columns side by side have not been drawn, so their abutment is not checked.

| Net pair | Before (fF) | After (fF) | Difference after |
|---|---|---|---|
| Latch nodes, `sense_bl` and `sense_blb` | 2.736, 2.818 | 3.152, 3.155 | 0.1% |
| Bitlines, BL and BLB | 11.97, 12.16 | 11.99, 12.16 | 1.4% |

The 0.1% of the latch nodes is partly a sum of small differences that cancel: their coupling to D is 0.156 and 0.174 fF, to VSS 0.935 and 0.911 fF and to ISO 0.097 and 0.105 fF. The bitlines' 1.4% comes from `precharge_write`, which was not changed for matching.

## Use

Only `signoff` judges the macro. It is a tool that the project needs and does not contain, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which also names every part not built yet.

Run the checkerboard and its inverse at the typical corner, and print its errors and overlaps:

    make netlists layout && signoff sim signoff/sram.toml pattern --corner tt

Run the tests, which build every netlist and every drawn block, check the generated files, run the unit tests of the measurement scripts and then the whole sign-off of the macro's configuration beside those of the six drawn blocks, one after another:

    make test

Draw the blocks and check one of them alone, here the sense timer (DRC, LVS, extraction and its row on its own bench):

    make netlists layout && signoff run signoff/sense_timer.toml

The runs outside CI are `make weakest-cell`, `make crossings`, `make hold-sweep`, `make cycle-sweep`, `make clock-sweep` and `make read-power` (`JOBS` sets the cores, 4 by default). `make datasheet-plots` runs a read and a butterfly at tt and the offset samples of every corner, and draws the datasheet's plots with matplotlib, which `.ci/run` does not install (`python3 -m pip install matplotlib`). The datasheet's table of figures is written from the sign-off values of a CI run by `python3 scripts/figure_table.py RUN doc/figures.rst signoff/sram.toml build/signoff/sram/spec/values.csv signoff/column.toml build/signoff/column/spec/values.csv`, which takes each row's limit from the configuration.

Run the model's read against the transistors at one corner, or the controller's testbench and reset test:

    signoff sim signoff/sram.toml model --corner ss
    tclsh tb/run.tcl bench && tclsh tb/run.tcl reset

`.ci/run` installs what the tests need and runs `make test` from an empty HOME.

## Run time

The CI run of this release, on commit 14c166d, was held to two cores of an 8-core machine (`taskset -c 0,1`), as on the smallest machine that CI may run on, with the CPU sampler below on a third core and no other work on the machine. It took 88.5 minutes of wall time and 167.4 CPU-minutes (user and system time of all its processes, from `/usr/bin/time -v`). That is within the 100-minute bound that the project keeps and 7.4 CPU-minutes over its 160-CPU-minute bound, which stays on the pending list. The two CI runs of the release before, on commits df5a4d4 and 82ceaa3 with the same benches and identical values, took 71.9 minutes and 134.5 CPU-minutes, and 84.8 minutes and 160.8 CPU-minutes, because the machine itself ran slower in the second. Against the run on 82ceaa3, the power bench took 3.1 CPU-minutes more, because it now writes every word twice (49 cycles against 33), the model 2.5 more and the pattern 2.0 more, and the read 1.4 less. The macro's configuration ran its spec check in 84 minutes and its faults in 5, while the six configurations of the drawn blocks ran one after another beside it. The 30-minute aim on 8 cores was not measured in this release. The CI run on commit 7005628, before the periphery was drawn, took 43.8 minutes and 83.5 CPU-minutes on the same two cores. The pattern's six runs, 77 of the CPU-minutes, are the lever: device bypass at the present step control, which was not compared, or a cheaper step control that still resolves each sense latch's decision.

The CPU time of every process under the clone was read from the process table four times a second during the run (`tclsh scripts/cpu_sample.tcl ROOT PID FILE`) and summed by bench and fault (`tclsh scripts/cpu_table.tcl FILE ROOT`). The sampler saw 164.1 of the 167.4 CPU-minutes of this release's run, and 158.5 of 160.8 and 132.1 of 134.5 in the runs on 82ceaa3 and df5a4d4. It misses processes that live less than a quarter second and the last quarter second of each. Every deck ends with `rusage all`, and the set-up (netlist loading, subcircuit and parameter expansion, parsing) and elapsed time a run in the table are ngspice's own. ngspice times both on the wall clock, not in CPU time: a run that shared one core with a busy loop reported 33.5 s of analysis against 18.6 s of user and system time. A whole-macro run sets up in 7 to 9 s when it has a core to itself, and the read bench's runs averaged 38.0 s while they shared the two cores with others. Groups under 0.05 CPU-minutes are left out.

| Configuration | Bench or check | Runs | CPU minutes, 14c166d | Set-up a run (s) | Elapsed a run (s) | CPU minutes, 82ceaa3 | CPU minutes, df5a4d4 |
|---|---|---|---|---|---|---|---|
| sram | pattern, 5 corners at 100 MHz and tt at 200 MHz | 6 | 76.9 | 30.4 | 918 | 74.9 | 64.0 |
| sram | read | 5 | 11.9 | 38.0 | 245 | 13.3 | 9.9 |
| sram | decoder | 5 | 0.6 | 1.6 | 7.0 | 0.7 | 0.4 |
| sram | sense_offset | 150 | 4.6 | 0.1 | 2.0 | 4.5 | 3.5 |
| sram | snm | 150 | 1.7 | 0.3 | 0.8 | 1.7 | 1.4 |
| sram | write_trip | 150 | 0.4 | 0.2 | 0.3 | 0.7 | 0.6 |
| sram | power, 49 cycles (33 before this release) | 1 | 8.6 | 15.4 | 515 | 5.5 | 4.4 |
| sram | standby | 1 | 3.5 | 16.1 | 212 | 3.4 | 3.0 |
| sram | standby_high | 1 | 3.8 | 15.4 | 229 | 3.9 | 3.2 |
| sram | cell_leakage | 1 | 0.0 | 0.3 | 0.3 | 0.0 | 0.0 |
| sram | model, 5 corners of 23 ngspice runs (block run, offset with mismatch off and 20 samples, transistor read) and an Icarus read | 115 | 20.2 | 1.1 | 10.7 | 17.7 | 14.8 |
| sram | bist_flow (bist and bist_reset under a second) | | 2.5 | | | 2.2 | 2.1 |
| sram | fault `half_decoder` (decoder bench) | 5 | 0.6 | 1.6 | 7.4 | 0.8 | 0.5 |
| sram | fault `narrow_wordline_pullup` (decoder bench) | 5 | 0.6 | 1.6 | 7.1 | 0.6 | 0.5 |
| sram | fault `long_sense_enable_driver` (model at ss) | 23 | 3.9 | 1.0 | 10.2 | 3.9 | 3.4 |
| column | read | 5 | 12.0 | 29.5 | 165 | 12.8 | 10.1 |
| column | drc, lvs, pex and the layout fault | | 0.1 | | | 0.2 | 0.1 |
| wl_driver | wordline bench, 16 extracted columns; drc, lvs, pex of the driver and the column | 5 | 2.7 | 22.5 | 61 | 2.2 | 2.1 |
| predecoder | predecoder bench; drc, lvs, pex | 5 | 0.6 | 1.6 | 12.5 | 0.5 | 0.5 |
| clock_gen | clock bench, 16 extracted columns; drc, lvs, pex of the generator and the column | 5 | 4.4 | 26.9 | 101 | 3.8 | 3.3 |
| sense_timer | sense-enable bench, 16 extracted columns; drc, lvs, pex of the timer and the column | 5 | 3.0 | 22.8 | 62 | 2.8 | 2.4 |
| out_latch | output-latch bench; drc, lvs, pex | 5 | 0.2 | 0.8 | 1.4 | 0.1 | 0.1 |
| all | `signoff`, make, xschem, Magic outside the checks, Python and the test scripts | | 1.1 | | | 2.1 | 1.7 |
| all | sampled | | 164.1 | | | 158.5 | 132.1 |

The pattern's six runs are nearly half the CPU time, and the whole-macro reads of the read bench, the column and the model a sixth.

### Cheaper runs

Each change below was kept only where every row that it reaches held its figure within 2%, and every count exactly, against the CI run on commit b56a4ed at every corner where that row is judged. The times are CPU seconds of single runs (user and system time from `/usr/bin/time`, or from the process sampler), made side by side on this machine while other simulations shared it, so they compare within a pair and are longer than on an idle machine. The CI run on commit 7005628, with every change below, gave every row within 1.0% of the run on b56a4ed and every count the same.

The timing invariants moved from the pattern bench to the read bench. The pattern measured the precharge gap and the write release at a truncation-error tolerance of 2, which made each of its six runs about half as long again as at the default. The read bench writes two words and reads three at its finer step control (100 ps cap, `trtol=1`), and now times both over its five cycles. Its figures below are from runs on the sources of this release without device bypass, against the pattern's in the CI run on b56a4ed, and bypass then moved them by at most 0.2% (below).

| Corner | Gap, pattern (ns) | Gap, read (ns) | Release, pattern (ns) | Release, read (ns) |
|---|---|---|---|---|
| tt | 0.2732 | 0.2743 (+0.4%) | 0.1985 | 0.1982 (-0.2%) |
| ss | 0.4398 | 0.4402 (+0.1%) | 0.3395 | 0.3413 (+0.5%) |
| ff | 0.1932 | 0.1925 (-0.4%) | 0.1283 | 0.1277 (-0.4%) |
| sf | 0.3443 | 0.3474 (+0.9%) | 0.3161 | 0.3140 (-0.7%) |
| fs | 0.2147 | 0.2158 (+0.5%) | 0.1057 | 0.1061 (+0.3%) |

The pattern now keeps only its counts (data errors, wordline errors and the two overlaps), at a relative tolerance of 2e-3. This release ran it at ngspice's default truncation-error tolerance with device bypass, which on the drawn periphery let ngspice cross a sense latch's decision in one step and read wrong words at ss; it runs at a truncation-error tolerance of 2 again, without bypass (design failure note Pattern errors at ss on the drawn periphery). Its counts were 0 at all five corners and at 200 MHz, as on b56a4ed, first with the default tolerance and bypass and then with the relative tolerance as well. The pattern at tt took 867 s at the default tolerance and 745 s with bypass, side by side. On a copy cut to 20 cycles, side by side, it took 274 s as it stands before the relative tolerance, 229 s with a relative tolerance of 2e-3 and 336 s with gear integration, all with the same counts.

`.option bypass=1` lets ngspice skip the evaluation of a device whose terminal voltages have not moved. It was first put in the harness of every whole-macro deck and compared side by side with the same sources without it.

| Row | Corners | Without bypass | With bypass |
|---|---|---|---|
| `read_access` (ns) | tt, ss, ff, sf, fs | 1.3535, 2.0286, 1.0773, 1.6679, 1.0923 | 1.3535, 2.0284, 1.0775, 1.6663, 1.0922 (at most 0.1%) |
| `bitline_split` (mV) | tt, ss, ff, sf, fs | 484.59, 414.06, 641.93, 482.94, 491.63 | 484.31, 413.77, 640.79, 485.65, 491.77 (at most 0.6%) |
| `precharge_before_wordline` (ns) | tt, ss, ff, sf, fs | 0.2743, 0.4402, 0.1925, 0.3474, 0.2158 | 0.2744, 0.4403, 0.1923, 0.3477, 0.2161 (at most 0.2%) |
| `write_to_precharge` (ns) | tt, ss, ff, sf, fs | 0.1982, 0.3413, 0.1277, 0.3140, 0.1061 | 0.1982, 0.3411, 0.1277, 0.3135, 0.1060 (at most 0.2%) |
| `read_errors`, `read_wordline` | tt, ss, ff, sf, fs | 0 | 0 |
| `column_split` (mV) | tt, ss, ff, sf, fs | 485.47, 416.26, 641.71, 486.15, 491.37 | 484.32, 412.36, 641.98, 486.68, 491.40 (at most 0.9%) |
| `model_read_access` (%) | tt, ss, ff, sf, fs | 0.78, 0.76, 0.35, 0.49, 0.62 | 0.77, 0.77, 0.33, 0.58, 0.62 (+18% at sf) |
| `write_power` (mW) | tt | 0.63864 | 0.63852 (0.02%) |
| `standby_leakage` (uA) | ff | 0.10926 | 0.10988 (+0.6%) |
| `standby_settled` (%) | ff | 2.70 | 3.18 (+18%) |
| `standby_clock_high` (uA) | ff | 0.18059 | 0.18158 (+0.5%) |
| `standby_clock_high_settled` (%) | ff | 2.10 | 2.17 (+3.3%) |

In runs that overlapped in time, the reads at tt, ss, ff, sf and fs took 110, 115, 102, 101 and 122 s without bypass and 94, 100, 93, 91 and 101 s with it. Bypass moved the standby settling figures and the model's access error by more than 2%. It stood in the pattern, power and read decks, the standby decks ran without it, and the model bench dropped it from its copy of the read. With the drawn periphery it was taken out of all three decks, because in the pattern at ss it doubled the wrong reads that the coarse step made (112 wrong bits against 64), and it has not been compared again at the pattern's present step control.

The faults `half_decoder` and `narrow_wordline_pullup` each reran the whole-macro read at five corners. They are now aimed at the decoder bench (`benches/decoder.sp`), which holds the clock generator, the sense timer, the address latches and the row decoder, with the access devices of 16 columns and the extracted wordline wiring of 16 columns on every wordline, and makes two accesses, word 5 and then word 10, which flip every address bit. Its rows count the accesses whose addressed wordline is not the only one above 0.45 V (`decoder_wordline`) and time PHI2 at half swing to the highest of the 16 wordlines at half swing (`wordline_delay`, at most the timing budget's 0.4 ns). A wordline that never reaches half swing is charged the whole clock phase, so the figure always prints. The same measure on a copy of the whole-macro read gave 0.2288 ns at tt and 0.3574 ns at ss against the decoder bench's 0.2296 and 0.3581 ns. Before the faults left the read, both were run on the new rows with a trial configuration.

| Corner | Errors, delay (ns) | `half_decoder` | `narrow_wordline_pullup` |
|---|---|---|---|
| tt | 0, 0.2296 | 2, 0.2294 | 0, 1.383 |
| ss | 0, 0.3581 | 2, 0.3580 | 0, 2.356 |
| ff | 0, 0.1779 | 2, 0.1778 | 0, 0.966 |
| sf | 0, 0.2913 | 2, 0.2912 | 0, 1.822 |
| fs | 0, 0.1791 | 2, 0.1791 | 0, 1.051 |

`half_decoder` raises exactly one wordline at each access, WL13 for word 5 and WL2 for word 10, so it is caught by the wrong line and not by a count of lines. A decoder run takes 2 to 3 s against about 100 s for a whole-macro read. The whole-macro rows `read_wordline` and `bitline_split` still judge the read at every corner.

The sense-offset bisection now takes 10 steps from its 120 mV bracket, to 0.12 mV, in place of 14, and each of its transients is capped at 10 ps in place of 2 ps. With 10 steps at 2 ps the 30 samples at tt gave a sigma of 5.69093 mV against 5.69191 mV with 14 steps, at 3.24 s a run against 3.58 s. The 10 ps cap then gave the same 5.69093 mV at tt and 5.4521 mV at ss, against 5.4604 mV with 14 steps at 2 ps, at 2.30 s a run. The model's offset samples use the same deck, and its offset budgets moved by at most 0.9%.

The model fault `long_sense_enable_driver` has been judged since commit b56a4ed on the project's row `model_access_slow`, the model's access at ss alone, where it crossed the limit (5.028 ns), while `model_access` keeps every corner.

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

Until commit 7005628 the pattern bench capped its step at 0.5 ns and set `trtol` to 2, for the gap from precharge off to the first wordline, which was then its only figure that is not a count. That gap is now timed on the read bench (under Cheaper runs above). From commit 7005628 until the periphery was drawn the pattern ran at the default `trtol`, and since then at 2 again, because the default let a sense latch decide within one step (design failure note Pattern errors at ss on the drawn periphery). The comparison below was made at ff at 200 MHz on the circuits of commit bbc8266, with KLU, and every run gave 0 errors and no overlaps.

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

The power bench keeps its 0.5 ns cap and the default tolerance, and ran with device bypass from commit 7005628 until the periphery was drawn. At tt on the sources of commit eb0a437 it gave 0.6288 mW against 0.6280 mW with a 10 ps cap (+0.1%, 241 s against 1595 s), and 0.6272 mW with `trtol=2` (351 s). The standby bench caps its step at 2 ns, and a copy with a 0.5 ns cap gave both of its windows within 0.1% at ff in twice the time. The write and bitcell benches were not compared.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem` | leaf cells as xschem schematics |
| `spice` | column, row decoder and macro netlists, typed out by `scripts/gen_array.tcl` |
| `benches` | ngspice decks, among them the short row-decoder bench, their input sources typed out by `scripts/gen_stimulus.tcl`, the model's block run typed out by `scripts/gen_model.tcl`, and the model bench `benches/model.tcl` |
| `measure` | read-SNM and write-trip measurements in Python |
| `layout` | Magic scripts of the drawn blocks and their shared paint helpers |
| `model` | real-number SystemVerilog model of the macro and its read testbench |
| `rtl` | March C- self-test controller |
| `tb` | the controller's testbench, reset test and their runner |
| `flow` | the controller's OpenROAD flow settings, constraints and run script |
| `signoff` | sign-off configurations of the macro and of each drawn block, the project's copy of the corners, the specification's locked limits and the pending list |
| `trials` | configurations outside CI for the passives crossing, the hold sweep, the cycle and clock sweeps and the read power |
| `scripts` | generators of the array netlists, stimulus and model block run, the plot and figure-table scripts of the datasheet, and the CPU sampler and table of the run-time notes |
| `tests` | unit tests of the measurements, the planted faults and the model's typical parameters |
| `doc` | datasheet, controller reference, design review, notes on corners and standby leakage, notes on design failures, and the plots |

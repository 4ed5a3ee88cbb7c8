Design review
=============

The plan was broken by working concrete cases through it before any circuit was drawn. Each finding below changed the plan, and the last column names the run in this project that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The predecoder was a bare NAND2 decoder whose selected output is low, while the wordline NAND3 wants active-high inputs. A read of word 5 raised nine wordlines and missed word 5.
     - high
     - NAND2 and inverter, active-high outputs, and the active level of every control port is stated.
     - ``pattern_typical`` row; ``pattern.wordline_overlap_ns``
   * - 2
     - An address that met the latch setup at the fall of PHI1 settled in the predecoder after PHI2 had risen at ss, so the previous row opened with the new one.
     - high
     - The input latches close one gate after CLK rises, and the CLK-to-PHI2 delay exceeds the latch D-to-Q delay less setup, plus the predecode delay and 0.1 ns.
     - pattern bench, inputs changed at the setup edge; ``wordline_overlap`` row
   * - 3
     - Latches gated by PHI1 alone stayed open 0.5 ns after CLK rose, so inputs launched from a flop on the same edge leaked into the access.
     - medium
     - LATCH is CLK low and PHI1 high.
     - pattern bench, inputs changed at the hold edge
   * - 4
     - The access budget used optimistic stage delays. With kit fanout-of-four figures at ss the claimed 2.5 ns became 3.2 to 4.1 ns.
     - high
     - Budget rebuilt from kit figures at ss and 1.62 V, 3.4 ns against 4.0 ns.
     - ``read_access`` row at every corner
   * - 5
     - The error budget had no term for the weakest cell's read current, about 30% below nominal for the 4.5 sigma cell of 256.
     - high
     - Cell-current term added, random terms in root sum of squares, 200 mV nominal split as the design target.
     - read bench with 30 mismatch samples at sf on the extracted column (``make weakest-cell``), outside CI, recorded in the notes on corners and the weakest cell
   * - 6
     - With the isolation devices on SAE alone, a write held a latch node at mid-rail for the whole access phase, so its output inverter drew crowbar current and ``out`` toggled.
     - medium
     - ISO is SAE or WEN, on its own sense-amplifier port.
     - ``write_power`` row; ``drive_overlap`` row
   * - 7
     - Cells powered up by a ramp sit at their trip point and draw crowbar current until written, which swamps power and standby figures.
     - medium
     - Power and standby benches measure only after every word has been written and one read.
     - ``write_power`` and ``standby_leakage`` rows
   * - 8
     - The invariant figures had no rows, so an early wordline at fs could never fail CI, and a half-swing threshold reported too much margin.
     - medium
     - Invariant rows of the project's own, measured at VDD - 0.6 V on PCHB and 0.45 V on the wordlines, printing 0 where no overlap is found.
     - ``precharge_before_wordline``, ``wordline_overlap`` and ``drive_overlap`` rows
   * - 9
     - A drawn column judged only in a configuration of kind models would never be held to DRC, LVS or extraction.
     - high
     - The drawn column gets a configuration of kind analog with one row on the column alone.
     - ``signoff/column.toml`` (drc, lvs, pex and the ``column_split`` row)
   * - 10
     - A sigma from 30 samples can read 1.21 times low at 90% confidence, so a measured 15 mV allows 18 mV.
     - low
     - 10 mV design target for the offset sigma.
     - ``sense_offset_sigma`` row, compared with the 10 mV design target at every corner in the datasheet, under Sense offset
   * - 11
     - The CI run time was not tallied, and whole-macro transients dominate it.
     - medium
     - Tally kept in the README, ss pattern run timed first, circuit faults aimed at the read rows.
     - CI run time in the README
   * - 12
     - The leakage budget aimed at the cell's NMOS, while its off pull-up and the periphery leak more.
     - low
     - Periphery budget of 0.5 uA, pull-up length as the first lever, wordline-driver PMOS lengthened or stacked.
     - ``cell_leakage`` row at ff; ``standby_leakage`` at ff, with the attempts recorded in the standby leakage notes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A row decoder whose second predecoder sees A[2] on both inputs reaches only eight wordlines. A checkerboard depends only on address parity, so it still reads back with no error, and no two wordlines overlap.
     - high
     - The pattern bench counts an error for every access in which the wordline named by the applied address is not the only one that rises.
     - ``pattern.errors`` and ``read.wordline_errors``; planted fault ``half_decoder``, which gave 32 wordline errors and no data error in a pattern run at tt, and 5 wordline errors and no data error in a read run at tt, so the fault is now aimed at the ``read_wordline`` row
   * - 14
     - With a 120 mV split and a 15 mV offset sigma, the systematic terms (30 mV) and six sigma of the random terms (103 mV) leave the split 13 mV short, so sense enable may fire before the split exceeds the offset budget.
     - medium
     - The specification's 120 mV row stays, and a row of the project's own holds the split to at least 150 mV at every corner.
     - ``split_over_offset_budget`` row

Review of the layout, model and controller plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The controller's testbench planted memory faults with ``force`` on the model's array, which Icarus refuses for a word of a variable array and which can't model a transition or coupling fault. The testbench also had no parameter file, so every read returned an unknown word and a clean memory failed.
     - high
     - Memory faults are planted by rewriting array bits from a process of the testbench just after the model's write, and the model reads a typical parameter set kept in ``tests/cases/``.
     - ``bist_bench`` (every planted memory fault reported at its address), ``bist_reset``, and the logic fault ``down_elements_upwards``, caught by ``bist_bench``
   * - B2
     - A configuration of the column that stood on limits of its own could have its split row eased.
     - medium
     - The column's corners and split row are locked, and ``signoff/column.toml`` includes them.
     - ``signoff run signoff/column.toml`` (lock, drc, lvs, pex and the ``column_split`` row)
   * - B3
     - A model fault that fired SAE from PHI2 ahead of the chain put SAE ahead of the wordline at ss, so the model's split went negative and the transistor read found no Q edge. The model bench then failed instead of catching the fault.
     - medium
     - The model fault must leave both reads resolving. A Q buffer at ten times its length slowed the read at ss only to 3.34 ns, under the 4.0 ns row, so the fault is the SAE driver of the sense timer drawn at ten times its length, which gives 4.925 ns in the model and 4.897 ns on the transistors at ss, both reads resolving (fault run of the CI run of 2026-12-25 on commit 715f524).
     - fault ``long_sense_enable_driver``, caught by the project's ``model_access_slow`` row, ``model.access_ns`` at ss, while ``model_access`` holds the same figure at every corner
   * - B4
     - With the model, the drawn column and the model fault, CI holds about 33 whole-macro transients, 160 to 280 CPU-minutes, and a critical path of 22 to 32 minutes when the two configurations run in turn.
     - medium
     - The two configurations run side by side, the transient benches solve with KLU, the read and pattern benches tighten the truncation-error tolerance in place of shorter step caps, which keeps their figures within 1.5% of a 10 ps reference, and the half-decoder fault reruns five reads instead of a pattern run.
     - CI wall time and CPU-minutes in the README
   * - B5
     - The standby budget gave the periphery 0.5 uA, while 21 input latches alone leak 0.26 uA at ff, which leaves 3.9 nA a cell and not 5.9.
     - low (stretch row)
     - Periphery budget of 1 uA and 3.9 nA a cell. Periphery PMOS that are off in standby use longer channels or ``pfet_01v8_hvt``, and the cell keeps ``pfet_01v8`` with a long pull-up.
     - ``cell_leakage`` row at ff; ``standby_leakage`` at ff

Review of the drawn macro plan
------------------------------

Rows C1 to C4 of this review concern the periphery's layout and the macro's assembly. The five periphery blocks are drawn, and C1 and C4 are covered by their runs. C2 and C3 are covered only once the macro is assembled from the drawn blocks, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``narrow_wordline_pullup`` and ``long_sense_enable_driver`` patched only the xschem sources of ``wl_driver`` and ``sense_timer``. Once those blocks are listed with a layout, every run simulates their extraction, so an unchanged layout keeps the fault out of the circuit, and a match against the patched schematic fails, which is no catch.
     - high
     - Each fault patches the schematic and the layout script alike and its build rebuilds both. The sense timer's SAE driver is drawn from its gate length, so that the tenfold length still extracts and matches, and the wordline driver's pull-up from its finger count.
     - both faults caught in CI on the extracted blocks, ``wordline_delay`` and ``model_access_slow``, in the CI run named in the README
   * - C2
     - A 12 by 12 um bottom-left corner had to hold two predecoders, most of the clock generator and sense timer (about 180 um of device width, over 210 um2 at the kit's densest cells) and five latches of 15 um2, so the 9,000 um2 area failed at 9,160 to 9,500 um2.
     - medium
     - The clock generator and sense timer are drawn 21.4 um tall to sit beside the column periphery, with their drivers at the right edge where their lines start. The area row of the project's own at 10,000 um2 belongs to the assembled macro.
     - not covered yet, ``sram16x16.area_um2`` in the macro's configuration once it is assembled
   * - C3
     - LATCH, PHI2, the predecoded lines and the latched address keep estimated capacitors in the SPICE levels, and the assembled macro's LVS compares the layout with those levels, where signoff fails any ideal element.
     - medium
     - The estimates that a drawn block's extraction now carries (wordlines, PCHB, WEN, ISO, SAE) have left the SPICE levels. The rest are to be kept out of the netlist that LVS reads.
     - not covered yet, the LVS of the assembled macro
   * - C4
     - A block's configuration that lists only that block simulates the column from its schematic, which holds no wire loads, so the wordline loses 16 x 2.2 fF and a driver about 30% over its 0.4 ns stage could pass.
     - medium
     - The configurations of the wordline driver, clock generator and sense timer list the drawn column too, and their benches load the lines with 16 extracted columns.
     - the rows of ``signoff/wl_driver.toml``, ``signoff/clock_gen.toml`` and ``signoff/sense_timer.toml`` at every corner
   * - C5
     - Timed at half swing of WEN, the release of the write drivers could pass with 0.05 ns to spare while precharge and write driver still conducted together, because at ff WEN needs 40 to 55 ps more to fall from 0.99 V to 0.45 V, where the write pull-downs stop.
     - medium
     - WEN is timed through 0.45 V, as the wordlines are, against PCHB through VDD - 0.6 V. The PHI2 delay chain of the clock generator was slowed on the edges that start the precharge, because the measure first read -0.086 to -0.143 ns (design failure note Precharge on before the write drivers let go).
     - ``write_to_precharge`` row on ``read.write_to_precharge_ns`` at every corner, in the CI run named in the datasheet

Review of the run-time levers
-----------------------------

Rows E1 to E4 concern the runs of CI, which had to come to 90 CPU-minutes held to two cores before the periphery is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``half_decoder`` feeds A2 to both inputs of the second predecoder, so every address raises exactly one wordline, the wrong one (address 5 raises WL13). A decoder bench that only counted wordlines above 0.45 V would pass it, and a PHI2-to-wordline figure timed on the addressed wordline would fail to measure.
     - high
     - The decoder bench counts the accesses whose addressed wordline is not the only one above 0.45 V, and times PHI2 to the highest of the 16 wordlines, charging a wordline that never reaches half swing the whole clock phase. Both faults were run on the new rows before they left the whole-macro read, and ``read_wordline`` and ``bitline_split`` still judge the read.
     - ``decoder_wordline`` and ``wordline_delay`` at every corner, with ``half_decoder`` and ``narrow_wordline_pullup`` aimed at them, in the CI run named in the README
   * - E2
     - A short bench of the drawn column with the other columns lumped reads the split 3 to 11% high, as the model's block run does.
     - high
     - The column's configuration keeps the whole-macro read, and a short bench stands in for the whole macro only where it gives the same figure within 2%. The decoder bench's PHI2-to-wordline delay was compared with the same measure on a copy of the whole-macro read: 0.2296 ns against 0.2288 ns at tt and 0.3581 ns against 0.3574 ns at ss.
     - ``column_split`` in ``signoff/column.toml``
   * - E3
     - Levers sized in summed wall minutes count the waiting of runs that share two cores, and a decoder bench that walks all 16 addresses in many runs can cost more than the reads it replaces.
     - medium
     - Every run's CPU time is sampled from the process table during a two-core CI run (``scripts/cpu_sample.tcl``, tabulated by ``scripts/cpu_table.tcl``). The decoder bench makes two accesses, word 5 and word 10, which flip every address bit and which ``half_decoder`` sends to WL13 and WL2.
     - the two-core CI runs in the README, before and after
   * - E4
     - Device bypass set through ``[spice] options`` would also reach the 550 mismatch runs, and compared only on read, pattern and model at tt and ss it would leave the power, standby and precharge-gap figures unseen, though they are made of the very currents and edges that bypass may skip.
     - medium
     - Bypass was compared side by side on every row that it reaches, at every corner where the row is judged. It moved the standby settling figures and the model's access error by more than 2%, so ``.option bypass=1`` stands in the pattern, power and read decks alone, whose counts it left exact and whose figures it moved by at most 0.9%, and the model bench drops it from its copy of the read. On the drawn periphery it was taken out of those decks too, because in the pattern at ss it doubled the wrong reads that the pattern's coarse step then made (design failure note Pattern errors at ss on the drawn periphery).
     - side-by-side pairs in the README under Run time

Findings on the drawn periphery
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The power bench skipped words 8 to 15 and the latches' junctions and wiring, and a flipping cell drained its bitline before WEN rose.
     - medium
     - Every word written, latches extracted, WEN from PHI2_EARLY.
     - ``write_power``, ``precharge_before_write``
   * - F2
     - The datasheet claimed 20% margin on the CLK low time, but 2.0 ns fails at ss on the drawn blocks, and named no write-power workload.
     - medium
     - Low-time margin withdrawn, workload named.
     - datasheet, Clock and Power

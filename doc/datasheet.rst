wolken-bank datasheet
=====================

wolken-bank is a 16-word by 16-bit synchronous single-port SRAM macro on SKY130 for supplies of 1.62 to 1.98 V and temperatures of -40 to 105 C. A rising edge of CLK starts an access that writes or reads one word, and Q holds the last word read until the next read. The bitlines are sensed by an isolated latch-type sense amplifier, fired by a sense enable that an inverter chain delays from the access phase. There is no trim, and every offset figure is untrimmed.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock, the rising edge starts an access
   * - WE
     - in
     - write enable, high for a write, captured with A and D
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - Q[15:0]
     - out
     - read data, held from one read to the next and through writes, rated for four ``sky130_fd_sc_hd__inv_1`` loads
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operation
---------

While CLK is low the bitlines are precharged to VDD and the input latches are transparent, so the address is decoded ahead of the access. The rising edge of CLK closes the latches and ends the precharge, and after a non-overlap gap PHI2 raises the addressed wordline. In a read, SAE fires the 16 sense amplifiers once the bitline split has grown past the offset budget, and the output latches take the new word. In a write, the write drivers turn on from PHI2 ahead of its buffers, once the precharge is off and before the wordline rises, and drive the bitlines until just before the wordline falls, while the sense amplifiers stay isolated. The falling edge of CLK ends PHI2 and the wordline before the next precharge starts and the latches open again.

.. code-block:: text

   CLK     ____/~~~~~~~~~~~~~~~~~~~~\____________________/~~~~~~~~
   A, WE, D ==X=======valid=======X======================X==next==
                <-setup->|<-hold->
   PCHB    ~~~~~\_____________________________/~~~~~~~~~~~~~~~~~~~~
   PHI2    _________/~~~~~~~~~~~~~~~~~~~~~\_________________________
   WL      __________/~~~~~~~~~~~~~~~~~~~~~\________________________
   SAE     _____________/~~~~~~~~~~~~~~~~~~\________________________
   Q       ==old===========X=====new word==========================
                |<-- read access -->|

Pin rules
---------

A, WE and D must be stable from 0.5 ns before the rising edge of CLK to 0.3 ns after it, at the pins. The pattern bench changes the inputs at exactly these times, every address bit, WE and data bit meeting both edges, and writes and reads the checkerboard and its inverse without error at all five corners (``pattern_typical`` and ``pattern`` in the table of figures). The bench places its edges by the delay of its ``sky130_fd_sc_hd__buf_2`` drivers at tt (0.13 ns), so at the slow corners the applied setup is a little shorter and the applied hold a little longer than these figures.

The input latches close when LATCH falls, one NMOS after the clock buffers, and LATCH crosses half swing 0.252 ns after CLK at ss and 0.166 ns at ff. The hold bench (``make hold-sweep``, outside CI) writes and reads two words with A, WE and D changing a set time after each rising edge, and sweeps that time in steps of 25 ps at ss and ff. A falling input is the first to get through, and it is timed at the pin from CLK at half swing to A0 at half swing. The hold margin is the 0.3 ns of this datasheet less the least hold at the pins that still passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least passing hold at the pins (ns)
     - First failing hold at the pins (ns)
     - LATCH fall after CLK (ns)
     - Hold margin (ns)
   * - ss
     - 0.227
     - 0.202
     - 0.252
     - 0.073
   * - ff
     - 0.165
     - 0.140
     - 0.166
     - 0.135

These figures come from ``make hold-sweep`` on the circuits of commit 1946c40, run before they were committed. A failing hold raises the wordline of the next address in the cycle before it, so every read of that bench fails (32 wrong bits and 4 wrong wordlines).

The standby row of the specification is measured with CLK stopped low, which is the state this macro is meant to be left in: the bitlines are precharged and no wordline is up. CLK may also be stopped high after an access. The wordline and sense enable of the last access then stay up, and the macro draws 0.207 uA at ff and 105 C against 0.133 uA with CLK low (bench ``standby_high``, row ``standby_clock_high``, in the CI run of 2026-12-27 on commit 14c166d). Q holds its word with CLK at either level.

Clock
-----

The macro is rated for a cycle time of at least 4.5 ns (222 MHz), with CLK high for at least 1.25 ns and low for at least 2.25 ns. The low time sets the cycle, because the bitlines must be precharged and the next address decoded while CLK is low. A clock of 4.5 ns at 50% duty meets the low time exactly, so a clock with duty error needs a longer period.

The ratings were set by adding 20%, rounded up, to the shortest times with which the pattern bench still wrote and read the checkerboard and its inverse without error at ss and sf on the schematic periphery (the sweep table below), to cover mismatch, the resistance that the extraction leaves out and the step of the sweep. On the drawn blocks that margin holds for the high time but not for the low time. At ss, with a 4.5 ns period and A, WE and D changing at the pins 0.5 ns before and 0.3 ns after each rising edge, a CLK low time of 2.0 ns fails, so the 2.25 ns rating has less than 20% margin there. The points below were each run once on the circuits of commit 143a3c3, without mismatch (``signoff sim trials/cycle.toml pattern --corner C --at period_ns=4.5 --at high_ns=H``, outside CI). A point passes when the pattern's data errors, wordline errors and both overlaps are all zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK high (ns)
     - CLK low (ns)
     - Result
   * - ss
     - 2.25
     - 2.25
     - pass
   * - ss
     - 2.4
     - 2.1
     - pass
   * - ss
     - 2.5
     - 2.0
     - 256 wrong bits, 60 wrong wordlines, two wordlines up together for 29.0 ns
   * - ss
     - 1.25
     - 3.25
     - pass
   * - ss
     - 1.04
     - 3.46
     - pass
   * - sf
     - 2.25
     - 2.25
     - pass
   * - sf
     - 2.7
     - 1.8
     - pass

The high time less 20% (1.04 ns) passes at ss, and the low time less 20% (1.8 ns) passes at sf, but at ss a low time 11% under the rating fails.

``make cycle-sweep`` runs the pattern at 50% duty over a range of periods, and ``make clock-sweep`` holds the period at 5 ns and moves the high time, with the other phase at 3.25 ns or more (both outside CI). The table below is the schematic periphery's, from the sweeps made before the periphery was drawn.

.. list-table::
   :header-rows: 1

   * - CLK
     - ss
     - sf
   * - Period 6, 5, 4.5, 4, 3.75 and 3.5 ns
     - pass
     - pass
   * - Period 3.25 ns
     - 56 wrong bits
     - pass
   * - Period 3.0 and 2.75 ns
     - 256 wrong bits
     - pass
   * - Period 2.5 ns
     - 256 wrong bits, 60 wrong wordlines, two wordlines up together for 10.07 ns
     - 256 wrong bits
   * - High 0.5 ns, low 4.5 ns
     - 256 wrong bits, 64 wrong wordlines
     - 256 wrong bits
   * - High 0.75 ns, low 4.25 ns
     - 256 wrong bits
     - pass
   * - High 1.0 to 1.75 ns, low 4.0 to 3.25 ns
     - pass
     - pass
   * - High 3.25 ns, low 1.75 ns
     - pass
     - pass
   * - High 3.5 ns, low 1.5 ns
     - 256 wrong bits
     - pass
   * - High 3.75 ns, low 1.25 ns
     - 256 wrong bits, 60 wrong wordlines, two wordlines up together for 15.08 ns
     - 256 wrong bits
   * - High 4.0 ns, low 1.0 ns
     - 256 wrong bits, 60 wrong wordlines
     - 256 wrong bits, 60 wrong wordlines

With too short a low time, Q keeps the word of the read before. With too short a high time, about half the bits of most reads are wrong, which fits writes that end before the cells have flipped, because the write drivers are on only while PHI2 is high. The sense enable never overlapped a write. These runs were made on the circuits of commit b56a4ed with the pattern deck of commit 7005628 before its relative tolerance of 2e-3 was set, one thread a run, and took about 290 CPU-minutes for their 42 runs on a machine shared with other simulations. The 4.5 ns period was run on its own at ss and sf and passed. That deck ran at the default truncation-error tolerance, which on the drawn periphery was found to cross a sense latch's decision in one step and read wrong words at ss (design failure note Pattern errors at ss on the drawn periphery), so a wrong read at the shortest passing times of that table may be the simulator's rather than the circuit's, and the high-time rating errs long; the low-time rating does not, as the runs on the drawn blocks above show. The sweeps have not been run on the drawn periphery or at the pattern's present step control, while the pattern at 200 MHz, a 5 ns cycle, passed at every corner on the drawn periphery at the present step control (runs outside CI; CI judges it at tt).

Figures
-------

Every row of ``signoff/sram.toml`` and ``signoff/column.toml`` is listed below with its figure at each corner and where the figure comes from. The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C). "Transistors, extracted blocks" means a whole-macro run in which the column, wordline drivers, predecoders, clock generator, sense timer and output latches are the extractions of the drawn blocks and the 21 input latches the extraction of the kit's layout, capacitance only, while the wires that no drawn block carries keep estimated loads. A row at one corner is one that the specification gives there, and the controller's rows are judged once, because the logic runs at zero delay and its flow times its own slow and fast corners.

.. include:: figures.rst

The limits are those of the specification, except the project's own rows ``precharge_before_wordline``, ``precharge_before_write``, ``write_to_precharge``, ``wordline_overlap``, ``drive_overlap``, ``read_errors``, ``read_wordline``, ``decoder_wordline``, ``wordline_delay``, ``split_over_offset_budget``, ``model_access``, ``model_access_slow``, ``model_split``, ``cell_leakage``, ``standby_settled``, ``standby_clock_high`` and ``standby_clock_high_settled``. The standby row and the 200 MHz pattern are stretch rows.

Read access
-----------

.. image:: datasheet_read.png

The plot shows the read of word 10 after word 5 at tt on the extracted column (``make datasheet-plots`` on the sources of commit 715f524). Access is timed from CLK at half swing to the last crossing of Q through half swing, with four inverter loads on each Q. The timing budget gave 3.4 ns at the slowest corner, and the read bench gives 2.213 ns at ss and 1.795 ns at sf against the 4.0 ns limit (the CI run of 2026-12-27 on commit 14c166d).

The read bench caps its time step at 100 ps and sets ngspice's truncation-error tolerance to 1, which puts its access and split within 0.4% and 1.5% of a run with a 10 ps cap at tt, and within 0.2% and 1.2% at ss. Until commit 08f2a6d the bench used the 100 ps cap with the default tolerance, which gave the access 2 to 4% long and the split 13% high, and showed Q ringing to 1.96 V after its rising edge. Since commit 7005628 the read also skips devices whose terminals have not moved (ngspice's bypass), which moved its access by at most 0.1% and its split by at most 0.6%. The comparisons are in the README under Run time.

Model
-----

The real-number model ``model/sram16x16.sv`` has the macro's pins and computes a read as the circuit does:

.. code-block:: text

   t_access  = t_clk_phi2 + t_phi2_sae + t_resolve + t_out
   split     = slope * (t_phi2_sae - t_phi2_wl)
   t_resolve = tau * ln(vdd / 2 / (split - budget))
   budget    = |offset mean| + 6 * offset sigma + 30 mV

A read whose split does not exceed the offset budget returns an unknown word, and a split beyond half the supply resolves with no delay. The budget is the error budget's: six sigma of the sense amplifier's offset and 30 mV of kickback, leakage and precharge imbalance. The parameters of one corner are read from a text file named by the plusarg ``+sram_parameters``. The ``model`` bench makes them at each corner from one block run, in which the clock generator drives its real load, the wordline driver drives 16 cells and the drawn column, and the sense timer drives 16 sense amplifiers and output latches with four inverter loads on each Q, and from the offset deck, run with mismatch off and on 20 mismatch samples of fixed seeds (101 to 120) that the sense-offset row does not use. The output delay ``t_out`` is the block run's SAE-to-Q delay less the regeneration for its split against the offset of the run with mismatch off, because the block run's latch has that offset, so the model's read is the circuit's nominal read plus the extra regeneration that the budget costs. The wiring of the 15 columns that the block run does not hold is summed from the drawn column's extraction. The bench then runs the model's read in Icarus and the same read on the transistors.

The table gives the model bench's figures at each corner in the CI run of 2026-12-27 on commit 14c166d. The error is that of the model's access against the transistors' access, and the transistors' figures are those of the model bench's copy of the read, which runs, as the read bench now does, without device bypass.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset mean (mV)
     - Offset sigma, 20 samples (mV)
     - Offset budget (mV)
     - Model access (ns)
     - Transistor access (ns)
     - Error (%)
     - Model split (mV)
     - Transistor split (mV)
   * - tt
     - 2.092
     - 6.490
     - 71.03
     - 1.441
     - 1.435
     - 0.42
     - 713
     - 693
   * - ss
     - 1.600
     - 6.387
     - 69.92
     - 2.216
     - 2.213
     - 0.13
     - 828
     - 754
   * - ff
     - 2.520
     - 6.672
     - 72.55
     - 1.146
     - 1.144
     - 0.20
     - 992
     - 972
   * - sf
     - 2.010
     - 6.401
     - 70.42
     - 1.805
     - 1.795
     - 0.56
     - 728
     - 710
   * - fs
     - 2.139
     - 6.865
     - 73.33
     - 1.142
     - 1.136
     - 0.49
     - 699
     - 686

The access error is at most 0.56% against the 15% of ``model_read_access``, and the model's access is the longer at every corner, by the budget's extra regeneration. The offset sigma of the 20 samples is 6.39 to 6.87 mV, above the 5.42 to 5.86 mV of the 30 samples of the sense-offset row, so the budget of 70 to 74 mV leaves the transistors' split 613 to 899 mV above it. The model's split, which is the drawn column's split at SAE in the block run, is 2 to 10% above that of the whole-macro read, most at ss. Where the difference arises was not traced further. The split sets only the latch's resolution, a few tens of picoseconds of the access, which is why the access error stays small.

Sense offset
------------

.. image:: datasheet_offset.png

The offset sigma of 30 fixed-seed mismatch samples is 5.42 mV (ss) to 5.86 mV (fs) at the five corners (the CI run of 2026-12-27 on commit 14c166d), against the 15 mV limit and the 10 mV design target of the error budget. The target allows for a sigma from 30 samples being up to 1.21 times low at 90% confidence, and the greatest figure times 1.21 is 7.09 mV, under 10 mV. The histogram is from ``make datasheet-plots`` on the sources of commit 715f524, whose sense amplifier schematic is unchanged since, and its sigmas are within 0.02 mV of these. The bisection has taken 10 steps of a 10 ps transient since commit 7005628, against 14 steps of 2 ps before, which moved the sigmas by at most 0.013 mV.

Read stability and write margin
-------------------------------

.. image:: datasheet_butterfly.png

The butterfly curve is that of the nominal cell at tt, whose read noise margin is 326 mV (``make datasheet-plots`` on the sources of commit 715f524). Under mismatch the rows take the mean less three sigma of 30 samples, whose least figure is 146 mV at sf against 80 mV. The write trip, mean less three sigma, is at least 543 mV (ss) against 250 mV (the CI run of 2026-12-27 on commit 14c166d).

Weakest cell
------------

The error budget adds the random terms at six sigma in root sum of squares, 6 x sqrt(10^2 + 14^2) = 103 mV for a 10 mV offset sigma and a cell-current sigma of 7% of a 200 mV split, and adds 30 mV of systematic terms linearly, so a nominal split of 133 mV closes it. A read of 30 mismatch samples at sf on the drawn periphery and column, every device of the macro with its own draw (``make weakest-cell``, outside CI, run on 2026-12-26 on commit df5a4d4, recorded in the design notes under Corners, crossings and the weakest cell), gave a least split of 552 mV against 708 mV without mismatch, no read error, and a worst access of 1.808 ns. It was not repeated after the write drivers were moved to PHI2_EARLY, which left the read path's split within 0.3% at sf. The split varied by 8.7% (62 mV) from one read to the next, more than the budget's 7%, and 2.9% of it is common to all columns of a sample. Six sigma of the measured 62 mV with the 60 mV six-sigma offset term in root sum of squares, and the 30 mV of systematic terms, ask 6 x sqrt(10^2 + 62^2) + 30 = 407 mV of the nominal 710 mV at sf (the CI run of 2026-12-27 on commit 14c166d). The same sum at ss, where the spread was not sampled, with 8.7% of its 754 mV split, asks 434 mV. The run before the periphery was drawn, on earlier circuits and with the read bench's old step, gave a least split of 347 mV against 513 mV and a spread of 10.9%; the split is larger now because the drawn sense timer fires SAE later against the wordline.

Power
-----

At 100 MHz and tt the macro draws 0.661 mW while zeros are written to every word in address order and then ones and zeros again, averaged over the 32 writes of ones and then zeros, each of which flips all 16 bits of its word, with A, WE and D changing 0.3 ns after each rising edge (row ``write_power``, in the CI run named in the table of figures). Writing 0000 and FFFF in turn to one word draws more, because D and its 16 latches then switch in every write: 0.743 mW at tt, above the specification's 0.7 mW (a copy of the power deck with that workload, run once outside CI on the circuits of commit 143a3c3). The macro drew 0.743 mW reading words 0 and 1 in turn after the checkerboard, so that every Q bit flips on every read, with D held (``make read-power``, outside CI, on the circuits of commit b56a4ed, with the schematic periphery; not repeated on the drawn blocks, on which the write power rose by 2.9%). The read figure includes the 64 inverter loads on Q. When D follows the data of each word read, the input latches add their switching, and a copy of the read-power deck made that way gave 0.826 mW.

Standby
-------

With the clock stopped low the macro draws 0.133 uA at ff, 1.98 V and 105 C, averaged 1.9 to 2.0 us after the last access, and 1.4% more averaged 0.9 to 1.0 us after it, against the 5% of the project's row ``standby_settled`` (the CI run of 2026-12-27 on commit 14c166d). With the clock stopped high after a read it draws 0.207 uA, settled within 0.3%, against the project's row ``standby_clock_high`` at the same 2 uA. Both are higher than on the schematic periphery (0.109 and 0.181 uA in the CI run on commit 7005628), because the clock generator and the sense timer, recentred on their drawn wiring, have wider devices (design failure note Late sense enable on the drawn periphery). Before the repairs of this release a clock held high drew 8.92 uA, because the selected wordline, SAE and the precharge's release leave PMOS at minimum length off with the full supply across them. Those devices are now ``pfet_01v8_hvt`` (design failure note Standby current with the clock stopped high). The stretch row of 2 uA is met. The bench averaged 40 to 60 ns after the last access until then, which gave 0.201 uA while the current was still falling. The first two attempts, the cell's pull-up length and longer output pull-ups in the sense amplifier, left 5.55 uA. The third put the PMOS of the clock generator and the sense timer that are off in standby on ``pfet_01v8_hvt`` at 1.5 times their width and brought the macro to 0.20 uA, at a cost of 0.034 ns of read access at ss and 0.024 mW at tt. The fifth, which is the design, widened the stages that drive those devices and took the access cost back to 0.018 ns. Of what was left on the schematic periphery, 132 nA was in the 16 columns and 33 nA of that in the 256 cells. The attempts and the share of each block are given in the design notes under Standby leakage.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``narrow_wordline_pullup``
     - wordline driver pull-up drawn with two fingers where four were meant, in the schematic and the layout
     - ``wordline_delay`` (PHI2 to the highest wordline over 0.4 ns on the decoder bench)
   * - ``half_decoder``
     - the second predecoder gets A2 on both inputs, so every address raises one wordline, not always its own
     - ``decoder_wordline`` (accesses of the decoder bench with a wrong wordline)
   * - ``long_sense_enable_driver``
     - SAE driver of the sense timer drawn at ten times its length in the schematic and the layout, so every read is later but still resolves
     - ``model_access_slow`` (model access over 4.0 ns at ss)
   * - ``missing_bitline_contact``
     - one bitline contact left out of the drawn column
     - LVS of ``signoff/column.toml``
   * - ``down_elements_upwards``
     - the self-test controller runs its down elements upwards
     - ``bist_bench``

Area
----

Every block but the bitcell's own row is drawn, and the macro is not yet assembled from them. The blocks' sizes are given in the table, with the area that each block's configuration reports for its drawn outline.

.. list-table::
   :header-rows: 1

   * - Block
     - Width x height (um)
     - Outline area (um2)
     - Count in the macro
   * - ``column``
     - 7.2 x 56.6
     - 419.0
     - 16
   * - ``wl_driver``
     - 9.95 x 2.2
     - 29.2
     - 16
   * - ``clock_gen``
     - 10.0 x 21.4
     - 214.0
     - 1
   * - ``sense_timer``
     - 9.2 x 20.7
     - 190.4
     - 1
   * - ``predecoder``
     - 11.41 x 6.29
     - 71.7
     - 2
   * - ``out_latch``
     - 7.2 x 5.63
     - 40.5
     - 16

The outline of the column and of the wordline driver includes the rails and wells that they share with their neighbours, so it exceeds their width times their pitch. The 16 columns take 115.2 by 56.6 um. The clock generator and the sense timer side by side make a left strip of 19.2 um beside the column periphery, which also holds the wordline drivers, and the output latches with the kit's D latches (2.72 um tall) make a bottom strip of about 8.4 um. The macro then comes to about 134.4 by 65.0 um, 8,740 um2, to be confirmed by its assembly.

.. image:: column_layout.png

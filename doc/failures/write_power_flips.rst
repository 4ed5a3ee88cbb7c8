Write power with every word flipped
===================================

The power bench wrote ones and then zeros to words 0 to 7 only, so A3 never moved, and it simulated the 21 input latches from the kit's netlist of ``sky130_fd_sc_hd__dlxtp_1``, which carries neither junction areas nor wiring. Its 0.657 mW at tt therefore left out part of the specification's workload and part of the latches' switching. A measurement of the full workload made outside the project on the same circuits gave 0.708 mW against the specification's 0.7 mW.

The bench now writes zeros to every word in address order, reads word 0, and averages over the 32 writes of ones and then zeros that follow, each of which flips all 16 cells of its word. Its inputs change at the hold time after each rising edge, as flip-flops on CLK launch them, and every whole-macro run of ``signoff/sram.toml`` simulates the latches as Magic's extraction of the kit's own layout. On the circuits of commit e125eec it gave 0.686 mW at tt (commit 6a4e2af, ``signoff sim signoff/sram.toml power --corner tt``), within the limit by 2%. With the inputs at the pattern's setup and hold edges it gave 0.685 mW, and with the kit's netlist of the latch 0.656 mW. The difference from 0.708 mW was not traced.

Cause
-----

A copy of the power deck that feeds each block from its own zero-volt source (outside the project's benches, at tt, on commit 6a4e2af with the pattern's input edges) split the 6.86 pJ of a write as follows: the clock generator 2.04 pJ, the 16 columns 2.54, the sense timer 1.08, the decoder 0.49, the 16 D latches 0.46, the A and WE latches 0.24, and the output latches nothing. A second copy wrote ones over ones in its last 16 cycles. Those writes flip no cell, and they cost 5.96 pJ, of which 1.69 pJ in the columns. A flipping write therefore costs 0.86 pJ more, all in the columns.

In a flipping write the wordline rose 45 ps before WEN at tt (0.741 ns against 0.784 ns after CLK, both at 0.45 V), because WEN followed PHI2 through the sense timer's NAND and a driver into 16 write enables. Until the write drivers had pulled the other bitline low and the cell flipped, the cell read its old zero onto the bitline that the write was to hold high, which fell to about 1.1 V in 0.25 ns, and the write driver's pull-up then brought it back from the supply. The rest of a write's energy is the switching of the long lines (PHI2, PCHB, WEN, ISO, the driven bitlines and the latch clock) and is needed by the design.

Attempts
--------

Each was run once at tt on the power deck, the first three as copies of the extracted netlist with the change edited in, the last three drawn in schematic and layout alike.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Power at tt (mW)
     - Effect on the read
   * - WEN's NAND fed from the PHI2 NOR's output, ahead of the PHI2 buffers
     - 0.661
     - PHI2 25 ps later at tt
   * - The same, with that NAND input at 60% of its width
     - 0.660
     - PHI2 15 to 20 ps later at tt
   * - WEN's NAND fed from PHI2's first buffer through an inverter in the sense timer
     - 0.674
     - none; WEN led the wordline by only 40 ps
   * - Drawn: ``phi2_early`` out of ``clock_gen`` into WEN's NAND
     - 0.665
     - read access 2.4 to 3.0% longer
   * - Drawn: as above, and the PHI2 buffer's first pull-down M13n at 3 um
     - not run
     - read access 0.7 to 2.2% longer at tt, ss, ff and fs
   * - Drawn: as above, and the NAND's pull-ups M11pa and M11pb at 1.5 um
     - 0.661
     - read access 0.7 to 1.7% longer

Fix
---

``clock_gen`` brings out the PHI2 NOR's output as ``phi2_early``, two stages ahead of PHI2, and ``sense_timer`` takes it into WEN's NAND in place of PHI2, so the write drivers lead the wordline by 0.10 to 0.22 ns at 0.45 V (0.13 ns at tt, in the read bench of the CI run on commit 14c166d) and the cell flips before it has drained much of its bitline. WEN now also falls before the wordline does. The NAND's pull-ups went from 2.5 to 1.5 um, since WEN's fall is no longer late, and the PHI2 buffer's first pull-down M13n from 2 to 3 um, to win back part of the load that the NAND and its wiring put on ``phi2_early``. The last attempt is the design. Against the same bench on the circuits before it, read access is 0.7 to 1.7% longer (1.435 ns at tt and 2.213 ns at ss against 1.419 and 2.177), the release of the write drivers before precharge grew (0.369 ns at fs against 0.265), and so did the gap from precharge to the wordline (0.192 ns at ff against 0.186). The write drivers now turn on as little as 0.090 ns after PCHB has crossed VDD - 0.6 V (at ff), where the precharge devices are nearly off, so the project's row ``precharge_before_write`` holds that interval to at least 0.05 ns at every corner. These figures are from ``signoff sim`` runs of the read bench at the five corners before the CI run, and the CI run's figures are in the datasheet.

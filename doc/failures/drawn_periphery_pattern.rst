Pattern errors at ss on the drawn periphery
===========================================

The wordline driver, predecoder, clock generator, sense timer and output latch were drawn in Magic on shared paint helpers, each with a configuration of its own, and every whole-macro run was set to simulate their extraction (commits 791dbe0 and 59230b7). Each block's configuration ended SIGNOFF PASS with zero DRC errors, an LVS match and its row at every corner. On the macro the read bench, the decoder bench, power, standby, the model and both circuit faults passed at every corner where they are judged.

The pattern bench at ss did not. In the CI runs of 2026-12-26 on those commits it read 112 wrong bits with device bypass and 64 without it, and no wrong wordline. Every wrong read kept the word of the read before, and each came in the cycle after one whose inputs arrived at the setup time (without bypass, the reads of word 15 in the checkerboard and of words 4, 10 and 13 in its inverse). At tt, ff, sf and fs the pattern passed. The two commits were reverted (0ff5853) until the failure was understood.

Cause
-----

The pattern ran at ngspice's default truncation-error tolerance (``trtol=7``) with a relative tolerance of 2e-3 and a 0.5 ns step cap, a step control chosen to shorten CI (README, Run time). It let ngspice cross the sense latch's decision in steps of 0.2 to 0.3 ns. A copy of the ss pattern deck cut to 33 cycles, saving the nodes of column 0 (run outside CI on the reverted sources, one thread), shows it in the read of word 15 at 320 ns. The cell pulled BLB to 0.92 V by 321.5 ns while BL stayed at 1.69 V, but in the same step the isolated latch node on the BLB side moved only to 1.56 V. The next single step, 321.5 to 321.8 ns, took the footer's source from 1.19 V to 0.06 V, and both latch nodes fell together, the BL side faster, so the latch settled with the wrong side low. Before SAE, the floating source of the latch's nfets sat at 1.17 V in that run against 0.91 V in the finer runs, so the coarse steps had already carried a wrong charge into the decision.

The same 33 cycles, each run once side by side on the same netlist:

.. list-table::
   :header-rows: 1

   * - Step control
     - Latch nodes at 321.6 ns (BL side, BLB side)
     - Q0 at 330 ns
     - Wall time
   * - default ``trtol``, 0.5 ns cap (as in CI)
     - 1.498 V, 1.423 V
     - 0 (wrong)
     - 4.8 min
   * - ``trtol=2``, 0.5 ns cap
     - 1.376 V, 0.796 V
     - 1.62 V
     - 6.9 min
   * - ``trtol=1``, 100 ps cap, as the read bench
     - 1.292 V, 0.709 V
     - 1.62 V
     - 9.6 min
   * - default ``trtol``, 50 ps cap
     - 1.314 V, 0.802 V
     - 1.62 V
     - 9.5 min

At every finer step control the read is right, and the latch nodes agree within 0.1 V at the decision. The split at SAE in this read was well over half a volt, so nothing in the circuit was near a wrong decision: the error was the simulator's. The schematic periphery had passed the same pattern at the same step control by chance of where its steps fell.

Fix
---

The pattern deck runs at ``trtol=2`` again, as it did before CI was shortened, keeping the relative tolerance of 2e-3 and the 0.5 ns cap. With it the pattern read no wrong bit and raised no wrong wordline at any of the five corners, at 100 MHz and at 200 MHz (``signoff sim signoff/sram.toml pattern --corner C`` on the drawn periphery, one run folder a corner, outside CI). The whole ss pattern at the default tolerance with a 50 ps cap, as a reference, also read no wrong bit and raised no wrong wordline (902 s of analysis, run once outside CI). Each run at ``trtol=2`` takes about half as long again as at the default tolerance, which CI's time bounds allow.

Pattern errors at ss on the drawn periphery
===========================================

The wordline driver, predecoder, clock generator, sense timer and output latch were drawn in Magic on shared paint helpers, each with a configuration of its own, and every whole-macro run was set to simulate their extraction (commits 791dbe0 and 59230b7, reverted since). Each block's configuration ended SIGNOFF PASS with zero DRC errors, an LVS match and its row at every corner: PHI2 to WL at most 0.333 ns against 0.4 ns, latch output to predecoded line 0.474 ns against 0.5 ns, CLK to PHI2 0.816 ns against 1.2 ns, PHI2 to SAE 0.655 ns against 1.1 ns and OUT to Q 0.390 ns against 0.8 ns, all at ss. On the macro the read bench, the decoder bench, power, standby, the model and both circuit faults passed at every corner where they are judged, and so did 30 mismatch samples of the read at sf and the crossings.

The pattern bench at ss did not. In the CI runs of 2026-12-26 on those commits it read 112 wrong bits with device bypass and 64 without it, and no wrong wordline. Every wrong read kept the word of the read before, and each came in the cycle after one whose inputs arrived at the setup time (without bypass, the reads of word 15 in the checkerboard and of words 4, 10 and 13 in its inverse). At tt, ff, sf and fs the pattern passed.

In the wrong reads the addressed wordline rose alone and the selected cell pulled its bitline down. SAE and ISO rose together, the latch pulled that bitline fully down through the isolation devices while they turned off, and yet the latch settled with the opposite output high, so the output latch was set to the old word. The drawn sense timer had been recentred on its extracted wiring, which brings ISO up with SAE, and the drawn output latch loads OUT and OUTB with its own wiring. Which of these flips the latch is not found yet.

Because the pattern row was met at ss before, the two commits were reverted, and the macro keeps its schematic periphery until the failure is understood and the pattern passes at every corner on the drawn blocks.

Model split twice the transistors' at tt
========================================

The first block runs of the model drove the wordline of the drawn column from a kit buffer and a lone wordline driver, and timed the sense path on schematic sense amplifiers. At tt the model gave a split of 920 mV against 528 mV in the whole-macro read, and a read access of 1.220 ns against 1.402 ns, an error of 13% against the 15% row (model bench at tt, outside CI, on the uncommitted first version).

Timing the stages of the whole-macro read at tt showed where it went. PHI2 to the wordline took 0.228 ns in the macro against 0.163 ns in the block run, because the selected wordline of the macro carries the extracted wiring of 16 drawn columns, about 2.2 fF each, where the block run had one. The bitline then fell more slowly in the macro, and SAE to Q took 0.471 ns in the macro against 0.34 ns in the block run, whose schematic sense amplifier has no wiring on its latch nodes.

The clock generator, the wordline driver, the sense timer and the sense path now run in one block run with their real loads. The drawn column sits on the selected wordline and under the real SAE, ISO, WEN and PCHB, its own cell sets the split and the delay to Q, and the wiring of the other 15 columns on the wordline and on each control line is summed from the drawn column's extracted capacitors and added as one capacitor a line. The model then gave 550 mV and 1.375 ns at tt, an error of 1.9%, and errors of 0.5 to 2.5% at the other corners (model bench at all five corners, outside CI, on the sources of commit 90969d3).

A mistake in the same bench put the cells of the source-driven columns on their bitlines, so the selected cell pulled the 100 mV split of column 0 to about 300 mV of the wrong sense and Q did not change in the timed access. Those cells now load the wordline only, with their bitlines held at the supply.

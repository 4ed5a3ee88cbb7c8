Short split on the drawn column at ss
=====================================

The schematic column lost its estimated bitline wire loads when the column was drawn, and the first read runs on the extracted column gave a least split of 190 mV at ss and 181 mV at ss with low wiring capacitance, against 1.13 V on the schematic without wire loads. The sense chain of two minimum-length inverters left too short a window between the wordline and SAE once the drawn bitline, its real junctions and the coupling to its neighbours were in.

The 200 mV design target of the error budget was missed at ss, and a read run with 30 mismatch samples at sf showed a spread of 14% of the split from one read to the next, so six sigma of it with the offset term and 30 mV of systematic terms no longer fitted under the split at ss.

The four devices of the sense chain now have L = 0.2 um. Read runs on the extracted column gave 391 mV at ss and 528 mV at tt for 0.08 ns more access at ss (2.01 ns against 1.94 ns). Lengths of 0.17 and 0.18 um gave 266 and 303 mV at ss, and 0.3 um gave 846 mV for 0.18 ns more access than the minimum-length chain, so the split is steep in the chain delay (about 3 V/ns at the bitline) and the length was not pushed further.

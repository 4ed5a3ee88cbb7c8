Read figures from too coarse a time step
========================================

The read bench capped its time step at 100 ps, which is as long as the edges that it times. Side by side with a 10 ps cap on the same sources, with KLU, the bench gave 1.368 ns and 548 mV at tt against 1.318 ns and 486 mV, so the access was 3.8% long and the split 12.8% high. At ss it gave 2.029 ns and 474 mV against 1.983 ns and 418 mV. The step cut the bitline ramp and the SAE edge into a few points each, and the trapezoidal method rang on Q after its rising edge, which the datasheet's read plot showed as an overshoot to 1.96 V.

The cap is now 25 ps, with the trapezoidal method, in the read bench and in the model's block run. That is the longest cap tried that puts access and split within 2% of the 10 ps run at both corners. The runs and their times are in the README under Run time.

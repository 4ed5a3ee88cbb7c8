Read figures from too coarse a time step
========================================

The read bench capped its time step at 100 ps, which is as long as the edges that it times. Side by side with a 10 ps cap on the same sources, with KLU, the bench gave 1.368 ns and 548 mV at tt against 1.318 ns and 486 mV, so the access was 3.8% long and the split 12.8% high. At ss it gave 2.029 ns and 474 mV against 1.983 ns and 418 mV. The run held 52 time points in the 3.5 ns around the read of word 10, against 356 at the 10 ps cap, and the trapezoidal method rang on Q after its rising edge, which the datasheet's read plot showed as an overshoot to 1.96 V.

The read bench and the model's block run now keep the 100 ps cap and set the truncation-error tolerance ``trtol`` to 1 in place of ngspice's default of 7, so that the simulator shortens its steps on the edges and keeps long ones between them. That puts access and split within 1.5% of the 10 ps run at tt and ss. A 25 ps cap with the default tolerance came within 1.1% and took 157 s against 114 s for the tighter tolerance, side by side at tt. Gear integration at a 50 or 100 ps cap left the split 7 to 8% high. The runs and their times are in the README under Run time.

Input hold resting on the latch's own delay
===========================================

The input latches close when LATCH falls. In ``clock_gen`` LATCH is pulled low on the rise of CLK by M12na, whose gate is the buffered clock CLKD, and it was 1.5 um wide against 21 latch gates and about 25 fF of wire. A copy of the read bench with A, WE and D changing 0.3 ns after each rising edge (outside the project's benches) read without error at ss and ff, but at ss LATCH crossed half swing 0.303 to 0.305 ns after CLK. The 0.3 ns hold of the datasheet was then met only because the latch's D-to-Q path is slower than its gate. The comment that belonged to M12na sat on the series pull-ups M12pa and M12pb, which open the latches.

Fix
---

M12na went to 4 um and carries the comment, and the pull-ups carry their own. LATCH then falls 0.252 ns after CLK at ss and 0.166 ns at ff. The hold bench (``benches/hold.sp``, ``make hold-sweep``) sweeps the input change in steps of 25 ps. Its falling inputs, the first to get through, passed at 0.227 ns at the pins at ss and 0.165 ns at ff, so the margin to the 0.3 ns hold is 0.073 ns at ss and 0.135 ns at ff. A trial at 6 um, on a netlist copy, moved LATCH only to 0.245 ns at ss with the same passing and failing holds and added 11 ps of read access at ss. The rest of the path is the two clock inverters ahead of M12na, so 4 um stays.

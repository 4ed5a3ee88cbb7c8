Predecoder slower once extracted
================================

The first drawn predecoder gave 0.506 ns from the latch output to the predecoded line at ss, against the 0.5 ns of its row, about 0.1 ns more than its schematic. The address lines a0 and a0_n were drawn side by side and switch against each other, with 0.5 fF of coupling between them.

They now run a row apart, which brought the worst case to 0.474 ns at ss (a1 alone changing, p1 falling). When both address bits change, the bench times a rising line from the later latch output and a falling line from the earlier one, which are the inputs that move each line. Timed from the earlier output in every case it reads 0.516 ns, because the kit latch's output falls about 0.2 ns before it rises, and that skew belongs to the latch and not to the predecoder.

Off PMOS leakage at minimum length
==================================

The first wordline driver leaked 278 nA at ff and 105 C on its own, because ``pfet_01v8`` at L = 0.15 um leaks about 107 nA for each um of width there. At the same corner L = 0.18 um leaks 5.8 nA/um, L = 0.2 um 0.42 nA/um and L = 0.25 um 0.015 nA/um, while drive at ss falls to 63% at 0.2 um and 50% at 0.25 um.

The off PMOS of the predecoder, the wordline driver and the output latch were moved to L = 0.2 um (0.25 um where speed is free) and widened 1.5 times, and the sense output pull-ups followed at L = 0.2 um with the drawn column. The clock generator and the sense timer still use L = 0.15 um, and the standby row stays missed (see the standby leakage notes). The bitcell pull-up is 0.42/0.5 um for the same reason, which leaves one cell at about 0.12 nA at ff and 105 C.

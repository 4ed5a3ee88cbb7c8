Sense enable far behind the wordline
====================================

The first sense timer delayed SAE through eight inverters of 0.5 um channel length, about 1.5 ns after the wordline at tt. A 16-cell bitline carries only about 35 fF, so the selected cell discharged it completely first. The read bench gave a 1.80 V split and 2.51 ns access at tt and 3.71 ns access at ss, close to the 4.0 ns limit with the column not yet drawn, and every read swung the bitlines fully.

The chain is now two minimum-length inverters, which leaves the split set by the wordline rise and the SAE gate delays. Read runs at the five corners (``signoff sim`` on the read bench) give a least split of 567 mV (ss) to 762 mV (ff) and an access of 1.01 ns (ff) to 1.82 ns (ss).

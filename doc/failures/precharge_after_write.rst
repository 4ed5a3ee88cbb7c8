Precharge on before the write drivers let go
============================================

At the end of a write PHI2 falls, WEN follows it through the sense timer, and PHI1 then turns the precharge on. A copy of the read deck with the gap measure of the pattern bench (outside the project's benches, at tt) showed PCHB at half swing about 50 ps ahead of WEN on the circuits before the standby attempts, so the precharge devices and the write driver of the low bitline conducted together for that time in every column. No row covers it. ``drive_overlap`` times WEN against SAE, and ``precharge_before_wordline`` the precharge against the wordline.

The overlap costs supply current at the end of each write and does not corrupt the written cell, because the wordline has already fallen. The WEN gate of the sense timer (M11pa and M11pb) is now 2.5 um wide, which leaves 10 ps of overlap in the same measure. It is not zero, and a row on PCHB against WEN has not been added.

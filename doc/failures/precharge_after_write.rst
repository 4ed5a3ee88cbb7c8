Precharge on before the write drivers let go
============================================

At the end of a write PHI2 falls, WEN follows it through the sense timer, and PHI1 then turns the precharge on. A copy of the read deck with the gap measure of the pattern bench (outside the project's benches, at tt) showed PCHB at half swing about 50 ps ahead of WEN on the circuits before the standby attempts, so the precharge devices and the write driver of the low bitline conducted together for that time in every column. No row covered it. ``drive_overlap`` times WEN against SAE, and ``precharge_before_wordline`` the precharge against the wordline.

The overlap costs supply current at the end of each write and does not corrupt the written cell, because the wordline has already fallen. Widening the WEN gate of the sense timer (M11pa and M11pb) to 2.5 um left about 10 ps of overlap at half swing. Timed as the wordlines are, from WEN falling through 0.45 V, where the write pull-downs stop, to PCHB falling through VDD - 0.6 V, the overlap was larger still. A copy of the read bench that measures this over its two writes (outside the project's benches, on the extracted column) gave -0.121 ns at tt, -0.086 at ss, -0.143 at ff, -0.133 at sf and -0.109 at fs.

Cause
-----

Both edges start from the fall of PHI2. WEN needs the sense timer's NAND and its inverter into 16 write-driver enables, while PCHB needs the four stages of the PHI2 delay chain, the PHI1 NOR and two buffers. The delay chain was sized to match the PHI1 side, which times the gap ahead of the wordline at CLK rise, and nothing held the PHI2 chain to the write's release.

Fix
---

Only the edges of the PHI2 delay chain that follow a falling PHI2 lead to PHI1 rising, and no access waits for them. In ``clock_gen``, M6ap and M6cp went to ``pfet_01v8_hvt`` at 1 um, M6bn and M6dn to 0.42/1 um, and the PHI1 buffer's pull-up M10p to ``pfet_01v8_hvt`` at 3 um. The same copy of the read bench then gave 0.209 ns at tt, 0.351 at ss, 0.139 at ff, 0.327 at sf and 0.115 at fs, with read access 10 to 16 ps longer. The project's row ``write_to_precharge`` holds at least 0.05 ns after each write of the read bench at every corner, and its CI figures are in the datasheet.

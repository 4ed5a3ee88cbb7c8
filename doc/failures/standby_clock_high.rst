Standby current with the clock stopped high
===========================================

The standby bench stops CLK low, the state in which the bitlines are precharged and no wordline is up. A copy of it with one more rising edge, a read of word 0, after which CLK stayed high, drew 8.92 uA at ff and 105 C against 0.109 uA with CLK low, over the 2 uA of the standby row.

Cause
-----

With CLK high after a read, PHI2, the selected wordline and SAE stay up and the precharge is off. The selected cell of each column holds one bitline near 0 V, and every PMOS with its gate high and its drain low leaks with the full supply across it: the precharge devices and equaliser of each column, the NAND pull-ups of the 16 output latches (SAE and one sense output high) and of the selected wordline driver, and the PMOS of the clock generator and sense timer that are off only while CLK is high. All of them were ``pfet_01v8`` at L = 0.15 um, which leaks about 100 nA a um at ff and 105 C.

Fix
---

Those devices went to ``pfet_01v8_hvt``, at 1.5 times their width where an edge is timed, and the precharge devices are drawn on it in the column. The project's row ``standby_clock_high`` and the bench ``standby_high`` hold the figure at 2 uA at ff. The three attempts and the share of each block are in the design notes under Standby leakage.

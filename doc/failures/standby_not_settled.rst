Standby figure taken before the current settled
===============================================

The standby bench averaged the supply current over 40 to 60 ns after the last access and read 0.202 uA at ff. A copy of the bench with its quiet tail lengthened to 3 us gave 0.140 uA over 140 to 160 ns, 0.121 uA over 380 to 400 ns, 0.111 uA a microsecond after the last access and 0.109 uA two microseconds after it, so the figure was still falling by a third when it was taken. The row was met either way, but the figure overstated the leakage. A copy that saved every node showed what still moves after a microsecond: the nodes between stacked off devices inside the 21 input latches (0.15 V from 1 to 2 us), the NAND3 stacks of the wordline drivers and a stack node of the sense timer (0.04 to 0.05 V), and the set stacks of the output latches (0.03 V). They charge only through leakage.

The bench now runs 2 us past the last access with a 2 ns step cap and averages two windows, 0.9 to 1.0 us and 1.9 to 2.0 us after it. The later one is the figure, and the row ``standby_settled`` holds the two within 5% at ff. A copy with a 0.5 ns cap gave the same windows within 0.1%.

Standby leakage
===============

With the clock stopped low, PHI1 is high, the bitlines are held at VDD by the precharge devices, the isolation devices are on, and both sense nodes of every column sit at VDD. The standby bench writes the checkerboard to every word, reads word 0, stops the clock and averages the supply current of the macro alone over two windows, 0.9 to 1.0 us and 1.9 to 2.0 us after the last access. The later window is the figure, and the project's row ``standby_settled`` holds the two within 5% at ff, so that the figure is taken once the nodes between stacked off devices have charged. The stretch row holds that current to 2 uA at ff, 1.98 V and 105 C, and the macro draws 0.109 uA there (0.112 uA in the earlier window, 2.8% more, in the CI run of 2026-12-25 on commit 715f524). Until that run the bench averaged 40 to 60 ns after the last access, where the current was still falling (design failure note Standby figure taken before the current settled), and the figures of the attempts and of the blocks below are from that window. Its budget gives the periphery 1 uA and each of the 256 cells 3.9 nA.

At ff and 105 C a ``pfet_01v8`` at L = 0.15 um that is off with its drain low leaks about 107 nA for each um of width, and about 0.42 nA/um at L = 0.2 um. Off PMOS at minimum length are therefore where the current goes.

Attempts
--------

The row is met since the third attempt. Figures of attempts 3 to 5 are from single-corner runs of the standby, read and power benches on the extracted column, outside CI, and the final figure is from the CI run named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 20 26 14

   * - No.
     - Change
     - Standby at ff
     - Cost
     - Run
   * - 1
     - Bitcell pull-up length checked against 3.9 nA a cell. The cell keeps its 0.42/0.5 um pull-ups, so no device changed.
     - 0.129 nA a cell, 33 nA for 256 cells; the macro stays at 8.00 uA
     - none, since the cell is unchanged
     - ``cell_leakage`` at ff; ``standby`` at ff before and after the step cap (8.00 uA)
   * - 2
     - The two output pull-ups of the sense amplifier, which are off with ``out`` and ``outb`` low in standby, go from 0.84/0.15 um to 0.84/0.2 um in every column.
     - 5.62 uA on the schematic column, from 8.00 uA, and 5.55 uA on the extracted column (CI run of 2026-12-25 on commit ab1bb6d)
     - read access at ss 1.829 ns against 1.803 ns; offset sigma at tt 5.69 mV against 5.72 mV
     - ``standby`` at ff, ``read`` at ss and ``sense_offset`` at tt, each on the schematic column before and after the change
   * - 3
     - Every PMOS of ``clock_gen`` and ``sense_timer`` that is off with its full drain voltage in standby goes to ``pfet_01v8_hvt`` at 1.5 times its width (M2p, M5ap, M5cp, M9p, M11p and M14p of the clock generator, M12p, M13pa, M13pb and M14p of the sense timer), and M6bp and M6dp at their width, because no edge waits for their rise.
     - 0.202 uA
     - read access at ss 2.045 ns against 2.011 ns; power at tt 0.647 mW against 0.623 mW
     - ``standby`` at ff, ``read`` at ss, ``power`` at tt
   * - 4
     - As attempt 3 with the hvt devices at their old widths, to see what the wider devices buy.
     - 0.200 uA
     - read access at ss 2.226 ns; power at tt 0.648 mW
     - as attempt 3
   * - 5
     - Attempt 3, with the stages that drive the wider devices widened by 1.2 to 1.33 times (M3na, M5bn, M10n, M13n and M13p of the clock generator, M10na to M10nc, M11pa, M11pb, M11na and M11nb of the sense timer). None of them is off with a full drain voltage in standby.
     - 0.201 uA
     - read access at ss 2.029 ns, 0.018 ns more; power at tt 0.629 mW; pattern at fs without error, precharge ahead of the wordline by 0.201 ns
     - ``standby`` at ff, ``read`` at ss, sf and fs, ``power`` at tt, ``pattern`` at fs

Attempt 5 is the design. The kit's ``pfet_01v8_hvt`` gives about 0.67 of the on-current of ``pfet_01v8`` at ss, 0.70 at sf and 0.73 at tt for the same size, from one-off operating-point decks outside the project's benches, so a width of 1.5 times keeps the drive where an edge is timed. At ff and 105 C it leaks 0.03 to 0.3 nA for each um of width, against 89 to 107 nA/um for ``pfet_01v8`` at L = 0.15 um. Long or stacked NMOS drivers were not tried, because the off NMOS of both blocks add up to under 5 nA.

Pull-up length of the cell
--------------------------

The cell holds a one with its wordline low and both bitlines at the supply. Its leakage at ff, 1.98 V and 105 C against pull-up length, from a one-off ngspice sweep of the cell netlist (outside the project's benches, with the sizes of the other four devices unchanged), is below. Above 0.3 um the NMOS devices set the figure, so a longer pull-up buys nothing. The 0.5 um pull-up also keeps the write trip high.

.. list-table::
   :header-rows: 1

   * - Pull-up length (um)
     - 0.15
     - 0.2
     - 0.3
     - 0.4
     - 0.5
   * - Cell leakage (nA)
     - 7.96
     - 0.76
     - 0.15
     - 0.12
     - 0.12

Where the rest goes
-------------------

A copy of the standby run of attempt 5 with a 0 V source in the supply of each block (outside the project's benches) split the 0.201 uA as below.

.. list-table::
   :header-rows: 1

   * - Block
     - Before attempt 3 (uA)
     - Attempt 5 (uA)
   * - ``clock_gen``
     - 2.762
     - 0.003
   * - ``sense_timer``
     - 2.593
     - 0.002
   * - 21 input latches
     - 0.016
     - 0.016
   * - 16 columns
     - 0.134
     - 0.132
   * - 16 output latches
     - 0.037
     - 0.036
   * - predecoders and wordline drivers
     - 0.011
     - 0.012

The columns hold most of what is left, 33 nA of it in the 256 cells. The output latches' share is partly not steady leakage, because the nodes between their two off NMOS were still settling in the 20 ns window of these runs. A lone latch drew 3.6 to 4.6 nA in that window and 0.9 to 1.1 nA after 2 us. The split by block has not been repeated in the bench's present windows.

Clock stopped high
------------------

The specification's standby row names no clock level. A chip that gates its clock high stops the macro in the access phase of its last cycle: after a read, PHI2, the selected wordline and SAE stay up, the precharge is off, and the selected cell of every column holds one bitline near 0 V. Every PMOS whose gate is then high and whose drain is low leaks with its full drain voltage, and none of them leaks with the clock stopped low. The bench ``standby_high`` runs the standby program with one more rising edge, a second read of word 0, after which CLK stays high, and averages the supply current over the same two windows after that edge. The project's row ``standby_clock_high`` holds it to the standby row's 2 uA at ff, and ``standby_clock_high_settled`` holds the two windows within 5%.

.. list-table::
   :header-rows: 1
   :widths: 4 40 16 22 18

   * - No.
     - Change
     - Clock high at ff
     - Cost
     - Run
   * - 0
     - The design with the clock stopped low at 0.109 uA.
     - 8.92 uA
     -
     - ``standby_high`` at ff on the extracted column, outside CI
   * - 1
     - The PMOS of ``clock_gen`` and ``sense_timer`` that are off only while CLK is high go to ``pfet_01v8_hvt``: M1p (at 1.5 times its width), M5bp, M5dp, M6ap, M6cp, M10p and M13p (at 1.5 times) of the clock generator, M1p and M10pa to M10pc of the sense timer. M6ap and M6cp also delay the precharge after a write (design failure note Precharge on before the write drivers let go).
     - 7.19 uA
     - read access at ss 2.007 ns against 1.994 ns
     - ``standby_high`` at ff; a copy of the read bench at every corner; both on the extracted column, outside CI
   * - 2
     - As attempt 1, with the precharge devices and the equaliser of ``precharge_write`` on ``pfet_01v8_hvt`` at their widths, tried on netlist copies with the schematic column. With the write pull-ups M9 and M13 on ``pfet_01v8_hvt`` as well it gave 3.89 uA, so they were left as they were.
     - 3.95 uA on the schematic column, against 7.19 uA for attempt 1 on the same column
     - not measured
     - ``standby_high`` at ff on the schematic column, outside CI
   * - 3
     - As attempt 2, with the precharge devices drawn on ``pfet_01v8_hvt`` in the column, and the NAND pull-ups of the output latch (M1, M2, M5 and M6) and of the wordline driver (M1, M2, and M3 at 1.5 times its width) on ``pfet_01v8_hvt``.
     - 0.181 uA, settled within 2.1%
     - read access at ss 2.029 ns and split 414 mV, against 1.988 ns and 423 mV in the CI run on commit 715f524
     - ``standby_high`` at ff and ``read`` at ss, on the extracted column, outside CI

Attempt 3 is the design. A copy of the attempt 2 run with a 0 V source in the supply of each block (outside the project's benches) split the current as below. That run read 4.26 uA in all against 3.95 uA without the sources, and the difference has not been traced. The output latches' NAND gates hold one output low while SAE and one sense output are high, with both of their PMOS off, and the selected row's wordline driver holds its NAND output low with all three of its PMOS off. Neither happens with the clock stopped low, where SAE and PHI2 are low.

.. list-table::
   :header-rows: 1

   * - Block
     - Attempt 2, clock high (uA)
   * - 16 output latches
     - 3.721
   * - predecoders and wordline drivers
     - 0.395
   * - 16 columns
     - 0.110
   * - ``clock_gen``
     - 0.020
   * - 21 input latches
     - 0.017
   * - ``sense_timer``
     - 0.001

A wordline that ends on its own once SAE has fired would also return the bitlines of a clock held high to the supply, and it is the plan's lever for the follow-on macro's power. It was not tried here, because it changes the wordline driver's inputs and the timing of every access, while the high-threshold devices of attempt 3 met the row, and every row still holds in the CI run of 2026-12-26 on commit b56a4ed, which gave 0.181 uA with the clock stopped high and 0.109 uA with it stopped low.

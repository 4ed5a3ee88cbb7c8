Standby leakage
===============

With the clock stopped low, PHI1 is high, the bitlines are held at VDD by the precharge devices, the isolation devices are on, and both sense nodes of every column sit at VDD. The standby bench writes the checkerboard to every word, reads word 0, stops the clock and averages the supply current of the macro alone over the last 20 ns of a 60 ns quiet window. The stretch row holds that current to 2 uA at ff, 1.98 V and 105 C. Its budget gives the periphery 1 uA and each of the 256 cells 3.9 nA.

At ff and 105 C a ``pfet_01v8`` at L = 0.15 um that is off with its drain low leaks about 107 nA for each um of width, and about 0.42 nA/um at L = 0.2 um. Off PMOS at minimum length are therefore where the current goes.

Attempts
--------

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

A standby run with split supplies, made with the first sense timer on the schematic, put 2.82 uA in ``clock_gen`` and 2.60 uA in ``sense_timer``, whose large drivers are at minimum length, and 2.48 uA in the columns, almost all of it in the sense output pull-ups of attempt 2. The clock generator and the sense timer are the next levers, with ``pfet_01v8_hvt`` or longer channels for the PMOS that are off in standby and long or stacked NMOS drivers.

Corners, crossings and the weakest cell
=======================================

The sign-off corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C). The runs below go beyond them and are made outside CI, by ``make weakest-cell`` and ``make crossings``. Every whole-macro figure here is simulated with the extracted column in all 16 columns, and every bitcell and sense-amplifier figure on the schematic, as the rows ask.

Weakest cell
------------

The read bench runs at sf with 30 fixed-seed mismatch samples (``make weakest-cell``, seeds 1 to 30). Every device of the macro gets its own draw, so each sample reads 16 columns twice for word 5 and once for word 10, 48 reads of cells with their own mismatch, and 1,440 reads in all.

.. list-table::
   :header-rows: 1

   * - Figure at sf
     - Without mismatch
     - 30 samples
   * - Least split at SAE
     - 513 mV
     - 347 mV
   * - Split of one read, mean and sigma
     - 523 mV (48 reads)
     - 524 mV, 57 mV (10.9%)
   * - Sigma of the mean split of a sample
     -
     - 29 mV (5.6%)
   * - Worst access
     - 1.684 ns
     - 1.726 ns
   * - Read errors
     - 0
     - 0

The error budget allows the read current of one cell a sigma of 7% of the split. The spread measured from read to read is 10.9%, of which 5.6% is common to all columns of a sample (the sense timer and clock generator draw once for the whole macro) and about 9.4% is the column's own, which includes the precharge, the isolation devices and the wiring besides the cell. At sf the nominal split of 523 mV less 30 mV of systematic terms still exceeds six sigma of the random terms, 6 x sqrt(5.7^2 + 57^2) = 344 mV, so the budget closes with the measured spread in place of its 7% term. The least split of 347 mV is well above the 150 mV that the project's own row asks for, and no design change was needed here.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges (``make crossings``): slow transistors hot, fast transistors cold, and fast transistors hot at the lowest supply. The sense amplifier is judged by ``sense_offset``, the bitcell by ``snm`` and ``write_trip`` (30 samples each), and the other blocks by the whole-macro ``read``. The design holds no kit resistor or capacitor, so passives against transistors is the extracted column's wiring at the opposite extreme to its transistors, from the trial configuration ``trials/passives.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset sigma (mV)
     - Read SNM, mean - 3 sigma (mV)
     - Write trip, mean - 3 sigma (mV)
     - Access (ns)
     - Split (mV)
     - Read errors
   * - ss, 1.62 V, 105 C
     - 5.63
     - 229
     - 578
     - 1.949
     - 425
     - 0
   * - ff, 1.98 V, -40 C
     - 5.68
     - 245
     - 887
     - 0.982
     - 726
     - 0
   * - ff, 1.62 V, 105 C
     - 5.63
     - 175
     - 660
     - 1.460
     - 481
     - 0
   * - ss, 1.62 V, -40 C, low wiring R and C
     -
     -
     -
     - 2.011
     - 391
     - 0
   * - ff, 1.98 V, 105 C, high wiring R and C
     -
     -
     -
     - 1.119
     - 708
     - 0

Every block works at every crossing and every row holds, so no case was added as a row. The lowest read SNM, 175 mV, comes with fast transistors at the lowest supply and 105 C, below the 245 mV of the same transistors at 1.98 V and -40 C. The least split, 391 mV, comes from the run at ss with low wiring R and C. The 416 mV at ss that it was compared with came from a run on other circuits.

The two wiring rows do not move the wiring against the transistors. A corner's res and cap settings select only the kit's resistor and capacitor models, of which the macro holds none, while the column's extraction and the estimated wire loads are plain capacitors that every corner simulates at the same value. On a later drawn periphery the netlist of the ss run at low wiring carried the same capacitors as that of the plain ss run, and the two wiring rows gave exactly the figures of the plain ss and ff reads on the same sources. The difference of 391 against 416 mV came from circuit changes between those runs, not from the wiring. The passives crossing is therefore on the pending list.

Corners, crossings and the weakest cell
=======================================

The sign-off corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 105 C), sf (1.62 V, 105 C) and fs (1.98 V, -40 C). The runs below go beyond them and are made outside CI, by ``make weakest-cell`` and ``make crossings``. Every whole-macro figure here is simulated with the extractions of the drawn column in all 16 columns and of the drawn wordline drivers, predecoders, clock generator, sense timer and output latches, capacitance only, and every bitcell and sense-amplifier figure on the schematic, as the rows ask. Both were run on 2026-12-26, one thread a run. The crossings ran on the circuits first committed as the drawn periphery in commit 791dbe0, whose read deck still had device bypass; the weakest-cell run was repeated on commit df5a4d4, which holds the same circuits and reads without bypass. Neither was repeated after the write drivers were moved to PHI2_EARLY in commit 143a3c3, nor with the input latches extracted.

Weakest cell
------------

The read bench runs at sf with 30 fixed-seed mismatch samples (``make weakest-cell``, seeds 1 to 30). Every device of the macro gets its own draw, so each sample reads 16 columns twice for word 5 and once for word 10, 48 reads of cells with their own mismatch, and 1,440 reads in all.

.. list-table::
   :header-rows: 1

   * - Figure at sf
     - Without mismatch
     - 30 samples
   * - Least split at SAE
     - 708 mV
     - 552 mV
   * - Split of one read, mean and sigma
     - 712 mV (48 reads)
     - 716 mV, 62 mV (8.7%)
   * - Sigma of the mean split of a sample
     -
     - 21 mV (2.9%)
   * - Worst access
     - 1.779 ns
     - 1.808 ns
   * - Read errors
     - 0
     - 0

The error budget allows the read current of one cell a sigma of 7% of the split. The spread measured from read to read is 8.7%, of which 2.9% is common to all columns of a sample (the sense timer and clock generator draw once for the whole macro) and about 8.2% is the column's own, which includes the precharge, the isolation devices and the wiring besides the cell. At sf the nominal split of 708 mV less 30 mV of systematic terms still exceeds six sigma of the random terms, 6 x sqrt(5.5^2 + 62^2) = 374 mV with the offset sigma of 5.5 mV at sf, so the budget closes with the measured spread in place of its 7% term. The least split of 552 mV is well above the 150 mV that the project's own row asks for, and no design change was needed here.

The run before the periphery was drawn, on circuits before the third to fifth standby attempts and with the read bench's old time step, gave a least split of 347 mV against 513 mV without mismatch, a spread of 10.9% and a worst access of 1.726 ns. The split is larger now because the drawn sense timer fires SAE later against the wordline (design failure note Late sense enable on the drawn periphery).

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
     - 5.60
     - 229
     - 578
     - 2.043
     - 553
     - 0
   * - ff, 1.98 V, -40 C
     - 5.66
     - 245
     - 887
     - 1.044
     - 1073
     - 0
   * - ff, 1.62 V, 105 C
     - 5.60
     - 175
     - 660
     - 1.547
     - 756
     - 0
   * - ss, 1.62 V, -40 C, low wiring R and C
     -
     -
     -
     - 2.174
     - 753
     - 0
   * - ff, 1.98 V, 105 C, high wiring R and C
     -
     -
     -
     - 1.136
     - 965
     - 0

Every block works at every crossing and every row holds, so no case was added as a row. The lowest read SNM, 175 mV, comes with fast transistors at the lowest supply and 105 C, below the 245 mV of the same transistors at 1.98 V and -40 C. The least split of the crossings, 553 mV, comes with slow transistors hot, against 753 mV at ss.

The two wiring crossings gave exactly the figures of the plain ss and ff reads on the same sources. The extraction that every run simulates is made once, at nominal, and the corner's res and cap settings select only the kit's resistor and capacitor models, of which the macro holds none, so these runs do not move the wiring against the transistors. An earlier version of these notes read a difference between them and the ss read, which came from circuit changes between the two runs. The passives crossing is on the pending list until the drawn wiring is run at its extremes.

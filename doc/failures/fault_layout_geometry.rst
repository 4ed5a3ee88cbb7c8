Circuit faults that a layout could not draw
===========================================

Once the wordline driver and the sense timer are drawn, every run simulates their extraction, so a planted sizing slip must be made in the schematic and the layout script alike, and the faulted layout must still extract and match the faulted schematic. Both layouts placed their wide devices at fixed offsets.

Set to a gate length of 1.5 um, the sense timer's SAE driver overlapped the NAND3 beside it, and its VSS strap fell on the VDD strap, which shorted the two supplies. Every place in the SAE driver now follows from its gate length, its left end stays in place, and its rails and SAE line run to its last finger. With a length of 1.5 um in both views it extracts and matches.

The wordline driver's pull-up was four fingers of 1.13 um at fixed drains and sources, so a pull-up of 0.45 um could not be drawn without other wiring. Its fingers now alternate drain and VDD source from a finger count, and the fault draws two fingers where four were meant (2.25 um in the schematic). That pull-up is caught by the ``wordline_delay`` row at ss only (0.481 ns against 0.4 ns on the decoder bench, a run made on the sources before the timing was recentred), where the tenfold slip of the schematic alone had reached 0.97 to 2.36 ns.

Generated wells of the periphery pfets
======================================

The kit's pfet generator draws its own N-well 0.31 um beyond the diffusion along the gate. In the first wordline driver, mirrored about its VSS edge like the bitcells, that well came 1.05 um from the well of the row below, under the 1.27 um well spacing. In the sense timer the same overhang left too little room between an N row and a P row, so the WEN NAND did not fit between its rails.

The wordline driver's well now runs down to the lower edge over the pull-ups and merges with the well of the mirrored row below, and its P-tap sits to the left of that stretch. The sense timer's NAND pfets are folded into fingers, with the series node joined on local interconnect under the nfets. The sense timer keeps its wells 1.27 um from its right edge, because the column's own wells reach its left edge at 7.0 to 12.6 um and 17.05 to 20.8 um.

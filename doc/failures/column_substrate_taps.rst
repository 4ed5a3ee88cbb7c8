Substrate taps on one side of the bitcell
=========================================

The first drawn column passed Magic's default DRC but failed the full rule set with 20 violations of LU.2 (N-diffusion within 15 um of a P-tap). Every bitcell had its P-tap at the left edge only, and the N-well strip of the pull-up devices runs the whole height of the array. The NMOS devices on the BLB side could reach a P-tap only around the end of that well, more than 15 um away in the middle of the array.

Every VSS edge of the array now carries a P-tap at both side edges, so each cell pair has a tap on each side of the well.

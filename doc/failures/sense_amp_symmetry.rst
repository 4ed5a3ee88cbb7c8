Unmatched wiring in the drawn sense amplifier
=============================================

The drawn sense amplifier had mirrored devices but not mirrored wiring. The footer's gate left on one side of the centre line, the two local-interconnect wires of the cross-coupling had different lengths and neighbours, the isolation and output row had no dummy poly, and the data line D crossed the right half only. The extraction of the drawn column put 2.736 fF of wiring on ``sense_bl`` and 2.818 fF on ``sense_blb``, 3% apart, which adds to the latch's offset with every read.

Fix
---

The footer lies across the centre line with its gate contacted at both ends, the two cross-couplings are mirror images that cross on the centre line with the same contacts on both, the isolation devices and latch pfets have dummy poly on both sides, and a metal2 line tied to D mirrors D over the left half. The latch nodes then carry 3.152 and 3.155 fF, 0.1% apart, from ``signoff extract signoff/column.toml column`` on the present layout, with zero DRC errors and an LVS match in ``signoff run signoff/column.toml``. Without the mirror of D they were 2.0% apart.

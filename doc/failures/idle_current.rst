Idle current read too early or with ringing
===========================================

A predecoder's idle current read 8.4 nA at tt when it was averaged 5 ns after the last edge, against 25 pA from the operating point, because stacked nodes settle through leakage for hundreds of nanoseconds. A bitcell read 9.1 nA at ff with the default trapezoidal integration, which rings on nodes tied to ideal sources.

Idle current is averaged late in a long quiet window, with ``method=gear``, and compared once with an operating point of the same state.

Slow long transients
====================

A ``.tran 5p 1u`` with no maximum step took about three minutes on one block, because ngspice limits its step to the print step. Giving a maximum step (``.tran 5p 1u 0 2n``) brought the run to about two seconds, and the edges stay resolved by the simulator's error control.

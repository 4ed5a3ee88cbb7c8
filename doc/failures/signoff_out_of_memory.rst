Sign-off runs killed for memory
===============================

The first CI run with the drawn column started both configurations side by side, each with every core of an 8-core machine. Each whole-macro ngspice run on the extracted column held about 2.3 GB, so up to 16 of them asked for more than the 24 GB of the machine. The kernel killed four read runs and one pattern run (exit code -9), the rows of those runs gave no value, and both planted faults were refused because their rows already failed without them.

The ``signoff`` target of the Makefile now bounds the runs at once by the available memory at 3 GB a run as well as by the cores, and gives the column configuration a quarter of them.

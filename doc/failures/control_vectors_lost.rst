Control-block values lost after an analysis
===========================================

The first sense-offset bisection failed at every corner with ``RHS "middle" invalid``, and the first read-SNM deck lost its sweep end after the first ``dc``. A vector belongs to the plot that was current when it was made, and every ``tran`` or ``dc`` makes a new plot current, so the loop's bounds were no longer in scope.

The offset bench now keeps its bounds in the ``const`` plot, writes them as ``const.low`` and ``const.high``, and destroys each transient plot before the next step. The SNM bench copies the supply into a shell variable before its sweeps.

Split measure voided the read run
=================================

The first read run at tt gave no figure for either row, because ``meas tran split find v(bl,blb)`` in the control block fails with ``no such vector`` on saved node voltages, and a failed measure voids the run. An earlier form, ``xcol${bit}.bl``, was not expanded at all inside a vector name.

The bench now forms the difference as a vector (``let difference = v(xdut.xcol{$bit}.bl) - v(xdut.xcol{$bit}.blb)``) and measures that.

Butterfly curve extended along the wrong axis
=============================================

The first read-SNM measurement extended the curve traced with ``qb`` forced along the wrong axis, and read 826 mV at tt. A brute-force square search on the same curves gave the true figure. Each curve is now extended flat along its own forced node past the rails, and the unit tests hold the measurement to hand-computed squares of ideal piecewise-linear inverters.

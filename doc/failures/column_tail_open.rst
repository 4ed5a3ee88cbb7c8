Sense-amplifier tail left open
==============================

The first extraction of the drawn column found three extra nets and no ``xsense/tail``. The tail wire of the sense amplifier was drawn between the latch rows and the footer, but the source strips of the two cross-coupled NMOS devices stop at the edge of their diffusion, which lies 0.19 um above that wire. Only the footer drain touched it, so the latch had no path to VSS through the footer.

Both source strips are now extended down onto the tail wire in ``layout/column.tcl``, and the column matches its schematic with 122 devices and 25 ports.

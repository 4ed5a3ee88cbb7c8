standby leakage of one bitcell holding a one
.include ../build/xschem/bitcell.spice

* wordline low, bitlines held at the precharge level
vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

xdut wl bl blb vdd 0 bitcell

* A symmetric cell would settle at its trip point, so the stored one is set by nodeset.
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
op
let leakage_na = -(i(vdd) + i(vbl) + i(vblb))*1e9
print leakage_na
rusage all
.endc
.end

write trip of one bitcell on a slow bitline ramp
.include ../build/xschem/bitcell.spice

.param ramp_start=20n
.param ramp_time=2u

vdd vdd 0 {vdd}

* wordline
vwl wl_source 0 {vdd}
rwl wl_source wl 50

* blb low first writes q high, then blb stays at vdd
vblb blb_source 0 pwl(0 0 5n 0 5.2n {vdd})
rblb blb_source blb 50

* bl ramp, slow enough to be static
vbl bl_source 0 pwl(0 {vdd} {ramp_start} {vdd} {ramp_start+ramp_time} 0)
rbl bl_source bl 50

xdut wl bl blb vdd 0 bitcell

.control
save v(bl) v(xdut.q) v(xdut.qb) v(vdd)
set wr_singlescale
set wr_vecnames
tran 1n 2.03u
wrdata write_trip.txt v(bl) v(xdut.q) v(xdut.qb) v(vdd)
rusage all
.endc

.end

read static noise margin butterfly of one bitcell
.include ../build/xschem/bitcell.spice

vdd vdd 0 {vdd}

* read condition
vwl wl_source 0 {vdd}
rwl wl_source wl 50
vbl bl_source 0 {vdd}
rbl bl_source bl 50
vblb blb_source 0 {vdd}
rblb blb_source blb 50

xdut wl bl blb vdd 0 bitcell

* Each storage node hangs off its own source through a resistor that is altered between 1 ohm
* (forcing) and 1 Tohm (released), so both half cells are traced with one mismatch draw.
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q xdut.q 1e12
rforce_qb force_qb xdut.qb 1e12

.control
save v(xdut.q) v(xdut.qb) v(vdd)
set wr_singlescale
set wr_vecnames

* sweep end at the supply
op
let supply = v(vdd)
set top = $&supply

* q forced, qb traced
alter rforce_q = 1
dc vforce_q 0 $top 1m
wrdata snm_q_forced.txt v(xdut.q) v(xdut.qb) v(vdd)

* qb forced, q traced
alter rforce_q = 1e12
alter rforce_qb = 1
dc vforce_qb 0 $top 1m
wrdata snm_qb_forced.txt v(xdut.q) v(xdut.qb) v(vdd)
rusage all
.endc

.end

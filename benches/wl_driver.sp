wordline driver, PHI2 to WL with 16 extracted columns on the wordline

.param edge=200p
.param phi2_rise=3n
.param stop={phi2_rise+1.5n}

* supplies
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* selected row: pa and pb high
vpa pa 0 pwl(0 0 1n {vdd})
vpb pb 0 pwl(0 0 1n {vdd})

* PHI2 edge
* The last inverter has the 12 um high-threshold pull-up of the clock
* generator's PHI2 driver, so that PHI2 rises as in the macro.
vphi2 phi2_source 0 pwl(0 0 {phi2_rise} 0 {phi2_rise+edge} {vdd})
xbuffer phi2_source 0 0 vdd_bench vdd_bench phi2_n sky130_fd_sc_hd__inv_4
xclock phi2_n 0 0 vdd_bench vdd_bench phi2 sky130_fd_sc_hd__inv_12
xdriver pa pb phi2 wl vdd 0 wl_driver

* PHI2 also gates the 15 unselected drivers and runs along the driver column
xidle0 0 pb phi2 idle0 vdd 0 wl_driver
xidle1 0 pb phi2 idle1 vdd 0 wl_driver
xidle2 0 pb phi2 idle2 vdd 0 wl_driver
xidle3 pa 0 phi2 idle3 vdd 0 wl_driver
xidle4 pa 0 phi2 idle4 vdd 0 wl_driver
xidle5 pa 0 phi2 idle5 vdd 0 wl_driver
xidle6 0 0 phi2 idle6 vdd 0 wl_driver
xidle7 0 0 phi2 idle7 vdd 0 wl_driver
xidle8 0 0 phi2 idle8 vdd 0 wl_driver
xidle9 0 0 phi2 idle9 vdd 0 wl_driver
xidle10 0 0 phi2 idle10 vdd 0 wl_driver
xidle11 0 0 phi2 idle11 vdd 0 wl_driver
xidle12 0 0 phi2 idle12 vdd 0 wl_driver
xidle13 0 0 phi2 idle13 vdd 0 wl_driver
xidle14 0 0 phi2 idle14 vdd 0 wl_driver
c_phi2_wire phi2 0 25f

* wordline 5 of 16 columns, bitlines precharged, every other wordline low
.subckt row_columns wl out outb vdd vss
xcolumn vss vss vss vss vss wl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss out outb vdd vss column
.ends row_columns
xcolumn0 wl out0 outb0 vdd 0 row_columns
xcolumn1 wl out1 outb1 vdd 0 row_columns
xcolumn2 wl out2 outb2 vdd 0 row_columns
xcolumn3 wl out3 outb3 vdd 0 row_columns
xcolumn4 wl out4 outb4 vdd 0 row_columns
xcolumn5 wl out5 outb5 vdd 0 row_columns
xcolumn6 wl out6 outb6 vdd 0 row_columns
xcolumn7 wl out7 outb7 vdd 0 row_columns
xcolumn8 wl out8 outb8 vdd 0 row_columns
xcolumn9 wl out9 outb9 vdd 0 row_columns
xcolumn10 wl out10 outb10 vdd 0 row_columns
xcolumn11 wl out11 outb11 vdd 0 row_columns
xcolumn12 wl out12 outb12 vdd 0 row_columns
xcolumn13 wl out13 outb13 vdd 0 row_columns
xcolumn14 wl out14 outb14 vdd 0 row_columns
xcolumn15 wl out15 outb15 vdd 0 row_columns

.csparam phi2_rise={phi2_rise}
.csparam stop={stop}
.csparam half={vdd/2}

.control
set num_threads=1
save v(phi2) v(wl)
option trtol=1
tran 5p $&stop 0 10p

meas tran phi2_on when v(phi2)=$&half rise=1 td=$&phi2_rise
meas tran wl_peak max v(wl) from=$&phi2_rise to=$&stop

* a wordline that never reaches half swing is charged the rest of the run
let delay = stop - phi2_rise
if wl_peak gt half
  meas tran wl_on when v(wl)=$&half rise=1 td=$&phi2_rise
  let delay = wl_on - phi2_on
end
let delay_ns = delay*1e9

print delay_ns
rusage all
.endc
.end

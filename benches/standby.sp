standby current with the clock stopped low
.include harness.sp
.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p
.param setup=0.5n
.param hold=0.3n
.param driver_delay=0.13n

* the checkerboard is written to every word and word 0 read, then the clock stops
.include standby_stimulus.sp
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period} 17)

.csparam period={period}
.csparam first_rise={first_rise}

.control
set num_threads=1
save v(clk) i(vdd)
let stop = first_rise + 17*period + 60n
tran 0.2n $&stop 0 0.5n

* The bitlines and the sense-amplifier nodes settle within some tens of
* nanoseconds after the last access, so only the last 20 ns are averaged.
let from = stop - 20n
meas tran current avg i(vdd) from=$&from to=$&stop
let leakage_ua = -current*1e6
print leakage_ua
.endc
.end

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
let quiet = first_rise + 17*period
let stop = quiet + 2000n
tran 0.2n $&stop 0 2n

* The nodes between stacked off devices in the input latches, wordline
* drivers and output latches drift for microseconds after the last access,
* so the current is averaged over two windows a microsecond apart. The later
* one is the figure, and the two must agree within 5% for it to count as
* settled.
let early_from = quiet + 900n
let early_to = quiet + 1000n
let late_from = quiet + 1900n
meas tran early avg i(vdd) from=$&early_from to=$&early_to
meas tran late avg i(vdd) from=$&late_from to=$&stop
let early_ua = -early*1e6
let leakage_ua = -late*1e6
let settling_pct = 100*abs(early_ua - leakage_ua)/leakage_ua
print early_ua leakage_ua settling_pct
rusage all
.endc
.end

standby current with the clock stopped high
.include harness.sp
.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p
.param setup=0.5n
.param hold=0.3n
.param driver_delay=0.13n

* the standby program, then one more rising edge (a second read of word 0) after which the clock stays high
.param last_rise={first_rise+17*period}
.include standby_stimulus.sp
vclk clk_source clk_step pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period} 17)
vstop clk_step 0 pwl(0 0 {last_rise-edge/2} 0 {last_rise+edge/2} {vdd})

.csparam last_rise={last_rise}

.control
set num_threads=1
save v(clk) i(vdd)
let stop = last_rise + 2000n
tran 0.2n $&stop 0 2n

* same windows and settling rule as the standby bench
let early_from = last_rise + 900n
let early_to = last_rise + 1000n
let late_from = last_rise + 1900n
meas tran early avg i(vdd) from=$&early_from to=$&early_to
meas tran late avg i(vdd) from=$&late_from to=$&stop
let early_ua = -early*1e6
let leakage_ua = -late*1e6
let settling_pct = 100*abs(early_ua - leakage_ua)/leakage_ua
print early_ua leakage_ua settling_pct
rusage all
.endc
.end

average power alternately writing all zeros and all ones at 100 MHz
.include harness.sp

.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p
.param hold=0.3n
.param driver_delay=0.13n

* every word is written with zeros and word 0 read before the window opens,
* then every word is written with ones and with zeros again, in address order
.include power_stimulus.sp
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})

.csparam period={period}
.csparam first_rise={first_rise}
.csparam supply={vdd}

.control
set num_threads=1
save v(clk) i(vdd)
let stop = first_rise + 49*period + 0.5n
tran 0.2n $&stop 0 0.5n

* the window holds the 32 flipping writes and nothing else
let from = first_rise + 17*period
let to = first_rise + 49*period
meas tran current avg i(vdd) from=$&from to=$&to
let average_mw = -current*supply*1e3
print average_mw
rusage all
.endc
.end

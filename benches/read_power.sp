average power alternately reading words 0 and 1 at 100 MHz
.include harness.sp
.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p
.param setup=0.5n
.param hold=0.3n
.param driver_delay=0.13n

* Words 0 and 1 hold the checkerboard and its inverse, and word 1 is read
* before the window opens, so every Q bit flips on every read in the window.
* D stays at word 1's data through the reads to keep input switching out of it.
.include read_power_stimulus.sp
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})

.csparam period={period}
.csparam first_rise={first_rise}
.csparam supply={vdd}
.csparam half={vdd/2}

.control
set num_threads=1
save v(clk) i(vdd)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let stop = first_rise + 19*period + 0.5n
tran 0.2n $&stop 0 0.5n

* the window holds the sixteen flipping reads and nothing else
let from = first_rise + 3*period
let to = first_rise + 19*period
meas tran current avg i(vdd) from=$&from to=$&to
let average_mw = -current*supply*1e3

* Q bits of the window's reads that are wrong at the next rising edge
let errors = 0
let k = 3
while k < 19
  let word = k - 3 - 2*floor((k - 3)/2)
  let sample = first_rise + (k + 1)*period
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let expected = (word + $bit) - 2*floor((word + $bit)/2)
    meas tran level find v(q$bit) at=$&sample
    let got = level gt half
    if got ne expected
      let errors = errors + 1
    end
  end
  let k = k + 1
end

print average_mw errors
rusage all
.endc
.end

hold edge of the input latches, read cycles of the 16x16 macro
.include harness.sp
.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p
.param hold_ns=0.3
.param hold={hold_ns*1n}

* buf_2 delay into the pin load at tt, so that the pin crosses half swing at the edge
.param driver_delay=0.13n

* cycles: write 5 with 0000, write 10 with ffff, read 5, read 10, read 5
* The inputs of cycle k reach the pins at hold after rising edge k-1. D falls
* back to 0000 for the reads, so that the ffff write also meets a moving D.
.param t1={first_rise+hold-driver_delay}
.param t2={first_rise+period+hold-driver_delay}
.param t3={first_rise+2*period+hold-driver_delay}
.param t4={first_rise+3*period+hold-driver_delay}
.param early={edge/2}
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})
vwe we_source 0 pwl(0 {vdd} {t2-early} {vdd} {t2+early} 0)
va0 a0_source 0 pwl(0 {vdd} {t1-early} {vdd} {t1+early} 0 {t2-early} 0 {t2+early} {vdd} {t3-early} {vdd} {t3+early} 0 {t4-early} 0 {t4+early} {vdd})
va1 a1_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0 {t3-early} 0 {t3+early} {vdd} {t4-early} {vdd} {t4+early} 0)
va2 a2_source 0 pwl(0 {vdd} {t1-early} {vdd} {t1+early} 0 {t2-early} 0 {t2+early} {vdd} {t3-early} {vdd} {t3+early} 0 {t4-early} 0 {t4+early} {vdd})
va3 a3_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0 {t3-early} 0 {t3+early} {vdd} {t4-early} {vdd} {t4+early} 0)
vd0 d0_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd1 d1_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd2 d2_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd3 d3_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd4 d4_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd5 d5_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd6 d6_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd7 d7_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd8 d8_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd9 d9_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd10 d10_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd11 d11_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd12 d12_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd13 d13_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd14 d14_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)
vd15 d15_source 0 pwl(0 0 {t1-early} 0 {t1+early} {vdd} {t2-early} {vdd} {t2+early} 0)

.csparam period={period}
.csparam first_rise={first_rise}
.csparam edge={edge}
.csparam half={vdd/2}

.control
set num_threads=1
save v(clk) v(xdut.latch) v(a0)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let stop = first_rise + 5*period + 0.2n
* same step control as the read bench
option trtol=1
tran 50p $&stop 0 100p

* address and expected word of each cycle
compose address values 5 10 5 10 5
compose expected values 0 1 0 1 0

* wordlines: the addressed one rises and no other
let wordline_errors = 0
foreach cycle 0 1 2 3 4
  let start = first_rise + $cycle*period - 0.3n
  let finish = first_rise + ($cycle + 1)*period - 0.3n
  let word = address[$cycle]
  let wrong = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran peak max v(xdut.wl{$row}) from=$&start to=$&finish
    let addressed = abs(word - $row) lt 0.5
    let risen = peak gt 0.45
    if addressed ne risen
      let wrong = 1
    end
  end
  let wordline_errors = wordline_errors + wrong
end

* data: every bit of the three reads at the next rising edge
let errors = 0
foreach cycle 2 3 4
  let sample = first_rise + ($cycle + 1)*period
  let want = expected[$cycle]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q$bit) at=$&sample
    let got = level gt half
    if got ne want
      let errors = errors + 1
    end
  end
end

* latch closing after each rising edge
let longest = 0
foreach cycle 0 1 2 3 4
  let start = first_rise + $cycle*period - edge
  meas tran clock_rise when v(clk)=$&half rise=1 td=$&start
  meas tran latch_fall when v(xdut.latch)=$&half fall=1 td=$&start
  let delay = latch_fall - clock_rise
  if delay > longest
    let longest = delay
  end
end
let latch_close_ns = longest*1e9

* hold at the pins, CLK to A0 at half swing
* The drivers are placed by one delay at tt for both edges, so the hold at the
* pins differs from the parameter by corner and by edge. A0 falls after edges
* 0 and 2 and rises after edges 1 and 3.
let fall_hold = period
foreach cycle 0 2
  let start = first_rise + $cycle*period - edge
  let pin_start = start - 2n
  meas tran clock_rise when v(clk)=$&half rise=1 td=$&start
  meas tran pin_fall when v(a0)=$&half fall=1 td=$&pin_start
  if pin_fall - clock_rise < fall_hold
    let fall_hold = pin_fall - clock_rise
  end
end
let rise_hold = period
foreach cycle 1 3
  let start = first_rise + $cycle*period - edge
  let pin_start = start - 2n
  meas tran clock_rise when v(clk)=$&half rise=1 td=$&start
  meas tran pin_rise when v(a0)=$&half rise=1 td=$&pin_start
  if pin_rise - clock_rise < rise_hold
    let rise_hold = pin_rise - clock_rise
  end
end
let fall_hold_ns = fall_hold*1e9
let rise_hold_ns = rise_hold*1e9

print errors wordline_errors latch_close_ns fall_hold_ns rise_hold_ns
rusage all
.endc
.end

checkerboard and inverse over all 16 words, from a supply ramp
.include harness.sp

* The pattern's figures are counts, which a relative tolerance of 2e-3 left
* the same at every corner and at 200 MHz, in a sixth less time. At the
* default truncation-error tolerance ngspice stepped up to 0.3 ns through
* the sense latch's decision and flipped it at ss on the drawn periphery;
* at 2 the decision matches a 50 ps cap.
.option reltol=2e-3 trtol=2

.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p
.param high_ns={period_ns/2}

* setup and hold at the pins, as the datasheet gives them
.param setup=0.5n
.param hold=0.3n

* buf_2 delay into the pin load at tt, so that the pin crosses half swing at the edge
.param driver_delay=0.13n

* cycles 0-15 write the checkerboard to words 0-15, 16-31 read it back,
* 32-47 write the inverse and 48-63 read it back
.include pattern_stimulus.sp
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {high_ns*1n-edge} {period})

.csparam period={period}
.csparam first_rise={first_rise}
.csparam half={vdd/2}

.control
set num_threads=1
save v(clk) v(xdut.sae) v(xdut.wen)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let stop = first_rise + 64*period + 0.5n
* counts only, at the default truncation-error tolerance; the timing
* invariants are measured on the read bench's finer step
tran 0.2n $&stop 0 0.5n

* number of wordlines above the nfet threshold
let wl_high = v(xdut.wl0) gt 0.45
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_high = wl_high + (v(xdut.wl{$row}) gt 0.45)
end

* invariants over the 64 cycles
let from = first_rise - period/2
let wl_twice = wl_high gt 1.5
meas tran overlap integ wl_twice from=$&from to=$&stop
let wordline_overlap_ns = overlap*1e9
let drives = (v(xdut.wen) gt half) * (v(xdut.sae) gt half)
meas tran drive integ drives from=$&from to=$&stop
let drive_overlap_ns = drive*1e9

* Each access must raise the wordline of its address and no other. A data
* pattern alone can't show a decoder that maps two addresses to one word.
let wordline_errors = 0
let data_errors = 0
let k = 0
while k < 64
  let phase = floor(k/16)
  let word = k - 16*phase
  let start = first_rise + k*period - 0.3n
  let finish = first_rise + (k + 1)*period - 0.3n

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

  * reads are judged at the next rising edge
  if phase = 1 or phase = 3
    let sample = first_rise + (k + 1)*period
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let expected = (word + $bit) - 2*floor((word + $bit)/2)
      if phase = 3
        let expected = 1 - expected
      end
      meas tran level find v(q$bit) at=$&sample
      let got = level gt half
      if got ne expected
        let data_errors = data_errors + 1
      end
    end
  end
  let k = k + 1
end

let errors = wordline_errors + data_errors
print errors data_errors wordline_errors
print wordline_overlap_ns drive_overlap_ns
rusage all
.endc
.end

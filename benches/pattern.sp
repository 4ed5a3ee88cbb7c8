checkerboard and inverse over all 16 words, from a supply ramp
.include harness.sp
.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p

* setup and hold at the pins, as the datasheet gives them
.param setup=0.5n
.param hold=0.3n

* buf_2 delay into the pin load at tt, so that the pin crosses half swing at the edge
.param driver_delay=0.13n

* cycles 0-15 write the checkerboard to words 0-15, 16-31 read it back,
* 32-47 write the inverse and 48-63 read it back
.include pattern_stimulus.sp
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})

.csparam period={period}
.csparam first_rise={first_rise}
.csparam half={vdd/2}
.csparam pchb_off={vdd-0.6}

.control
set num_threads=1
save v(clk) v(xdut.pchb) v(xdut.sae) v(xdut.wen)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let stop = first_rise + 64*period + 0.5n
* A truncation-error tolerance of 2 keeps the precharge gap within 2% of a
* run capped at 10 ps at ff. The default tolerance read it 8% long.
option trtol=2
tran 0.2n $&stop 0 0.5n

* highest wordline and number of wordlines above the nfet threshold
let wl_top = v(xdut.wl0)
let wl_high = v(xdut.wl0) gt 0.45
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_top = (wl_top + v(xdut.wl{$row}) + abs(wl_top - v(xdut.wl{$row})))/2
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
let gap = 10
let release = 10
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

  meas tran top max wl_top from=$&start to=$&finish
  if top gt 0.45
    meas tran precharge_off when v(xdut.pchb)=$&pchb_off rise=1 td=$&start
    meas tran wordline_on when wl_top=0.45 rise=1 td=$&start
    if wordline_on - precharge_off lt gap
      let gap = wordline_on - precharge_off
    end
  end

  * after a write, precharge must wait until the write drivers have let go
  if phase = 0 or phase = 2
    meas tran write_off when v(xdut.wen)=0.45 fall=1 td=$&start
    meas tran precharge_on when v(xdut.pchb)=$&pchb_off fall=1 td=$&start
    if precharge_on - write_off lt release
      let release = precharge_on - write_off
    end
  end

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
let precharge_to_wordline_ns = gap*1e9
let write_to_precharge_ns = release*1e9
print errors data_errors wordline_errors
print precharge_to_wordline_ns write_to_precharge_ns wordline_overlap_ns drive_overlap_ns
.endc
.end

read access and bitline split of the 16x16 macro
.include harness.sp

.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p

* cycles: write 5 with 0000, write 10 with ffff, read 5, read 10, read 5
* Inputs move at the falling clock edge, halfway between rising edges.
.param t1={first_rise+0.5*period}
.param t2={first_rise+1.5*period}
.param t3={first_rise+2.5*period}
.param t4={first_rise+3.5*period}
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})
vwe we_source 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0)
va0 a0_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
va1 a1_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
va2 a2_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
va3 a3_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd0 d0_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd1 d1_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd2 d2_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd3 d3_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd4 d4_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd5 d5_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd6 d6_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd7 d7_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd8 d8_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd9 d9_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd10 d10_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd11 d11_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd12 d12_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd13 d13_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd14 d14_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vd15 d15_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})

.csparam period={period}
.csparam first_rise={first_rise}
.csparam half={vdd/2}
.csparam pchb_off={vdd-0.6}

.control
set num_threads=1
save v(clk) v(xdut.sae) v(xdut.phi2) v(xdut.pchb) v(xdut.wen)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xcol0.bl) v(xdut.xcol1.bl) v(xdut.xcol2.bl) v(xdut.xcol3.bl) v(xdut.xcol4.bl) v(xdut.xcol5.bl)
+ v(xdut.xcol6.bl) v(xdut.xcol7.bl) v(xdut.xcol8.bl) v(xdut.xcol9.bl) v(xdut.xcol10.bl) v(xdut.xcol11.bl)
+ v(xdut.xcol12.bl) v(xdut.xcol13.bl) v(xdut.xcol14.bl) v(xdut.xcol15.bl)
+ v(xdut.xcol0.blb) v(xdut.xcol1.blb) v(xdut.xcol2.blb) v(xdut.xcol3.blb) v(xdut.xcol4.blb) v(xdut.xcol5.blb)
+ v(xdut.xcol6.blb) v(xdut.xcol7.blb) v(xdut.xcol8.blb) v(xdut.xcol9.blb) v(xdut.xcol10.blb) v(xdut.xcol11.blb)
+ v(xdut.xcol12.blb) v(xdut.xcol13.blb) v(xdut.xcol14.blb) v(xdut.xcol15.blb)
let stop = first_rise + 5*period + 0.2n
* A tight truncation-error tolerance keeps access and split within 2% of a
* run capped at 10 ps, at tt and ss. The default tolerance read the split
* 13% high, and a 25 ps cap took 40% longer for the same accuracy.
option trtol=1
tran 50p $&stop 0 100p

* column 0 and the wordline of word 10, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata read_waves.txt v(clk) v(xdut.wl10) v(xdut.xcol0.bl) v(xdut.xcol0.blb) v(xdut.sae) v(q0)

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

* Access runs to the last crossing of Q before the next edge, so a Q that
* glitches or settles late is timed by its final edge. A bit that never
* crosses in the cycle is charged the whole period.
let points = length(time)
let instants = time[1,points-1]
let worst = 0
foreach cycle 3 4
  let start = first_rise + $cycle*period - 0.3n
  let finish = first_rise + ($cycle + 1)*period
  let window = (instants gt start) * (instants lt finish)
  meas tran tedge when v(clk)=$&half rise=1 td=$&start
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let above = v(q$bit) gt half
    let flips = abs(above[1,points-1] - above[0,points-2])
    let crossings = floor(mean(flips*window)*(points-1) + 0.5)
    let taccess = period
    if crossings gt 0
      meas tran tlast when v(q$bit)=$&half cross=$&crossings td=$&start
      let taccess = tlast - tedge
    end
    if taccess > worst
      let worst = taccess
    end
  end
end
let access_ns = worst*1e9

* split at sense enable in the three reads
let least = 10
foreach cycle 2 3 4
  let start = first_rise + $cycle*period - 0.3n
  meas tran tsense when v(xdut.sae)=$&half rise=1 td=$&start
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let difference = v(xdut.xcol{$bit}.bl) - v(xdut.xcol{$bit}.blb)
    meas tran split find difference at=$&tsense
    if abs(split) < least
      let least = abs(split)
    end
  end
end
let split_mv = least*1e3

* precharge off before the wordline rises, on the highest wordline
let wl_top = v(xdut.wl0)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_top = (wl_top + v(xdut.wl{$row}) + abs(wl_top - v(xdut.wl{$row})))/2
end
let gap = 10
foreach cycle 0 1 2 3 4
  let start = first_rise + $cycle*period - 0.3n
  meas tran precharge_off when v(xdut.pchb)=$&pchb_off rise=1 td=$&start
  meas tran wordline_on when wl_top=0.45 rise=1 td=$&start
  if wordline_on - precharge_off lt gap
    let gap = wordline_on - precharge_off
  end
end
let precharge_to_wordline_ns = gap*1e9

* in a write, the write drivers wait until precharge is off
let lead = 10
foreach cycle 0 1
  let start = first_rise + $cycle*period - 0.3n
  meas tran precharge_off when v(xdut.pchb)=$&pchb_off rise=1 td=$&start
  meas tran write_on when v(xdut.wen)=0.45 rise=1 td=$&start
  if write_on - precharge_off lt lead
    let lead = write_on - precharge_off
  end
end
let precharge_to_write_ns = lead*1e9

* after a write, precharge waits until the write drivers have let go
let release = 10
foreach cycle 0 1
  let start = first_rise + $cycle*period - 0.3n
  meas tran write_off when v(xdut.wen)=0.45 fall=1 td=$&start
  meas tran precharge_on when v(xdut.pchb)=$&pchb_off fall=1 td=$&start
  if precharge_on - write_off lt release
    let release = precharge_on - write_off
  end
end
let write_to_precharge_ns = release*1e9

print access_ns split_mv errors wordline_errors
print precharge_to_wordline_ns precharge_to_write_ns write_to_precharge_ns
rusage all
.endc
.end

row decoder, PHI2 to wordline with the array's load on every wordline
.include ../build/xschem/clock_gen.spice
.include ../build/xschem/sense_timer.spice
.include ../spice/row_decoder.spice

.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p

* supplies
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* clock and phases
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
xclock clk phi1 phi2 phi2_early pchb latch vdd 0 clock_gen
xtimer phi2 phi2_early 0 sae iso wen vdd 0 sense_timer

* address, latched as in the macro
* accesses: word 5, then word 10, with the address moving at the falling clock edge
.param t1={first_rise+0.5*period}
va0 a0_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0)
va1 a1_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
va2 a2_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0)
va3 a3_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
xdrive_a0 a0_source 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_source 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_source 0 0 vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
xdrive_a3 a3_source 0 0 vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
xlatch_a0 a0 latch 0 0 vdd vdd a0_latched sky130_fd_sc_hd__dlxtp_1
xlatch_a1 a1 latch 0 0 vdd vdd a1_latched sky130_fd_sc_hd__dlxtp_1
xlatch_a2 a2 latch 0 0 vdd vdd a2_latched sky130_fd_sc_hd__dlxtp_1
xlatch_a3 a3 latch 0 0 vdd vdd a3_latched sky130_fd_sc_hd__dlxtp_1

xdecoder a0_latched a1_latched a2_latched a3_latched phi2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* wires that no drawn block carries, as in the macro
c_phi2_wire phi2 0 25f
c_latch_wire latch 0 25f
c_a0_latched_wire a0_latched 0 5f
c_a1_latched_wire a1_latched 0 5f
c_a2_latched_wire a2_latched 0 5f
c_a3_latched_wire a3_latched 0 5f

* GATE pins of the WE and 16 data latches, 1.75 fF each in the kit's Liberty
c_latch_gates latch 0 30f

* wordline load of 16 columns
* Each wordline gates one access device on a low node and one on a high node in
* every column, with the bitlines at the precharged level. The wiring figures are
* 16 times the sum of the capacitors on the wordline in the column's Magic
* extraction (parasitics c): 2.205 fF a column, 2.165 fF on wl0 and 2.043 fF on wl15.
.subckt row_load wl vdd vss
xlow vdd wl vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.07975 pd=0.84 as=0.1595 ps=1.68 m=16
xhigh vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.07975 pd=0.84 as=0.1595 ps=1.68 m=16
.ends row_load
xload0 wl0 vdd 0 row_load
xload1 wl1 vdd 0 row_load
xload2 wl2 vdd 0 row_load
xload3 wl3 vdd 0 row_load
xload4 wl4 vdd 0 row_load
xload5 wl5 vdd 0 row_load
xload6 wl6 vdd 0 row_load
xload7 wl7 vdd 0 row_load
xload8 wl8 vdd 0 row_load
xload9 wl9 vdd 0 row_load
xload10 wl10 vdd 0 row_load
xload11 wl11 vdd 0 row_load
xload12 wl12 vdd 0 row_load
xload13 wl13 vdd 0 row_load
xload14 wl14 vdd 0 row_load
xload15 wl15 vdd 0 row_load
c_wl0_array wl0 0 34.65f
c_wl1_array wl1 0 35.28f
c_wl2_array wl2 0 35.28f
c_wl3_array wl3 0 35.28f
c_wl4_array wl4 0 35.28f
c_wl5_array wl5 0 35.28f
c_wl6_array wl6 0 35.28f
c_wl7_array wl7 0 35.28f
c_wl8_array wl8 0 35.28f
c_wl9_array wl9 0 35.28f
c_wl10_array wl10 0 35.28f
c_wl11_array wl11 0 35.28f
c_wl12_array wl12 0 35.28f
c_wl13_array wl13 0 35.28f
c_wl14_array wl14 0 35.28f
c_wl15_array wl15 0 32.69f

.csparam period={period}
.csparam first_rise={first_rise}
.csparam half={vdd/2}

.control
set num_threads=1
save v(phi2)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
let stop = first_rise + 2*period
* With a tight truncation-error tolerance the 50 ps cap reads the delay within
* 0.5 ps of a 5 ps cap at tt. The default tolerance moved it by up to 2 ps.
option trtol=1
tran 10p $&stop 0 50p

compose address values 5 10

* wordlines: the addressed one rises and no other
let wordline_errors = 0
foreach cycle 0 1
  let start = first_rise + $cycle*period - 0.3n
  let finish = first_rise + ($cycle + 1)*period - 0.3n
  let word = address[$cycle]
  let wrong = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran peak max v(wl{$row}) from=$&start to=$&finish
    let addressed = abs(word - $row) lt 0.5
    let risen = peak gt 0.45
    if addressed ne risen
      let wrong = 1
    end
  end
  let wordline_errors = wordline_errors + wrong
end

* PHI2 to the highest wordline, so that a wrong wordline is timed too
let wl_top = v(wl0)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl_top = (wl_top + v(wl{$row}) + abs(wl_top - v(wl{$row})))/2
end
let worst = 0
foreach cycle 0 1
  let start = first_rise + $cycle*period - 0.3n
  let finish = first_rise + ($cycle + 1)*period - 0.3n
  meas tran phi2_on when v(phi2)=$&half rise=1 td=$&start
  meas tran top_peak max wl_top from=$&start to=$&finish
  * a wordline that never reaches half swing is charged the whole clock phase
  let delay = period/2
  if top_peak gt half
    meas tran wordline_on when wl_top=$&half rise=1 td=$&start
    let delay = wordline_on - phi2_on
  end
  if delay gt worst
    let worst = delay
  end
end
let wordline_delay_ns = worst*1e9

print wordline_errors wordline_delay_ns
rusage all
.endc
.end

sense timer, PHI2 to SAE with the column and output latch loads
.include ../build/xschem/out_latch.spice

.param first_rise=3n
.param edge=200p

* supplies
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* phi2 from a 200 ps source through two kit inverters, so that its edge is
* shaped by a gate driving the timer's inputs and the wire
vphi2 phi2_source 0 pwl(0 0 {first_rise} 0 {first_rise+edge} {vdd})
xphi2_stage0 phi2_source 0 0 vdd_bench vdd_bench phi2_b sky130_fd_sc_hd__inv_1
xphi2_stage1 phi2_b 0 0 vdd_bench vdd_bench phi2 sky130_fd_sc_hd__inv_2
c_phi2_wire phi2 0 25f

* a read, with we low, so that phi2_early, which only gates wen, is held low
xtimer phi2 0 0 sae iso wen vdd 0 sense_timer

* 16 columns with wordlines low, precharge off and d low
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out0 outb0 vdd 0 column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out1 outb1 vdd 0 column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out2 outb2 vdd 0 column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out3 outb3 vdd 0 column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out4 outb4 vdd 0 column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out5 outb5 vdd 0 column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out6 outb6 vdd 0 column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out7 outb7 vdd 0 column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out8 outb8 vdd 0 column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out9 outb9 vdd 0 column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out10 outb10 vdd 0 column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out11 outb11 vdd 0 column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out12 outb12 vdd 0 column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out13 outb13 vdd 0 column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out14 outb14 vdd 0 column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wen 0 iso sae out15 outb15 vdd 0 column

* 16 output latches, each with four kit inverters on q
xlatch0 out0 outb0 sae q0 vdd 0 out_latch
xlatch1 out1 outb1 sae q1 vdd 0 out_latch
xlatch2 out2 outb2 sae q2 vdd 0 out_latch
xlatch3 out3 outb3 sae q3 vdd 0 out_latch
xlatch4 out4 outb4 sae q4 vdd 0 out_latch
xlatch5 out5 outb5 sae q5 vdd 0 out_latch
xlatch6 out6 outb6 sae q6 vdd 0 out_latch
xlatch7 out7 outb7 sae q7 vdd 0 out_latch
xlatch8 out8 outb8 sae q8 vdd 0 out_latch
xlatch9 out9 outb9 sae q9 vdd 0 out_latch
xlatch10 out10 outb10 sae q10 vdd 0 out_latch
xlatch11 out11 outb11 sae q11 vdd 0 out_latch
xlatch12 out12 outb12 sae q12 vdd 0 out_latch
xlatch13 out13 outb13 sae q13 vdd 0 out_latch
xlatch14 out14 outb14 sae q14 vdd 0 out_latch
xlatch15 out15 outb15 sae q15 vdd 0 out_latch
xload0_0 q0 0 0 vdd vdd load0_0 sky130_fd_sc_hd__inv_1
xload0_1 q0 0 0 vdd vdd load0_1 sky130_fd_sc_hd__inv_1
xload0_2 q0 0 0 vdd vdd load0_2 sky130_fd_sc_hd__inv_1
xload0_3 q0 0 0 vdd vdd load0_3 sky130_fd_sc_hd__inv_1
xload1_0 q1 0 0 vdd vdd load1_0 sky130_fd_sc_hd__inv_1
xload1_1 q1 0 0 vdd vdd load1_1 sky130_fd_sc_hd__inv_1
xload1_2 q1 0 0 vdd vdd load1_2 sky130_fd_sc_hd__inv_1
xload1_3 q1 0 0 vdd vdd load1_3 sky130_fd_sc_hd__inv_1
xload2_0 q2 0 0 vdd vdd load2_0 sky130_fd_sc_hd__inv_1
xload2_1 q2 0 0 vdd vdd load2_1 sky130_fd_sc_hd__inv_1
xload2_2 q2 0 0 vdd vdd load2_2 sky130_fd_sc_hd__inv_1
xload2_3 q2 0 0 vdd vdd load2_3 sky130_fd_sc_hd__inv_1
xload3_0 q3 0 0 vdd vdd load3_0 sky130_fd_sc_hd__inv_1
xload3_1 q3 0 0 vdd vdd load3_1 sky130_fd_sc_hd__inv_1
xload3_2 q3 0 0 vdd vdd load3_2 sky130_fd_sc_hd__inv_1
xload3_3 q3 0 0 vdd vdd load3_3 sky130_fd_sc_hd__inv_1
xload4_0 q4 0 0 vdd vdd load4_0 sky130_fd_sc_hd__inv_1
xload4_1 q4 0 0 vdd vdd load4_1 sky130_fd_sc_hd__inv_1
xload4_2 q4 0 0 vdd vdd load4_2 sky130_fd_sc_hd__inv_1
xload4_3 q4 0 0 vdd vdd load4_3 sky130_fd_sc_hd__inv_1
xload5_0 q5 0 0 vdd vdd load5_0 sky130_fd_sc_hd__inv_1
xload5_1 q5 0 0 vdd vdd load5_1 sky130_fd_sc_hd__inv_1
xload5_2 q5 0 0 vdd vdd load5_2 sky130_fd_sc_hd__inv_1
xload5_3 q5 0 0 vdd vdd load5_3 sky130_fd_sc_hd__inv_1
xload6_0 q6 0 0 vdd vdd load6_0 sky130_fd_sc_hd__inv_1
xload6_1 q6 0 0 vdd vdd load6_1 sky130_fd_sc_hd__inv_1
xload6_2 q6 0 0 vdd vdd load6_2 sky130_fd_sc_hd__inv_1
xload6_3 q6 0 0 vdd vdd load6_3 sky130_fd_sc_hd__inv_1
xload7_0 q7 0 0 vdd vdd load7_0 sky130_fd_sc_hd__inv_1
xload7_1 q7 0 0 vdd vdd load7_1 sky130_fd_sc_hd__inv_1
xload7_2 q7 0 0 vdd vdd load7_2 sky130_fd_sc_hd__inv_1
xload7_3 q7 0 0 vdd vdd load7_3 sky130_fd_sc_hd__inv_1
xload8_0 q8 0 0 vdd vdd load8_0 sky130_fd_sc_hd__inv_1
xload8_1 q8 0 0 vdd vdd load8_1 sky130_fd_sc_hd__inv_1
xload8_2 q8 0 0 vdd vdd load8_2 sky130_fd_sc_hd__inv_1
xload8_3 q8 0 0 vdd vdd load8_3 sky130_fd_sc_hd__inv_1
xload9_0 q9 0 0 vdd vdd load9_0 sky130_fd_sc_hd__inv_1
xload9_1 q9 0 0 vdd vdd load9_1 sky130_fd_sc_hd__inv_1
xload9_2 q9 0 0 vdd vdd load9_2 sky130_fd_sc_hd__inv_1
xload9_3 q9 0 0 vdd vdd load9_3 sky130_fd_sc_hd__inv_1
xload10_0 q10 0 0 vdd vdd load10_0 sky130_fd_sc_hd__inv_1
xload10_1 q10 0 0 vdd vdd load10_1 sky130_fd_sc_hd__inv_1
xload10_2 q10 0 0 vdd vdd load10_2 sky130_fd_sc_hd__inv_1
xload10_3 q10 0 0 vdd vdd load10_3 sky130_fd_sc_hd__inv_1
xload11_0 q11 0 0 vdd vdd load11_0 sky130_fd_sc_hd__inv_1
xload11_1 q11 0 0 vdd vdd load11_1 sky130_fd_sc_hd__inv_1
xload11_2 q11 0 0 vdd vdd load11_2 sky130_fd_sc_hd__inv_1
xload11_3 q11 0 0 vdd vdd load11_3 sky130_fd_sc_hd__inv_1
xload12_0 q12 0 0 vdd vdd load12_0 sky130_fd_sc_hd__inv_1
xload12_1 q12 0 0 vdd vdd load12_1 sky130_fd_sc_hd__inv_1
xload12_2 q12 0 0 vdd vdd load12_2 sky130_fd_sc_hd__inv_1
xload12_3 q12 0 0 vdd vdd load12_3 sky130_fd_sc_hd__inv_1
xload13_0 q13 0 0 vdd vdd load13_0 sky130_fd_sc_hd__inv_1
xload13_1 q13 0 0 vdd vdd load13_1 sky130_fd_sc_hd__inv_1
xload13_2 q13 0 0 vdd vdd load13_2 sky130_fd_sc_hd__inv_1
xload13_3 q13 0 0 vdd vdd load13_3 sky130_fd_sc_hd__inv_1
xload14_0 q14 0 0 vdd vdd load14_0 sky130_fd_sc_hd__inv_1
xload14_1 q14 0 0 vdd vdd load14_1 sky130_fd_sc_hd__inv_1
xload14_2 q14 0 0 vdd vdd load14_2 sky130_fd_sc_hd__inv_1
xload14_3 q14 0 0 vdd vdd load14_3 sky130_fd_sc_hd__inv_1
xload15_0 q15 0 0 vdd vdd load15_0 sky130_fd_sc_hd__inv_1
xload15_1 q15 0 0 vdd vdd load15_1 sky130_fd_sc_hd__inv_1
xload15_2 q15 0 0 vdd vdd load15_2 sky130_fd_sc_hd__inv_1
xload15_3 q15 0 0 vdd vdd load15_3 sky130_fd_sc_hd__inv_1

.csparam first_rise={first_rise}
.csparam half={vdd/2}

.control
set num_threads=1
save v(phi2) v(sae)
let stop = first_rise + 2n
option trtol=1
tran 5p $&stop 0 10p

let start = first_rise - 0.5n
meas tran phi2_on when v(phi2)=$&half rise=1 td=$&start
meas tran sae_on when v(sae)=$&half rise=1 td=$&start
let phi2_to_sae_ns = (sae_on - phi2_on)*1e9
print phi2_to_sae_ns
rusage all
.endc
.end

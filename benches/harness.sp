.include ../spice/sram16x16.spice

xdut clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram16x16

* supplies
* The macro and the bench cells ramp together from zero, so the first operating point is trivial
* and every latch is set by its inputs during the ramp. The macro has its own source so that
* i(vdd) leaves out the drivers and loads.
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* clock drive
rclk clk_source clk 50

* input drivers
xdrive_we we_source 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
xdrive_a0 a0_source 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_source 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_source 0 0 vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
xdrive_a3 a3_source 0 0 vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
xdrive_d0 d0_source 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2
xdrive_d1 d1_source 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_2
xdrive_d2 d2_source 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_2
xdrive_d3 d3_source 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_2
xdrive_d4 d4_source 0 0 vdd_bench vdd_bench d4 sky130_fd_sc_hd__buf_2
xdrive_d5 d5_source 0 0 vdd_bench vdd_bench d5 sky130_fd_sc_hd__buf_2
xdrive_d6 d6_source 0 0 vdd_bench vdd_bench d6 sky130_fd_sc_hd__buf_2
xdrive_d7 d7_source 0 0 vdd_bench vdd_bench d7 sky130_fd_sc_hd__buf_2
xdrive_d8 d8_source 0 0 vdd_bench vdd_bench d8 sky130_fd_sc_hd__buf_2
xdrive_d9 d9_source 0 0 vdd_bench vdd_bench d9 sky130_fd_sc_hd__buf_2
xdrive_d10 d10_source 0 0 vdd_bench vdd_bench d10 sky130_fd_sc_hd__buf_2
xdrive_d11 d11_source 0 0 vdd_bench vdd_bench d11 sky130_fd_sc_hd__buf_2
xdrive_d12 d12_source 0 0 vdd_bench vdd_bench d12 sky130_fd_sc_hd__buf_2
xdrive_d13 d13_source 0 0 vdd_bench vdd_bench d13 sky130_fd_sc_hd__buf_2
xdrive_d14 d14_source 0 0 vdd_bench vdd_bench d14 sky130_fd_sc_hd__buf_2
xdrive_d15 d15_source 0 0 vdd_bench vdd_bench d15 sky130_fd_sc_hd__buf_2

* output loads
xload_q0_0 q0 0 0 vdd_bench vdd_bench load_q0_0 sky130_fd_sc_hd__inv_1
xload_q0_1 q0 0 0 vdd_bench vdd_bench load_q0_1 sky130_fd_sc_hd__inv_1
xload_q0_2 q0 0 0 vdd_bench vdd_bench load_q0_2 sky130_fd_sc_hd__inv_1
xload_q0_3 q0 0 0 vdd_bench vdd_bench load_q0_3 sky130_fd_sc_hd__inv_1
xload_q1_0 q1 0 0 vdd_bench vdd_bench load_q1_0 sky130_fd_sc_hd__inv_1
xload_q1_1 q1 0 0 vdd_bench vdd_bench load_q1_1 sky130_fd_sc_hd__inv_1
xload_q1_2 q1 0 0 vdd_bench vdd_bench load_q1_2 sky130_fd_sc_hd__inv_1
xload_q1_3 q1 0 0 vdd_bench vdd_bench load_q1_3 sky130_fd_sc_hd__inv_1
xload_q2_0 q2 0 0 vdd_bench vdd_bench load_q2_0 sky130_fd_sc_hd__inv_1
xload_q2_1 q2 0 0 vdd_bench vdd_bench load_q2_1 sky130_fd_sc_hd__inv_1
xload_q2_2 q2 0 0 vdd_bench vdd_bench load_q2_2 sky130_fd_sc_hd__inv_1
xload_q2_3 q2 0 0 vdd_bench vdd_bench load_q2_3 sky130_fd_sc_hd__inv_1
xload_q3_0 q3 0 0 vdd_bench vdd_bench load_q3_0 sky130_fd_sc_hd__inv_1
xload_q3_1 q3 0 0 vdd_bench vdd_bench load_q3_1 sky130_fd_sc_hd__inv_1
xload_q3_2 q3 0 0 vdd_bench vdd_bench load_q3_2 sky130_fd_sc_hd__inv_1
xload_q3_3 q3 0 0 vdd_bench vdd_bench load_q3_3 sky130_fd_sc_hd__inv_1
xload_q4_0 q4 0 0 vdd_bench vdd_bench load_q4_0 sky130_fd_sc_hd__inv_1
xload_q4_1 q4 0 0 vdd_bench vdd_bench load_q4_1 sky130_fd_sc_hd__inv_1
xload_q4_2 q4 0 0 vdd_bench vdd_bench load_q4_2 sky130_fd_sc_hd__inv_1
xload_q4_3 q4 0 0 vdd_bench vdd_bench load_q4_3 sky130_fd_sc_hd__inv_1
xload_q5_0 q5 0 0 vdd_bench vdd_bench load_q5_0 sky130_fd_sc_hd__inv_1
xload_q5_1 q5 0 0 vdd_bench vdd_bench load_q5_1 sky130_fd_sc_hd__inv_1
xload_q5_2 q5 0 0 vdd_bench vdd_bench load_q5_2 sky130_fd_sc_hd__inv_1
xload_q5_3 q5 0 0 vdd_bench vdd_bench load_q5_3 sky130_fd_sc_hd__inv_1
xload_q6_0 q6 0 0 vdd_bench vdd_bench load_q6_0 sky130_fd_sc_hd__inv_1
xload_q6_1 q6 0 0 vdd_bench vdd_bench load_q6_1 sky130_fd_sc_hd__inv_1
xload_q6_2 q6 0 0 vdd_bench vdd_bench load_q6_2 sky130_fd_sc_hd__inv_1
xload_q6_3 q6 0 0 vdd_bench vdd_bench load_q6_3 sky130_fd_sc_hd__inv_1
xload_q7_0 q7 0 0 vdd_bench vdd_bench load_q7_0 sky130_fd_sc_hd__inv_1
xload_q7_1 q7 0 0 vdd_bench vdd_bench load_q7_1 sky130_fd_sc_hd__inv_1
xload_q7_2 q7 0 0 vdd_bench vdd_bench load_q7_2 sky130_fd_sc_hd__inv_1
xload_q7_3 q7 0 0 vdd_bench vdd_bench load_q7_3 sky130_fd_sc_hd__inv_1
xload_q8_0 q8 0 0 vdd_bench vdd_bench load_q8_0 sky130_fd_sc_hd__inv_1
xload_q8_1 q8 0 0 vdd_bench vdd_bench load_q8_1 sky130_fd_sc_hd__inv_1
xload_q8_2 q8 0 0 vdd_bench vdd_bench load_q8_2 sky130_fd_sc_hd__inv_1
xload_q8_3 q8 0 0 vdd_bench vdd_bench load_q8_3 sky130_fd_sc_hd__inv_1
xload_q9_0 q9 0 0 vdd_bench vdd_bench load_q9_0 sky130_fd_sc_hd__inv_1
xload_q9_1 q9 0 0 vdd_bench vdd_bench load_q9_1 sky130_fd_sc_hd__inv_1
xload_q9_2 q9 0 0 vdd_bench vdd_bench load_q9_2 sky130_fd_sc_hd__inv_1
xload_q9_3 q9 0 0 vdd_bench vdd_bench load_q9_3 sky130_fd_sc_hd__inv_1
xload_q10_0 q10 0 0 vdd_bench vdd_bench load_q10_0 sky130_fd_sc_hd__inv_1
xload_q10_1 q10 0 0 vdd_bench vdd_bench load_q10_1 sky130_fd_sc_hd__inv_1
xload_q10_2 q10 0 0 vdd_bench vdd_bench load_q10_2 sky130_fd_sc_hd__inv_1
xload_q10_3 q10 0 0 vdd_bench vdd_bench load_q10_3 sky130_fd_sc_hd__inv_1
xload_q11_0 q11 0 0 vdd_bench vdd_bench load_q11_0 sky130_fd_sc_hd__inv_1
xload_q11_1 q11 0 0 vdd_bench vdd_bench load_q11_1 sky130_fd_sc_hd__inv_1
xload_q11_2 q11 0 0 vdd_bench vdd_bench load_q11_2 sky130_fd_sc_hd__inv_1
xload_q11_3 q11 0 0 vdd_bench vdd_bench load_q11_3 sky130_fd_sc_hd__inv_1
xload_q12_0 q12 0 0 vdd_bench vdd_bench load_q12_0 sky130_fd_sc_hd__inv_1
xload_q12_1 q12 0 0 vdd_bench vdd_bench load_q12_1 sky130_fd_sc_hd__inv_1
xload_q12_2 q12 0 0 vdd_bench vdd_bench load_q12_2 sky130_fd_sc_hd__inv_1
xload_q12_3 q12 0 0 vdd_bench vdd_bench load_q12_3 sky130_fd_sc_hd__inv_1
xload_q13_0 q13 0 0 vdd_bench vdd_bench load_q13_0 sky130_fd_sc_hd__inv_1
xload_q13_1 q13 0 0 vdd_bench vdd_bench load_q13_1 sky130_fd_sc_hd__inv_1
xload_q13_2 q13 0 0 vdd_bench vdd_bench load_q13_2 sky130_fd_sc_hd__inv_1
xload_q13_3 q13 0 0 vdd_bench vdd_bench load_q13_3 sky130_fd_sc_hd__inv_1
xload_q14_0 q14 0 0 vdd_bench vdd_bench load_q14_0 sky130_fd_sc_hd__inv_1
xload_q14_1 q14 0 0 vdd_bench vdd_bench load_q14_1 sky130_fd_sc_hd__inv_1
xload_q14_2 q14 0 0 vdd_bench vdd_bench load_q14_2 sky130_fd_sc_hd__inv_1
xload_q14_3 q14 0 0 vdd_bench vdd_bench load_q14_3 sky130_fd_sc_hd__inv_1
xload_q15_0 q15 0 0 vdd_bench vdd_bench load_q15_0 sky130_fd_sc_hd__inv_1
xload_q15_1 q15 0 0 vdd_bench vdd_bench load_q15_1 sky130_fd_sc_hd__inv_1
xload_q15_2 q15 0 0 vdd_bench vdd_bench load_q15_2 sky130_fd_sc_hd__inv_1
xload_q15_3 q15 0 0 vdd_bench vdd_bench load_q15_3 sky130_fd_sc_hd__inv_1

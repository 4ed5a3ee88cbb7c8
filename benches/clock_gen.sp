clock generator, CLK to PHI2 with the loads of the macro
.include ../build/xschem/wl_driver.spice
.include ../build/xschem/sense_timer.spice

.param period_ns=10
.param period={period_ns*1n}
.param first_rise={period}
.param edge=200p

* supplies
vdd vdd 0 pwl(0 0 1n {vdd})

* clock from a 50 ohm source
vclk clk_source 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
xclock clk phi1 phi2 phi2_early pchb latch vdd 0 clock_gen

* pchb: precharge devices of 16 columns, wordlines and write controls low
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out0 outb0 vdd 0 column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out1 outb1 vdd 0 column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out2 outb2 vdd 0 column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out3 outb3 vdd 0 column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out4 outb4 vdd 0 column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out5 outb5 vdd 0 column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out6 outb6 vdd 0 column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out7 outb7 vdd 0 column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out8 outb8 vdd 0 column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out9 outb9 vdd 0 column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out10 outb10 vdd 0 column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out11 outb11 vdd 0 column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out12 outb12 vdd 0 column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out13 outb13 vdd 0 column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out14 outb14 vdd 0 column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb 0 0 0 0 out15 outb15 vdd 0 column

* phi2: 16 wordline drivers, one of them selected, and the sense timer
xdriver0 vdd vdd phi2 wl0 vdd 0 wl_driver
xdriver1 0 0 phi2 wl1 vdd 0 wl_driver
xdriver2 0 0 phi2 wl2 vdd 0 wl_driver
xdriver3 0 0 phi2 wl3 vdd 0 wl_driver
xdriver4 0 0 phi2 wl4 vdd 0 wl_driver
xdriver5 0 0 phi2 wl5 vdd 0 wl_driver
xdriver6 0 0 phi2 wl6 vdd 0 wl_driver
xdriver7 0 0 phi2 wl7 vdd 0 wl_driver
xdriver8 0 0 phi2 wl8 vdd 0 wl_driver
xdriver9 0 0 phi2 wl9 vdd 0 wl_driver
xdriver10 0 0 phi2 wl10 vdd 0 wl_driver
xdriver11 0 0 phi2 wl11 vdd 0 wl_driver
xdriver12 0 0 phi2 wl12 vdd 0 wl_driver
xdriver13 0 0 phi2 wl13 vdd 0 wl_driver
xdriver14 0 0 phi2 wl14 vdd 0 wl_driver
xdriver15 0 0 phi2 wl15 vdd 0 wl_driver
xtimer phi2 phi2_early 0 sae iso wen vdd 0 sense_timer

* latch: GATE pins of the WE, address and data latches
xlatch_we 0 latch 0 0 vdd vdd q_we sky130_fd_sc_hd__dlxtp_1
xlatch_a0 0 latch 0 0 vdd vdd q_a0 sky130_fd_sc_hd__dlxtp_1
xlatch_a1 0 latch 0 0 vdd vdd q_a1 sky130_fd_sc_hd__dlxtp_1
xlatch_a2 0 latch 0 0 vdd vdd q_a2 sky130_fd_sc_hd__dlxtp_1
xlatch_a3 0 latch 0 0 vdd vdd q_a3 sky130_fd_sc_hd__dlxtp_1
xlatch_d0 0 latch 0 0 vdd vdd q_d0 sky130_fd_sc_hd__dlxtp_1
xlatch_d1 0 latch 0 0 vdd vdd q_d1 sky130_fd_sc_hd__dlxtp_1
xlatch_d2 0 latch 0 0 vdd vdd q_d2 sky130_fd_sc_hd__dlxtp_1
xlatch_d3 0 latch 0 0 vdd vdd q_d3 sky130_fd_sc_hd__dlxtp_1
xlatch_d4 0 latch 0 0 vdd vdd q_d4 sky130_fd_sc_hd__dlxtp_1
xlatch_d5 0 latch 0 0 vdd vdd q_d5 sky130_fd_sc_hd__dlxtp_1
xlatch_d6 0 latch 0 0 vdd vdd q_d6 sky130_fd_sc_hd__dlxtp_1
xlatch_d7 0 latch 0 0 vdd vdd q_d7 sky130_fd_sc_hd__dlxtp_1
xlatch_d8 0 latch 0 0 vdd vdd q_d8 sky130_fd_sc_hd__dlxtp_1
xlatch_d9 0 latch 0 0 vdd vdd q_d9 sky130_fd_sc_hd__dlxtp_1
xlatch_d10 0 latch 0 0 vdd vdd q_d10 sky130_fd_sc_hd__dlxtp_1
xlatch_d11 0 latch 0 0 vdd vdd q_d11 sky130_fd_sc_hd__dlxtp_1
xlatch_d12 0 latch 0 0 vdd vdd q_d12 sky130_fd_sc_hd__dlxtp_1
xlatch_d13 0 latch 0 0 vdd vdd q_d13 sky130_fd_sc_hd__dlxtp_1
xlatch_d14 0 latch 0 0 vdd vdd q_d14 sky130_fd_sc_hd__dlxtp_1
xlatch_d15 0 latch 0 0 vdd vdd q_d15 sky130_fd_sc_hd__dlxtp_1

* wires that no drawn block carries, as in the macro
c_phi2_wire phi2 0 25f
c_latch_wire latch 0 25f

.csparam first_rise={first_rise}
.csparam half={vdd/2}
.csparam pchb_off={vdd-0.6}

.control
set num_threads=1
save v(clk) v(phi2) v(pchb)
let stop = first_rise + 3n
option trtol=1
tran 10p $&stop 0 20p

let start = first_rise - 0.5n
meas tran clk_on when v(clk)=$&half rise=1 td=$&start
meas tran phi2_on when v(phi2)=$&half rise=1 td=$&start
meas tran pchb_on when v(pchb)=$&pchb_off rise=1 td=$&start
let clk_to_phi2_ns = (phi2_on - clk_on)*1e9
let clk_to_pchb_ns = (pchb_on - clk_on)*1e9
let pchb_to_phi2_ns = (phi2_on - pchb_on)*1e9
print clk_to_phi2_ns clk_to_pchb_ns pchb_to_phi2_ns
rusage all
.endc
.end

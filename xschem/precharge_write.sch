v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=bl}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pchb}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=wen}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=d}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pchb}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {hvt, because a clock held high after a read leaves one bitline low; about 0.67 of the svt drive at ss} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=pchb}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
T {matches m1} 370 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 lab=bl}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=pchb}
C {lab_pin.sym} 620 -270 0 1 {name=l11 lab=blb}
C {lab_pin.sym} 620 -300 0 1 {name=l12 lab=vdd}
T {equaliser, half the precharge} 670 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=wen}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=wen_n}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l17 lab=wen_n}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=wen}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 W=1 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=d}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=d_n}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vdd}
T {off in standby when d is high, so long} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l25 lab=d_n}
C {lab_pin.sym} 280 120 0 0 {name=l26 lab=d}
C {lab_pin.sym} 320 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l28 lab=vss}
T {light load on the latch output} 370 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=d_n}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=bl_up}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vdd}
T {holds the high line against the cell} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l33 lab=bl_up}
C {lab_pin.sym} -20 420 0 0 {name=l34 lab=wen_n}
C {lab_pin.sym} 20 450 0 1 {name=l35 lab=bl}
C {lab_pin.sym} 20 420 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l37 lab=bl}
C {lab_pin.sym} -20 540 0 0 {name=l38 lab=wen}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=bl_down}
C {lab_pin.sym} 20 540 0 1 {name=l40 lab=vss}
T {enable next to the bitline} 70 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=bl_down}
C {lab_pin.sym} -20 660 0 0 {name=l42 lab=d_n}
C {lab_pin.sym} 20 690 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l44 lab=vss}
T {stack pulls 40 fF under 0.1 V in 0.26 ns at ss} 70 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l46 lab=d}
C {lab_pin.sym} 320 330 0 1 {name=l47 lab=blb_up}
C {lab_pin.sym} 320 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l49 lab=blb_up}
C {lab_pin.sym} 280 420 0 0 {name=l50 lab=wen_n}
C {lab_pin.sym} 320 450 0 1 {name=l51 lab=blb}
C {lab_pin.sym} 320 420 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l53 lab=blb}
C {lab_pin.sym} 280 540 0 0 {name=l54 lab=wen}
C {lab_pin.sym} 320 570 0 1 {name=l55 lab=blb_down}
C {lab_pin.sym} 320 540 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l57 lab=blb_down}
C {lab_pin.sym} 280 660 0 0 {name=l58 lab=d}
C {lab_pin.sym} 320 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l60 lab=vss}
T {same as the bl side} 370 650 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pa}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=pb}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=phi2}
C {opin.sym} -400 -340 0 0 {name=p4 lab=wl}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pa}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=wl_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=wl_n}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M3 W=2.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=phi2}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=wl_n}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {quick wordline fall ahead of precharge, hvt at 1.5x} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=wl_n}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=phi2}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=wl_stack1}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
T {three-high stack, so twice the width} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 240 0 1 {name=l17 lab=wl_stack1}
C {lab_pin.sym} -20 270 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 20 300 0 1 {name=l19 lab=wl_stack2}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l21 lab=wl_stack2}
C {lab_pin.sym} -20 390 0 0 {name=l22 lab=pa}
C {lab_pin.sym} 20 420 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 270 0 0 {name=M7 W=4.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 240 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 270 0 0 {name=l26 lab=wl_n}
C {lab_pin.sym} 320 300 0 1 {name=l27 lab=wl}
C {lab_pin.sym} 320 270 0 1 {name=l28 lab=vdd}
T {long against standby leakage, 32 access gates and wire in 0.3 ns at ss} 370 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 390 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l29 lab=wl}
C {lab_pin.sym} 280 390 0 0 {name=l30 lab=wl_n}
C {lab_pin.sym} 320 420 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 390 0 1 {name=l32 lab=vss}
T {holds unselected rows low} 370 380 0 0 0.2 0.2 {}
T {hvt, the selected row holds its nand pull-ups off while clk is high} 70 -20 0 0 0.2 0.2 {}
T {hvt} 370 -20 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a0}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=a1}
C {opin.sym} -400 -360 0 0 {name=p3 lab=p0}
C {opin.sym} -400 -340 0 0 {name=p4 lab=p1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=p2}
C {opin.sym} -400 -300 0 0 {name=p6 lab=p3}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=a0_n}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {every pfet long against standby leakage} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=a0_n}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=a1_n}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l13 lab=a1_n}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 320 -150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -180 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=a0_n}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=p0_n}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M11 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=a1_n}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=p0_n}
C {lab_pin.sym} 20 120 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=p0_n}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=a0_n}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=p0_stack}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vss}
T {stack twice the inverter nfet} 70 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=p0_stack}
C {lab_pin.sym} -20 360 0 0 {name=l30 lab=a1_n}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M14 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=p0_n}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=p0}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vdd}
T {four nand3 inputs and wire} 70 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=p0}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=p0_n}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M16 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=a0}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=p1_n}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M17 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l46 lab=a1_n}
C {lab_pin.sym} 320 150 0 1 {name=l47 lab=p1_n}
C {lab_pin.sym} 320 120 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l49 lab=p1_n}
C {lab_pin.sym} 280 240 0 0 {name=l50 lab=a0}
C {lab_pin.sym} 320 270 0 1 {name=l51 lab=p1_stack}
C {lab_pin.sym} 320 240 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l53 lab=p1_stack}
C {lab_pin.sym} 280 360 0 0 {name=l54 lab=a1_n}
C {lab_pin.sym} 320 390 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=M20 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 280 480 0 0 {name=l58 lab=p1_n}
C {lab_pin.sym} 320 510 0 1 {name=l59 lab=p1}
C {lab_pin.sym} 320 480 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l61 lab=p1}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=p1_n}
C {lab_pin.sym} 320 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M22 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l66 lab=a0_n}
C {lab_pin.sym} 620 30 0 1 {name=l67 lab=p2_n}
C {lab_pin.sym} 620 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M23 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 580 120 0 0 {name=l70 lab=a1}
C {lab_pin.sym} 620 150 0 1 {name=l71 lab=p2_n}
C {lab_pin.sym} 620 120 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l73 lab=p2_n}
C {lab_pin.sym} 580 240 0 0 {name=l74 lab=a0_n}
C {lab_pin.sym} 620 270 0 1 {name=l75 lab=p2_stack}
C {lab_pin.sym} 620 240 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l77 lab=p2_stack}
C {lab_pin.sym} 580 360 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 620 390 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M26 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 580 480 0 0 {name=l82 lab=p2_n}
C {lab_pin.sym} 620 510 0 1 {name=l83 lab=p2}
C {lab_pin.sym} 620 480 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l85 lab=p2}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=p2_n}
C {lab_pin.sym} 620 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M28 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l90 lab=a0}
C {lab_pin.sym} 920 30 0 1 {name=l91 lab=p3_n}
C {lab_pin.sym} 920 0 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M29 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=l94 lab=a1}
C {lab_pin.sym} 920 150 0 1 {name=l95 lab=p3_n}
C {lab_pin.sym} 920 120 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l97 lab=p3_n}
C {lab_pin.sym} 880 240 0 0 {name=l98 lab=a0}
C {lab_pin.sym} 920 270 0 1 {name=l99 lab=p3_stack}
C {lab_pin.sym} 920 240 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l101 lab=p3_stack}
C {lab_pin.sym} 880 360 0 0 {name=l102 lab=a1}
C {lab_pin.sym} 920 390 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 360 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=M32 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 880 480 0 0 {name=l106 lab=p3_n}
C {lab_pin.sym} 920 510 0 1 {name=l107 lab=p3}
C {lab_pin.sym} 920 480 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l109 lab=p3}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=p3_n}
C {lab_pin.sym} 920 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l112 lab=vss}

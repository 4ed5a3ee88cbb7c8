v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=out}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=outb}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=sae}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sae}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=set_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 120 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=out}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=set_n}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=set_n}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=out}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=set_stack}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
T {light load on the sense output} 70 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=set_stack}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=sae}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=sae}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=reset_n}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 120 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 320 150 0 1 {name=l23 lab=reset_n}
C {lab_pin.sym} 320 120 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l25 lab=reset_n}
C {lab_pin.sym} 280 240 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=reset_stack}
C {lab_pin.sym} 320 240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l29 lab=reset_stack}
C {lab_pin.sym} 280 360 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 320 390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 360 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=state_n}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=state}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
T {latch and buffer pfets long against standby leakage} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M10 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 120 0 0 {name=l38 lab=set_n}
C {lab_pin.sym} 620 150 0 1 {name=l39 lab=state}
C {lab_pin.sym} 620 120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l41 lab=state}
C {lab_pin.sym} 580 240 0 0 {name=l42 lab=set_n}
C {lab_pin.sym} 620 270 0 1 {name=l43 lab=state_stack}
C {lab_pin.sym} 620 240 0 1 {name=l44 lab=vss}
T {ratioless, no fight on set or reset} 670 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=state_stack}
C {lab_pin.sym} 580 360 0 0 {name=l46 lab=state_n}
C {lab_pin.sym} 620 390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M13 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=state}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=state_n}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M14 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=l54 lab=reset_n}
C {lab_pin.sym} 920 150 0 1 {name=l55 lab=state_n}
C {lab_pin.sym} 920 120 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l57 lab=state_n}
C {lab_pin.sym} 880 240 0 0 {name=l58 lab=reset_n}
C {lab_pin.sym} 920 270 0 1 {name=l59 lab=state_n_stack}
C {lab_pin.sym} 920 240 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l61 lab=state_n_stack}
C {lab_pin.sym} 880 360 0 0 {name=l62 lab=state}
C {lab_pin.sym} 920 390 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 360 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M17 W=3 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=state_n}
C {lab_pin.sym} 1220 30 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1220 0 0 1 {name=l68 lab=vdd}
T {four inv_1 loads and wire} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1180 120 0 0 {name=l70 lab=state_n}
C {lab_pin.sym} 1220 150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l72 lab=vss}
T {hvt, off while sae and out are high} 70 -20 0 0 0.2 0.2 {}
T {hvt} 70 100 0 0 0.2 0.2 {}
T {hvt, off while sae and outb are high} 370 -20 0 0 0.2 0.2 {}
T {hvt} 370 100 0 0 0.2 0.2 {}

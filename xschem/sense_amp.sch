v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=sense_bl}
C {lab_pin.sym} -20 -300 0 1 {name=l2 lab=iso}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=bl}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {isolation, short for a fast track of bl} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l5 lab=sense_blb}
C {lab_pin.sym} 380 -300 0 1 {name=l6 lab=iso}
C {lab_pin.sym} 420 -330 0 0 {name=l7 lab=blb}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vdd}
T {isolation, mirror of M1} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=sense_bl}
C {lab_pin.sym} -20 -100 0 1 {name=l10 lab=sense_blb}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
T {latch pull-up, long for matching} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 W=0.84 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l13 lab=sense_blb}
C {lab_pin.sym} 380 -100 0 1 {name=l14 lab=sense_bl}
C {lab_pin.sym} 420 -130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}
T {latch pull-up, mirror of M3} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=sense_bl}
C {lab_pin.sym} -20 100 0 1 {name=l18 lab=sense_blb}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
T {latch pair sets the offset, 2/0.5 gave 5.7 mv sigma at tt} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=sense_blb}
C {lab_pin.sym} 380 100 0 1 {name=l22 lab=sense_bl}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
T {latch pair, mirror of M5} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 180 300 0 1 {name=l26 lab=sae}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {footer, wide to fire fast} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M8 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 780 -100 0 1 {name=l30 lab=sense_blb}
C {lab_pin.sym} 820 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l32 lab=vdd}
T {output inverters equal, so the latch sees equal loads; pull-ups at L=0.2, because at L=0.15 each leaks about 90 na at ff and 105 C with out low} 860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=out}
C {lab_pin.sym} 780 100 0 1 {name=l34 lab=sense_blb}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M10 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 1080 -100 0 1 {name=l38 lab=sense_bl}
C {lab_pin.sym} 1120 -130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 -100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l41 lab=outb}
C {lab_pin.sym} 1080 100 0 1 {name=l42 lab=sense_bl}
C {lab_pin.sym} 1120 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l44 lab=vss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=bl}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=iso}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=sae}
C {opin.sym} -400 -180 0 0 {name=p5 lab=out}
C {opin.sym} -400 -150 0 0 {name=p6 lab=outb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}

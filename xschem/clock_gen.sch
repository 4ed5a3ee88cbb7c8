v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer} -60 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small load on the clock pin, hvt at 1.5x because it is off while clk is high} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1n W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.5 for the drawn clkb wiring, the widest that clears the clk contact} 60 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 160 0 1 {name=l7 lab=clk}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 320 0 0 {name=M2p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=clkd}
C {lab_pin.sym} -20 320 0 1 {name=l11 lab=clkb}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {drives both nor gates and latch nor, hvt at 1.5x} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M2n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=clkd}
C {lab_pin.sym} 20 510 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 480 0 1 {name=l15 lab=clkb}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {phi1 nor} 240 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3pa W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=n_3}
C {lab_pin.sym} 280 0 0 1 {name=l19 lab=clkd}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
T {stacked pull-up, 3x for rise} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=M3pb W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l21 lab=n_3}
C {lab_pin.sym} 320 190 0 0 {name=l22 lab=phi1_raw}
C {lab_pin.sym} 280 160 0 1 {name=l23 lab=phi2_delayed}
C {lab_pin.sym} 320 160 0 0 {name=l24 lab=vdd}
T {stacked pull-up, 3x for rise} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=M3na W=1.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=phi1_raw}
C {lab_pin.sym} 320 350 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l27 lab=clkd}
C {lab_pin.sym} 320 320 0 0 {name=l28 lab=vss}
T {wider for the hvt load and the drawn phi1_raw wiring} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M3nb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l29 lab=phi1_raw}
C {lab_pin.sym} 320 510 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 480 0 1 {name=l31 lab=phi2_delayed}
C {lab_pin.sym} 320 480 0 0 {name=l32 lab=vss}
T {phi2 nor} 540 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4pa W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=n_4}
C {lab_pin.sym} 580 0 0 1 {name=l35 lab=clkb}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
T {stacked pull-up, 3x for rise} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=M4pb W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 lab=n_4}
C {lab_pin.sym} 620 190 0 0 {name=l38 lab=phi2_early}
C {lab_pin.sym} 580 160 0 1 {name=l39 lab=phi1_delayed}
C {lab_pin.sym} 620 160 0 0 {name=l40 lab=vdd}
T {stacked pull-up, 3x for rise} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M4na W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=phi2_early}
C {lab_pin.sym} 620 350 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 320 0 1 {name=l43 lab=clkb}
C {lab_pin.sym} 620 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M4nb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l45 lab=phi2_early}
C {lab_pin.sym} 620 510 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 580 480 0 1 {name=l47 lab=phi1_delayed}
C {lab_pin.sym} 620 480 0 0 {name=l48 lab=vss}
T {phi1 delay} 840 -80 0 0 0.3 0.3 {}
T {two stages, the drawn wiring of phi1_raw and phi1_delayed gives the gap that four stages gave before} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=M5ap W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l50 lab=phi1_delay1}
C {lab_pin.sym} 880 0 0 1 {name=l51 lab=phi1_raw}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=vdd}
T {gap delay, covers the pchb rise at fs, hvt at 1.5x keeps it} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M5an W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l53 lab=phi1_delay1}
C {lab_pin.sym} 920 190 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 880 160 0 1 {name=l55 lab=phi1_raw}
C {lab_pin.sym} 920 160 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 320 0 0 {name=M5bp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 350 0 0 {name=l58 lab=phi1_delayed}
C {lab_pin.sym} 880 320 0 1 {name=l59 lab=phi1_delay1}
C {lab_pin.sym} 920 320 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M5bn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l61 lab=phi1_delayed}
C {lab_pin.sym} 920 510 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 880 480 0 1 {name=l63 lab=phi1_delay1}
C {lab_pin.sym} 920 480 0 0 {name=l64 lab=vss}
T {wider for the hvt load} 960 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1120 0 0 {name=l80 lab=vss}
T {phi2 delay} 1140 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M6ap W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l82 lab=phi2_delay1}
C {lab_pin.sym} 1180 0 0 1 {name=l83 lab=phi2_early}
C {lab_pin.sym} 1220 0 0 0 {name=l84 lab=vdd}
T {slow edges of this chain hold precharge off until wen has fallen after a write} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M6an W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l85 lab=phi2_delay1}
C {lab_pin.sym} 1220 190 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1180 160 0 1 {name=l87 lab=phi2_early}
C {lab_pin.sym} 1220 160 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 320 0 0 {name=M6bp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 350 0 0 {name=l90 lab=phi2_delay2}
C {lab_pin.sym} 1180 320 0 1 {name=l91 lab=phi2_delay1}
C {lab_pin.sym} 1220 320 0 0 {name=l92 lab=vdd}
T {hvt at 1x, nothing waits for this rise} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M6bn W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l93 lab=phi2_delay2}
C {lab_pin.sym} 1220 510 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1180 480 0 1 {name=l95 lab=phi2_delay1}
C {lab_pin.sym} 1220 480 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 640 0 0 {name=M6cp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1220 670 0 0 {name=l98 lab=phi2_delay3}
C {lab_pin.sym} 1180 640 0 1 {name=l99 lab=phi2_delay2}
C {lab_pin.sym} 1220 640 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M6cn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l101 lab=phi2_delay3}
C {lab_pin.sym} 1220 830 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1180 800 0 1 {name=l103 lab=phi2_delay2}
C {lab_pin.sym} 1220 800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 960 0 0 {name=M6dp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1220 990 0 0 {name=l106 lab=phi2_delayed}
C {lab_pin.sym} 1180 960 0 1 {name=l107 lab=phi2_delay3}
C {lab_pin.sym} 1220 960 0 0 {name=l108 lab=vdd}
T {hvt at 1x, nothing waits for this rise} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=M6dn W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l109 lab=phi2_delayed}
C {lab_pin.sym} 1220 1150 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1180 1120 0 1 {name=l111 lab=phi2_delay3}
C {lab_pin.sym} 1220 1120 0 0 {name=l112 lab=vss}
T {phi1 and pchb buffers} 1440 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=M9p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l114 lab=phi1b}
C {lab_pin.sym} 1480 0 0 1 {name=l115 lab=phi1_raw}
C {lab_pin.sym} 1520 0 0 0 {name=l116 lab=vdd}
T {drives phi1 buffer and latch nor, hvt at 1.5x} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=M9n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l117 lab=phi1b}
C {lab_pin.sym} 1520 190 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1480 160 0 1 {name=l119 lab=phi1_raw}
C {lab_pin.sym} 1520 160 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 320 0 0 {name=M10p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1520 350 0 0 {name=l122 lab=phi1}
C {lab_pin.sym} 1480 320 0 1 {name=l123 lab=phi1b}
C {lab_pin.sym} 1520 320 0 0 {name=l124 lab=vdd}
T {fanout about 4 into pchb driver, hvt also delays precharge after a write} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M10n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l125 lab=phi1}
C {lab_pin.sym} 1520 510 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1480 480 0 1 {name=l127 lab=phi1b}
C {lab_pin.sym} 1520 480 0 0 {name=l128 lab=vss}
T {wider for the hvt pchb driver} 1560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 640 0 0 {name=M11p W=18 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1520 670 0 0 {name=l130 lab=pchb}
C {lab_pin.sym} 1480 640 0 1 {name=l131 lab=phi1}
C {lab_pin.sym} 1520 640 0 0 {name=l132 lab=vdd}
T {48 precharge gates and the wire, hvt with 1.5x width keeps the svt drive} 1560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M11n W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l133 lab=pchb}
C {lab_pin.sym} 1520 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1480 800 0 1 {name=l135 lab=phi1}
C {lab_pin.sym} 1520 800 0 0 {name=l136 lab=vss}
T {latch nor} 1740 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M12pa W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l138 lab=n_12}
C {lab_pin.sym} 1780 0 0 1 {name=l139 lab=clkd}
C {lab_pin.sym} 1820 0 0 0 {name=l140 lab=vdd}
T {series pull-up, opens the latches once phi1 is back} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M12pb W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l141 lab=n_12}
C {lab_pin.sym} 1820 190 0 0 {name=l142 lab=latch}
C {lab_pin.sym} 1780 160 0 1 {name=l143 lab=phi1b}
C {lab_pin.sym} 1820 160 0 0 {name=l144 lab=vdd}
T {series pull-up, opens the latches once phi1 is back} 1860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M12na W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l145 lab=latch}
C {lab_pin.sym} 1820 350 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1780 320 0 1 {name=l147 lab=clkd}
C {lab_pin.sym} 1820 320 0 0 {name=l148 lab=vss}
T {closes the 21 latch gates and their wire on clk rise, sized for the hold margin} 1860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M12nb W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l149 lab=latch}
C {lab_pin.sym} 1820 510 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1780 480 0 1 {name=l151 lab=phi1b}
C {lab_pin.sym} 1820 480 0 0 {name=l152 lab=vss}
T {phi2 buffers} 2040 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 0 0 0 {name=M13p W=3.9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l154 lab=phi2b}
C {lab_pin.sym} 2080 0 0 1 {name=l155 lab=phi2_early}
C {lab_pin.sym} 2120 0 0 0 {name=l156 lab=vdd}
T {first stage of the phi2 buffer, hvt at 1.5x because it is off while clk is high} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M13n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 0 {name=l157 lab=phi2b}
C {lab_pin.sym} 2120 190 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2080 160 0 1 {name=l159 lab=phi2_early}
C {lab_pin.sym} 2120 160 0 0 {name=l160 lab=vss}
T {sized for the hvt driver, 3 to win back the write enable load on phi2_early} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 320 0 0 {name=M14p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2120 350 0 0 {name=l162 lab=phi2}
C {lab_pin.sym} 2080 320 0 1 {name=l163 lab=phi2b}
C {lab_pin.sym} 2120 320 0 0 {name=l164 lab=vdd}
T {16 nand3 inputs, sense timer, wire, hvt at 1.5x} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=M14n W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l165 lab=phi2}
C {lab_pin.sym} 2120 510 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 2080 480 0 1 {name=l167 lab=phi2b}
C {lab_pin.sym} 2120 480 0 0 {name=l168 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -280 0 0 {name=p2 lab=phi1}
C {opin.sym} -300 -260 0 0 {name=p3 lab=phi2}
C {opin.sym} -300 -250 0 0 {name=p8 lab=phi2_early}
C {opin.sym} -300 -240 0 0 {name=p4 lab=pchb}
C {opin.sym} -300 -220 0 0 {name=p5 lab=latch}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
T {hvt, nothing waits for this rise} 960 300 0 0 0.2 0.2 {}
T {long} 1260 460 0 0 0.2 0.2 {}
T {hvt} 1260 620 0 0 0.2 0.2 {}
T {long} 1260 1100 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense delay chain} -60 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=delay1}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=phi2}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {margin over the wordline rise; hvt, nothing waits for its rise} 60 -20 0 0 0.2 0.2 {}
T {back at L=0.15, with M1n at 0.75 and M2p at 1.1, because the drawn wiring of this block and the clock generator split 1.1 V at sense enable with L=0.2; M2p hvt, because at L=0.15 an svt M2p more than doubled the standby current at ff} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1n W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=delay1}
C {lab_pin.sym} 20 190 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 160 0 1 {name=l7 lab=phi2}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 320 0 0 {name=M2p W=1.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=phi2_delayed}
C {lab_pin.sym} -20 320 0 1 {name=l11 lab=delay1}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=phi2_delayed}
C {lab_pin.sym} 20 510 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 480 0 1 {name=l15 lab=delay1}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {write enable inverse} 240 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M9p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l66 lab=web}
C {lab_pin.sym} 280 0 0 1 {name=l67 lab=we}
C {lab_pin.sym} 320 0 0 0 {name=l68 lab=vdd}
T {we is static during phi2} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M9n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l69 lab=web}
C {lab_pin.sym} 320 190 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l71 lab=we}
C {lab_pin.sym} 320 160 0 0 {name=l72 lab=vss}
T {sense enable nand} 540 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M10pa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l74 lab=sae_n}
C {lab_pin.sym} 580 0 0 1 {name=l75 lab=phi2_delayed}
C {lab_pin.sym} 620 0 0 0 {name=l76 lab=vdd}
T {drives sae inverter and iso nand, hvt because it is off while clk is high} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 160 0 0 {name=M10pb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 620 190 0 0 {name=l78 lab=sae_n}
C {lab_pin.sym} 580 160 0 1 {name=l79 lab=phi2}
C {lab_pin.sym} 620 160 0 0 {name=l80 lab=vdd}
T {drives sae inverter and iso nand, hvt because it is off while clk is high} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 320 0 0 {name=M10pc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 620 350 0 0 {name=l82 lab=sae_n}
C {lab_pin.sym} 580 320 0 1 {name=l83 lab=web}
C {lab_pin.sym} 620 320 0 0 {name=l84 lab=vdd}
T {drives sae inverter and iso nand, hvt because it is off while clk is high} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M10na W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l85 lab=sae_n}
C {lab_pin.sym} 620 510 0 0 {name=l86 lab=n_101}
C {lab_pin.sym} 580 480 0 1 {name=l87 lab=phi2_delayed}
C {lab_pin.sym} 620 480 0 0 {name=l88 lab=vss}
T {delayed phi2 on top for a fast rise, 4 um for the hvt load} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M10nb W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l89 lab=n_101}
C {lab_pin.sym} 620 670 0 0 {name=l90 lab=n_102}
C {lab_pin.sym} 580 640 0 1 {name=l91 lab=phi2}
C {lab_pin.sym} 620 640 0 0 {name=l92 lab=vss}
T {delayed phi2 on top for a fast rise, 4 um for the hvt load} 660 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M10nc W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l93 lab=n_102}
C {lab_pin.sym} 620 830 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l95 lab=web}
C {lab_pin.sym} 620 800 0 0 {name=l96 lab=vss}
T {delayed phi2 on top for a fast rise, 4 um for the hvt load} 660 780 0 0 0.2 0.2 {}
T {write enable nand} 840 -80 0 0 0.3 0.3 {}
T {on phi2 ahead of its buffers, so that the write drivers are on before the wordline rises and a flipping cell drains its high bitline only briefly} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M11pa W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l98 lab=wen_n}
C {lab_pin.sym} 880 0 0 1 {name=l99 lab=phi2_early}
C {lab_pin.sym} 920 0 0 0 {name=l100 lab=vdd}
T {drives wen inverter and iso nand, narrow for a light phi2_early, which falls well ahead of precharge} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=M11pb W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 920 190 0 0 {name=l102 lab=wen_n}
C {lab_pin.sym} 880 160 0 1 {name=l103 lab=we}
C {lab_pin.sym} 920 160 0 0 {name=l104 lab=vdd}
T {drives wen inverter and iso nand, same width as M11pa} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=M11na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l105 lab=wen_n}
C {lab_pin.sym} 920 350 0 0 {name=l106 lab=n_11}
C {lab_pin.sym} 880 320 0 1 {name=l107 lab=phi2_early}
C {lab_pin.sym} 920 320 0 0 {name=l108 lab=vss}
T {sized for the hvt load} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M11nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l109 lab=n_11}
C {lab_pin.sym} 920 510 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 880 480 0 1 {name=l111 lab=we}
C {lab_pin.sym} 920 480 0 0 {name=l112 lab=vss}
T {sized for the hvt load} 960 460 0 0 0.2 0.2 {}
T {sae driver} 1140 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M12p W=18 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l114 lab=sae}
C {lab_pin.sym} 1180 0 0 1 {name=l115 lab=sae_n}
C {lab_pin.sym} 1220 0 0 0 {name=l116 lab=vdd}
T {16 footers, 16 latch nands and the wire, hvt with 1.5x width keeps the svt drive} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M12n W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l117 lab=sae}
C {lab_pin.sym} 1220 190 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1180 160 0 1 {name=l119 lab=sae_n}
C {lab_pin.sym} 1220 160 0 0 {name=l120 lab=vss}
T {iso driver} 1440 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=M13pa W=9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l122 lab=iso}
C {lab_pin.sym} 1480 0 0 1 {name=l123 lab=sae_n}
C {lab_pin.sym} 1520 0 0 0 {name=l124 lab=vdd}
T {32 isolation gates, same depth as sae, hvt at 1.5x} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 160 0 0 {name=M13pb W=9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1520 190 0 0 {name=l126 lab=iso}
C {lab_pin.sym} 1480 160 0 1 {name=l127 lab=wen_n}
C {lab_pin.sym} 1520 160 0 0 {name=l128 lab=vdd}
T {32 isolation gates, same depth as sae, hvt at 1.5x} 1560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=M13na W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l129 lab=iso}
C {lab_pin.sym} 1520 350 0 0 {name=l130 lab=n_13}
C {lab_pin.sym} 1480 320 0 1 {name=l131 lab=sae_n}
C {lab_pin.sym} 1520 320 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M13nb W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l133 lab=n_13}
C {lab_pin.sym} 1520 510 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1480 480 0 1 {name=l135 lab=wen_n}
C {lab_pin.sym} 1520 480 0 0 {name=l136 lab=vss}
T {wen driver} 1740 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=M14p W=9 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l138 lab=wen}
C {lab_pin.sym} 1780 0 0 1 {name=l139 lab=wen_n}
C {lab_pin.sym} 1820 0 0 0 {name=l140 lab=vdd}
T {16 write driver enables, hvt at 1.5x} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M14n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l141 lab=wen}
C {lab_pin.sym} 1820 190 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1780 160 0 1 {name=l143 lab=wen_n}
C {lab_pin.sym} 1820 160 0 0 {name=l144 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=phi2}
C {ipin.sym} -300 -290 0 0 {name=p8 lab=phi2_early}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=we}
C {opin.sym} -300 -260 0 0 {name=p3 lab=sae}
C {opin.sym} -300 -240 0 0 {name=p4 lab=iso}
C {opin.sym} -300 -220 0 0 {name=p5 lab=wen}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}

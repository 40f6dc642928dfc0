v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer.sch   Two-stage Miller unity-gain buffer} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=INP}
C {iopin.sym} 120 -160 0 0 {name=p2 lab=INN}
C {iopin.sym} 240 -160 0 0 {name=p3 lab=OUT}
C {iopin.sym} 360 -160 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} 480 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 600 -160 0 0 {name=p6 lab=VSS}
T {IBIAS is a current input: the bias cell sources about 1 uA into the diode MB} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair: lvt for 0.55 V at 1.62 V, 16 x 2 um sets offset sigma near 1.2 mV} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l5 sig_type=std_logic lab=D2}
C {lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 720 130 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair: only its gate touches INP, so no junction sits on the node} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=M3 L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 100 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1420 70 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {mirror load: long L keeps its gm and its share of offset low} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 100 0 0 {name=M4 L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2080 100 0 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2120 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror load: lvt keeps D2 high enough for the pair at ss, 1.62 V} 2140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 100 0 0 {name=M6 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2780 100 0 0 {name=l18 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2820 70 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {second stage: W/L 12 times M4 for 12 times its current, so D2 sits at D1 and the systematic offset is small} 2840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bias input: IBIAS is a current input (about 1 uA from the bias cell) into this diode, one 1 um finger} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M5 L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail: 2 fingers of MB, 2 uA} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M7 L=2 W=12 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 400 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {output sink: 12 fingers of MB, 12 uA for the second pole and the load} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=RZ W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 0 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2100 430 0 0 {name=l34 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 2080 400 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {nulling resistor, about 32 kOhm, well above 1/gm of M6: the Miller zero moves to the left half plane and offsets the mirror pole} 2140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l36 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 2800 430 0 0 {name=l37 sig_type=std_logic lab=OUT}
T {Miller capacitor, about 0.52 pF for a GBW near 5 MHz, bottom plate on OUT (the low impedance side)} 2840 445 0 0 0.2 0.2 {}

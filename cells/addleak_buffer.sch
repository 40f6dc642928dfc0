v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {addleak_buffer.sch   Two-stage Miller unity-gain buffer} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=INP}
C {iopin.sym} 120 -160 0 0 {name=p2 lab=INN}
C {iopin.sym} 240 -160 0 0 {name=p3 lab=OUT}
C {iopin.sym} 360 -160 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} 480 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 600 -160 0 0 {name=p6 lab=VSS}
T {IBIAS is a current input. The bias cell sources about 1 uA into the diode MB} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=3 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {input pair, lvt PMOS holds 0.55 V of common mode at ss and
1.62 V, 120 um2 for offset} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=M2 L=3 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 720 130 0 1 {name=l7 sig_type=std_logic lab=D2}
C {lab_pin.sym} 720 100 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {well on TAIL against body effect, only the gate touches INP} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M3 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 100 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1420 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {load near threshold keeps D1 low enough for the pair at ff
and 125 C} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M4 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2080 100 0 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2120 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as M3} 2140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M6 L=1 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2780 100 0 0 {name=l18 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2820 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {second stage, W/L 12 times M3 at 8 times its current because
the short L raises its threshold, so D2 sits near D1} 2840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {bias input diode, one 1 um finger} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {copy of MB into the PMOS diode} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=M9 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 430 0 1 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS unit, about 1 uA. The kit picks a model bin by total W,
so every PMOS copy keeps 4 um fingers and at least 8 um in
all} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=M5 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 400 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2120 430 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2120 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {tail, two M9 units} 2140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 400 0 0 {name=M7 L=2 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 400 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 430 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2820 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {output source, eight M9 units} 2840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RZ W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 730 0 0 {name=l42 sig_type=std_logic lab=CZ}
C {lab_pin.sym} -20 700 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {nulling resistor, about 32 kOhm, well above 1/gm of M6, so
the zero sits in the left half plane} 40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l44 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 700 730 0 0 {name=l45 sig_type=std_logic lab=OUT}
T {Miller capacitor, about 0.41 pF for a GBW above 4 MHz at
slow, bottom plate on OUT} 740 745 0 0 0.2 0.2 {}

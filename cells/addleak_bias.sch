v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Constant-gm bias with start-up} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 120 -160 0 0 {name=p2 lab=VDD}
C {iopin.sym} 240 -160 0 0 {name=p3 lab=VSS}
T {IBIAS is a current output: MP3 sources the core current into the buffer's diode} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {core diode: long L for matching to MN2} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN2 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 100 0 0 {name=l6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 130 0 1 {name=l7 sig_type=std_logic lab=RS}
C {lab_pin.sym} 720 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 fingers of MN1: the ratio K = 4 sets gm = 1/R} 740 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=R1 W=1.41 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 70 0 0 {name=l9 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1400 130 0 0 {name=l10 sig_type=std_logic lab=R2}
C {lab_pin.sym} 1380 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {one of four series segments, about 75 kOhm in all, for about 1 uA} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 100 0 0 {name=R2 W=1.41 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 70 0 0 {name=l12 sig_type=std_logic lab=R2}
C {lab_pin.sym} 2100 130 0 0 {name=l13 sig_type=std_logic lab=R3}
C {lab_pin.sym} 2080 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {second bias resistor segment} 2140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 100 0 0 {name=R3 W=1.41 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 70 0 0 {name=l15 sig_type=std_logic lab=R3}
C {lab_pin.sym} 2800 130 0 0 {name=l16 sig_type=std_logic lab=R4}
C {lab_pin.sym} 2780 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {third bias resistor segment} 2840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R4 W=1.41 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l18 sig_type=std_logic lab=R4}
C {lab_pin.sym} 0 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {fourth bias resistor segment} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 400 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 370 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {core mirror: long L so the loop current hardly moves with VDD} 740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1380 400 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 370 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {core mirror diode} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l29 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2080 400 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2120 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output: sources the core current into the buffer's IBIAS diode} 2140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l33 sig_type=std_logic lab=SA}
C {lab_pin.sym} 2780 400 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2820 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {start-up pull-up, 3 in series, gate on NB: fully on while the core is off, below 0.2 uA once it runs} 2840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l37 sig_type=std_logic lab=SB}
C {lab_pin.sym} -20 700 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 700 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {second device of the pull-up stack} 40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l41 sig_type=std_logic lab=SX}
C {lab_pin.sym} 680 700 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 670 0 1 {name=l43 sig_type=std_logic lab=SB}
C {lab_pin.sym} 720 700 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {third device of the pull-up stack} 740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MS4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l45 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1380 700 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 730 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {sense: a copy of MN1 sinks about 1 uA once the core runs, far above the pull-up, so SX falls to near 0 V} 1440 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l49 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2080 700 0 0 {name=l50 sig_type=std_logic lab=SX}
C {lab_pin.sym} 2120 730 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {kick: pulls PB down while SX is high, then is off} 2140 745 0 0 0.2 0.2 {}

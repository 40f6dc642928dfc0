v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch   StrongARM comparator with a NOR latch} 0 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=COMP}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -200 -300 0 0 {name=R1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -200 -270 0 0 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} -220 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {20 k with C1 keeps the kick local, same as R2 C2 on INN} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -150 0 0 {name=C1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 -180 0 0 {name=l4 sig_type=std_logic lab=XP}
C {lab_pin.sym} -200 -120 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {0.47 pF, kick of about 20 mV} -140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 -270 0 0 {name=l7 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches R1, so both inputs see the same kick} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=C2 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 400 -120 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {matches C1} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1A W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 300 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {input, 4 fingers of 2/0.5 a side for offset} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=M1B W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 450 0 0 {name=l16 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 480 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 450 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {second half of the INP side} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M2A W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 300 0 0 {name=l20 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 330 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {input, matches M1A} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=M2B W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l23 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 450 0 0 {name=l24 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 480 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 450 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {second half of the INN side} 660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 650 0 0 {name=l28 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 680 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 650 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {tail, sets the integration speed} 360 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l31 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 100 0 0 {name=l32 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 100 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {NMOS latch, long for matching} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l35 sig_type=std_logic lab=ON}
C {lab_pin.sym} 580 100 0 0 {name=l36 sig_type=std_logic lab=OP}
C {lab_pin.sym} 620 130 0 0 {name=l37 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 100 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {matches M3} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l40 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 -50 0 0 {name=l41 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 -50 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {PMOS latch, long for matching} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -20 0 0 {name=l44 sig_type=std_logic lab=ON}
C {lab_pin.sym} 580 -50 0 0 {name=l45 sig_type=std_logic lab=OP}
C {lab_pin.sym} 620 -50 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {matches M5} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -80 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -20 0 0 {name=l48 sig_type=std_logic lab=OP}
C {lab_pin.sym} 880 -50 0 0 {name=l49 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 -50 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {reset of OP} 960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -20 0 0 {name=l52 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1180 -50 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 -50 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {reset of ON} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 180 0 0 {name=l56 sig_type=std_logic lab=DP}
C {lab_pin.sym} 880 150 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 150 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {reset of DP, clears memory of the last decision} 960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 180 0 0 {name=l60 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 150 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 150 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {reset of DN} 1260 130 0 0 0.2 0.2 {}
T {OP and ON drive equal inverters, which are both low during reset, so the latch state never loads one side more} 1600 -400 0 0 0.2 0.2 {}
T {COMP high means INP below INN} 1600 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -20 0 0 {name=l64 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1580 -50 0 0 {name=l65 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1620 -50 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {buffers OP from the latch} 1660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l67 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1580 150 0 0 {name=l68 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1620 180 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 150 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {buffers OP from the latch} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -50 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -80 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -20 0 0 {name=l72 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1880 -50 0 0 {name=l73 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1920 -50 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {matches M11} 1960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l75 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1880 150 0 0 {name=l76 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1920 180 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 150 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {matches M12} 1960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -170 0 0 {name=l80 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2280 -200 0 0 {name=l81 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 2320 -200 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {NOR to COMP, series PMOS twice the NMOS} 2360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -50 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 0 {name=l83 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2320 -20 0 0 {name=l84 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2280 -50 0 0 {name=l85 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 2320 -50 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {NOR to COMP} 2360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l87 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2280 150 0 0 {name=l88 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 2320 180 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 150 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {NOR to COMP} 2360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 120 0 0 {name=l91 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2580 150 0 0 {name=l92 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 2620 180 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 150 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {NOR to COMP} 2660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -170 0 0 {name=l96 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2880 -200 0 0 {name=l97 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2920 -200 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {NOR to COMPB, matches M15} 2960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -50 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -80 0 0 {name=l99 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2920 -20 0 0 {name=l100 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 2880 -50 0 0 {name=l101 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2920 -50 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {NOR to COMPB} 2960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 120 0 0 {name=l103 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 2880 150 0 0 {name=l104 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 2920 180 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 150 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {NOR to COMPB} 2960 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 120 0 0 {name=l107 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 3180 150 0 0 {name=l108 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 3220 180 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 150 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {NOR to COMPB} 3260 130 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch   Clock phases for sampler, share, charge and resets} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=CLK}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=RST_N}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=RANGE_Q}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=RECHARGE}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=CLK_S}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=CHG_B}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=SH_L}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=SH_H}
C {iopin.sym} 960 -120 0 0 {name=p9 lab=RST_BANK_B}
C {iopin.sym} 1080 -120 0 0 {name=p10 lab=RST_DAC_B}
C {iopin.sym} 1200 -120 0 0 {name=p11 lab=RST_B}
C {iopin.sym} 1260 -60 0 0 {name=p14 lab=RST}
C {iopin.sym} 1320 -120 0 0 {name=p12 lab=VDD}
C {iopin.sym} 1440 -120 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {one gate load on the CLK pin} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 130 0 1 {name=l6 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 400 100 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNC3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l9 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 860 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MPC3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 130 0 1 {name=l14 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1240 100 0 0 {name=l15 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNG1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l17 sig_type=std_logic lab=chg_1}
C {lab_pin.sym} 1700 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l19 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1700 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched slow pair: CG2 makes up for the gate load of the second stage on chg_1, so both CHG edges are delayed alike and T stays the CLK low phase} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MPG1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 130 0 1 {name=l22 sig_type=std_logic lab=chg_1}
C {lab_pin.sym} 2080 100 0 0 {name=l23 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CG1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l25 sig_type=std_logic lab=chg_1}
C {lab_pin.sym} 0 390 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 360 0 0 {name=MNG2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l27 sig_type=std_logic lab=chg_2}
C {lab_pin.sym} 440 390 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 360 0 0 {name=l29 sig_type=std_logic lab=chg_1}
C {lab_pin.sym} 440 360 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 360 0 0 {name=MPG2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 390 0 1 {name=l32 sig_type=std_logic lab=chg_2}
C {lab_pin.sym} 820 360 0 0 {name=l33 sig_type=std_logic lab=chg_1}
C {lab_pin.sym} 860 360 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 360 0 0 {name=CG2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l35 sig_type=std_logic lab=chg_2}
C {lab_pin.sym} 1260 390 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=MNC2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l37 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 1700 390 0 1 {name=l38 sig_type=std_logic lab=chg_s}
C {lab_pin.sym} 1660 360 0 0 {name=l39 sig_type=std_logic lab=chg_2}
C {lab_pin.sym} 1700 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MPC2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 390 0 1 {name=l42 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 2080 360 0 0 {name=l43 sig_type=std_logic lab=chg_2}
C {lab_pin.sym} 2120 360 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=RD1 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 590 0 1 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 650 0 1 {name=l46 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} -20 620 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {about 200 kOhm into 1 pF sets about 175 ns to CLK_S} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 620 0 0 {name=CD1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 650 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 590 0 1 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 650 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l52 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 860 620 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {empties the delay at the CLK fall so every cycle starts from 0 V} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 620 0 0 {name=MND1A L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 590 0 1 {name=l54 sig_type=std_logic lab=n1_b}
C {lab_pin.sym} 1280 650 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 620 0 0 {name=l56 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 620 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {weak long NMOS puts the trip point |Vtp| below VDD: at ss and 1.62 V it trips earlier, against the slower R and C} 1320 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 620 0 0 {name=MPD1A L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 650 0 1 {name=l59 sig_type=std_logic lab=n1_b}
C {lab_pin.sym} 1660 620 0 0 {name=l60 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 620 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 620 0 0 {name=MND1B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l62 sig_type=std_logic lab=CLK_S}
C {lab_pin.sym} 2120 650 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 620 0 0 {name=l64 sig_type=std_logic lab=n1_b}
C {lab_pin.sym} 2120 620 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPD1B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 910 0 1 {name=l67 sig_type=std_logic lab=CLK_S}
C {lab_pin.sym} -20 880 0 0 {name=l68 sig_type=std_logic lab=n1_b}
C {lab_pin.sym} 20 880 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=RD2 W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 850 0 1 {name=l70 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 910 0 1 {name=l71 sig_type=std_logic lab=CLK_S}
C {lab_pin.sym} 400 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {opens the share about 80 ns after CLK_S} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=CD2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 850 0 1 {name=l73 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 910 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l75 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1280 910 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 880 0 0 {name=l77 sig_type=std_logic lab=n1_b}
C {lab_pin.sym} 1280 880 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MND2A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l79 sig_type=std_logic lab=n2_b}
C {lab_pin.sym} 1700 910 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 880 0 0 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1700 880 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MPD2A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 910 0 1 {name=l84 sig_type=std_logic lab=n2_b}
C {lab_pin.sym} 2080 880 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2120 880 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=MND2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l87 sig_type=std_logic lab=sh_open}
C {lab_pin.sym} 20 1170 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1140 0 0 {name=l89 sig_type=std_logic lab=n2_b}
C {lab_pin.sym} 20 1140 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 1140 0 0 {name=MPD2B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1110 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1170 0 1 {name=l92 sig_type=std_logic lab=sh_open}
C {lab_pin.sym} 400 1140 0 0 {name=l93 sig_type=std_logic lab=n2_b}
C {lab_pin.sym} 440 1140 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 840 1140 0 0 {name=RD3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1110 0 1 {name=l95 sig_type=std_logic lab=n3}
C {lab_pin.sym} 840 1170 0 1 {name=l96 sig_type=std_logic lab=sh_open}
C {lab_pin.sym} 820 1140 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {closes the share about 170 ns later, leaving the top-plate reset 500 ns} 900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1140 0 0 {name=CD3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1110 0 1 {name=l98 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1260 1170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1140 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l100 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1700 1170 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1140 0 0 {name=l102 sig_type=std_logic lab=n2_b}
C {lab_pin.sym} 1700 1140 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1140 0 0 {name=MND3A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 1 {name=l104 sig_type=std_logic lab=sh_close_b}
C {lab_pin.sym} 2120 1170 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1140 0 0 {name=l106 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2120 1140 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPD3A L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l109 sig_type=std_logic lab=sh_close_b}
C {lab_pin.sym} -20 1400 0 0 {name=l110 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 1400 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MNSL0 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l112 sig_type=std_logic lab=sl_s1}
C {lab_pin.sym} 440 1430 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1400 0 0 {name=l114 sig_type=std_logic lab=sh_open}
C {lab_pin.sym} 440 1400 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {share only on a settled RECHARGE} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MNSL1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l116 sig_type=std_logic lab=sl_s2}
C {lab_pin.sym} 860 1430 0 1 {name=l117 sig_type=std_logic lab=sl_s1}
C {lab_pin.sym} 820 1400 0 0 {name=l118 sig_type=std_logic lab=sh_close_b}
C {lab_pin.sym} 860 1400 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MNSL2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l120 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 1280 1430 0 1 {name=l121 sig_type=std_logic lab=sl_s2}
C {lab_pin.sym} 1240 1400 0 0 {name=l122 sig_type=std_logic lab=RECHARGE}
C {lab_pin.sym} 1280 1400 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1400 0 0 {name=MPSL0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1430 0 1 {name=l125 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 1660 1400 0 0 {name=l126 sig_type=std_logic lab=sh_open}
C {lab_pin.sym} 1700 1400 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MPSL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1430 0 1 {name=l129 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 2080 1400 0 0 {name=l130 sig_type=std_logic lab=sh_close_b}
C {lab_pin.sym} 2120 1400 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MPSL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1690 0 1 {name=l133 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} -20 1660 0 0 {name=l134 sig_type=std_logic lab=RECHARGE}
C {lab_pin.sym} 20 1660 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1660 0 0 {name=MNSL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l136 sig_type=std_logic lab=SH_L}
C {lab_pin.sym} 440 1690 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1660 0 0 {name=l138 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 440 1660 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1660 0 0 {name=MPSL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1630 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1690 0 1 {name=l141 sig_type=std_logic lab=SH_L}
C {lab_pin.sym} 820 1660 0 0 {name=l142 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 860 1660 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1660 0 0 {name=MNSH0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 1 {name=l144 sig_type=std_logic lab=sh_s1}
C {lab_pin.sym} 1280 1690 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1660 0 0 {name=l146 sig_type=std_logic lab=SH_L}
C {lab_pin.sym} 1280 1660 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {range H adds the 15-unit group} 1320 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1660 0 0 {name=MNSH1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l148 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 1700 1690 0 1 {name=l149 sig_type=std_logic lab=sh_s1}
C {lab_pin.sym} 1660 1660 0 0 {name=l150 sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} 1700 1660 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1660 0 0 {name=MPSH0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1690 0 1 {name=l153 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 2080 1660 0 0 {name=l154 sig_type=std_logic lab=SH_L}
C {lab_pin.sym} 2120 1660 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MPSH1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1950 0 1 {name=l157 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} -20 1920 0 0 {name=l158 sig_type=std_logic lab=RANGE_Q}
C {lab_pin.sym} 20 1920 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=MNSH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l160 sig_type=std_logic lab=SH_H}
C {lab_pin.sym} 440 1950 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 1920 0 0 {name=l162 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 440 1920 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=MPSH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1950 0 1 {name=l165 sig_type=std_logic lab=SH_H}
C {lab_pin.sym} 820 1920 0 0 {name=l166 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 860 1920 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1920 0 0 {name=MNB0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 1 {name=l168 sig_type=std_logic lab=bk_s}
C {lab_pin.sym} 1280 1950 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1920 0 0 {name=l170 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1280 1920 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {bank reset after the sample, so its kick on V_REF misses the decision} 1320 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l172 sig_type=std_logic lab=RST_BANK_B}
C {lab_pin.sym} 1700 1950 0 1 {name=l173 sig_type=std_logic lab=bk_s}
C {lab_pin.sym} 1660 1920 0 0 {name=l174 sig_type=std_logic lab=CLK_S}
C {lab_pin.sym} 1700 1920 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1920 0 0 {name=MPB0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1950 0 1 {name=l177 sig_type=std_logic lab=RST_BANK_B}
C {lab_pin.sym} 2080 1920 0 0 {name=l178 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2120 1920 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2180 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2150 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2210 0 1 {name=l181 sig_type=std_logic lab=RST_BANK_B}
C {lab_pin.sym} -20 2180 0 0 {name=l182 sig_type=std_logic lab=CLK_S}
C {lab_pin.sym} 20 2180 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 2180 0 0 {name=MNE1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2150 0 1 {name=l184 sig_type=std_logic lab=done}
C {lab_pin.sym} 440 2210 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2180 0 0 {name=l186 sig_type=std_logic lab=sh_close_b}
C {lab_pin.sym} 440 2180 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {slow stage keeps the top-plate reset clear of the share} 480 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2180 0 0 {name=MPE1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2150 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 2210 0 1 {name=l189 sig_type=std_logic lab=done}
C {lab_pin.sym} 820 2180 0 0 {name=l190 sig_type=std_logic lab=sh_close_b}
C {lab_pin.sym} 860 2180 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2180 0 0 {name=CE1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2150 0 1 {name=l192 sig_type=std_logic lab=done}
C {lab_pin.sym} 1260 2210 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2180 0 0 {name=MNT0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2150 0 1 {name=l194 sig_type=std_logic lab=dt_s}
C {lab_pin.sym} 1700 2210 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 2180 0 0 {name=l196 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 1700 2180 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2180 0 0 {name=MNT1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2150 0 1 {name=l198 sig_type=std_logic lab=RST_DAC_B}
C {lab_pin.sym} 2120 2210 0 1 {name=l199 sig_type=std_logic lab=dt_s}
C {lab_pin.sym} 2080 2180 0 0 {name=l200 sig_type=std_logic lab=done}
C {lab_pin.sym} 2120 2180 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2440 0 0 {name=MPT0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2470 0 1 {name=l203 sig_type=std_logic lab=RST_DAC_B}
C {lab_pin.sym} -20 2440 0 0 {name=l204 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 20 2440 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2440 0 0 {name=MPT1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2410 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2470 0 1 {name=l207 sig_type=std_logic lab=RST_DAC_B}
C {lab_pin.sym} 400 2440 0 0 {name=l208 sig_type=std_logic lab=done}
C {lab_pin.sym} 440 2440 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2440 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2410 0 1 {name=l210 sig_type=std_logic lab=RST}
C {lab_pin.sym} 860 2470 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2440 0 0 {name=l212 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 860 2440 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {reset switch gate} 900 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2440 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2410 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2470 0 1 {name=l215 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1240 2440 0 0 {name=l216 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1280 2440 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2440 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2410 0 1 {name=l218 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 1700 2470 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 2440 0 0 {name=l220 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1700 2440 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2440 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2410 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2470 0 1 {name=l223 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 2080 2440 0 0 {name=l224 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2120 2440 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MNC2R L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l226 sig_type=std_logic lab=chg_s}
C {lab_pin.sym} 20 2730 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2700 0 0 {name=l228 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 20 2700 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 2700 0 0 {name=MPC2R L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2670 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2730 0 1 {name=l231 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 400 2700 0 0 {name=l232 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 440 2700 0 1 {name=l233 sig_type=std_logic lab=VDD}
T {CHG held off while RST_N is low, so the bank and the groups stay at V_RST and no reset charge reaches the node through the tie} 60 2740 0 0 0.2 0.2 {}

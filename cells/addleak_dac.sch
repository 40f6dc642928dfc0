v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac.sch   Charge-sharing feedback DAC of MIM units} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=NODE}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VPRE}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=VRST}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=CHG_B}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=SH_L}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=SH_H}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=RST_DAC_B}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=VDRV}
C {iopin.sym} 960 -120 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1080 -120 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CL model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {range L unit, 6.5 fF, beside its switches} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 100 0 0 {name=CH[14:0] model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l3 sig_type=std_logic lab=TOP_H}
C {lab_pin.sym} 420 130 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {fifteen more units give 16 in range H} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l5 sig_type=std_logic lab=pre}
C {lab_pin.sym} 860 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l7 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 860 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {drivers on VDRV, so no gate swing follows VDD} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MPP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l9 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 130 0 1 {name=l10 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1240 100 0 0 {name=l11 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 1280 100 0 1 {name=l12 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l13 sig_type=std_logic lab=pre_b_drv}
C {lab_pin.sym} 1700 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l15 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1700 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MPP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l17 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2120 130 0 1 {name=l18 sig_type=std_logic lab=pre_b_drv}
C {lab_pin.sym} 2080 100 0 0 {name=l19 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2120 100 0 1 {name=l20 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 20 390 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l23 sig_type=std_logic lab=SH_L}
C {lab_pin.sym} 20 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 360 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l25 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 390 0 1 {name=l26 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 400 360 0 0 {name=l27 sig_type=std_logic lab=SH_L}
C {lab_pin.sym} 440 360 0 1 {name=l28 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l29 sig_type=std_logic lab=sh_l_drv}
C {lab_pin.sym} 860 390 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 360 0 0 {name=l31 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 860 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 360 0 0 {name=MPL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l33 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 390 0 1 {name=l34 sig_type=std_logic lab=sh_l_drv}
C {lab_pin.sym} 1240 360 0 0 {name=l35 sig_type=std_logic lab=sh_l_b}
C {lab_pin.sym} 1280 360 0 1 {name=l36 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l37 sig_type=std_logic lab=sh_l_dummy}
C {lab_pin.sym} 1700 390 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 360 0 0 {name=l39 sig_type=std_logic lab=sh_l_drv}
C {lab_pin.sym} 1700 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {third stage: the dummy turns on only after the switch is off} 1740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MPL3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l41 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2120 390 0 1 {name=l42 sig_type=std_logic lab=sh_l_dummy}
C {lab_pin.sym} 2080 360 0 0 {name=l43 sig_type=std_logic lab=sh_l_drv}
C {lab_pin.sym} 2120 360 0 1 {name=l44 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l45 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 20 650 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 620 0 0 {name=l47 sig_type=std_logic lab=SH_H}
C {lab_pin.sym} 20 620 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 620 0 0 {name=MPH1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 590 0 1 {name=l49 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 650 0 1 {name=l50 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 400 620 0 0 {name=l51 sig_type=std_logic lab=SH_H}
C {lab_pin.sym} 440 620 0 1 {name=l52 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 590 0 1 {name=l53 sig_type=std_logic lab=sh_h_drv}
C {lab_pin.sym} 860 650 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l55 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 860 620 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 620 0 0 {name=MPH2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 590 0 1 {name=l57 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 650 0 1 {name=l58 sig_type=std_logic lab=sh_h_drv}
C {lab_pin.sym} 1240 620 0 0 {name=l59 sig_type=std_logic lab=sh_h_b}
C {lab_pin.sym} 1280 620 0 1 {name=l60 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1680 620 0 0 {name=MNH3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l61 sig_type=std_logic lab=sh_h_dummy}
C {lab_pin.sym} 1700 650 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 620 0 0 {name=l63 sig_type=std_logic lab=sh_h_drv}
C {lab_pin.sym} 1700 620 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 620 0 0 {name=MPH3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l65 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2120 650 0 1 {name=l66 sig_type=std_logic lab=sh_h_dummy}
C {lab_pin.sym} 2080 620 0 0 {name=l67 sig_type=std_logic lab=sh_h_drv}
C {lab_pin.sym} 2120 620 0 1 {name=l68 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l69 sig_type=std_logic lab=rst_dac}
C {lab_pin.sym} 20 910 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 880 0 0 {name=l71 sig_type=std_logic lab=RST_DAC_B}
C {lab_pin.sym} 20 880 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l73 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 910 0 1 {name=l74 sig_type=std_logic lab=rst_dac}
C {lab_pin.sym} 400 880 0 0 {name=l75 sig_type=std_logic lab=RST_DAC_B}
C {lab_pin.sym} 440 880 0 1 {name=l76 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MNPL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l77 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 860 910 0 1 {name=l78 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 820 880 0 0 {name=l79 sig_type=std_logic lab=pre}
C {lab_pin.sym} 860 880 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {transmission gate: the top plate follows the bank from 0.55 V to 1.3 V} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 880 0 0 {name=MPPL L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l81 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1280 910 0 1 {name=l82 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 1240 880 0 0 {name=l83 sig_type=std_logic lab=pre_b_drv}
C {lab_pin.sym} 1280 880 0 1 {name=l84 sig_type=std_logic lab=VDRV}
T {well on VDRV, above every level the plate reaches} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MNPH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l85 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1700 910 0 1 {name=l86 sig_type=std_logic lab=TOP_H}
C {lab_pin.sym} 1660 880 0 0 {name=l87 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1700 880 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {wider for the 116 fF group} 1740 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 880 0 0 {name=MPPH L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l89 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 2120 910 0 1 {name=l90 sig_type=std_logic lab=TOP_H}
C {lab_pin.sym} 2080 880 0 0 {name=l91 sig_type=std_logic lab=pre_b_drv}
C {lab_pin.sym} 2120 880 0 1 {name=l92 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=MNL L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l93 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 20 1170 0 1 {name=l94 sig_type=std_logic lab=NODE}
C {lab_pin.sym} -20 1140 0 0 {name=l95 sig_type=std_logic lab=sh_l_drv}
C {lab_pin.sym} 20 1140 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {standard threshold, so the off switch leaks less from a 1.3 V top plate to a 0.55 V node; 2 x minimum so a half-size dummy exists} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1140 0 0 {name=MDL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1110 0 1 {name=l97 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 440 1170 0 1 {name=l98 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 400 1140 0 0 {name=l99 sig_type=std_logic lab=sh_l_dummy}
C {lab_pin.sym} 440 1140 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {dummy of half width takes back the channel charge left on NODE} 480 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1140 0 0 {name=MNH L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1110 0 1 {name=l101 sig_type=std_logic lab=TOP_H}
C {lab_pin.sym} 860 1170 0 1 {name=l102 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 820 1140 0 0 {name=l103 sig_type=std_logic lab=sh_h_drv}
C {lab_pin.sym} 860 1140 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {settles 116 fF in a few ns} 900 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1140 0 0 {name=MDH L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1110 0 1 {name=l105 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1280 1170 0 1 {name=l106 sig_type=std_logic lab=NODE}
C {lab_pin.sym} 1240 1140 0 0 {name=l107 sig_type=std_logic lab=sh_h_dummy}
C {lab_pin.sym} 1280 1140 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1140 0 0 {name=MRL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 1 {name=l109 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 1700 1170 0 1 {name=l110 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 1660 1140 0 0 {name=l111 sig_type=std_logic lab=rst_dac}
C {lab_pin.sym} 1700 1140 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {top-plate resets, so no packet depends on the cycle before} 1740 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1140 0 0 {name=MRH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 1 {name=l113 sig_type=std_logic lab=TOP_H}
C {lab_pin.sym} 2120 1170 0 1 {name=l114 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 2080 1140 0 0 {name=l115 sig_type=std_logic lab=rst_dac}
C {lab_pin.sym} 2120 1140 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1400 0 0 {name=cwire_top_l value=3.17f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 1370 0 1 {name=l117 sig_type=std_logic lab=TOP_L}
C {lab_pin.sym} 0 1430 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {extracted top-plate wire less its coupling to NODE, L switches on shared diffusions} 60 1440 0 0 0.2 0.2 {}
C {capa.sym} 420 1400 0 0 {name=cwire_top_h value=15.6f m=1 lvs_ignore=open}
C {lab_pin.sym} 420 1370 0 1 {name=l119 sig_type=std_logic lab=TOP_H}
C {lab_pin.sym} 420 1430 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {extracted top-plate wire less its coupling to NODE, route across 15 units} 480 1440 0 0 0.2 0.2 {}

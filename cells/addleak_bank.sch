v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank.sch   Timed precharge bank of DAC units} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=TAP}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VPRE}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=VRST}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=CHG_B}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=RST_BANK_B}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=VDRV}
C {iopin.sym} 720 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 840 -120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=chg}
C {lab_pin.sym} 20 130 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {drivers on VDRV, so no gate swing follows VDD} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=l5 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 440 130 0 1 {name=l6 sig_type=std_logic lab=chg}
C {lab_pin.sym} 400 100 0 0 {name=l7 sig_type=std_logic lab=CHG_B}
C {lab_pin.sym} 440 100 0 1 {name=l8 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l9 sig_type=std_logic lab=chg_b_drv}
C {lab_pin.sym} 860 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l11 sig_type=std_logic lab=chg}
C {lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1280 130 0 1 {name=l14 sig_type=std_logic lab=chg_b_drv}
C {lab_pin.sym} 1240 100 0 0 {name=l15 sig_type=std_logic lab=chg}
C {lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l17 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1700 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l19 sig_type=std_logic lab=RST_BANK_B}
C {lab_pin.sym} 1700 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {one stage, so the reset ends before CHG starts} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l21 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2120 130 0 1 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2080 100 0 0 {name=l23 sig_type=std_logic lab=RST_BANK_B}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=VDRV}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MCHG L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 20 390 0 1 {name=l26 sig_type=std_logic lab=rtop}
C {lab_pin.sym} -20 360 0 0 {name=l27 sig_type=std_logic lab=chg_b_drv}
C {lab_pin.sym} 20 360 0 1 {name=l28 sig_type=std_logic lab=TAP}
T {wide, so its on resistance is a small part of R_BANK; off with its gate 50 mV above the tap} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 360 0 0 {name=RBANK W=0.35 L=360 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 420 390 0 1 {name=l30 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 400 360 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {R_BANK, res_high_po so that R C tracks the passive corners} 480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 360 0 0 {name=CB[315:0] model=cap_mim_m3_1 W=1.65 L=1.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 330 0 1 {name=l32 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 840 390 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {316 DAC units, about 2 pF; the same geometry as the DAC, so the bank tracks its edge term} 900 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 360 0 0 {name=MRST L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l34 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1280 390 0 1 {name=l35 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 1240 360 0 0 {name=l36 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1280 360 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {reset into V_RST; wide, because at ss it has only about 0.8 V of drive from VDRV} 1320 400 0 0 0.2 0.2 {}
C {capa.sym} 1680 360 0 0 {name=cwire_vpre value=20f m=1}
C {lab_pin.sym} 1680 330 0 1 {name=l38 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1680 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {wire estimate} 1740 400 0 0 0.2 0.2 {}

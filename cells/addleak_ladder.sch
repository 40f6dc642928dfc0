v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch   Reference ladder for V_PRE and V_REF} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VRI}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VPRE}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=VREF}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=VRI}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 100 0 0 {name=R2 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 420 130 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 100 0 0 {name=R3 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 70 0 1 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 840 130 0 1 {name=l8 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 100 0 0 {name=R4 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 70 0 1 {name=l10 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1240 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 100 0 0 {name=R5 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 70 0 1 {name=l13 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1680 130 0 1 {name=l14 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1660 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 100 0 0 {name=R6 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 70 0 1 {name=l16 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2100 130 0 1 {name=l17 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2080 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R7 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l19 sig_type=std_logic lab=a5}
C {lab_pin.sym} 0 390 0 1 {name=l20 sig_type=std_logic lab=a6}
C {lab_pin.sym} -20 360 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 360 0 0 {name=R8 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 330 0 1 {name=l22 sig_type=std_logic lab=a6}
C {lab_pin.sym} 420 390 0 1 {name=l23 sig_type=std_logic lab=a7}
C {lab_pin.sym} 400 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 360 0 0 {name=R9 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 330 0 1 {name=l25 sig_type=std_logic lab=a7}
C {lab_pin.sym} 840 390 0 1 {name=l26 sig_type=std_logic lab=a8}
C {lab_pin.sym} 820 360 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 360 0 0 {name=R10 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 330 0 1 {name=l28 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1260 390 0 1 {name=l29 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1240 360 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 360 0 0 {name=R11 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 330 0 1 {name=l31 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1680 390 0 1 {name=l32 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1660 360 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 360 0 0 {name=R12 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 330 0 1 {name=l34 sig_type=std_logic lab=a10}
C {lab_pin.sym} 2100 390 0 1 {name=l35 sig_type=std_logic lab=a11}
C {lab_pin.sym} 2080 360 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=R13 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 590 0 1 {name=l37 sig_type=std_logic lab=a11}
C {lab_pin.sym} 0 650 0 1 {name=l38 sig_type=std_logic lab=a12}
C {lab_pin.sym} -20 620 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 620 0 0 {name=R14 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 590 0 1 {name=l40 sig_type=std_logic lab=a12}
C {lab_pin.sym} 420 650 0 1 {name=l41 sig_type=std_logic lab=a13}
C {lab_pin.sym} 400 620 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 620 0 0 {name=R15 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 590 0 1 {name=l43 sig_type=std_logic lab=a13}
C {lab_pin.sym} 840 650 0 1 {name=l44 sig_type=std_logic lab=a14}
C {lab_pin.sym} 820 620 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 620 0 0 {name=R16 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 590 0 1 {name=l46 sig_type=std_logic lab=a14}
C {lab_pin.sym} 1260 650 0 1 {name=l47 sig_type=std_logic lab=a15}
C {lab_pin.sym} 1240 620 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 620 0 0 {name=R17 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 590 0 1 {name=l49 sig_type=std_logic lab=a15}
C {lab_pin.sym} 1680 650 0 1 {name=l50 sig_type=std_logic lab=a16}
C {lab_pin.sym} 1660 620 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 620 0 0 {name=R18 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 590 0 1 {name=l52 sig_type=std_logic lab=a16}
C {lab_pin.sym} 2100 650 0 1 {name=l53 sig_type=std_logic lab=a17}
C {lab_pin.sym} 2080 620 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R19 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 850 0 1 {name=l55 sig_type=std_logic lab=a17}
C {lab_pin.sym} 0 910 0 1 {name=l56 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 880 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=R20 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 850 0 1 {name=l58 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 910 0 1 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 880 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 880 0 0 {name=R21 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 850 0 1 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 840 910 0 1 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 880 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=R22 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 850 0 1 {name=l64 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1260 910 0 1 {name=l65 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1240 880 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 880 0 0 {name=R23 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 850 0 1 {name=l67 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1680 910 0 1 {name=l68 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1660 880 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 880 0 0 {name=R24 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 850 0 1 {name=l70 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2100 910 0 1 {name=l71 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2080 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1140 0 0 {name=R25 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1110 0 1 {name=l73 sig_type=std_logic lab=b5}
C {lab_pin.sym} 0 1170 0 1 {name=l74 sig_type=std_logic lab=b6}
C {lab_pin.sym} -20 1140 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1140 0 0 {name=R26 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1110 0 1 {name=l76 sig_type=std_logic lab=b6}
C {lab_pin.sym} 420 1170 0 1 {name=l77 sig_type=std_logic lab=b7}
C {lab_pin.sym} 400 1140 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1140 0 0 {name=R27 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1110 0 1 {name=l79 sig_type=std_logic lab=b7}
C {lab_pin.sym} 840 1170 0 1 {name=l80 sig_type=std_logic lab=b8}
C {lab_pin.sym} 820 1140 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1140 0 0 {name=R28 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1110 0 1 {name=l82 sig_type=std_logic lab=b8}
C {lab_pin.sym} 1260 1170 0 1 {name=l83 sig_type=std_logic lab=b9}
C {lab_pin.sym} 1240 1140 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1140 0 0 {name=R29 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1110 0 1 {name=l85 sig_type=std_logic lab=b9}
C {lab_pin.sym} 1680 1170 0 1 {name=l86 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1660 1140 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1140 0 0 {name=R30 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1110 0 1 {name=l88 sig_type=std_logic lab=b10}
C {lab_pin.sym} 2100 1170 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1140 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {identical 3.2 kOhm units, 1 : 18 : 11, so V_PRE is 29/30 and V_REF 11/30 of VRI at 15.6 uA; the low tap resistance lets V_REF recover from a bank reset within the high phase} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l91 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 0 1430 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1400 0 0 {name=C2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l93 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 420 1430 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1400 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l95 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 840 1430 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {2.1 pF on V_PRE; 0.5 pF on V_REF, so that V_REF settles from each bank reset within the high phase, comparator filter included} 60 1440 0 0 0.2 0.2 {}

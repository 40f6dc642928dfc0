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
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=a0}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 100 0 0 {name=R2 W=1 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=a0}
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
T {V_REF string: identical 3.2 kOhm units, 19 : 11, so V_REF is 11/30 of VRI at 15.6 uA; the low tap resistance lets V_REF recover from a bank reset within the high phase} 60 -60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RP1 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l200 sig_type=std_logic lab=VRI}
C {lab_pin.sym} 0 1630 0 1 {name=l201 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} -20 1600 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1600 0 0 {name=RP2 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1570 0 1 {name=l203 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 420 1630 0 1 {name=l204 sig_type=std_logic lab=p1}
C {lab_pin.sym} 400 1600 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1600 0 0 {name=RP3 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1570 0 1 {name=l206 sig_type=std_logic lab=p1}
C {lab_pin.sym} 840 1630 0 1 {name=l207 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1600 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1600 0 0 {name=RP4 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1570 0 1 {name=l209 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1260 1630 0 1 {name=l210 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1240 1600 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1600 0 0 {name=RP5 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1570 0 1 {name=l212 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1680 1630 0 1 {name=l213 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1660 1600 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1600 0 0 {name=RP6 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1570 0 1 {name=l215 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2100 1630 0 1 {name=l216 sig_type=std_logic lab=p5}
C {lab_pin.sym} 2080 1600 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1860 0 0 {name=RP7 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1830 0 1 {name=l218 sig_type=std_logic lab=p5}
C {lab_pin.sym} 0 1890 0 1 {name=l219 sig_type=std_logic lab=p6}
C {lab_pin.sym} -20 1860 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1860 0 0 {name=RP8 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1830 0 1 {name=l221 sig_type=std_logic lab=p6}
C {lab_pin.sym} 420 1890 0 1 {name=l222 sig_type=std_logic lab=p7}
C {lab_pin.sym} 400 1860 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1860 0 0 {name=RP9 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1830 0 1 {name=l224 sig_type=std_logic lab=p7}
C {lab_pin.sym} 840 1890 0 1 {name=l225 sig_type=std_logic lab=p8}
C {lab_pin.sym} 820 1860 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1860 0 0 {name=RP10 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1830 0 1 {name=l227 sig_type=std_logic lab=p8}
C {lab_pin.sym} 1260 1890 0 1 {name=l228 sig_type=std_logic lab=p9}
C {lab_pin.sym} 1240 1860 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1860 0 0 {name=RP11 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1830 0 1 {name=l230 sig_type=std_logic lab=p9}
C {lab_pin.sym} 1680 1890 0 1 {name=l231 sig_type=std_logic lab=p10}
C {lab_pin.sym} 1660 1860 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1860 0 0 {name=RP12 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1830 0 1 {name=l233 sig_type=std_logic lab=p10}
C {lab_pin.sym} 2100 1890 0 1 {name=l234 sig_type=std_logic lab=p11}
C {lab_pin.sym} 2080 1860 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2120 0 0 {name=RP13 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2090 0 1 {name=l236 sig_type=std_logic lab=p11}
C {lab_pin.sym} 0 2150 0 1 {name=l237 sig_type=std_logic lab=p12}
C {lab_pin.sym} -20 2120 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2120 0 0 {name=RP14 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2090 0 1 {name=l239 sig_type=std_logic lab=p12}
C {lab_pin.sym} 420 2150 0 1 {name=l240 sig_type=std_logic lab=p13}
C {lab_pin.sym} 400 2120 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2120 0 0 {name=RP15 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2090 0 1 {name=l242 sig_type=std_logic lab=p13}
C {lab_pin.sym} 840 2150 0 1 {name=l243 sig_type=std_logic lab=p14}
C {lab_pin.sym} 820 2120 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2120 0 0 {name=RP16 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2090 0 1 {name=l245 sig_type=std_logic lab=p14}
C {lab_pin.sym} 1260 2150 0 1 {name=l246 sig_type=std_logic lab=p15}
C {lab_pin.sym} 1240 2120 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2120 0 0 {name=RP17 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2090 0 1 {name=l248 sig_type=std_logic lab=p15}
C {lab_pin.sym} 1680 2150 0 1 {name=l249 sig_type=std_logic lab=p16}
C {lab_pin.sym} 1660 2120 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2120 0 0 {name=RP18 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2090 0 1 {name=l251 sig_type=std_logic lab=p16}
C {lab_pin.sym} 2100 2150 0 1 {name=l252 sig_type=std_logic lab=p17}
C {lab_pin.sym} 2080 2120 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2380 0 0 {name=RP19 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2350 0 1 {name=l254 sig_type=std_logic lab=p17}
C {lab_pin.sym} 0 2410 0 1 {name=l255 sig_type=std_logic lab=p18}
C {lab_pin.sym} -20 2380 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2380 0 0 {name=RP20 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2350 0 1 {name=l257 sig_type=std_logic lab=p18}
C {lab_pin.sym} 420 2410 0 1 {name=l258 sig_type=std_logic lab=p19}
C {lab_pin.sym} 400 2380 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2380 0 0 {name=RP21 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2350 0 1 {name=l260 sig_type=std_logic lab=p19}
C {lab_pin.sym} 840 2410 0 1 {name=l261 sig_type=std_logic lab=p20}
C {lab_pin.sym} 820 2380 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2380 0 0 {name=RP22 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2350 0 1 {name=l263 sig_type=std_logic lab=p20}
C {lab_pin.sym} 1260 2410 0 1 {name=l264 sig_type=std_logic lab=p21}
C {lab_pin.sym} 1240 2380 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2380 0 0 {name=RP23 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2350 0 1 {name=l266 sig_type=std_logic lab=p21}
C {lab_pin.sym} 1680 2410 0 1 {name=l267 sig_type=std_logic lab=p22}
C {lab_pin.sym} 1660 2380 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2380 0 0 {name=RP24 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2350 0 1 {name=l269 sig_type=std_logic lab=p22}
C {lab_pin.sym} 2100 2410 0 1 {name=l270 sig_type=std_logic lab=p23}
C {lab_pin.sym} 2080 2380 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=RP25 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2610 0 1 {name=l272 sig_type=std_logic lab=p23}
C {lab_pin.sym} 0 2670 0 1 {name=l273 sig_type=std_logic lab=p24}
C {lab_pin.sym} -20 2640 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2640 0 0 {name=RP26 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2610 0 1 {name=l275 sig_type=std_logic lab=p24}
C {lab_pin.sym} 420 2670 0 1 {name=l276 sig_type=std_logic lab=p25}
C {lab_pin.sym} 400 2640 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2640 0 0 {name=RP27 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2610 0 1 {name=l278 sig_type=std_logic lab=p25}
C {lab_pin.sym} 840 2670 0 1 {name=l279 sig_type=std_logic lab=p26}
C {lab_pin.sym} 820 2640 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2640 0 0 {name=RP28 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2610 0 1 {name=l281 sig_type=std_logic lab=p26}
C {lab_pin.sym} 1260 2670 0 1 {name=l282 sig_type=std_logic lab=p27}
C {lab_pin.sym} 1240 2640 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2640 0 0 {name=RP29 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2610 0 1 {name=l284 sig_type=std_logic lab=p27}
C {lab_pin.sym} 1680 2670 0 1 {name=l285 sig_type=std_logic lab=p28}
C {lab_pin.sym} 1660 2640 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2640 0 0 {name=RP30 W=1 L=35.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2610 0 1 {name=l287 sig_type=std_logic lab=p28}
C {lab_pin.sym} 2100 2670 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 2640 0 0 {name=l289 sig_type=std_logic lab=VSS}
T {V_PRE string of its own, 1 : 29 units of 12.8 kOhm at 3.9 uA, so that the bank's charge current no longer moves V_REF before the decision} 60 1540 0 0 0.2 0.2 {}

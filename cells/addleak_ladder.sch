v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder.sch   Reference strings for V_PRE, V_REF and V_RST} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VRI}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VPRE}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=VREF}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=VRST}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=RST}
C {iopin.sym} 600 -120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RR1 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=VRI}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 100 0 0 {name=RR2 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 1 {name=l4 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 130 0 1 {name=l5 sig_type=std_logic lab=r2}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 100 0 0 {name=RR3 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 70 0 1 {name=l7 sig_type=std_logic lab=r2}
C {lab_pin.sym} 840 130 0 1 {name=l8 sig_type=std_logic lab=r3}
C {lab_pin.sym} 820 100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 100 0 0 {name=RR4 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 70 0 1 {name=l10 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1260 130 0 1 {name=l11 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1240 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 100 0 0 {name=RR5 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 70 0 1 {name=l13 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1680 130 0 1 {name=l14 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1660 100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 100 0 0 {name=RR6 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 70 0 1 {name=l16 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2100 130 0 1 {name=l17 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2080 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=RR7 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l19 sig_type=std_logic lab=r6}
C {lab_pin.sym} 0 390 0 1 {name=l20 sig_type=std_logic lab=r7}
C {lab_pin.sym} -20 360 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 360 0 0 {name=RR8 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 330 0 1 {name=l22 sig_type=std_logic lab=r7}
C {lab_pin.sym} 420 390 0 1 {name=l23 sig_type=std_logic lab=r8}
C {lab_pin.sym} 400 360 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 360 0 0 {name=RR9 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 330 0 1 {name=l25 sig_type=std_logic lab=r8}
C {lab_pin.sym} 840 390 0 1 {name=l26 sig_type=std_logic lab=r9}
C {lab_pin.sym} 820 360 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 360 0 0 {name=RR10 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 330 0 1 {name=l28 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1260 390 0 1 {name=l29 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1240 360 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 360 0 0 {name=RR11 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 330 0 1 {name=l31 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1680 390 0 1 {name=l32 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1660 360 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 360 0 0 {name=RR12 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 330 0 1 {name=l34 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2100 390 0 1 {name=l35 sig_type=std_logic lab=r12}
C {lab_pin.sym} 2080 360 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=RR13 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 590 0 1 {name=l37 sig_type=std_logic lab=r12}
C {lab_pin.sym} 0 650 0 1 {name=l38 sig_type=std_logic lab=r13}
C {lab_pin.sym} -20 620 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 620 0 0 {name=RR14 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 590 0 1 {name=l40 sig_type=std_logic lab=r13}
C {lab_pin.sym} 420 650 0 1 {name=l41 sig_type=std_logic lab=r14}
C {lab_pin.sym} 400 620 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 620 0 0 {name=RR15 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 590 0 1 {name=l43 sig_type=std_logic lab=r14}
C {lab_pin.sym} 840 650 0 1 {name=l44 sig_type=std_logic lab=r15}
C {lab_pin.sym} 820 620 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 620 0 0 {name=RR16 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 590 0 1 {name=l46 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1260 650 0 1 {name=l47 sig_type=std_logic lab=r16}
C {lab_pin.sym} 1240 620 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 620 0 0 {name=RR17 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 590 0 1 {name=l49 sig_type=std_logic lab=r16}
C {lab_pin.sym} 1680 650 0 1 {name=l50 sig_type=std_logic lab=r17}
C {lab_pin.sym} 1660 620 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 620 0 0 {name=RR18 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 590 0 1 {name=l52 sig_type=std_logic lab=r17}
C {lab_pin.sym} 2100 650 0 1 {name=l53 sig_type=std_logic lab=r18}
C {lab_pin.sym} 2080 620 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RR19 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 850 0 1 {name=l55 sig_type=std_logic lab=r18}
C {lab_pin.sym} 0 910 0 1 {name=l56 sig_type=std_logic lab=VRST}
C {lab_pin.sym} -20 880 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=RR20 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 850 0 1 {name=l58 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 420 910 0 1 {name=l59 sig_type=std_logic lab=r20}
C {lab_pin.sym} 400 880 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 880 0 0 {name=RR21 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 850 0 1 {name=l61 sig_type=std_logic lab=r20}
C {lab_pin.sym} 840 910 0 1 {name=l62 sig_type=std_logic lab=r21}
C {lab_pin.sym} 820 880 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=RR22 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 850 0 1 {name=l64 sig_type=std_logic lab=r21}
C {lab_pin.sym} 1260 910 0 1 {name=l65 sig_type=std_logic lab=r22}
C {lab_pin.sym} 1240 880 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 880 0 0 {name=RR23 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 850 0 1 {name=l67 sig_type=std_logic lab=r22}
C {lab_pin.sym} 1680 910 0 1 {name=l68 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1660 880 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 880 0 0 {name=RR24 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 850 0 1 {name=l70 sig_type=std_logic lab=r23}
C {lab_pin.sym} 2100 910 0 1 {name=l71 sig_type=std_logic lab=r24}
C {lab_pin.sym} 2080 880 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1140 0 0 {name=RR25 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1110 0 1 {name=l73 sig_type=std_logic lab=r24}
C {lab_pin.sym} 0 1170 0 1 {name=l74 sig_type=std_logic lab=r25}
C {lab_pin.sym} -20 1140 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1140 0 0 {name=RR26 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1110 0 1 {name=l76 sig_type=std_logic lab=r25}
C {lab_pin.sym} 420 1170 0 1 {name=l77 sig_type=std_logic lab=r26}
C {lab_pin.sym} 400 1140 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1140 0 0 {name=RR27 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1110 0 1 {name=l79 sig_type=std_logic lab=r26}
C {lab_pin.sym} 840 1170 0 1 {name=l80 sig_type=std_logic lab=r27}
C {lab_pin.sym} 820 1140 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1140 0 0 {name=RR28 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1110 0 1 {name=l82 sig_type=std_logic lab=r27}
C {lab_pin.sym} 1260 1170 0 1 {name=l83 sig_type=std_logic lab=r28}
C {lab_pin.sym} 1240 1140 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1140 0 0 {name=RR29 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1110 0 1 {name=l85 sig_type=std_logic lab=r28}
C {lab_pin.sym} 1680 1170 0 1 {name=l86 sig_type=std_logic lab=r29}
C {lab_pin.sym} 1660 1140 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1140 0 0 {name=RR30 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1110 0 1 {name=l88 sig_type=std_logic lab=r29}
C {lab_pin.sym} 2100 1170 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1140 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {V_RST string: 3.3 kOhm units at 15.6 uA, tap 11/30 at about 22 kOhm, which takes the bank's and the top plates' reset charge and settles within the high phase} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=RF1 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 1 {name=l91 sig_type=std_logic lab=VRI}
C {lab_pin.sym} 0 1590 0 1 {name=l92 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 1560 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1560 0 0 {name=RF2 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1530 0 1 {name=l94 sig_type=std_logic lab=f1}
C {lab_pin.sym} 420 1590 0 1 {name=l95 sig_type=std_logic lab=f2}
C {lab_pin.sym} 400 1560 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1560 0 0 {name=RF3 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1530 0 1 {name=l97 sig_type=std_logic lab=f2}
C {lab_pin.sym} 840 1590 0 1 {name=l98 sig_type=std_logic lab=f3}
C {lab_pin.sym} 820 1560 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1560 0 0 {name=RF4 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1530 0 1 {name=l100 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1260 1590 0 1 {name=l101 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1240 1560 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1560 0 0 {name=RF5 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1530 0 1 {name=l103 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1680 1590 0 1 {name=l104 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1660 1560 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1560 0 0 {name=RF6 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1530 0 1 {name=l106 sig_type=std_logic lab=f5}
C {lab_pin.sym} 2100 1590 0 1 {name=l107 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2080 1560 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=RF7 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 1 {name=l109 sig_type=std_logic lab=f6}
C {lab_pin.sym} 0 1850 0 1 {name=l110 sig_type=std_logic lab=f7}
C {lab_pin.sym} -20 1820 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1820 0 0 {name=RF8 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1790 0 1 {name=l112 sig_type=std_logic lab=f7}
C {lab_pin.sym} 420 1850 0 1 {name=l113 sig_type=std_logic lab=f8}
C {lab_pin.sym} 400 1820 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 1820 0 0 {name=RF9 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1790 0 1 {name=l115 sig_type=std_logic lab=f8}
C {lab_pin.sym} 840 1850 0 1 {name=l116 sig_type=std_logic lab=f9}
C {lab_pin.sym} 820 1820 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1820 0 0 {name=RF10 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1790 0 1 {name=l118 sig_type=std_logic lab=f9}
C {lab_pin.sym} 1260 1850 0 1 {name=l119 sig_type=std_logic lab=f10}
C {lab_pin.sym} 1240 1820 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1820 0 0 {name=RF11 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1790 0 1 {name=l121 sig_type=std_logic lab=f10}
C {lab_pin.sym} 1680 1850 0 1 {name=l122 sig_type=std_logic lab=f11}
C {lab_pin.sym} 1660 1820 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 1820 0 0 {name=RF12 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1790 0 1 {name=l124 sig_type=std_logic lab=f11}
C {lab_pin.sym} 2100 1850 0 1 {name=l125 sig_type=std_logic lab=f12}
C {lab_pin.sym} 2080 1820 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=RF13 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 1 {name=l127 sig_type=std_logic lab=f12}
C {lab_pin.sym} 0 2110 0 1 {name=l128 sig_type=std_logic lab=f13}
C {lab_pin.sym} -20 2080 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2080 0 0 {name=RF14 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2050 0 1 {name=l130 sig_type=std_logic lab=f13}
C {lab_pin.sym} 420 2110 0 1 {name=l131 sig_type=std_logic lab=f14}
C {lab_pin.sym} 400 2080 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2080 0 0 {name=RF15 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2050 0 1 {name=l133 sig_type=std_logic lab=f14}
C {lab_pin.sym} 840 2110 0 1 {name=l134 sig_type=std_logic lab=f15}
C {lab_pin.sym} 820 2080 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2080 0 0 {name=RF16 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2050 0 1 {name=l136 sig_type=std_logic lab=f15}
C {lab_pin.sym} 1260 2110 0 1 {name=l137 sig_type=std_logic lab=f16}
C {lab_pin.sym} 1240 2080 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2080 0 0 {name=RF17 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2050 0 1 {name=l139 sig_type=std_logic lab=f16}
C {lab_pin.sym} 1680 2110 0 1 {name=l140 sig_type=std_logic lab=f17}
C {lab_pin.sym} 1660 2080 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2080 0 0 {name=RF18 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2050 0 1 {name=l142 sig_type=std_logic lab=f17}
C {lab_pin.sym} 2100 2110 0 1 {name=l143 sig_type=std_logic lab=f18}
C {lab_pin.sym} 2080 2080 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2340 0 0 {name=RF19 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2310 0 1 {name=l145 sig_type=std_logic lab=f18}
C {lab_pin.sym} 0 2370 0 1 {name=l146 sig_type=std_logic lab=f19}
C {lab_pin.sym} -20 2340 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2340 0 0 {name=RF20 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2310 0 1 {name=l148 sig_type=std_logic lab=f19}
C {lab_pin.sym} 420 2370 0 1 {name=l149 sig_type=std_logic lab=f20}
C {lab_pin.sym} 400 2340 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2340 0 0 {name=RF21 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2310 0 1 {name=l151 sig_type=std_logic lab=f20}
C {lab_pin.sym} 840 2370 0 1 {name=l152 sig_type=std_logic lab=f21}
C {lab_pin.sym} 820 2340 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2340 0 0 {name=RF22 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2310 0 1 {name=l154 sig_type=std_logic lab=f21}
C {lab_pin.sym} 1260 2370 0 1 {name=l155 sig_type=std_logic lab=f22}
C {lab_pin.sym} 1240 2340 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2340 0 0 {name=RF23 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2310 0 1 {name=l157 sig_type=std_logic lab=f22}
C {lab_pin.sym} 1680 2370 0 1 {name=l158 sig_type=std_logic lab=f23}
C {lab_pin.sym} 1660 2340 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2340 0 0 {name=RF24 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2310 0 1 {name=l160 sig_type=std_logic lab=f23}
C {lab_pin.sym} 2100 2370 0 1 {name=l161 sig_type=std_logic lab=f24}
C {lab_pin.sym} 2080 2340 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=RF25 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 1 {name=l163 sig_type=std_logic lab=f24}
C {lab_pin.sym} 0 2630 0 1 {name=l164 sig_type=std_logic lab=f25}
C {lab_pin.sym} -20 2600 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2600 0 0 {name=RF26 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2570 0 1 {name=l166 sig_type=std_logic lab=f25}
C {lab_pin.sym} 420 2630 0 1 {name=l167 sig_type=std_logic lab=f26}
C {lab_pin.sym} 400 2600 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2600 0 0 {name=RF27 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2570 0 1 {name=l169 sig_type=std_logic lab=f26}
C {lab_pin.sym} 840 2630 0 1 {name=l170 sig_type=std_logic lab=f27}
C {lab_pin.sym} 820 2600 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2600 0 0 {name=RF28 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2570 0 1 {name=l172 sig_type=std_logic lab=f27}
C {lab_pin.sym} 1260 2630 0 1 {name=l173 sig_type=std_logic lab=f28}
C {lab_pin.sym} 1240 2600 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2600 0 0 {name=RF29 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2570 0 1 {name=l175 sig_type=std_logic lab=f28}
C {lab_pin.sym} 1680 2630 0 1 {name=l176 sig_type=std_logic lab=f29}
C {lab_pin.sym} 1660 2600 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2600 0 0 {name=RF30 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2570 0 1 {name=l178 sig_type=std_logic lab=f29}
C {lab_pin.sym} 2100 2630 0 1 {name=l179 sig_type=std_logic lab=f30}
C {lab_pin.sym} 2080 2600 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2860 0 0 {name=RF31 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2830 0 1 {name=l181 sig_type=std_logic lab=f30}
C {lab_pin.sym} 0 2890 0 1 {name=l182 sig_type=std_logic lab=f31}
C {lab_pin.sym} -20 2860 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 2860 0 0 {name=RF32 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2830 0 1 {name=l184 sig_type=std_logic lab=f31}
C {lab_pin.sym} 420 2890 0 1 {name=l185 sig_type=std_logic lab=f32}
C {lab_pin.sym} 400 2860 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 2860 0 0 {name=RF33 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2830 0 1 {name=l187 sig_type=std_logic lab=f32}
C {lab_pin.sym} 840 2890 0 1 {name=l188 sig_type=std_logic lab=f33}
C {lab_pin.sym} 820 2860 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 2860 0 0 {name=RF34 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2830 0 1 {name=l190 sig_type=std_logic lab=f33}
C {lab_pin.sym} 1260 2890 0 1 {name=l191 sig_type=std_logic lab=f34}
C {lab_pin.sym} 1240 2860 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 2860 0 0 {name=RF35 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 2830 0 1 {name=l193 sig_type=std_logic lab=f34}
C {lab_pin.sym} 1680 2890 0 1 {name=l194 sig_type=std_logic lab=f35}
C {lab_pin.sym} 1660 2860 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 2860 0 0 {name=RF36 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2830 0 1 {name=l196 sig_type=std_logic lab=f35}
C {lab_pin.sym} 2100 2890 0 1 {name=l197 sig_type=std_logic lab=f36}
C {lab_pin.sym} 2080 2860 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3120 0 0 {name=RF37 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3090 0 1 {name=l199 sig_type=std_logic lab=f36}
C {lab_pin.sym} 0 3150 0 1 {name=l200 sig_type=std_logic lab=f37}
C {lab_pin.sym} -20 3120 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 3120 0 0 {name=RF38 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3090 0 1 {name=l202 sig_type=std_logic lab=f37}
C {lab_pin.sym} 420 3150 0 1 {name=l203 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 3120 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 3120 0 0 {name=RF39 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3090 0 1 {name=l205 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 840 3150 0 1 {name=l206 sig_type=std_logic lab=f39}
C {lab_pin.sym} 820 3120 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 3120 0 0 {name=RF40 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3090 0 1 {name=l208 sig_type=std_logic lab=f39}
C {lab_pin.sym} 1260 3150 0 1 {name=l209 sig_type=std_logic lab=f40}
C {lab_pin.sym} 1240 3120 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 3120 0 0 {name=RF41 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3090 0 1 {name=l211 sig_type=std_logic lab=f40}
C {lab_pin.sym} 1680 3150 0 1 {name=l212 sig_type=std_logic lab=f41}
C {lab_pin.sym} 1660 3120 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3120 0 0 {name=RF42 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3090 0 1 {name=l214 sig_type=std_logic lab=f41}
C {lab_pin.sym} 2100 3150 0 1 {name=l215 sig_type=std_logic lab=f42}
C {lab_pin.sym} 2080 3120 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3380 0 0 {name=RF43 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3350 0 1 {name=l217 sig_type=std_logic lab=f42}
C {lab_pin.sym} 0 3410 0 1 {name=l218 sig_type=std_logic lab=f43}
C {lab_pin.sym} -20 3380 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 3380 0 0 {name=RF44 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3350 0 1 {name=l220 sig_type=std_logic lab=f43}
C {lab_pin.sym} 420 3410 0 1 {name=l221 sig_type=std_logic lab=f44}
C {lab_pin.sym} 400 3380 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 3380 0 0 {name=RF45 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3350 0 1 {name=l223 sig_type=std_logic lab=f44}
C {lab_pin.sym} 840 3410 0 1 {name=l224 sig_type=std_logic lab=f45}
C {lab_pin.sym} 820 3380 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 3380 0 0 {name=RF46 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3350 0 1 {name=l226 sig_type=std_logic lab=f45}
C {lab_pin.sym} 1260 3410 0 1 {name=l227 sig_type=std_logic lab=f46}
C {lab_pin.sym} 1240 3380 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 3380 0 0 {name=RF47 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3350 0 1 {name=l229 sig_type=std_logic lab=f46}
C {lab_pin.sym} 1680 3410 0 1 {name=l230 sig_type=std_logic lab=f47}
C {lab_pin.sym} 1660 3380 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3380 0 0 {name=RF48 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3350 0 1 {name=l232 sig_type=std_logic lab=f47}
C {lab_pin.sym} 2100 3410 0 1 {name=l233 sig_type=std_logic lab=f48}
C {lab_pin.sym} 2080 3380 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3640 0 0 {name=RF49 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3610 0 1 {name=l235 sig_type=std_logic lab=f48}
C {lab_pin.sym} 0 3670 0 1 {name=l236 sig_type=std_logic lab=f49}
C {lab_pin.sym} -20 3640 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 3640 0 0 {name=RF50 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3610 0 1 {name=l238 sig_type=std_logic lab=f49}
C {lab_pin.sym} 420 3670 0 1 {name=l239 sig_type=std_logic lab=f50}
C {lab_pin.sym} 400 3640 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 3640 0 0 {name=RF51 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3610 0 1 {name=l241 sig_type=std_logic lab=f50}
C {lab_pin.sym} 840 3670 0 1 {name=l242 sig_type=std_logic lab=f51}
C {lab_pin.sym} 820 3640 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 3640 0 0 {name=RF52 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3610 0 1 {name=l244 sig_type=std_logic lab=f51}
C {lab_pin.sym} 1260 3670 0 1 {name=l245 sig_type=std_logic lab=f52}
C {lab_pin.sym} 1240 3640 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 3640 0 0 {name=RF53 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3610 0 1 {name=l247 sig_type=std_logic lab=f52}
C {lab_pin.sym} 1680 3670 0 1 {name=l248 sig_type=std_logic lab=f53}
C {lab_pin.sym} 1660 3640 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3640 0 0 {name=RF54 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3610 0 1 {name=l250 sig_type=std_logic lab=f53}
C {lab_pin.sym} 2100 3670 0 1 {name=l251 sig_type=std_logic lab=f54}
C {lab_pin.sym} 2080 3640 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=RF55 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3870 0 1 {name=l253 sig_type=std_logic lab=f54}
C {lab_pin.sym} 0 3930 0 1 {name=l254 sig_type=std_logic lab=f55}
C {lab_pin.sym} -20 3900 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 3900 0 0 {name=RF56 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 3870 0 1 {name=l256 sig_type=std_logic lab=f55}
C {lab_pin.sym} 420 3930 0 1 {name=l257 sig_type=std_logic lab=f56}
C {lab_pin.sym} 400 3900 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 3900 0 0 {name=RF57 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 3870 0 1 {name=l259 sig_type=std_logic lab=f56}
C {lab_pin.sym} 840 3930 0 1 {name=l260 sig_type=std_logic lab=f57}
C {lab_pin.sym} 820 3900 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 3900 0 0 {name=RF58 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 3870 0 1 {name=l262 sig_type=std_logic lab=f57}
C {lab_pin.sym} 1260 3930 0 1 {name=l263 sig_type=std_logic lab=f58}
C {lab_pin.sym} 1240 3900 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 3900 0 0 {name=RF59 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 3870 0 1 {name=l265 sig_type=std_logic lab=f58}
C {lab_pin.sym} 1680 3930 0 1 {name=l266 sig_type=std_logic lab=f59}
C {lab_pin.sym} 1660 3900 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 3900 0 0 {name=RF60 W=1.41 L=12.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3870 0 1 {name=l268 sig_type=std_logic lab=f59}
C {lab_pin.sym} 2100 3930 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 3900 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {V_REF string: 60 units of the V_RST unit at 7.7 uA, so the two taps track; no reset loads it, and its 45 kOhm tap clears the comparator's clock kick before the next decision} 60 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4360 0 0 {name=RP1 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4330 0 1 {name=l271 sig_type=std_logic lab=VRI}
C {lab_pin.sym} 0 4390 0 1 {name=l272 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} -20 4360 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 4360 0 0 {name=RP2 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 4330 0 1 {name=l274 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 420 4390 0 1 {name=l275 sig_type=std_logic lab=p2}
C {lab_pin.sym} 400 4360 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 4360 0 0 {name=RP3 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 4330 0 1 {name=l277 sig_type=std_logic lab=p2}
C {lab_pin.sym} 840 4390 0 1 {name=l278 sig_type=std_logic lab=p3}
C {lab_pin.sym} 820 4360 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 4360 0 0 {name=RP4 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 4330 0 1 {name=l280 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1260 4390 0 1 {name=l281 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1240 4360 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 4360 0 0 {name=RP5 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 4330 0 1 {name=l283 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1680 4390 0 1 {name=l284 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1660 4360 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 4360 0 0 {name=RP6 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4330 0 1 {name=l286 sig_type=std_logic lab=p5}
C {lab_pin.sym} 2100 4390 0 1 {name=l287 sig_type=std_logic lab=p6}
C {lab_pin.sym} 2080 4360 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4620 0 0 {name=RP7 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4590 0 1 {name=l289 sig_type=std_logic lab=p6}
C {lab_pin.sym} 0 4650 0 1 {name=l290 sig_type=std_logic lab=p7}
C {lab_pin.sym} -20 4620 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 4620 0 0 {name=RP8 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 4590 0 1 {name=l292 sig_type=std_logic lab=p7}
C {lab_pin.sym} 420 4650 0 1 {name=l293 sig_type=std_logic lab=p8}
C {lab_pin.sym} 400 4620 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 4620 0 0 {name=RP9 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 4590 0 1 {name=l295 sig_type=std_logic lab=p8}
C {lab_pin.sym} 840 4650 0 1 {name=l296 sig_type=std_logic lab=p9}
C {lab_pin.sym} 820 4620 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 4620 0 0 {name=RP10 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 4590 0 1 {name=l298 sig_type=std_logic lab=p9}
C {lab_pin.sym} 1260 4650 0 1 {name=l299 sig_type=std_logic lab=p10}
C {lab_pin.sym} 1240 4620 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 4620 0 0 {name=RP11 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 4590 0 1 {name=l301 sig_type=std_logic lab=p10}
C {lab_pin.sym} 1680 4650 0 1 {name=l302 sig_type=std_logic lab=p11}
C {lab_pin.sym} 1660 4620 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 4620 0 0 {name=RP12 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4590 0 1 {name=l304 sig_type=std_logic lab=p11}
C {lab_pin.sym} 2100 4650 0 1 {name=l305 sig_type=std_logic lab=p12}
C {lab_pin.sym} 2080 4620 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4880 0 0 {name=RP13 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4850 0 1 {name=l307 sig_type=std_logic lab=p12}
C {lab_pin.sym} 0 4910 0 1 {name=l308 sig_type=std_logic lab=p13}
C {lab_pin.sym} -20 4880 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 4880 0 0 {name=RP14 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 4850 0 1 {name=l310 sig_type=std_logic lab=p13}
C {lab_pin.sym} 420 4910 0 1 {name=l311 sig_type=std_logic lab=p14}
C {lab_pin.sym} 400 4880 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 4880 0 0 {name=RP15 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 4850 0 1 {name=l313 sig_type=std_logic lab=p14}
C {lab_pin.sym} 840 4910 0 1 {name=l314 sig_type=std_logic lab=p15}
C {lab_pin.sym} 820 4880 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 4880 0 0 {name=RP16 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 4850 0 1 {name=l316 sig_type=std_logic lab=p15}
C {lab_pin.sym} 1260 4910 0 1 {name=l317 sig_type=std_logic lab=p16}
C {lab_pin.sym} 1240 4880 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 4880 0 0 {name=RP17 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 4850 0 1 {name=l319 sig_type=std_logic lab=p16}
C {lab_pin.sym} 1680 4910 0 1 {name=l320 sig_type=std_logic lab=p17}
C {lab_pin.sym} 1660 4880 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 4880 0 0 {name=RP18 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4850 0 1 {name=l322 sig_type=std_logic lab=p17}
C {lab_pin.sym} 2100 4910 0 1 {name=l323 sig_type=std_logic lab=p18}
C {lab_pin.sym} 2080 4880 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 5140 0 0 {name=RP19 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5110 0 1 {name=l325 sig_type=std_logic lab=p18}
C {lab_pin.sym} 0 5170 0 1 {name=l326 sig_type=std_logic lab=p19}
C {lab_pin.sym} -20 5140 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 5140 0 0 {name=RP20 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 5110 0 1 {name=l328 sig_type=std_logic lab=p19}
C {lab_pin.sym} 420 5170 0 1 {name=l329 sig_type=std_logic lab=p20}
C {lab_pin.sym} 400 5140 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 5140 0 0 {name=RP21 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 5110 0 1 {name=l331 sig_type=std_logic lab=p20}
C {lab_pin.sym} 840 5170 0 1 {name=l332 sig_type=std_logic lab=p21}
C {lab_pin.sym} 820 5140 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 5140 0 0 {name=RP22 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 5110 0 1 {name=l334 sig_type=std_logic lab=p21}
C {lab_pin.sym} 1260 5170 0 1 {name=l335 sig_type=std_logic lab=p22}
C {lab_pin.sym} 1240 5140 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 5140 0 0 {name=RP23 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 5110 0 1 {name=l337 sig_type=std_logic lab=p22}
C {lab_pin.sym} 1680 5170 0 1 {name=l338 sig_type=std_logic lab=p23}
C {lab_pin.sym} 1660 5140 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 5140 0 0 {name=RP24 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 5110 0 1 {name=l340 sig_type=std_logic lab=p23}
C {lab_pin.sym} 2100 5170 0 1 {name=l341 sig_type=std_logic lab=p24}
C {lab_pin.sym} 2080 5140 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 5400 0 0 {name=RP25 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5370 0 1 {name=l343 sig_type=std_logic lab=p24}
C {lab_pin.sym} 0 5430 0 1 {name=l344 sig_type=std_logic lab=p25}
C {lab_pin.sym} -20 5400 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 5400 0 0 {name=RP26 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 5370 0 1 {name=l346 sig_type=std_logic lab=p25}
C {lab_pin.sym} 420 5430 0 1 {name=l347 sig_type=std_logic lab=p26}
C {lab_pin.sym} 400 5400 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 5400 0 0 {name=RP27 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 5370 0 1 {name=l349 sig_type=std_logic lab=p26}
C {lab_pin.sym} 840 5430 0 1 {name=l350 sig_type=std_logic lab=p27}
C {lab_pin.sym} 820 5400 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 5400 0 0 {name=RP28 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 5370 0 1 {name=l352 sig_type=std_logic lab=p27}
C {lab_pin.sym} 1260 5430 0 1 {name=l353 sig_type=std_logic lab=p28}
C {lab_pin.sym} 1240 5400 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 5400 0 0 {name=RP29 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 5370 0 1 {name=l355 sig_type=std_logic lab=p28}
C {lab_pin.sym} 1680 5430 0 1 {name=l356 sig_type=std_logic lab=p29}
C {lab_pin.sym} 1660 5400 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 5400 0 0 {name=RP30 W=0.69 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 5370 0 1 {name=l358 sig_type=std_logic lab=p29}
C {lab_pin.sym} 2100 5430 0 1 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 5400 0 0 {name=l360 sig_type=std_logic lab=VSS}
T {V_PRE string: 12 kOhm units at 4 uA, so the bank's charge current does not reach V_REF or V_RST} 60 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5820 0 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 5790 0 1 {name=l361 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 0 5850 0 1 {name=l362 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 5820 0 0 {name=C2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 5790 0 1 {name=l363 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 420 5850 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 5820 0 0 {name=C3 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 5790 0 1 {name=l365 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 840 5850 0 1 {name=l366 sig_type=std_logic lab=VSS}
T {2.1 pF on V_PRE and 1.1 pF on V_REF against the comparator's clock kick; V_RST has no capacitor, so the reset switches' channel charge leaves it within a few nanoseconds} 60 5860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6080 0 0 {name=MTIE L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6050 0 1 {name=l367 sig_type=std_logic lab=VRST}
C {lab_pin.sym} 20 6110 0 1 {name=l368 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 6080 0 0 {name=l369 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 6080 0 1 {name=l370 sig_type=std_logic lab=VSS}
T {tie: while reset is held V_REF follows V_RST, so the node is restored through the stiff string; NMOS, because V_RST rises 0.3 V above V_REF after every reset and a PMOS junction there would conduct} 60 6120 0 0 0.2 0.2 {}

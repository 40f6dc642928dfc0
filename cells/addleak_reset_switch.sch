v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset_switch.sch   Reset of the integration node to V_REF} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=NODE}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VREF}
C {iopin.sym} 240 -120 0 0 {name=p3 lab=RST_B}
C {iopin.sym} 360 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=NODE}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VWELL}
T {lvt, for 0.55 V of drive at ss, 1.62 V; 20 um keeps the IR drop of 20 nA of leakage under 0.1 mV at ss, 125 C; the fingers share their drains on NODE to keep its junction leakage near 1 pA} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RW W=0.35 L=780 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 70 0 0 {name=l5 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 130 0 0 {name=l6 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 680 100 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CW1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l8 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 1000 130 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {well filter: 800 kOhm and 1.8 pF hold the n-well at VREF in DC but keep the bank's 0.3 V kick on VREF off it, which would reach NODE through the drain junctions; the long resistor keeps the charge that the well takes from each kick, and gives back to VREF before the decision, small} 700 140 0 0 0.2 0.2 {}

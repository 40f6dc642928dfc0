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
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=VREF}
T {lvt, for 0.55 V of drive at ss, 1.62 V; 20 um keeps the IR drop of 20 nA of leakage under 0.1 mV at ss, 125 C; the fingers share their drains on NODE to keep its junction leakage near 1 pA} 60 140 0 0 0.2 0.2 {}
T {n-well on VREF itself, because no reset dumps charge into VREF} 60 190 0 0 0.2 0.2 {}

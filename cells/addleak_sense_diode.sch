v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_diode.sch   Sensing diode and integration capacitor} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=K}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/diode.sym} 0 100 0 0 {name=D1 model=diode_pw2nd_05v5 area=2500 perim=200 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=K}
C {lab_pin.sym} 0 130 0 1 {name=l2 lab=VSS}
T {50 um by 50 um, area and perim in um: 2.6 pF of C_INT and 1.1 nA at 85 C} 60 140 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=2500 perim=200 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=K}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {iopin.sym} 100 -100 0 0 {name=p1 lab=K}
C {iopin.sym} 100 -80 0 0 {name=p2 lab=VSS}

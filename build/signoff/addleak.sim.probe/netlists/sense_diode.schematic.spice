* sense_diode
.subckt sense_diode K VSS
XD1 VSS K sky130_fd_pr__diode_pw2nd_05v5 area=2500 perim=200
.ends sense_diode

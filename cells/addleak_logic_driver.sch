v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic_driver.sch   Kit-device buffer for a logic output} -60 -220 0 0 0.3 0.3 {}
T {MP1 0.84 um: twice MN1 for a centred
threshold, light load on the bridge} -230 -80 0 0 0.2 0.2 {}
T {MN1 0.42 um: smallest usual width} -230 50 0 0 0.2 0.2 {}
T {MP2 1.3 um: twice MN2, drives the pin
wire and the next block's gate} 250 -80 0 0 0.2 0.2 {}
T {MN2 0.65 um: edges near 1 ns
into about 50 fF} 250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2
W=1.3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=MID}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=OUT}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
C {iopin.sym} 400 -100 0 0 {name=p1 lab=IN}
C {iopin.sym} 400 -80 0 0 {name=p2 lab=OUT}
C {iopin.sym} 400 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 400 -40 0 0 {name=p4 lab=VSS}

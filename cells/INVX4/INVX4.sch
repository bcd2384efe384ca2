v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -80 -20 0 {lab=A}
N -20 0 -20 80 {lab=A}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 -80 120 -80 {lab=VPWR}
N 20 80 120 80 {lab=VGND}
C {devices/ipin.sym} -280 -160 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/opin.sym} -280 -120 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {devices/iopin.sym} -280 -80 0 0 {name=p3 lab=VPWR sim_pinnumber=3}
C {devices/iopin.sym} -280 -40 0 0 {name=p4 lab=VGND sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
L=0.15
W=1.215
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1
L=0.15
W=0.46
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=Y}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l4 lab=VPWR}
C {devices/lab_pin.sym} 120 80 0 1 {name=l5 lab=VGND}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 lab=VGND}

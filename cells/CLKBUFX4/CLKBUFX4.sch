v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -80 -20 0 {lab=A}
N -20 0 -20 80 {lab=A}
N 20 -50 20 0 {lab=n1}
N 20 0 20 50 {lab=n1}
N 20 -80 120 -80 {lab=VPWR}
N 20 80 120 80 {lab=VGND}
N 300 -80 300 0 {lab=n1}
N 300 0 300 80 {lab=n1}
N 340 -50 340 0 {lab=Y}
N 340 0 340 50 {lab=Y}
N 340 -80 440 -80 {lab=VPWR}
N 340 80 440 80 {lab=VGND}
N 620 -80 620 0 {lab=n1}
N 620 0 620 80 {lab=n1}
N 660 -80 760 -80 {lab=VPWR}
N 660 80 760 80 {lab=VGND}
C {devices/ipin.sym} -280 -160 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/opin.sym} -280 -120 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {devices/iopin.sym} -280 -80 0 0 {name=p3 lab=VPWR sim_pinnumber=3}
C {devices/iopin.sym} -280 -40 0 0 {name=p4 lab=VGND sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
L=0.15
W=1.215
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1
L=0.2
W=0.46
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l4 lab=VPWR}
C {devices/lab_pin.sym} 120 80 0 1 {name=l5 lab=VGND}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 320 -80 0 0 {name=MP2
L=0.15
W=1.1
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
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=MN2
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
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=Y}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 440 80 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 340 110 0 1 {name=l12 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 640 -80 0 0 {name=MP3
L=0.15
W=1.215
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MN3
L=0.15
W=0.55
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l15 lab=VPWR}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 760 80 0 1 {name=l17 lab=VGND}
C {devices/lab_pin.sym} 660 50 0 1 {name=l18 lab=VGND}
C {devices/lab_pin.sym} 660 110 0 1 {name=l19 lab=VGND}

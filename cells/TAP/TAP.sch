v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=VPWR sim_pinnumber=1}
C {devices/iopin.sym} -280 -120 0 0 {name=p2 lab=VGND sim_pinnumber=2}

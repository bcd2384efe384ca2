v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
T {@symname} 0 12 0 0 0.25 0.25 {hcenter=true}
T {@name} 64 -66 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {Y} 55 -6 0 1 0.2 0.2 {}
L 7 0 -50 0 -70 {}
T {VPWR} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 7 0 50 0 70 {}
T {VGND} 0 34 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out sim_pinnumber=2}
B 5 -2.5 -72.5 2.5 -67.5 {name=VPWR dir=inout sim_pinnumber=3}
B 5 -2.5 67.5 2.5 72.5 {name=VGND dir=inout sim_pinnumber=4}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VPWR dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VGND dir=inout}
T {BL} -55 -27.5 0 0 0.2 0.2 {}
T {BLB} 55 -27.5 0 1 0.2 0.2 {}
T {WL} -55 12.5 0 0 0.2 0.2 {}
T {VPWR} 5 -57.5 0 0 0.2 0.2 {}
T {VGND} 5 42.5 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}

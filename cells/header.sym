v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd dir=in}
T {pd} -75 -46 0 0 0.2 0.2 {}
L 7 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
T {vdd} 75 -46 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdds dir=inout}
T {vdds} 75 -6 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.3 0.3 {}
T {@name} 85 -85 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 -130 90 130 90 {}
L 4 -130 -110 -130 90 {}
L 4 130 -110 130 90 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=inp dir=in}
T {inp} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inn dir=in}
T {inn} -125 -46 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=outp dir=out}
T {outp} -125 -6 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=outn dir=out}
T {outn} -125 34 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vcm dir=in}
T {vcm} -125 74 0 0 0.2 0.2 {}
L 7 150 -80 130 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=ib dir=inout}
T {ib} 125 -86 0 1 0.2 0.2 {}
L 7 150 -40 130 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=pd dir=in}
T {pd} 125 -46 0 1 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
T {vdd} 125 -6 0 1 0.2 0.2 {}
L 7 150 40 130 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
T {vss} 125 34 0 1 0.2 0.2 {}
T {@symname} -60 -135 0 0 0.3 0.3 {}
T {@name} 135 -135 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up_even dir=in}
L 4 -100 0 -80 0 {}
T {up_even} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=up_odd dir=in}
L 4 -100 20 -80 20 {}
T {up_odd} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn_even dir=in}
L 4 -100 40 -80 40 {}
T {dn_even} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dn_odd dir=in}
L 4 -100 60 -80 60 {}
T {dn_odd} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vrefp dir=inout}
L 4 100 0 80 0 {}
T {vrefp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vrefn dir=inout}
L 4 100 20 80 20 {}
T {vrefn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vcm dir=inout}
L 4 100 40 80 40 {}
T {vcm} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=dacp dir=out}
L 4 100 60 80 60 {}
T {dacp} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=dacn dir=out}
L 4 100 80 80 80 {}
T {dacn} 75 74 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pd dir=in}
L 4 -100 80 -80 80 {}
T {pd} -75 74 0 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vdd dir=inout}
L 4 100 100 80 100 {}
T {vdd} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
L 4 100 120 80 120 {}
T {vss} 75 114 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.3 0.3 {}
T {@name} -80 -40 0 0 0.2 0.2 {}

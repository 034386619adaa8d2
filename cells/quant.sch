v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quant    dual-slope quantizer integrator and phase switches} 0 -900 0 0 0.5 0.5 {}
T {Bodies: nfets on vss, pfets on vdd (body= on each device).
Each resistor string is one vector instance of quarter units, 10.9 k each (res_high_po W=1 L=32.3).
integ switches v1 and v2 onto the summing nodes. Run-down switches vref on with the sign of rdp or rdn.} 0 -840 0 0 0.25 0.25 {}

T {input and reference resistors} 0 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -480 0 0 {name=p1 lab=v1p}
C {devices/ipin.sym} 60 -320 0 0 {name=p3 lab=v2p}
C {devices/ipin.sym} 60 -160 0 0 {name=p5 lab=vrefp}
C {devices/ipin.sym} 60 80 0 0 {name=p2 lab=v1n}
C {devices/ipin.sym} 60 240 0 0 {name=p4 lab=v2n}
C {devices/ipin.sym} 60 400 0 0 {name=p6 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 400 -480 3 0 {name=R31P[26:0]
W=1
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
N 370 -480 340 -480 {lab=v1p,r31p[25:0]}
C {devices/lab_pin.sym} 340 -480 0 0 {name=l1 sig_type=std_logic lab=v1p,r31p[25:0]}
N 430 -480 460 -480 {lab=r31p[25:0],n1p}
C {devices/lab_pin.sym} 460 -480 2 0 {name=l2 sig_type=std_logic lab=r31p[25:0],n1p}
N 400 -460 400 -450 {lab=vss}
C {devices/lab_pin.sym} 400 -450 3 0 {name=l3 sig_type=std_logic lab=vss}
T {R31: 27 quarter units per side} 200 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -320 3 0 {name=R32P[23:0]
W=1
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
N 370 -320 340 -320 {lab=v2p,r32p[22:0]}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l4 sig_type=std_logic lab=v2p,r32p[22:0]}
N 430 -320 460 -320 {lab=r32p[22:0],n2p}
C {devices/lab_pin.sym} 460 -320 2 0 {name=l5 sig_type=std_logic lab=r32p[22:0],n2p}
N 400 -300 400 -290 {lab=vss}
C {devices/lab_pin.sym} 400 -290 3 0 {name=l6 sig_type=std_logic lab=vss}
T {R32: 24 quarter units per side} 200 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -160 3 0 {name=RREFP[59:0]
W=1
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
N 370 -160 340 -160 {lab=vrefp,rrefp[58:0]}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l7 sig_type=std_logic lab=vrefp,rrefp[58:0]}
N 430 -160 460 -160 {lab=rrefp[58:0],nrp}
C {devices/lab_pin.sym} 460 -160 2 0 {name=l8 sig_type=std_logic lab=rrefp[58:0],nrp}
N 400 -140 400 -130 {lab=vss}
C {devices/lab_pin.sym} 400 -130 3 0 {name=l9 sig_type=std_logic lab=vss}
T {Rref: 60 quarter units per side} 200 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 80 3 0 {name=R31N[26:0]
W=1
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
N 370 80 340 80 {lab=v1n,r31n[25:0]}
C {devices/lab_pin.sym} 340 80 0 0 {name=l10 sig_type=std_logic lab=v1n,r31n[25:0]}
N 430 80 460 80 {lab=r31n[25:0],n1n}
C {devices/lab_pin.sym} 460 80 2 0 {name=l11 sig_type=std_logic lab=r31n[25:0],n1n}
N 400 100 400 110 {lab=vss}
C {devices/lab_pin.sym} 400 110 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 240 3 0 {name=R32N[23:0]
W=1
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
N 370 240 340 240 {lab=v2n,r32n[22:0]}
C {devices/lab_pin.sym} 340 240 0 0 {name=l13 sig_type=std_logic lab=v2n,r32n[22:0]}
N 430 240 460 240 {lab=r32n[22:0],n2n}
C {devices/lab_pin.sym} 460 240 2 0 {name=l14 sig_type=std_logic lab=r32n[22:0],n2n}
N 400 260 400 270 {lab=vss}
C {devices/lab_pin.sym} 400 270 3 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 3 0 {name=RREFN[59:0]
W=1
L=32.3
model=res_high_po
spiceprefix=X
mult=1}
N 370 400 340 400 {lab=vrefn,rrefn[58:0]}
C {devices/lab_pin.sym} 340 400 0 0 {name=l16 sig_type=std_logic lab=vrefn,rrefn[58:0]}
N 430 400 460 400 {lab=rrefn[58:0],nrn}
C {devices/lab_pin.sym} 460 400 2 0 {name=l17 sig_type=std_logic lab=rrefn[58:0],nrn}
N 400 420 400 430 {lab=vss}
C {devices/lab_pin.sym} 400 430 3 0 {name=l18 sig_type=std_logic lab=vss}

T {phase switches into sp} 900 -640 0 0 0.3 0.3 {}
T {every phase switch: nfet W=16, pfet W=32, Ron < 1 k at ss} 900 -600 0 0 0.2 0.2 {}
N 1010 -80 1490 -80 {lab=sp}
N 1490 -80 1970 -80 {lab=sp}
N 1970 -80 2450 -80 {lab=sp}
N 2450 -80 2700 -80 {lab=sp}
C {devices/lab_wire.sym} 1200 -80 0 0 {name=l19 sig_type=std_logic lab=sp}
N 1010 -40 1490 -40 {lab=sn}
N 1490 -40 1970 -40 {lab=sn}
N 1970 -40 2450 -40 {lab=sn}
N 2450 -40 2740 -40 {lab=sn}
C {devices/lab_wire.sym} 1200 -40 0 0 {name=l20 sig_type=std_logic lab=sn}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 920 -200 0 1 {name=MS1PN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 -200 2 1 {name=MS1PP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 900 -230 900 -260 {lab=n1p}
N 900 -260 1010 -260 {lab=n1p}
N 1010 -260 1120 -260 {lab=n1p}
N 1120 -260 1120 -230 {lab=n1p}
N 1010 -260 1010 -290 {lab=n1p}
C {devices/lab_pin.sym} 1010 -290 1 0 {name=l21 sig_type=std_logic lab=n1p}
N 940 -200 960 -200 {lab=integ}
C {devices/lab_pin.sym} 960 -200 3 0 {name=l22 sig_type=std_logic lab=integ}
N 1080 -200 1060 -200 {lab=integb}
C {devices/lab_pin.sym} 1060 -200 1 0 {name=l23 sig_type=std_logic lab=integb}
N 900 -170 900 -140 {lab=sp}
N 900 -140 1010 -140 {lab=sp}
N 1010 -140 1120 -140 {lab=sp}
N 1120 -140 1120 -170 {lab=sp}
N 1010 -140 1010 -80 {lab=sp}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 -200 0 1 {name=MS2PN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1580 -200 2 1 {name=MS2PP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1380 -230 1380 -260 {lab=n2p}
N 1380 -260 1490 -260 {lab=n2p}
N 1490 -260 1600 -260 {lab=n2p}
N 1600 -260 1600 -230 {lab=n2p}
N 1490 -260 1490 -290 {lab=n2p}
C {devices/lab_pin.sym} 1490 -290 1 0 {name=l24 sig_type=std_logic lab=n2p}
N 1420 -200 1440 -200 {lab=integ}
C {devices/lab_pin.sym} 1440 -200 3 0 {name=l25 sig_type=std_logic lab=integ}
N 1560 -200 1540 -200 {lab=integb}
C {devices/lab_pin.sym} 1540 -200 1 0 {name=l26 sig_type=std_logic lab=integb}
N 1380 -170 1380 -140 {lab=sp}
N 1380 -140 1490 -140 {lab=sp}
N 1490 -140 1600 -140 {lab=sp}
N 1600 -140 1600 -170 {lab=sp}
N 1490 -140 1490 -80 {lab=sp}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1880 -200 0 1 {name=MSUPN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2060 -200 2 1 {name=MSUPP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1860 -230 1860 -260 {lab=nrp}
N 1860 -260 1970 -260 {lab=nrp}
N 1970 -260 2080 -260 {lab=nrp}
N 2080 -260 2080 -230 {lab=nrp}
N 1970 -260 1970 -290 {lab=nrp}
C {devices/lab_pin.sym} 1970 -290 1 0 {name=l27 sig_type=std_logic lab=nrp}
N 1900 -200 1920 -200 {lab=rdp}
C {devices/lab_pin.sym} 1920 -200 3 0 {name=l28 sig_type=std_logic lab=rdp}
N 2040 -200 2020 -200 {lab=rdpb}
C {devices/lab_pin.sym} 2020 -200 1 0 {name=l29 sig_type=std_logic lab=rdpb}
N 1860 -170 1860 -140 {lab=sp}
N 1860 -140 1970 -140 {lab=sp}
N 1970 -140 2080 -140 {lab=sp}
N 2080 -140 2080 -170 {lab=sp}
N 1970 -140 1970 -80 {lab=sp}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2360 -200 0 1 {name=MSDNN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2540 -200 2 1 {name=MSDNP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2340 -230 2340 -260 {lab=nrn}
N 2340 -260 2450 -260 {lab=nrn}
N 2450 -260 2560 -260 {lab=nrn}
N 2560 -260 2560 -230 {lab=nrn}
N 2450 -260 2450 -290 {lab=nrn}
C {devices/lab_pin.sym} 2450 -290 1 0 {name=l30 sig_type=std_logic lab=nrn}
N 2380 -200 2400 -200 {lab=rdn}
C {devices/lab_pin.sym} 2400 -200 3 0 {name=l31 sig_type=std_logic lab=rdn}
N 2520 -200 2500 -200 {lab=rdnb}
C {devices/lab_pin.sym} 2500 -200 1 0 {name=l32 sig_type=std_logic lab=rdnb}
N 2340 -170 2340 -140 {lab=sp}
N 2340 -140 2450 -140 {lab=sp}
N 2450 -140 2560 -140 {lab=sp}
N 2560 -140 2560 -170 {lab=sp}
N 2450 -140 2450 -80 {lab=sp}

T {phase switches into sn} 900 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 920 120 2 0 {name=MS1NN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 120 0 0 {name=MS1NP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 900 150 900 180 {lab=n1n}
N 900 180 1010 180 {lab=n1n}
N 1010 180 1120 180 {lab=n1n}
N 1120 180 1120 150 {lab=n1n}
N 1010 180 1010 210 {lab=n1n}
C {devices/lab_pin.sym} 1010 210 3 0 {name=l33 sig_type=std_logic lab=n1n}
N 940 120 960 120 {lab=integ}
C {devices/lab_pin.sym} 960 120 3 0 {name=l34 sig_type=std_logic lab=integ}
N 1080 120 1060 120 {lab=integb}
C {devices/lab_pin.sym} 1060 120 1 0 {name=l35 sig_type=std_logic lab=integb}
N 900 90 900 60 {lab=sn}
N 900 60 1010 60 {lab=sn}
N 1010 60 1120 60 {lab=sn}
N 1120 60 1120 90 {lab=sn}
N 1010 60 1010 -40 {lab=sn}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 120 2 0 {name=MS2NN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1580 120 0 0 {name=MS2NP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1380 150 1380 180 {lab=n2n}
N 1380 180 1490 180 {lab=n2n}
N 1490 180 1600 180 {lab=n2n}
N 1600 180 1600 150 {lab=n2n}
N 1490 180 1490 210 {lab=n2n}
C {devices/lab_pin.sym} 1490 210 3 0 {name=l36 sig_type=std_logic lab=n2n}
N 1420 120 1440 120 {lab=integ}
C {devices/lab_pin.sym} 1440 120 3 0 {name=l37 sig_type=std_logic lab=integ}
N 1560 120 1540 120 {lab=integb}
C {devices/lab_pin.sym} 1540 120 1 0 {name=l38 sig_type=std_logic lab=integb}
N 1380 90 1380 60 {lab=sn}
N 1380 60 1490 60 {lab=sn}
N 1490 60 1600 60 {lab=sn}
N 1600 60 1600 90 {lab=sn}
N 1490 60 1490 -40 {lab=sn}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1880 120 2 0 {name=MSUNN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2060 120 0 0 {name=MSUNP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1860 150 1860 180 {lab=nrn}
N 1860 180 1970 180 {lab=nrn}
N 1970 180 2080 180 {lab=nrn}
N 2080 180 2080 150 {lab=nrn}
N 1970 180 1970 210 {lab=nrn}
C {devices/lab_pin.sym} 1970 210 3 0 {name=l39 sig_type=std_logic lab=nrn}
N 1900 120 1920 120 {lab=rdp}
C {devices/lab_pin.sym} 1920 120 3 0 {name=l40 sig_type=std_logic lab=rdp}
N 2040 120 2020 120 {lab=rdpb}
C {devices/lab_pin.sym} 2020 120 1 0 {name=l41 sig_type=std_logic lab=rdpb}
N 1860 90 1860 60 {lab=sn}
N 1860 60 1970 60 {lab=sn}
N 1970 60 2080 60 {lab=sn}
N 2080 60 2080 90 {lab=sn}
N 1970 60 1970 -40 {lab=sn}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2360 120 2 0 {name=MSDPN
L=0.15
W=16
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2540 120 0 0 {name=MSDPP
L=0.35
W=32
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2340 150 2340 180 {lab=nrp}
N 2340 180 2450 180 {lab=nrp}
N 2450 180 2560 180 {lab=nrp}
N 2560 180 2560 150 {lab=nrp}
N 2450 180 2450 210 {lab=nrp}
C {devices/lab_pin.sym} 2450 210 3 0 {name=l42 sig_type=std_logic lab=nrp}
N 2380 120 2400 120 {lab=rdn}
C {devices/lab_pin.sym} 2400 120 3 0 {name=l43 sig_type=std_logic lab=rdn}
N 2520 120 2500 120 {lab=rdnb}
C {devices/lab_pin.sym} 2500 120 1 0 {name=l44 sig_type=std_logic lab=rdnb}
N 2340 90 2340 60 {lab=sn}
N 2340 60 2450 60 {lab=sn}
N 2450 60 2560 60 {lab=sn}
N 2560 60 2560 90 {lab=sn}
N 2450 60 2450 -40 {lab=sn}

T {wire load estimates, OTA pins included} 0 640 0 0 0.3 0.3 {}
C {devices/capa.sym} 60 760 0 0 {name=Cw_sp
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 60 730 60 710 {lab=sp}
C {devices/lab_pin.sym} 60 710 1 0 {name=l45 sig_type=std_logic lab=sp}
N 60 790 60 810 {lab=vss}
C {devices/lab_pin.sym} 60 810 3 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 180 760 0 0 {name=Cw_sn
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 180 730 180 710 {lab=sn}
C {devices/lab_pin.sym} 180 710 1 0 {name=l47 sig_type=std_logic lab=sn}
N 180 790 180 810 {lab=vss}
C {devices/lab_pin.sym} 180 810 3 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 760 0 0 {name=Cw_outp
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
N 300 730 300 710 {lab=outp}
C {devices/lab_pin.sym} 300 710 1 0 {name=l49 sig_type=std_logic lab=outp}
N 300 790 300 810 {lab=vss}
C {devices/lab_pin.sym} 300 810 3 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 760 0 0 {name=Cw_outn
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
N 420 730 420 710 {lab=outn}
C {devices/lab_pin.sym} 420 710 1 0 {name=l51 sig_type=std_logic lab=outn}
N 420 790 420 810 {lab=vss}
C {devices/lab_pin.sym} 420 810 3 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 540 760 0 0 {name=Cw_n1p
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 540 730 540 710 {lab=n1p}
C {devices/lab_pin.sym} 540 710 1 0 {name=l53 sig_type=std_logic lab=n1p}
N 540 790 540 810 {lab=vss}
C {devices/lab_pin.sym} 540 810 3 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 760 0 0 {name=Cw_n1n
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 660 730 660 710 {lab=n1n}
C {devices/lab_pin.sym} 660 710 1 0 {name=l55 sig_type=std_logic lab=n1n}
N 660 790 660 810 {lab=vss}
C {devices/lab_pin.sym} 660 810 3 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 760 0 0 {name=Cw_n2p
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 780 730 780 710 {lab=n2p}
C {devices/lab_pin.sym} 780 710 1 0 {name=l57 sig_type=std_logic lab=n2p}
N 780 790 780 810 {lab=vss}
C {devices/lab_pin.sym} 780 810 3 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 760 0 0 {name=Cw_n2n
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 900 730 900 710 {lab=n2n}
C {devices/lab_pin.sym} 900 710 1 0 {name=l59 sig_type=std_logic lab=n2n}
N 900 790 900 810 {lab=vss}
C {devices/lab_pin.sym} 900 810 3 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1020 760 0 0 {name=Cw_nrp
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1020 730 1020 710 {lab=nrp}
C {devices/lab_pin.sym} 1020 710 1 0 {name=l61 sig_type=std_logic lab=nrp}
N 1020 790 1020 810 {lab=vss}
C {devices/lab_pin.sym} 1020 810 3 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1140 760 0 0 {name=Cw_nrn
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1140 730 1140 710 {lab=nrn}
C {devices/lab_pin.sym} 1140 710 1 0 {name=l63 sig_type=std_logic lab=nrn}
N 1140 790 1140 810 {lab=vss}
C {devices/lab_pin.sym} 1140 810 3 0 {name=l64 sig_type=std_logic lab=vss}

T {control inverters} 3480 -900 0 0 0.3 0.3 {}
T {local inverters
P: L=0.5 for leakage at ff, 125 C} 3480 -560 0 0 0.2 0.2 {}

T {summing nodes, OTA} 2660 -380 0 0 0.3 0.3 {}
N 2700 -80 2850 -80 {lab=sp}
N 2740 -40 2850 -40 {lab=sn}
C {ota.sym} 3000 0 0 0 {name=XA}
T {same OTA in every integrator} 2880 110 0 0 0.2 0.2 {}
N 2850 0 2820 0 {lab=outp}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l115 sig_type=std_logic lab=outp}
N 2850 40 2820 40 {lab=outn}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l116 sig_type=std_logic lab=outn}
C {devices/ipin.sym} 2820 80 0 0 {name=p107 lab=vcm}
N 2820 80 2850 80 {lab=vcm}
C {devices/iopin.sym} 3190 -80 0 0 {name=p108 lab=ib}
N 3150 -80 3190 -80 {lab=ib}
C {devices/ipin.sym} 3190 -40 0 1 {name=p110 lab=pd}
N 3150 -40 3190 -40 {lab=pd}
C {devices/iopin.sym} 3190 0 0 0 {name=p111 lab=vdd}
N 3150 0 3190 0 {lab=vdd}
C {devices/iopin.sym} 3190 40 0 0 {name=p112 lab=vss}
N 3150 40 3190 40 {lab=vss}

T {integrating caps and reset, sp to outn} 2720 -790 0 0 0.3 0.3 {}
N 2700 -80 2700 -300 {lab=sp}
N 2700 -300 2700 -480 {lab=sp}
N 2700 -480 2700 -640 {lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 3 0 {name=C3P model=cap_mim_m3_1 W=35.2 L=35.2 MF=2 spiceprefix=X}
N 2700 -300 2970 -300 {lab=sp}
N 3030 -300 3300 -300 {lab=outn}
T {5 pF, bottom plate on output} 3060 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3000 -460 3 0 {name=MSRPN
L=0.15
W=2
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2700 -480 2970 -480 {lab=sp}
N 3030 -480 3300 -480 {lab=outn}
N 3000 -440 3000 -420 {lab=rst}
C {devices/lab_pin.sym} 3000 -420 3 0 {name=l117 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3000 -660 1 0 {name=MSRPP
L=0.35
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2700 -640 2970 -640 {lab=sp}
N 3030 -640 3300 -640 {lab=outn}
N 3000 -680 3000 -700 {lab=rstb}
C {devices/lab_pin.sym} 3000 -700 1 0 {name=l118 sig_type=std_logic lab=rstb}
T {reset switch, 6 k at ss} 3060 -730 0 0 0.2 0.2 {}
N 3300 -640 3300 -480 {lab=outn}
N 3300 -480 3300 -300 {lab=outn}
N 3300 -300 3380 -300 {lab=outn}
C {devices/opin.sym} 3380 -300 0 0 {name=p106 lab=outn}

T {integrating caps and reset, sn to outp} 2720 760 0 0 0.3 0.3 {}
N 2740 -40 2740 300 {lab=sn}
N 2740 300 2740 400 {lab=sn}
N 2740 400 2740 660 {lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 3 0 {name=C3N model=cap_mim_m3_1 W=35.2 L=35.2 MF=2 spiceprefix=X}
N 2740 300 2970 300 {lab=sn}
N 3030 300 3300 300 {lab=outp}
T {5 pF, bottom plate on output} 3060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3000 420 3 0 {name=MSRNN
L=0.15
W=2
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2740 400 2970 400 {lab=sn}
N 3030 400 3300 400 {lab=outp}
N 3000 440 3000 460 {lab=rst}
C {devices/lab_pin.sym} 3000 460 3 0 {name=l119 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3000 640 1 0 {name=MSRNP
L=0.35
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2740 660 2970 660 {lab=sn}
N 3030 660 3300 660 {lab=outp}
N 3000 620 3000 600 {lab=rstb}
C {devices/lab_pin.sym} 3000 600 1 0 {name=l120 sig_type=std_logic lab=rstb}
T {reset switch, 6 k at ss} 3060 700 0 0 0.2 0.2 {}
N 3300 660 3300 400 {lab=outp}
N 3300 400 3300 300 {lab=outp}
N 3300 300 3380 300 {lab=outp}
C {devices/opin.sym} 3380 300 0 0 {name=p105 lab=outp}

C {devices/ipin.sym} 3420 -710 0 0 {name=p20 lab=rst}
N 3420 -710 3460 -710 {lab=rst}
N 3460 -760 3460 -710 {lab=rst}
N 3460 -710 3460 -660 {lab=rst}
N 3460 -760 3480 -760 {lab=rst}
N 3460 -660 3480 -660 {lab=rst}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 -760 0 0 {name=MIRSTP
L=0.5
W=2
body=vdd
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
N 3520 -790 3520 -810 {lab=vdd}
C {devices/lab_pin.sym} 3520 -810 1 0 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 -660 0 0 {name=MIRSTN
L=0.15
W=1
body=vss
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
N 3520 -630 3520 -610 {lab=vss}
C {devices/lab_pin.sym} 3520 -610 3 0 {name=l201 sig_type=std_logic lab=vss}
N 3520 -730 3520 -710 {lab=rstb}
N 3520 -710 3520 -690 {lab=rstb}
N 3520 -710 3580 -710 {lab=rstb}
C {devices/lab_pin.sym} 3580 -710 2 0 {name=l202 sig_type=std_logic lab=rstb}

C {devices/ipin.sym} 3720 -710 0 0 {name=p21 lab=integ}
N 3720 -710 3760 -710 {lab=integ}
N 3760 -760 3760 -710 {lab=integ}
N 3760 -710 3760 -660 {lab=integ}
N 3760 -760 3780 -760 {lab=integ}
N 3760 -660 3780 -660 {lab=integ}
C {sky130_fd_pr/pfet3_01v8.sym} 3800 -760 0 0 {name=MIINTEGP
L=0.5
W=2
body=vdd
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
N 3820 -790 3820 -810 {lab=vdd}
C {devices/lab_pin.sym} 3820 -810 1 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 -660 0 0 {name=MIINTEGN
L=0.15
W=1
body=vss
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
N 3820 -630 3820 -610 {lab=vss}
C {devices/lab_pin.sym} 3820 -610 3 0 {name=l205 sig_type=std_logic lab=vss}
N 3820 -730 3820 -710 {lab=integb}
N 3820 -710 3820 -690 {lab=integb}
N 3820 -710 3880 -710 {lab=integb}
C {devices/lab_pin.sym} 3880 -710 2 0 {name=l206 sig_type=std_logic lab=integb}

C {devices/ipin.sym} 4020 -710 0 0 {name=p22 lab=rdp}
N 4020 -710 4060 -710 {lab=rdp}
N 4060 -760 4060 -710 {lab=rdp}
N 4060 -710 4060 -660 {lab=rdp}
N 4060 -760 4080 -760 {lab=rdp}
N 4060 -660 4080 -660 {lab=rdp}
C {sky130_fd_pr/pfet3_01v8.sym} 4100 -760 0 0 {name=MIRDPP
L=0.5
W=2
body=vdd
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
N 4120 -790 4120 -810 {lab=vdd}
C {devices/lab_pin.sym} 4120 -810 1 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4100 -660 0 0 {name=MIRDPN
L=0.15
W=1
body=vss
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
N 4120 -630 4120 -610 {lab=vss}
C {devices/lab_pin.sym} 4120 -610 3 0 {name=l209 sig_type=std_logic lab=vss}
N 4120 -730 4120 -710 {lab=rdpb}
N 4120 -710 4120 -690 {lab=rdpb}
N 4120 -710 4180 -710 {lab=rdpb}
C {devices/lab_pin.sym} 4180 -710 2 0 {name=l210 sig_type=std_logic lab=rdpb}

C {devices/ipin.sym} 4320 -710 0 0 {name=p23 lab=rdn}
N 4320 -710 4360 -710 {lab=rdn}
N 4360 -760 4360 -710 {lab=rdn}
N 4360 -710 4360 -660 {lab=rdn}
N 4360 -760 4380 -760 {lab=rdn}
N 4360 -660 4380 -660 {lab=rdn}
C {sky130_fd_pr/pfet3_01v8.sym} 4400 -760 0 0 {name=MIRDNP
L=0.5
W=2
body=vdd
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
N 4420 -790 4420 -810 {lab=vdd}
C {devices/lab_pin.sym} 4420 -810 1 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 4400 -660 0 0 {name=MIRDNN
L=0.15
W=1
body=vss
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
N 4420 -630 4420 -610 {lab=vss}
C {devices/lab_pin.sym} 4420 -610 3 0 {name=l213 sig_type=std_logic lab=vss}
N 4420 -730 4420 -710 {lab=rdnb}
N 4420 -710 4420 -690 {lab=rdnb}
N 4420 -710 4480 -710 {lab=rdnb}
C {devices/lab_pin.sym} 4480 -710 2 0 {name=l214 sig_type=std_logic lab=rdnb}

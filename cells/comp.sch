v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp    preamplifier, StrongARM latch, set-reset latch} 0 -620 0 0 0.5 0.5 {}
T {Bodies: nfets on vss, pfets on vdd (body= on each device).
Logic PMOS are pfet_01v8_hvt: pfet_01v8 at L=0.15 leaks about 0.2 uA/um at ff_hot.} 0 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1200 -600 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1320 -600 0 0 {name=p8 lab=vss}

T {preamplifier} 200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 420 -260 0 0 {name=Rloadp
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
N 420 -290 420 -310 {lab=vdd}
C {devices/lab_pin.sym} 420 -310 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 400 -260 380 -260 {lab=vss}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l2 sig_type=std_logic lab=vss}
N 420 -230 420 -190 {lab=on}
N 420 -190 420 -150 {lab=on}
C {sky130_fd_pr/res_high_po.sym} 660 -260 0 1 {name=Rloadn
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
N 660 -290 660 -310 {lab=vdd}
C {devices/lab_pin.sym} 660 -310 1 0 {name=l3 sig_type=std_logic lab=vdd}
N 680 -260 700 -260 {lab=vss}
C {devices/lab_pin.sym} 700 -260 2 0 {name=l4 sig_type=std_logic lab=vss}
N 660 -230 660 -190 {lab=op}
N 660 -190 660 -150 {lab=op}
T {Rloadp, Rloadn: L=170,
150 k, gain about 8} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 -120 0 0 {name=Mpairp
L=2
W=16
body=vss
nf=4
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 680 -120 0 1 {name=Mpairn
L=2
W=16
body=vss
nf=4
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
C {devices/ipin.sym} 360 -120 0 0 {name=p1 lab=inp}
N 360 -120 380 -120 {lab=inp}
C {devices/ipin.sym} 720 -120 0 1 {name=p2 lab=inn}
N 700 -120 720 -120 {lab=inn}
T {Mpairp, Mpairn: W=16 L=2, offset sigma 2 mV,
lvt for headroom at ss} 360 140 0 0 0.2 0.2 {}
N 420 -90 420 -60 {lab=tail}
N 420 -60 540 -60 {lab=tail}
N 540 -60 660 -60 {lab=tail}
N 660 -60 660 -90 {lab=tail}
N 540 -60 540 -30 {lab=tail}
C {devices/lab_wire.sym} 480 -60 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 520 0 0 0 {name=Mtail
L=4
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
model=nfet_01v8
spiceprefix=X
}
T {1:1 with Mdiode: 5 uA tail} 560 40 0 0 0.2 0.2 {}
N 500 0 480 0 {lab=ib}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ib}
N 540 30 540 50 {lab=vss}
C {devices/lab_pin.sym} 540 50 3 0 {name=l7 sig_type=std_logic lab=vss}
N 260 -190 420 -190 {lab=on}
C {devices/lab_wire.sym} 340 -190 0 0 {name=l8 sig_type=std_logic lab=on}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -160 0 0 {name=Cfn model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 260 -130 260 -110 {lab=vss}
C {devices/lab_pin.sym} 260 -110 3 0 {name=l9 sig_type=std_logic lab=vss}
N 660 -190 760 -190 {lab=op}
C {devices/lab_wire.sym} 710 -190 0 0 {name=l10 sig_type=std_logic lab=op}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -220 2 0 {name=Cfp model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 760 -250 760 -270 {lab=vss}
C {devices/lab_pin.sym} 760 -270 1 0 {name=l11 sig_type=std_logic lab=vss}
T {Cfp, Cfn: 30 fF,
filters latch kickback} 760 -90 0 0 0.2 0.2 {}

T {bias reference} 0 -20 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p5 lab=ib}
N 40 40 100 40 {lab=ib}
N 100 40 160 40 {lab=ib}
N 160 40 300 40 {lab=ib}
N 100 40 100 100 {lab=ib}
N 100 100 120 100 {lab=ib}
N 160 40 160 70 {lab=ib}
N 300 40 300 70 {lab=ib}
C {sky130_fd_pr/nfet3_01v8.sym} 140 100 0 0 {name=Mdiode
L=4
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
model=nfet_01v8
spiceprefix=X
}
T {L=4: mirror
reference for 5 uA} 40 180 0 0 0.2 0.2 {}
N 160 130 160 150 {lab=vss}
C {devices/lab_pin.sym} 160 150 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 280 100 0 0 {name=Mclamp
L=0.15
W=0.42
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
T {min size: pulls the
mirror gate low in pd} 200 220 0 0 0.2 0.2 {}
N 260 100 240 100 {lab=pd}
C {devices/lab_pin.sym} 240 100 0 0 {name=l13 sig_type=std_logic lab=pd}
N 300 130 300 150 {lab=vss}
C {devices/lab_pin.sym} 300 150 3 0 {name=l14 sig_type=std_logic lab=vss}

T {StrongARM latch, a falls when inp > inn} 960 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1120 -300 0 1 {name=Msap1
L=0.15
W=0.84
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1320 -300 0 0 {name=Msap2
L=0.15
W=0.84
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 -180 0 1 {name=Msan1
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet3_01v8.sym} 1320 -180 0 0 {name=Msan2
L=0.15
W=0.84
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
T {cross-coupled pairs} 1160 -400 0 0 0.2 0.2 {}
N 1100 -330 1100 -350 {lab=vdd}
C {devices/lab_pin.sym} 1100 -350 1 0 {name=l15 sig_type=std_logic lab=vdd}
N 1340 -330 1340 -350 {lab=vdd}
C {devices/lab_pin.sym} 1340 -350 1 0 {name=l16 sig_type=std_logic lab=vdd}
N 1100 -270 1100 -240 {lab=a}
N 1100 -240 1100 -220 {lab=a}
N 1100 -220 1100 -210 {lab=a}
N 1340 -270 1340 -260 {lab=b}
N 1340 -260 1340 -240 {lab=b}
N 1340 -240 1340 -210 {lab=b}
N 1140 -300 1160 -300 {lab=b}
N 1160 -300 1160 -260 {lab=b}
N 1160 -260 1160 -180 {lab=b}
N 1140 -180 1160 -180 {lab=b}
N 1160 -260 1340 -260 {lab=b}
N 1300 -300 1280 -300 {lab=a}
N 1280 -300 1280 -220 {lab=a}
N 1280 -220 1280 -180 {lab=a}
N 1300 -180 1280 -180 {lab=a}
N 1100 -220 1280 -220 {lab=a}
C {devices/lab_wire.sym} 1000 -240 0 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 1400 -240 0 0 {name=l18 sig_type=std_logic lab=b}
N 1100 -150 1100 -120 {lab=xa}
N 1100 -120 1100 -90 {lab=xa}
N 1340 -150 1340 -120 {lab=xb}
N 1340 -120 1340 -90 {lab=xb}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -60 0 0 {name=Msainp
L=1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 -60 0 1 {name=Msainn
L=1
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
model=nfet_01v8
spiceprefix=X
}
T {Msainp, Msainn: W=2 L=1, latch offset} 1040 140 0 0 0.2 0.2 {}
N 1060 -60 1040 -60 {lab=op}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l19 sig_type=std_logic lab=op}
N 1380 -60 1400 -60 {lab=on}
C {devices/lab_pin.sym} 1400 -60 2 0 {name=l20 sig_type=std_logic lab=on}
N 1100 -30 1100 0 {lab=sas}
N 1100 0 1220 0 {lab=sas}
N 1220 0 1340 0 {lab=sas}
N 1340 0 1340 -30 {lab=sas}
N 1220 0 1220 30 {lab=sas}
N 1340 0 1480 0 {lab=sas}
C {devices/lab_wire.sym} 1160 0 0 0 {name=l21 sig_type=std_logic lab=sas}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 60 0 0 {name=Msatail
L=4
W=0.42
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
T {L=4: slow regeneration,
resolved by 20 ns steps} 1240 90 0 0 0.2 0.2 {}
N 1180 60 1160 60 {lab=clkg}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l22 sig_type=std_logic lab=clkg}
N 1220 90 1220 110 {lab=vss}
C {devices/lab_pin.sym} 1220 110 3 0 {name=l23 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 860 -300 0 0 {name=Msar1
L=0.15
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 880 -330 880 -350 {lab=vdd}
C {devices/lab_pin.sym} 880 -350 1 0 {name=l24 sig_type=std_logic lab=vdd}
N 840 -300 820 -300 {lab=clkg}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l25 sig_type=std_logic lab=clkg}
N 880 -270 880 -240 {lab=a}
N 880 -240 1100 -240 {lab=a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 860 -150 0 0 {name=Msar3
L=0.15
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 880 -180 880 -200 {lab=vdd}
C {devices/lab_pin.sym} 880 -200 1 0 {name=l26 sig_type=std_logic lab=vdd}
N 840 -150 820 -150 {lab=clkg}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l27 sig_type=std_logic lab=clkg}
N 880 -120 1100 -120 {lab=xa}
C {devices/lab_wire.sym} 1000 -120 0 0 {name=l100 sig_type=std_logic lab=xa}
C {devices/lab_wire.sym} 1500 -120 0 0 {name=l101 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1640 -300 0 1 {name=Msar2
L=0.15
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1620 -330 1620 -350 {lab=vdd}
C {devices/lab_pin.sym} 1620 -350 1 0 {name=l28 sig_type=std_logic lab=vdd}
N 1660 -300 1680 -300 {lab=clkg}
C {devices/lab_pin.sym} 1680 -300 2 0 {name=l29 sig_type=std_logic lab=clkg}
N 1620 -270 1620 -240 {lab=b}
N 1340 -240 1620 -240 {lab=b}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1640 -150 0 1 {name=Msar4
L=0.15
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1620 -180 1620 -200 {lab=vdd}
C {devices/lab_pin.sym} 1620 -200 1 0 {name=l30 sig_type=std_logic lab=vdd}
N 1660 -150 1680 -150 {lab=clkg}
C {devices/lab_pin.sym} 1680 -150 2 0 {name=l31 sig_type=std_logic lab=clkg}
N 1340 -120 1620 -120 {lab=xb}
T {Msar1 to Msar4: reset, min size} 1500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1460 -30 0 0 {name=Msar5
L=0.15
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1480 -60 1480 -80 {lab=vdd}
C {devices/lab_pin.sym} 1480 -80 1 0 {name=l32 sig_type=std_logic lab=vdd}
N 1440 -30 1420 -30 {lab=clkg}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 sig_type=std_logic lab=clkg}
T {Msar5: reset,
sas would float} 1500 30 0 0 0.2 0.2 {}

T {clock gate, latch held in reset while pd is high} 0 300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 120 450 0 0 {name=p6 lab=pd}
N 120 450 160 450 {lab=pd}
N 160 400 160 450 {lab=pd}
N 160 450 160 500 {lab=pd}
N 160 400 180 400 {lab=pd}
N 160 500 180 500 {lab=pd}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 200 400 0 0 {name=Mpdbp
L=0.15
W=0.84
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 220 370 220 350 {lab=vdd}
C {devices/lab_pin.sym} 220 350 1 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 200 500 0 0 {name=Mpdbn
L=0.15
W=0.42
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
N 220 530 220 550 {lab=vss}
C {devices/lab_pin.sym} 220 550 3 0 {name=l35 sig_type=std_logic lab=vss}
N 220 430 220 450 {lab=pdb}
N 220 450 220 470 {lab=pdb}
N 220 450 300 450 {lab=pdb}
C {devices/lab_pin.sym} 300 450 2 0 {name=l36 sig_type=std_logic lab=pdb}
T {pd inverter, min size} 120 600 0 0 0.2 0.2 {}

C {devices/ipin.sym} 420 440 0 0 {name=p3 lab=clk}
N 420 440 460 440 {lab=clk}
N 460 380 460 440 {lab=clk}
N 460 440 460 500 {lab=clk}
N 460 380 480 380 {lab=clk}
N 460 500 480 500 {lab=clk}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 500 380 0 0 {name=Mclkgatep1
L=0.15
W=0.84
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 520 350 520 330 {lab=vdd}
C {devices/lab_pin.sym} 520 330 1 0 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 720 380 0 0 {name=Mclkgatep2
L=0.15
W=0.84
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 740 350 740 330 {lab=vdd}
C {devices/lab_pin.sym} 740 330 1 0 {name=l38 sig_type=std_logic lab=vdd}
N 700 380 680 380 {lab=pdb}
C {devices/lab_pin.sym} 680 380 0 0 {name=l39 sig_type=std_logic lab=pdb}
N 520 410 520 440 {lab=clkgb}
N 520 440 740 440 {lab=clkgb}
N 740 440 740 410 {lab=clkgb}
N 520 440 520 470 {lab=clkgb}
C {sky130_fd_pr/nfet3_01v8.sym} 500 500 0 0 {name=Mclkgaten1
L=0.15
W=0.84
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
N 520 530 520 560 {lab=clkgate_s1}
C {devices/lab_wire.sym} 520 545 0 0 {name=l40 sig_type=std_logic lab=clkgate_s1}
C {sky130_fd_pr/nfet3_01v8.sym} 500 590 0 0 {name=Mclkgaten2
L=0.15
W=0.84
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
N 480 590 460 590 {lab=pdb}
C {devices/lab_pin.sym} 460 590 0 0 {name=l41 sig_type=std_logic lab=pdb}
N 520 620 520 640 {lab=vss}
C {devices/lab_pin.sym} 520 640 3 0 {name=l42 sig_type=std_logic lab=vss}
T {clkgb = NAND(clk, pdb)} 560 660 0 0 0.2 0.2 {}

N 740 440 880 440 {lab=clkgb}
C {devices/lab_wire.sym} 820 440 0 0 {name=l43 sig_type=std_logic lab=clkgb}
N 880 380 880 440 {lab=clkgb}
N 880 440 880 500 {lab=clkgb}
N 880 380 900 380 {lab=clkgb}
N 880 500 900 500 {lab=clkgb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 920 380 0 0 {name=Mclkgp
L=0.15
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
model=pfet_01v8_hvt
spiceprefix=X
}
N 940 350 940 330 {lab=vdd}
C {devices/lab_pin.sym} 940 330 1 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 920 500 0 0 {name=Mclkgn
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
N 940 530 940 550 {lab=vss}
C {devices/lab_pin.sym} 940 550 3 0 {name=l45 sig_type=std_logic lab=vss}
N 940 410 940 440 {lab=clkg}
N 940 440 940 470 {lab=clkg}
N 940 440 1020 440 {lab=clkg}
C {devices/lab_pin.sym} 1020 440 2 0 {name=l46 sig_type=std_logic lab=clkg}
T {drives latch tail and resets} 880 600 0 0 0.2 0.2 {}

T {detectors} 1800 -440 0 0 0.3 0.3 {}
T {A low threshold ignores
the common dip of a and b.
Weak P: threshold near 0.5 V} 1800 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1740 -210 0 0 {name=l47 sig_type=std_logic lab=a}
N 1740 -210 1760 -210 {lab=a}
N 1760 -260 1760 -210 {lab=a}
N 1760 -210 1760 -160 {lab=a}
N 1760 -260 1780 -260 {lab=a}
N 1760 -160 1780 -160 {lab=a}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1800 -260 0 0 {name=Mdetsp
L=1
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1820 -290 1820 -310 {lab=vdd}
C {devices/lab_pin.sym} 1820 -310 1 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 -160 0 0 {name=Mdetsn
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
N 1820 -130 1820 -110 {lab=vss}
C {devices/lab_pin.sym} 1820 -110 3 0 {name=l49 sig_type=std_logic lab=vss}
N 1820 -230 1820 -210 {lab=set}
N 1820 -210 1820 -190 {lab=set}
N 1820 -210 1900 -210 {lab=set}
C {devices/lab_pin.sym} 1900 -210 2 0 {name=l50 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l51 sig_type=std_logic lab=b}
N 1740 70 1760 70 {lab=b}
N 1760 20 1760 70 {lab=b}
N 1760 70 1760 120 {lab=b}
N 1760 20 1780 20 {lab=b}
N 1760 120 1780 120 {lab=b}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1800 20 0 0 {name=Mdetrp
L=1
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1820 -10 1820 -30 {lab=vdd}
C {devices/lab_pin.sym} 1820 -30 1 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 120 0 0 {name=Mdetrn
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
N 1820 150 1820 170 {lab=vss}
C {devices/lab_pin.sym} 1820 170 3 0 {name=l53 sig_type=std_logic lab=vss}
N 1820 50 1820 70 {lab=rst}
N 1820 70 1820 90 {lab=rst}
N 1820 70 1900 70 {lab=rst}
C {devices/lab_pin.sym} 1900 70 2 0 {name=l54 sig_type=std_logic lab=rst}

T {set-reset latch, cleared by pd} 2140 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2200 -320 0 0 {name=Mlatqp3
L=0.15
W=1.26
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2220 -350 2220 -370 {lab=vdd}
C {devices/lab_pin.sym} 2220 -370 1 0 {name=l55 sig_type=std_logic lab=vdd}
N 2180 -320 2160 -320 {lab=pd}
C {devices/lab_pin.sym} 2160 -320 0 0 {name=l56 sig_type=std_logic lab=pd}
N 2220 -290 2220 -270 {lab=latq_s2}
C {devices/lab_wire.sym} 2220 -280 0 0 {name=l57 sig_type=std_logic lab=latq_s2}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2200 -240 0 0 {name=Mlatqp2
L=0.15
W=1.26
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2180 -240 2160 -240 {lab=qb}
C {devices/lab_pin.sym} 2160 -240 0 0 {name=l58 sig_type=std_logic lab=qb}
N 2220 -210 2220 -190 {lab=latq_s1}
C {devices/lab_wire.sym} 2220 -200 0 0 {name=l59 sig_type=std_logic lab=latq_s1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2200 -160 0 0 {name=Mlatqp1
L=0.15
W=1.26
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2180 -160 2160 -160 {lab=rst}
C {devices/lab_pin.sym} 2160 -160 0 0 {name=l60 sig_type=std_logic lab=rst}
N 2220 -130 2220 -100 {lab=q}
N 2220 -100 2420 -100 {lab=q}
N 2420 -100 2620 -100 {lab=q}
N 2220 -100 2220 -70 {lab=q}
N 2420 -100 2420 -70 {lab=q}
N 2620 -100 2620 -70 {lab=q}
C {devices/lab_wire.sym} 2320 -100 0 0 {name=l61 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -40 0 0 {name=Mlatqn1
L=0.15
W=0.42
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
N 2180 -40 2160 -40 {lab=rst}
C {devices/lab_pin.sym} 2160 -40 0 0 {name=l62 sig_type=std_logic lab=rst}
N 2220 -10 2220 10 {lab=vss}
C {devices/lab_pin.sym} 2220 10 3 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 -40 0 0 {name=Mlatqn2
L=0.15
W=0.42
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
N 2380 -40 2360 -40 {lab=qb}
C {devices/lab_pin.sym} 2360 -40 0 0 {name=l64 sig_type=std_logic lab=qb}
N 2420 -10 2420 10 {lab=vss}
C {devices/lab_pin.sym} 2420 10 3 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 -40 0 0 {name=Mlatqn3
L=0.15
W=0.42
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
N 2580 -40 2560 -40 {lab=pd}
C {devices/lab_pin.sym} 2560 -40 0 0 {name=l66 sig_type=std_logic lab=pd}
N 2620 -10 2620 10 {lab=vss}
C {devices/lab_pin.sym} 2620 10 3 0 {name=l67 sig_type=std_logic lab=vss}
T {q = NOR(rst, qb, pd)} 2160 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2900 -280 0 0 {name=Mlatqbp2
L=0.15
W=1.26
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2920 -310 2920 -330 {lab=vdd}
C {devices/lab_pin.sym} 2920 -330 1 0 {name=l68 sig_type=std_logic lab=vdd}
N 2880 -280 2860 -280 {lab=q}
C {devices/lab_pin.sym} 2860 -280 0 0 {name=l69 sig_type=std_logic lab=q}
N 2920 -250 2920 -230 {lab=latqb_s1}
C {devices/lab_wire.sym} 2920 -240 0 0 {name=l70 sig_type=std_logic lab=latqb_s1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2900 -200 0 0 {name=Mlatqbp1
L=0.15
W=1.26
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2880 -200 2860 -200 {lab=set}
C {devices/lab_pin.sym} 2860 -200 0 0 {name=l71 sig_type=std_logic lab=set}
N 2920 -170 2920 -100 {lab=qb}
N 2920 -100 3120 -100 {lab=qb}
N 2920 -100 2920 -70 {lab=qb}
N 3120 -100 3120 -70 {lab=qb}
C {devices/lab_wire.sym} 3020 -100 0 0 {name=l72 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 -40 0 0 {name=Mlatqbn1
L=0.15
W=0.42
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
N 2880 -40 2860 -40 {lab=set}
C {devices/lab_pin.sym} 2860 -40 0 0 {name=l73 sig_type=std_logic lab=set}
N 2920 -10 2920 10 {lab=vss}
C {devices/lab_pin.sym} 2920 10 3 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 -40 0 0 {name=Mlatqbn2
L=0.15
W=0.42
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
N 3080 -40 3060 -40 {lab=q}
C {devices/lab_pin.sym} 3060 -40 0 0 {name=l75 sig_type=std_logic lab=q}
N 3120 -10 3120 10 {lab=vss}
C {devices/lab_pin.sym} 3120 10 3 0 {name=l76 sig_type=std_logic lab=vss}
T {qb = NOR(set, q)} 2860 60 0 0 0.2 0.2 {}

N 3120 -100 3260 -100 {lab=qb}
N 3260 -150 3260 -100 {lab=qb}
N 3260 -100 3260 -50 {lab=qb}
N 3260 -150 3280 -150 {lab=qb}
N 3260 -50 3280 -50 {lab=qb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3300 -150 0 0 {name=Moutp
L=0.15
W=1.68
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 3320 -180 3320 -200 {lab=vdd}
C {devices/lab_pin.sym} 3320 -200 1 0 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} 3300 -50 0 0 {name=Moutn
L=0.15
W=0.84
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
N 3320 -20 3320 0 {lab=vss}
C {devices/lab_pin.sym} 3320 0 3 0 {name=l78 sig_type=std_logic lab=vss}
N 3320 -120 3320 -100 {lab=out}
N 3320 -100 3320 -80 {lab=out}
N 3320 -100 3420 -100 {lab=out}
C {devices/opin.sym} 3420 -100 0 0 {name=p4 lab=out}
T {drives a few gate inputs} 3240 60 0 0 0.2 0.2 {}

T {wire load estimates} 1200 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 1240 420 0 0 {name=Cw_op
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1240 390 1240 370 {lab=op}
C {devices/lab_pin.sym} 1240 370 1 0 {name=l80 sig_type=std_logic lab=op}
N 1240 450 1240 470 {lab=vss}
C {devices/lab_pin.sym} 1240 470 3 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1360 420 0 0 {name=Cw_on
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1360 390 1360 370 {lab=on}
C {devices/lab_pin.sym} 1360 370 1 0 {name=l82 sig_type=std_logic lab=on}
N 1360 450 1360 470 {lab=vss}
C {devices/lab_pin.sym} 1360 470 3 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 420 0 0 {name=Cw_a
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1480 390 1480 370 {lab=a}
C {devices/lab_pin.sym} 1480 370 1 0 {name=l84 sig_type=std_logic lab=a}
N 1480 450 1480 470 {lab=vss}
C {devices/lab_pin.sym} 1480 470 3 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 420 0 0 {name=Cw_b
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1600 390 1600 370 {lab=b}
C {devices/lab_pin.sym} 1600 370 1 0 {name=l86 sig_type=std_logic lab=b}
N 1600 450 1600 470 {lab=vss}
C {devices/lab_pin.sym} 1600 470 3 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1720 420 0 0 {name=Cw_xa
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1720 390 1720 370 {lab=xa}
C {devices/lab_pin.sym} 1720 370 1 0 {name=l88 sig_type=std_logic lab=xa}
N 1720 450 1720 470 {lab=vss}
C {devices/lab_pin.sym} 1720 470 3 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 420 0 0 {name=Cw_xb
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1840 390 1840 370 {lab=xb}
C {devices/lab_pin.sym} 1840 370 1 0 {name=l90 sig_type=std_logic lab=xb}
N 1840 450 1840 470 {lab=vss}
C {devices/lab_pin.sym} 1840 470 3 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 420 0 0 {name=Cw_sas
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1960 390 1960 370 {lab=sas}
C {devices/lab_pin.sym} 1960 370 1 0 {name=l92 sig_type=std_logic lab=sas}
N 1960 450 1960 470 {lab=vss}
C {devices/lab_pin.sym} 1960 470 3 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2080 420 0 0 {name=Cw_clkg
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 2080 390 2080 370 {lab=clkg}
C {devices/lab_pin.sym} 2080 370 1 0 {name=l94 sig_type=std_logic lab=clkg}
N 2080 450 2080 470 {lab=vss}
C {devices/lab_pin.sym} 2080 470 3 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 420 0 0 {name=Cw_out
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 2200 390 2200 370 {lab=out}
C {devices/lab_pin.sym} 2200 370 1 0 {name=l96 sig_type=std_logic lab=out}
N 2200 450 2200 470 {lab=vss}
C {devices/lab_pin.sym} 2200 470 3 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2320 420 0 0 {name=Cw_ib
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 2320 390 2320 370 {lab=ib}
C {devices/lab_pin.sym} 2320 370 1 0 {name=l98 sig_type=std_logic lab=ib}
N 2320 450 2320 470 {lab=vss}
C {devices/lab_pin.sym} 2320 470 3 0 {name=l99 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1    first integrator with input and DAC resistors} 0 -900 0 0 0.5 0.5 {}
T {Bodies: nfets on vss, pfets on vdd (body= on each device).
Each resistor string is one vector instance of 43.5 k units (res_high_po W=1 L=132.7).} 0 -840 0 0 0.25 0.25 {}

T {input and DAC resistors} 0 -380 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -300 0 0 {name=p4 lab=dacn}
C {devices/ipin.sym} 40 -140 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 60 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 40 220 0 0 {name=p3 lab=dacp}
C {sky130_fd_pr/res_high_po.sym} 300 -300 3 0 {name=RDACN[9:0]
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 270 -300 240 -300 {lab=dacn,rdacn[8:0]}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l1 sig_type=std_logic lab=dacn,rdacn[8:0]}
N 330 -300 360 -300 {lab=rdacn[8:0],sp}
C {devices/lab_pin.sym} 360 -300 2 0 {name=l2 sig_type=std_logic lab=rdacn[8:0],sp}
N 300 -280 300 -270 {lab=vss}
C {devices/lab_pin.sym} 300 -270 3 0 {name=l3 sig_type=std_logic lab=vss}
T {Rdac: 10 units per side} 100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -140 3 0 {name=RINP[22:0]
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 270 -140 240 -140 {lab=inp,rinp[21:0]}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l4 sig_type=std_logic lab=inp,rinp[21:0]}
N 330 -140 360 -140 {lab=rinp[21:0],sp}
C {devices/lab_pin.sym} 360 -140 2 0 {name=l5 sig_type=std_logic lab=rinp[21:0],sp}
N 300 -120 300 -110 {lab=vss}
C {devices/lab_pin.sym} 300 -110 3 0 {name=l6 sig_type=std_logic lab=vss}
T {Rin: 23 units per side, 1 M} 100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 60 3 0 {name=RINN[22:0]
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 270 60 240 60 {lab=inn,rinn[21:0]}
C {devices/lab_pin.sym} 240 60 0 0 {name=l7 sig_type=std_logic lab=inn,rinn[21:0]}
N 330 60 360 60 {lab=rinn[21:0],sn}
C {devices/lab_pin.sym} 360 60 2 0 {name=l8 sig_type=std_logic lab=rinn[21:0],sn}
N 300 80 300 90 {lab=vss}
C {devices/lab_pin.sym} 300 90 3 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 220 3 0 {name=RDACP[9:0]
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 270 220 240 220 {lab=dacp,rdacp[8:0]}
C {devices/lab_pin.sym} 240 220 0 0 {name=l10 sig_type=std_logic lab=dacp,rdacp[8:0]}
N 330 220 360 220 {lab=rdacp[8:0],sn}
C {devices/lab_pin.sym} 360 220 2 0 {name=l11 sig_type=std_logic lab=rdacp[8:0],sn}
N 300 240 300 250 {lab=vss}
C {devices/lab_pin.sym} 300 250 3 0 {name=l12 sig_type=std_logic lab=vss}

T {summing nodes, OTA} 560 -380 0 0 0.3 0.3 {}
N 560 -80 600 -80 {lab=sp}
C {devices/lab_pin.sym} 560 -80 0 0 {name=l13 sig_type=std_logic lab=sp}
N 600 -80 750 -80 {lab=sp}
N 560 -40 640 -40 {lab=sn}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l14 sig_type=std_logic lab=sn}
N 640 -40 750 -40 {lab=sn}
C {ota1.sym} 900 0 0 0 {name=XA}
T {ota1: second stage at 3 ib, so the DAC
current that it delivers moves its gm little} 780 110 0 0 0.2 0.2 {}
N 750 0 720 0 {lab=outp}
C {devices/lab_pin.sym} 720 0 0 0 {name=l15 sig_type=std_logic lab=outp}
N 750 40 720 40 {lab=outn}
C {devices/lab_pin.sym} 720 40 0 0 {name=l16 sig_type=std_logic lab=outn}
C {devices/ipin.sym} 720 80 0 0 {name=p7 lab=vcm}
N 720 80 750 80 {lab=vcm}
C {devices/iopin.sym} 1090 -80 0 0 {name=p8 lab=ib}
N 1050 -80 1090 -80 {lab=ib}
C {devices/ipin.sym} 1090 -40 0 1 {name=p10 lab=pd}
N 1050 -40 1090 -40 {lab=pd}
C {devices/iopin.sym} 1090 0 0 0 {name=p11 lab=vdd}
N 1050 0 1090 0 {lab=vdd}
C {devices/iopin.sym} 1090 40 0 0 {name=p12 lab=vss}
N 1050 40 1090 40 {lab=vss}

T {integrating caps and reset, sp to outn} 620 -790 0 0 0.3 0.3 {}
N 600 -80 600 -300 {lab=sp}
N 600 -300 600 -480 {lab=sp}
N 600 -480 600 -640 {lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 3 0 {name=C1P model=cap_mim_m3_1 W=35.2 L=35.2 MF=4 spiceprefix=X}
N 600 -300 870 -300 {lab=sp}
N 930 -300 1200 -300 {lab=outn}
T {10 pF, bottom plate on output} 960 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 -460 3 0 {name=MSRPN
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
N 600 -480 870 -480 {lab=sp}
N 930 -480 1200 -480 {lab=outn}
N 900 -440 900 -420 {lab=rst}
C {devices/lab_pin.sym} 900 -420 3 0 {name=l17 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -660 1 0 {name=MSRPP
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
N 600 -640 870 -640 {lab=sp}
N 930 -640 1200 -640 {lab=outn}
N 900 -680 900 -700 {lab=rstb}
C {devices/lab_pin.sym} 900 -700 1 0 {name=l18 sig_type=std_logic lab=rstb}
T {reset switch, 6 k at ss} 960 -730 0 0 0.2 0.2 {}
N 1200 -640 1200 -480 {lab=outn}
N 1200 -480 1200 -300 {lab=outn}
N 1200 -300 1280 -300 {lab=outn}
C {devices/opin.sym} 1280 -300 0 0 {name=p6 lab=outn}

T {integrating caps and reset, sn to outp} 620 760 0 0 0.3 0.3 {}
N 640 -40 640 300 {lab=sn}
N 640 300 640 400 {lab=sn}
N 640 400 640 660 {lab=sn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 3 0 {name=C1N model=cap_mim_m3_1 W=35.2 L=35.2 MF=4 spiceprefix=X}
N 640 300 870 300 {lab=sn}
N 930 300 1200 300 {lab=outp}
T {10 pF, bottom plate on output} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 420 3 0 {name=MSRNN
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
N 640 400 870 400 {lab=sn}
N 930 400 1200 400 {lab=outp}
N 900 440 900 460 {lab=rst}
C {devices/lab_pin.sym} 900 460 3 0 {name=l19 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 640 1 0 {name=MSRNP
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
N 640 660 870 660 {lab=sn}
N 930 660 1200 660 {lab=outp}
N 900 620 900 600 {lab=rstb}
C {devices/lab_pin.sym} 900 600 1 0 {name=l20 sig_type=std_logic lab=rstb}
T {reset switch, 6 k at ss} 960 700 0 0 0.2 0.2 {}
N 1200 660 1200 400 {lab=outp}
N 1200 400 1200 300 {lab=outp}
N 1200 300 1280 300 {lab=outp}
C {devices/opin.sym} 1280 300 0 0 {name=p5 lab=outp}

T {reset inverter} 1380 -680 0 0 0.3 0.3 {}
C {devices/ipin.sym} 1370 -510 0 0 {name=p9 lab=rst}
N 1370 -510 1410 -510 {lab=rst}
N 1410 -560 1410 -510 {lab=rst}
N 1410 -510 1410 -460 {lab=rst}
N 1410 -560 1430 -560 {lab=rst}
N 1410 -460 1430 -460 {lab=rst}
C {sky130_fd_pr/pfet3_01v8.sym} 1450 -560 0 0 {name=MIRP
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
N 1470 -590 1470 -610 {lab=vdd}
C {devices/lab_pin.sym} 1470 -610 1 0 {name=l21 sig_type=std_logic lab=vdd}
N 1470 -530 1470 -510 {lab=rstb}
N 1470 -510 1470 -490 {lab=rstb}
N 1470 -510 1530 -510 {lab=rstb}
C {devices/lab_pin.sym} 1530 -510 2 0 {name=l22 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/nfet3_01v8.sym} 1450 -460 0 0 {name=MIRN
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
N 1470 -430 1470 -410 {lab=vss}
C {devices/lab_pin.sym} 1470 -410 3 0 {name=l23 sig_type=std_logic lab=vss}
T {local inverter
MIRP: L=0.5 for leakage at ff, 125 C} 1380 -370 0 0 0.2 0.2 {}

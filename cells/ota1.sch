v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1   int1's OTA: ota with a second stage at three times the current} 20 -520 0 0 0.5 0.5 {}
T {Bodies: nfets on vss, pfets on vdd (body= on each device).} 20 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1000 -450 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 1120 -450 0 0 {name=p9 lab=vss}
T {second stage and Miller network} 20 -380 0 0 0.3 0.3 {}
T {input pair, loads and tail} 560 -380 0 0 0.3 0.3 {}
T {second stage and Miller network} 1080 -380 0 0 0.3 0.3 {}
T {common-mode sense} 1660 -380 0 0 0.3 0.3 {}
T {common-mode amplifier} 2320 -380 0 0 0.3 0.3 {}
T {bias reference and power-down} 20 340 0 0 0.3 0.3 {}
T {RD3, RD4, RD11, RD12: degeneration, so the load current
is set by resistor match (supply rejection)} 560 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 220 -140 0 1 {name=M5
L=1
W=18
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
T {3 ib: the output current of int1's
DAC pulse is a small share of it} 110 -250 0 0 0.2 0.2 {}
N 200 -170 200 -190 {lab=vdd}
C {devices/lab_pin.sym} 200 -190 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 240 -140 280 -140 {lab=o1n}
N 280 -140 280 -70 {lab=o1n}
N 280 -70 400 -70 {lab=o1n}
N 400 -70 480 -70 {lab=o1n}
N 480 -70 620 -70 {lab=o1n}
N 200 -110 200 0 {lab=outp}
N 200 0 200 30 {lab=outp}
C {sky130_fd_pr/nfet3_01v8.sym} 180 60 0 0 {name=M7
L=4
W=36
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
T {sink 3:1} 230 90 0 0 0.2 0.2 {}
N 160 60 140 60 {lab=ib}
C {devices/lab_pin.sym} 140 60 0 0 {name=l2 sig_type=std_logic lab=ib}
N 200 90 200 110 {lab=vss}
C {devices/lab_pin.sym} 200 110 3 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 0 1 0 {name=CCP model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
N 200 0 260 0 {lab=outp}
C {sky130_fd_pr/res_high_po.sym} 370 0 3 0 {name=RZP
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 320 0 340 0 {lab=zp}
N 400 0 400 -70 {lab=o1n}
N 370 20 370 40 {lab=vss}
C {devices/lab_pin.sym} 370 40 3 0 {name=l4 sig_type=std_logic lab=vss}
T {CCP: Miller cap, bottom plate on output
RZP: Rz about 2/gm5, zero in the left half plane;
L=30 for gm5 at 3 ib} 300 -210 0 0 0.2 0.2 {}
N 20 0 80 0 {lab=outp}
N 80 0 200 0 {lab=outp}
C {devices/opin.sym} 20 0 0 1 {name=p3 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -50 2 0 {name=CLP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 80 -20 80 0 {lab=outp}
N 80 -80 80 -100 {lab=vss}
C {devices/lab_pin.sym} 80 -100 1 0 {name=l5 sig_type=std_logic lab=vss}
T {CLP: output load, moves the output-stage
loop below the Rz Co1 pole} 20 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 620 -230 0 0 {name=RD3
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 620 -260 620 -280 {lab=vdd}
C {devices/lab_pin.sym} 620 -280 1 0 {name=l6 sig_type=std_logic lab=vdd}
N 600 -230 580 -230 {lab=vss}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l7 sig_type=std_logic lab=vss}
N 620 -200 620 -170 {lab=s3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -140 0 0 {name=M3
L=4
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
N 580 -140 560 -140 {lab=cmfb}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l8 sig_type=std_logic lab=cmfb}
N 620 -110 620 -70 {lab=o1n}
N 620 -70 620 -30 {lab=o1n}
T {M3, M4: L=4, low gm, load noise} 640 -106 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 0 0 0 {name=M1
L=4
W=60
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
C {devices/ipin.sym} 560 0 0 0 {name=p1 lab=inp}
N 560 0 580 0 {lab=inp}
T {M1, M2: W=60 L=4 for flicker noise,
LVT for headroom} 640 -64 0 0 0.2 0.2 {}
N 620 30 620 60 {lab=tail}
N 620 60 750 60 {lab=tail}
N 750 60 880 60 {lab=tail}
N 880 60 880 30 {lab=tail}
N 750 60 750 90 {lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 730 120 0 0 {name=MT
L=4
W=12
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
N 710 120 690 120 {lab=ib}
C {devices/lab_pin.sym} 690 120 0 0 {name=l9 sig_type=std_logic lab=ib}
N 750 150 750 170 {lab=vss}
C {devices/lab_pin.sym} 750 170 3 0 {name=l10 sig_type=std_logic lab=vss}
T {tail 1:1, L=4 for output resistance} 670 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 460 120 0 0 {name=MBLP
L=8
W=2.4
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
N 480 -70 480 90 {lab=o1n}
N 440 120 420 120 {lab=ib}
C {devices/lab_pin.sym} 420 120 0 0 {name=l11 sig_type=std_logic lab=ib}
N 480 150 480 170 {lab=vss}
C {devices/lab_pin.sym} 480 170 3 0 {name=l12 sig_type=std_logic lab=vss}
T {MBLP, MBLN: start-up bleeders,
hold M5, M6 on while the pair is off} 380 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 880 -230 0 1 {name=RD4
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 880 -260 880 -280 {lab=vdd}
C {devices/lab_pin.sym} 880 -280 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 900 -230 920 -230 {lab=vss}
C {devices/lab_pin.sym} 920 -230 2 0 {name=l14 sig_type=std_logic lab=vss}
N 880 -200 880 -170 {lab=s4}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -140 0 1 {name=M4
L=4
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
N 920 -140 940 -140 {lab=cmfb}
C {devices/lab_pin.sym} 940 -140 2 0 {name=l15 sig_type=std_logic lab=cmfb}
N 880 -110 880 -70 {lab=o1p}
N 880 -70 880 -30 {lab=o1p}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 0 0 1 {name=M2
L=4
W=60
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
C {devices/ipin.sym} 940 0 0 1 {name=p2 lab=inn}
N 920 0 940 0 {lab=inn}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 120 0 1 {name=MBLN
L=8
W=2.4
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
N 880 -70 1020 -70 {lab=o1p}
N 1020 -70 1100 -70 {lab=o1p}
N 1100 -70 1220 -70 {lab=o1p}
N 1020 -70 1020 90 {lab=o1p}
N 1060 120 1080 120 {lab=ib}
C {devices/lab_pin.sym} 1080 120 2 0 {name=l16 sig_type=std_logic lab=ib}
N 1020 150 1020 170 {lab=vss}
C {devices/lab_pin.sym} 1020 170 3 0 {name=l17 sig_type=std_logic lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1130 0 1 0 {name=RZN
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 1100 0 1100 -70 {lab=o1p}
N 1130 -20 1130 -30 {lab=vss}
C {devices/lab_pin.sym} 1130 -30 1 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1210 0 3 0 {name=CCN model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
N 1160 0 1180 0 {lab=zn}
N 1240 0 1300 0 {lab=outn}
T {CCN: Miller cap, bottom plate on output
RZN: Rz about 2/gm6, zero in the left half plane;
L=30 for gm6 at 3 ib} 990 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 -140 0 0 {name=M6
L=1
W=18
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
T {3 ib: the output current of int1's
DAC pulse is a small share of it} 1310 -250 0 0 0.2 0.2 {}
N 1260 -140 1220 -140 {lab=o1p}
N 1220 -140 1220 -70 {lab=o1p}
N 1300 -170 1300 -190 {lab=vdd}
C {devices/lab_pin.sym} 1300 -190 1 0 {name=l19 sig_type=std_logic lab=vdd}
N 1300 -110 1300 0 {lab=outn}
N 1300 0 1300 30 {lab=outn}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 60 0 1 {name=M8
L=4
W=36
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
T {sink 3:1} 1320 90 0 0 0.2 0.2 {}
N 1340 60 1360 60 {lab=ib}
C {devices/lab_pin.sym} 1360 60 2 0 {name=l20 sig_type=std_logic lab=ib}
N 1300 90 1300 110 {lab=vss}
C {devices/lab_pin.sym} 1300 110 3 0 {name=l21 sig_type=std_logic lab=vss}
N 1300 0 1420 0 {lab=outn}
N 1420 0 1480 0 {lab=outn}
C {devices/opin.sym} 1480 0 0 0 {name=p4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -50 2 0 {name=CLN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1420 -20 1420 0 {lab=outn}
N 1420 -80 1420 -100 {lab=vss}
C {devices/lab_pin.sym} 1420 -100 1 0 {name=l22 sig_type=std_logic lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1700 -120 0 0 {name=RSP[22:0]
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1700 -150 1700 -170 {lab=outp,rsp[21:0]}
C {devices/lab_pin.sym} 1700 -170 1 0 {name=l23 sig_type=std_logic lab=outp,rsp[21:0]}
N 1700 -90 1700 -70 {lab=rsp[21:0],cms}
C {devices/lab_pin.sym} 1700 -70 3 0 {name=l24 sig_type=std_logic lab=rsp[21:0],cms}
N 1680 -120 1660 -120 {lab=vss}
C {devices/lab_pin.sym} 1660 -120 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -120 2 1 {name=CSP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1860 -150 1860 -170 {lab=outp}
C {devices/lab_pin.sym} 1860 -170 1 0 {name=l26 sig_type=std_logic lab=outp}
N 1860 -90 1860 -60 {lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -120 2 0 {name=CSN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2080 -150 2080 -170 {lab=outn}
C {devices/lab_pin.sym} 2080 -170 1 0 {name=l27 sig_type=std_logic lab=outn}
N 2080 -90 2080 -60 {lab=cms}
N 1860 -60 1970 -60 {lab=cms}
N 1970 -60 2080 -60 {lab=cms}
N 1970 -60 1970 0 {lab=cms}
N 1970 0 2340 0 {lab=cms}
C {sky130_fd_pr/res_high_po.sym} 2200 -120 0 1 {name=RSN[22:0]
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2200 -150 2200 -170 {lab=outn,rsn[21:0]}
C {devices/lab_pin.sym} 2200 -170 1 0 {name=l28 sig_type=std_logic lab=outn,rsn[21:0]}
N 2200 -90 2200 -70 {lab=rsn[21:0],cms}
C {devices/lab_pin.sym} 2200 -70 3 0 {name=l29 sig_type=std_logic lab=rsn[21:0],cms}
N 2220 -120 2240 -120 {lab=vss}
C {devices/lab_pin.sym} 2240 -120 2 0 {name=l30 sig_type=std_logic lab=vss}
T {RSP, RSN: 23 sense units of 43.5 k each
CSP, CSN: CM loop zero} 1660 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2380 -230 0 0 {name=RD11
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2380 -260 2380 -280 {lab=vdd}
C {devices/lab_pin.sym} 2380 -280 1 0 {name=l31 sig_type=std_logic lab=vdd}
N 2360 -230 2340 -230 {lab=vss}
C {devices/lab_pin.sym} 2340 -230 0 0 {name=l32 sig_type=std_logic lab=vss}
N 2380 -200 2380 -170 {lab=s11}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2360 -140 0 0 {name=M11
L=4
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
T {mirror to M3, M4} 2390 -200 0 0 0.2 0.2 {}
N 2340 -140 2320 -140 {lab=cmfb}
N 2320 -140 2320 -70 {lab=cmfb}
N 2320 -70 2380 -70 {lab=cmfb}
N 2300 -70 2320 -70 {lab=cmfb}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l33 sig_type=std_logic lab=cmfb}
N 2380 -110 2380 -70 {lab=cmfb}
N 2380 -70 2380 -30 {lab=cmfb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2360 0 0 0 {name=M9
L=2
W=8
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
T {M9, M10: CM error pair} 2390 -50 0 0 0.2 0.2 {}
N 2380 30 2380 60 {lab=tailc}
N 2380 60 2490 60 {lab=tailc}
N 2490 60 2600 60 {lab=tailc}
N 2600 60 2600 30 {lab=tailc}
N 2490 60 2490 90 {lab=tailc}
C {sky130_fd_pr/nfet3_01v8.sym} 2470 120 0 0 {name=ME
L=4
W=14.4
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
T {half of ib} 2500 160 0 0 0.2 0.2 {}
N 2450 120 2430 120 {lab=ib}
C {devices/lab_pin.sym} 2430 120 0 0 {name=l34 sig_type=std_logic lab=ib}
N 2490 150 2490 170 {lab=vss}
C {devices/lab_pin.sym} 2490 170 3 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -230 0 1 {name=RD12
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2600 -260 2600 -280 {lab=vdd}
C {devices/lab_pin.sym} 2600 -280 1 0 {name=l36 sig_type=std_logic lab=vdd}
N 2620 -230 2640 -230 {lab=vss}
C {devices/lab_pin.sym} 2640 -230 2 0 {name=l37 sig_type=std_logic lab=vss}
N 2600 -200 2600 -170 {lab=s12}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2620 -140 0 1 {name=M12
L=4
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
T {matches M11} 2640 -100 0 0 0.2 0.2 {}
N 2640 -140 2660 -140 {lab=cmr}
N 2660 -140 2660 -70 {lab=cmr}
N 2600 -70 2660 -70 {lab=cmr}
N 2660 -70 2680 -70 {lab=cmr}
C {devices/lab_pin.sym} 2680 -70 2 0 {name=l38 sig_type=std_logic lab=cmr}
N 2600 -110 2600 -70 {lab=cmr}
N 2600 -70 2600 -30 {lab=cmr}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2620 0 0 1 {name=M10
L=2
W=8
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
C {devices/ipin.sym} 2680 0 0 1 {name=p5 lab=vcm}
N 2640 0 2680 0 {lab=vcm}

C {devices/iopin.sym} 100 420 0 1 {name=p6 lab=ib}
N 100 420 160 420 {lab=ib}
N 160 420 220 420 {lab=ib}
N 220 420 440 420 {lab=ib}
N 160 420 160 480 {lab=ib}
N 160 480 180 480 {lab=ib}
N 220 420 220 450 {lab=ib}
N 440 420 440 450 {lab=ib}
C {sky130_fd_pr/nfet3_01v8.sym} 200 480 0 0 {name=MB
L=4
W=12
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
T {L=4: mirror reference, ib diode} 120 570 0 0 0.2 0.2 {}
N 220 510 220 530 {lab=vss}
C {devices/lab_pin.sym} 220 530 3 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 420 480 0 0 {name=MPD1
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
T {pd: mirror gates to vss} 380 600 0 0 0.2 0.2 {}
N 400 480 380 480 {lab=pd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l40 sig_type=std_logic lab=pd}
N 440 510 440 530 {lab=vss}
C {devices/lab_pin.sym} 440 530 3 0 {name=l41 sig_type=std_logic lab=vss}

C {devices/ipin.sym} 620 505 0 0 {name=p7 lab=pd}
N 620 505 660 505 {lab=pd}
N 660 450 660 505 {lab=pd}
N 660 505 660 560 {lab=pd}
N 660 450 680 450 {lab=pd}
N 660 560 680 560 {lab=pd}
C {sky130_fd_pr/pfet3_01v8.sym} 700 450 0 0 {name=MI2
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
N 720 420 720 400 {lab=vdd}
C {devices/lab_pin.sym} 720 400 1 0 {name=l42 sig_type=std_logic lab=vdd}
N 720 480 720 505 {lab=pdb}
N 720 505 720 530 {lab=pdb}
N 720 505 780 505 {lab=pdb}
C {devices/lab_pin.sym} 780 505 2 0 {name=l43 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/nfet3_01v8.sym} 700 560 0 0 {name=MI1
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
N 720 590 720 610 {lab=vss}
C {devices/lab_pin.sym} 720 610 3 0 {name=l44 sig_type=std_logic lab=vss}
T {local pd inverter
MI2: L=0.5 for leakage at ff, 125 C} 620 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 960 480 0 0 {name=MPD2
L=0.5
W=1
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
N 980 450 980 430 {lab=vdd}
C {devices/lab_pin.sym} 980 430 1 0 {name=l45 sig_type=std_logic lab=vdd}
N 940 480 920 480 {lab=pdb}
C {devices/lab_pin.sym} 920 480 0 0 {name=l46 sig_type=std_logic lab=pdb}
N 980 510 980 530 {lab=cmfb}
C {devices/lab_pin.sym} 980 530 3 0 {name=l47 sig_type=std_logic lab=cmfb}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 480 0 0 {name=MPD3
L=0.5
W=1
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
N 1180 450 1180 430 {lab=vdd}
C {devices/lab_pin.sym} 1180 430 1 0 {name=l48 sig_type=std_logic lab=vdd}
N 1140 480 1120 480 {lab=pdb}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l49 sig_type=std_logic lab=pdb}
N 1180 510 1180 530 {lab=cmr}
C {devices/lab_pin.sym} 1180 530 3 0 {name=l50 sig_type=std_logic lab=cmr}
T {MPD2, MPD3: pd pulls the load gates to vdd,
L=0.5 for leakage} 920 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 480 0 0 {name=MPD4
L=0.5
W=1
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
N 1380 450 1380 430 {lab=vdd}
C {devices/lab_pin.sym} 1380 430 1 0 {name=l51 sig_type=std_logic lab=vdd}
N 1340 480 1320 480 {lab=pdb}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l52 sig_type=std_logic lab=pdb}
N 1380 510 1380 530 {lab=o1n}
C {devices/lab_pin.sym} 1380 530 3 0 {name=l53 sig_type=std_logic lab=o1n}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 480 0 0 {name=MPD5
L=0.5
W=1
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
N 1580 450 1580 430 {lab=vdd}
C {devices/lab_pin.sym} 1580 430 1 0 {name=l54 sig_type=std_logic lab=vdd}
N 1540 480 1520 480 {lab=pdb}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l55 sig_type=std_logic lab=pdb}
N 1580 510 1580 530 {lab=o1p}
C {devices/lab_pin.sym} 1580 530 3 0 {name=l56 sig_type=std_logic lab=o1p}
T {MPD4, MPD5: pd turns the second stage off,
L=0.5 for leakage} 1320 600 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 550 -70 0 0 {name=l57 sig_type=std_logic lab=o1n}
C {devices/lab_wire.sym} 960 -70 0 0 {name=l58 sig_type=std_logic lab=o1p}
C {devices/lab_wire.sym} 690 60 0 0 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 2440 60 0 0 {name=l60 sig_type=std_logic lab=tailc}
C {devices/lab_wire.sym} 620 -185 0 0 {name=l61 sig_type=std_logic lab=s3}
C {devices/lab_wire.sym} 880 -185 0 0 {name=l62 sig_type=std_logic lab=s4}
C {devices/lab_wire.sym} 2380 -185 0 0 {name=l63 sig_type=std_logic lab=s11}
C {devices/lab_wire.sym} 2600 -185 0 0 {name=l64 sig_type=std_logic lab=s12}
C {devices/lab_wire.sym} 330 0 0 0 {name=l65 sig_type=std_logic lab=zp}
C {devices/lab_wire.sym} 1170 0 0 0 {name=l66 sig_type=std_logic lab=zn}
C {devices/lab_wire.sym} 2160 0 0 0 {name=l67 sig_type=std_logic lab=cms}

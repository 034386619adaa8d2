v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias    beta-multiplier bias with header, start-up and ok detector} 0 -760 0 0 0.5 0.5 {}
T {Bodies: nfets on vss, pfets on vdd (body= on each device), so the pfets on vdds have their wells on vdd.} 0 -700 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1000 -740 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1120 -740 0 0 {name=p8 lab=vss}

T {header and beta multiplier} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 80 -380 0 0 {name=M_head
L=0.5
W=20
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
T {Header. W=20: 17 mV drop at ss, 25 mV at ff} 140 -420 0 0 0.2 0.2 {}
N 100 -410 100 -430 {lab=vdd}
C {devices/lab_pin.sym} 100 -430 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 60 -380 40 -380 {lab=pd}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l2 sig_type=std_logic lab=pd}
N 100 -350 100 -300 {lab=vdds}
N 100 -300 180 -300 {lab=vdds}
N 180 -300 400 -300 {lab=vdds}
N 400 -300 600 -300 {lab=vdds}
N 600 -300 1020 -300 {lab=vdds}
N 1020 -300 1220 -300 {lab=vdds}
N 1220 -300 1420 -300 {lab=vdds}
N 1420 -300 1620 -300 {lab=vdds}
N 1620 -300 1820 -300 {lab=vdds}
C {devices/lab_wire.sym} 300 -300 0 0 {name=l3 sig_type=std_logic lab=vdds}

C {sky130_fd_pr/pfet3_01v8.sym} 160 -200 0 0 {name=M_clamp_p
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
T {Holds pb at vdds
in power-down} 20 -280 0 0 0.2 0.2 {}
N 180 -230 180 -300 {lab=vdds}
N 140 -200 120 -200 {lab=pdb}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=pdb}
N 180 -170 180 -140 {lab=pb}
N 180 -140 400 -140 {lab=pb}
N 400 -140 480 -140 {lab=pb}
N 180 -140 180 -70 {lab=pb}
C {devices/lab_wire.sym} 300 -140 0 0 {name=l5 sig_type=std_logic lab=pb}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 -200 0 1 {name=M_diode_p
L=2
W=8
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
T {LVT: 0.87 V Vsg at ss, 1.62 V.
L=2: mirror accuracy} 340 -360 0 0 0.2 0.2 {}
N 400 -230 400 -300 {lab=vdds}
N 400 -170 400 -140 {lab=pb}
N 400 -140 400 -70 {lab=pb}
N 440 -200 480 -200 {lab=pb}
N 480 -200 560 -200 {lab=pb}
N 480 -200 480 -140 {lab=pb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 580 -200 0 0 {name=M_mirror_p
L=2
W=8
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
T {Matches M_diode_p} 620 -250 0 0 0.2 0.2 {}
N 600 -230 600 -300 {lab=vdds}
N 600 -170 600 -100 {lab=nb}
N 600 -100 600 -70 {lab=nb}
N 520 -100 600 -100 {lab=nb}
N 520 -40 520 -100 {lab=nb}
N 440 -40 520 -40 {lab=nb}
N 520 -40 560 -40 {lab=nb}
N 600 -100 860 -100 {lab=nb}
N 860 -100 860 -70 {lab=nb}
C {devices/lab_wire.sym} 740 -100 0 0 {name=l6 sig_type=std_logic lab=nb}

C {sky130_fd_pr/nfet3_01v8.sym} 420 -40 0 1 {name=M_beta
L=2
W=20
body=vss
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {K=8 units of M_diode_n} 240 110 0 0 0.2 0.2 {}
N 400 -10 400 10 {lab=ns}
C {devices/lab_wire.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ns}
C {sky130_fd_pr/res_high_po.sym} 400 40 0 0 {name=R_beta
W=0.35
L=15
model=res_high_po
spiceprefix=X
mult=1}
T {About 15 kOhm:
5 uA a branch at tt} 450 100 0 0 0.2 0.2 {}
N 400 70 400 90 {lab=vss}
C {devices/lab_pin.sym} 400 90 3 0 {name=l8 sig_type=std_logic lab=vss}
N 380 40 360 40 {lab=vss}
C {devices/lab_pin.sym} 360 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 580 -40 0 0 {name=M_diode_n
L=2
W=20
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
T {W/L=10: moderate inversion,
flatter over corners} 560 40 0 0 0.2 0.2 {}
N 600 -10 600 10 {lab=vss}
C {devices/lab_pin.sym} 600 10 3 0 {name=l10 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet3_01v8.sym} 880 -40 0 1 {name=M_clamp_n
L=0.5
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
T {Holds nb at vss
in power-down} 800 40 0 0 0.2 0.2 {}
N 900 -40 920 -40 {lab=pd}
C {devices/lab_pin.sym} 920 -40 2 0 {name=l11 sig_type=std_logic lab=pd}
N 860 -10 860 10 {lab=vss}
C {devices/lab_pin.sym} 860 10 3 0 {name=l12 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet3_01v8.sym} 160 -40 0 0 {name=M_start
L=2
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
T {Start-up pull on pb.
L=2: limits the kick} 40 40 0 0 0.2 0.2 {}
N 140 -40 120 -40 {lab=st}
C {devices/lab_pin.sym} 120 -40 0 0 {name=l13 sig_type=std_logic lab=st}
N 180 -10 180 10 {lab=vss}
C {devices/lab_pin.sym} 180 10 3 0 {name=l14 sig_type=std_logic lab=vss}

T {output mirrors} 980 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -200 0 0 {name=M_out1
L=2
W=8
body=vdd
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {2 units:
10 uA to int1} 960 -60 0 0 0.2 0.2 {}
N 1020 -230 1020 -300 {lab=vdds}
N 980 -200 960 -200 {lab=pb}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l15 sig_type=std_logic lab=pb}
N 1020 -170 1020 -130 {lab=ib1}
C {devices/opin.sym} 1020 -130 1 0 {name=p3 lab=ib1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -200 0 0 {name=M_out2
L=2
W=8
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
T {1 unit:
5 uA to int2} 1160 -60 0 0 0.2 0.2 {}
N 1220 -230 1220 -300 {lab=vdds}
N 1180 -200 1160 -200 {lab=pb}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l16 sig_type=std_logic lab=pb}
N 1220 -170 1220 -130 {lab=ib2}
C {devices/opin.sym} 1220 -130 1 0 {name=p4 lab=ib2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 -200 0 0 {name=M_out3
L=2
W=8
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
T {1 unit:
5 uA to quant} 1360 -60 0 0 0.2 0.2 {}
N 1420 -230 1420 -300 {lab=vdds}
N 1380 -200 1360 -200 {lab=pb}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l17 sig_type=std_logic lab=pb}
N 1420 -170 1420 -130 {lab=ib3}
C {devices/opin.sym} 1420 -130 1 0 {name=p5 lab=ib3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 -200 0 0 {name=M_out4
L=2
W=8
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
T {1 unit:
5 uA to comp} 1560 -60 0 0 0.2 0.2 {}
N 1620 -230 1620 -300 {lab=vdds}
N 1580 -200 1560 -200 {lab=pb}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l18 sig_type=std_logic lab=pb}
N 1620 -170 1620 -130 {lab=ib4}
C {devices/opin.sym} 1620 -130 1 0 {name=p6 lab=ib4}

T {current sense} 1760 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -200 0 0 {name=M_sense
L=2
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
T {Half unit: about
2.5 uA into R_sense} 1760 -400 0 0 0.2 0.2 {}
N 1820 -230 1820 -300 {lab=vdds}
N 1780 -200 1760 -200 {lab=pb}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l19 sig_type=std_logic lab=pb}
N 1820 -170 1820 -140 {lab=x}
N 1820 -140 1880 -140 {lab=x}
C {devices/lab_pin.sym} 1880 -140 2 0 {name=l20 sig_type=std_logic lab=x}
C {sky130_fd_pr/res_high_po.sym} 1960 -40 0 0 {name=R_sense[1:8]
W=0.35
L=85
model=res_high_po
spiceprefix=X
mult=1}
N 1960 -70 1960 -90 {lab=x,r[1:7]}
C {devices/lab_pin.sym} 1960 -90 1 0 {name=l21 sig_type=std_logic lab=x,r[1:7]}
N 1960 -10 1960 10 {lab=r[1:7],vss}
C {devices/lab_pin.sym} 1960 10 3 0 {name=l22 sig_type=std_logic lab=r[1:7],vss}
N 1940 -40 1920 -40 {lab=vss}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l23 sig_type=std_logic lab=vss}
T {R_sense: 8 x 79 kOhm, x crosses the NOR threshold
near half the nominal current at full supply} 1760 100 0 0 0.2 0.2 {}

T {start-up and ok detector} 2240 -560 0 0 0.3 0.3 {}
T {st = NOR(x, pd). L=0.5: leakage} 2240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -260 0 0 {name=M_st_p1
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
N 2320 -290 2320 -310 {lab=vdd}
C {devices/lab_pin.sym} 2320 -310 1 0 {name=l24 sig_type=std_logic lab=vdd}
N 2280 -260 2260 -260 {lab=x}
C {devices/lab_pin.sym} 2260 -260 0 0 {name=l25 sig_type=std_logic lab=x}
N 2320 -230 2320 -210 {lab=sa}
C {devices/lab_wire.sym} 2320 -220 0 0 {name=l26 sig_type=std_logic lab=sa}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -180 0 0 {name=M_st_p2
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
N 2280 -180 2260 -180 {lab=pd}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l27 sig_type=std_logic lab=pd}
N 2320 -150 2320 -120 {lab=st}
N 2320 -120 2440 -120 {lab=st}
N 2440 -120 2560 -120 {lab=st}
N 2560 -120 2560 -90 {lab=st}
N 2320 -120 2320 -90 {lab=st}
C {devices/lab_wire.sym} 2420 -120 0 0 {name=l28 sig_type=std_logic lab=st}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -60 0 0 {name=M_st_n1
L=0.5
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
N 2280 -60 2260 -60 {lab=x}
C {devices/lab_pin.sym} 2260 -60 0 0 {name=l29 sig_type=std_logic lab=x}
N 2320 -30 2320 -10 {lab=vss}
C {devices/lab_pin.sym} 2320 -10 3 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2540 -60 0 0 {name=M_st_n2
L=0.5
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
N 2520 -60 2500 -60 {lab=pd}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l31 sig_type=std_logic lab=pd}
N 2560 -30 2560 -10 {lab=vss}
C {devices/lab_pin.sym} 2560 -10 3 0 {name=l32 sig_type=std_logic lab=vss}

T {ok = NOR(st, pd). W=1.68: drives one gate input} 2740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -260 0 0 {name=M_ok_p1
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
N 2820 -290 2820 -310 {lab=vdd}
C {devices/lab_pin.sym} 2820 -310 1 0 {name=l33 sig_type=std_logic lab=vdd}
N 2780 -260 2760 -260 {lab=st}
C {devices/lab_pin.sym} 2760 -260 0 0 {name=l34 sig_type=std_logic lab=st}
N 2820 -230 2820 -210 {lab=sb}
C {devices/lab_wire.sym} 2820 -220 0 0 {name=l35 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -180 0 0 {name=M_ok_p2
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
N 2780 -180 2760 -180 {lab=pd}
C {devices/lab_pin.sym} 2760 -180 0 0 {name=l36 sig_type=std_logic lab=pd}
N 2820 -150 2820 -120 {lab=ok}
N 2820 -120 2940 -120 {lab=ok}
N 2940 -120 3060 -120 {lab=ok}
N 3060 -120 3060 -90 {lab=ok}
N 2820 -120 2820 -90 {lab=ok}
N 3060 -120 3140 -120 {lab=ok}
C {devices/opin.sym} 3140 -120 0 0 {name=p2 lab=ok}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -60 0 0 {name=M_ok_n1
L=0.5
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
N 2780 -60 2760 -60 {lab=st}
C {devices/lab_pin.sym} 2760 -60 0 0 {name=l37 sig_type=std_logic lab=st}
N 2820 -30 2820 -10 {lab=vss}
C {devices/lab_pin.sym} 2820 -10 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3040 -60 0 0 {name=M_ok_n2
L=0.5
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
N 3020 -60 3000 -60 {lab=pd}
C {devices/lab_pin.sym} 3000 -60 0 0 {name=l39 sig_type=std_logic lab=pd}
N 3060 -30 3060 -10 {lab=vss}
C {devices/lab_pin.sym} 3060 -10 3 0 {name=l40 sig_type=std_logic lab=vss}

T {pd inverter} 0 160 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 290 0 0 {name=p1 lab=pd}
N 40 290 80 290 {lab=pd}
N 80 240 80 290 {lab=pd}
N 80 290 80 340 {lab=pd}
N 80 240 100 240 {lab=pd}
N 80 340 100 340 {lab=pd}
C {sky130_fd_pr/pfet3_01v8.sym} 120 240 0 0 {name=M_pdinv_p
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
N 140 210 140 190 {lab=vdd}
C {devices/lab_pin.sym} 140 190 1 0 {name=l41 sig_type=std_logic lab=vdd}
N 140 270 140 290 {lab=pdb}
N 140 290 140 310 {lab=pdb}
N 140 290 200 290 {lab=pdb}
C {devices/lab_pin.sym} 200 290 2 0 {name=l42 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/nfet3_01v8.sym} 120 340 0 0 {name=M_pdinv_n
L=0.5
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
N 140 370 140 390 {lab=vss}
C {devices/lab_pin.sym} 140 390 3 0 {name=l43 sig_type=std_logic lab=vss}
T {L=0.5: leakage at ff, 125 C} 240 320 0 0 0.2 0.2 {}

T {wire load estimates} 0 480 0 0 0.3 0.3 {}
C {devices/capa.sym} 40 600 0 0 {name=Cw_pb
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 40 570 40 550 {lab=pb}
C {devices/lab_pin.sym} 40 550 1 0 {name=l44 sig_type=std_logic lab=pb}
N 40 630 40 650 {lab=vss}
C {devices/lab_pin.sym} 40 650 3 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 600 0 0 {name=Cw_nb
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 160 570 160 550 {lab=nb}
C {devices/lab_pin.sym} 160 550 1 0 {name=l46 sig_type=std_logic lab=nb}
N 160 630 160 650 {lab=vss}
C {devices/lab_pin.sym} 160 650 3 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 600 0 0 {name=Cw_vdds
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 280 570 280 550 {lab=vdds}
C {devices/lab_pin.sym} 280 550 1 0 {name=l48 sig_type=std_logic lab=vdds}
N 280 630 280 650 {lab=vss}
C {devices/lab_pin.sym} 280 650 3 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=Cw_ib1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 400 570 400 550 {lab=ib1}
C {devices/lab_pin.sym} 400 550 1 0 {name=l50 sig_type=std_logic lab=ib1}
N 400 630 400 650 {lab=vss}
C {devices/lab_pin.sym} 400 650 3 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 600 0 0 {name=Cw_ib2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 520 570 520 550 {lab=ib2}
C {devices/lab_pin.sym} 520 550 1 0 {name=l52 sig_type=std_logic lab=ib2}
N 520 630 520 650 {lab=vss}
C {devices/lab_pin.sym} 520 650 3 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 640 600 0 0 {name=Cw_ib3
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 640 570 640 550 {lab=ib3}
C {devices/lab_pin.sym} 640 550 1 0 {name=l54 sig_type=std_logic lab=ib3}
N 640 630 640 650 {lab=vss}
C {devices/lab_pin.sym} 640 650 3 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 760 600 0 0 {name=Cw_ib4
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 760 570 760 550 {lab=ib4}
C {devices/lab_pin.sym} 760 550 1 0 {name=l56 sig_type=std_logic lab=ib4}
N 760 630 760 650 {lab=vss}
C {devices/lab_pin.sym} 760 650 3 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 880 600 0 0 {name=Cw_x
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 880 570 880 550 {lab=x}
C {devices/lab_pin.sym} 880 550 1 0 {name=l58 sig_type=std_logic lab=x}
N 880 630 880 650 {lab=vss}
C {devices/lab_pin.sym} 880 650 3 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 600 0 0 {name=Cw_st
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1000 570 1000 550 {lab=st}
C {devices/lab_pin.sym} 1000 550 1 0 {name=l60 sig_type=std_logic lab=st}
N 1000 630 1000 650 {lab=vss}
C {devices/lab_pin.sym} 1000 650 3 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 600 0 0 {name=Cw_ok
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1120 570 1120 550 {lab=ok}
C {devices/lab_pin.sym} 1120 550 1 0 {name=l62 sig_type=std_logic lab=ok}
N 1120 630 1120 650 {lab=vss}
C {devices/lab_pin.sym} 1120 650 3 0 {name=l63 sig_type=std_logic lab=vss}

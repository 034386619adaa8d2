v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1.sch  first integrator with input and DAC resistors} 200 -1240 0 0 0.6 0.6 {}
C {ipin.sym} -100 -1000 0 0 {name=p1 lab=inp}
N -100 -1000 -40 -1000 {lab=inp}
C {lab_pin.sym} -40 -1000 2 0 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -100 -960 0 0 {name=p2 lab=inn}
N -100 -960 -40 -960 {lab=inn}
C {lab_pin.sym} -40 -960 2 0 {name=l2 sig_type=std_logic lab=inn}
C {ipin.sym} -100 -920 0 0 {name=p3 lab=dacp}
N -100 -920 -40 -920 {lab=dacp}
C {lab_pin.sym} -40 -920 2 0 {name=l3 sig_type=std_logic lab=dacp}
C {ipin.sym} -100 -880 0 0 {name=p4 lab=dacn}
N -100 -880 -40 -880 {lab=dacn}
C {lab_pin.sym} -40 -880 2 0 {name=l4 sig_type=std_logic lab=dacn}
C {opin.sym} -100 -840 0 0 {name=p5 lab=outp}
N -100 -840 -40 -840 {lab=outp}
C {lab_pin.sym} -40 -840 2 0 {name=l5 sig_type=std_logic lab=outp}
C {opin.sym} -100 -800 0 0 {name=p6 lab=outn}
N -100 -800 -40 -800 {lab=outn}
C {lab_pin.sym} -40 -800 2 0 {name=l6 sig_type=std_logic lab=outn}
C {ipin.sym} -100 -760 0 0 {name=p7 lab=vcm}
N -100 -760 -40 -760 {lab=vcm}
C {lab_pin.sym} -40 -760 2 0 {name=l7 sig_type=std_logic lab=vcm}
C {iopin.sym} -100 -720 0 0 {name=p8 lab=ib}
N -100 -720 -40 -720 {lab=ib}
C {lab_pin.sym} -40 -720 2 0 {name=l8 sig_type=std_logic lab=ib}
C {ipin.sym} -100 -680 0 0 {name=p9 lab=rst}
N -100 -680 -40 -680 {lab=rst}
C {lab_pin.sym} -40 -680 2 0 {name=l9 sig_type=std_logic lab=rst}
C {ipin.sym} -100 -640 0 0 {name=p10 lab=pd}
N -100 -640 -40 -640 {lab=pd}
C {lab_pin.sym} -40 -640 2 0 {name=l10 sig_type=std_logic lab=pd}
C {iopin.sym} -100 -600 0 0 {name=p11 lab=vdd}
N -100 -600 -40 -600 {lab=vdd}
C {lab_pin.sym} -40 -600 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {iopin.sym} -100 -560 0 0 {name=p12 lab=vss}
N -100 -560 -40 -560 {lab=vss}
C {lab_pin.sym} -40 -560 2 0 {name=l12 sig_type=std_logic lab=vss}
T {OTA} 200 -1070 0 0 0.4 0.4 {}
C {ota.sym} 200 -1000 0 0 {name=XA}
N 50 -1080 30 -1080 {lab=sp}
C {lab_pin.sym} 30 -1080 0 0 {name=l13 sig_type=std_logic lab=sp}
N 50 -1040 30 -1040 {lab=sn}
C {lab_pin.sym} 30 -1040 0 0 {name=l14 sig_type=std_logic lab=sn}
N 50 -1000 30 -1000 {lab=outp}
C {lab_pin.sym} 30 -1000 0 0 {name=l15 sig_type=std_logic lab=outp}
N 50 -960 30 -960 {lab=outn}
C {lab_pin.sym} 30 -960 0 0 {name=l16 sig_type=std_logic lab=outn}
N 50 -920 30 -920 {lab=vcm}
C {lab_pin.sym} 30 -920 0 0 {name=l17 sig_type=std_logic lab=vcm}
N 350 -1080 370 -1080 {lab=ib}
C {lab_pin.sym} 370 -1080 2 0 {name=l18 sig_type=std_logic lab=ib}
N 350 -1040 370 -1040 {lab=pd}
C {lab_pin.sym} 370 -1040 2 0 {name=l19 sig_type=std_logic lab=pd}
N 350 -1000 370 -1000 {lab=vdd}
C {lab_pin.sym} 370 -1000 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 350 -960 370 -960 {lab=vss}
C {lab_pin.sym} 370 -960 2 0 {name=l21 sig_type=std_logic lab=vss}
T {same OTA in every integrator} 245 -955 0 0 0.15 0.15 {}
T {integrating caps and reset} 200 -810 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -740 0 0 {name=C1P model=cap_mim_m3_1 W=35.2 L=35.2 MF=4 spiceprefix=X}
N 200 -770 200 -790 {lab=sp}
C {lab_pin.sym} 200 -790 1 0 {name=l22 sig_type=std_logic lab=sp}
N 200 -710 200 -690 {lab=outn}
C {lab_pin.sym} 200 -690 3 0 {name=l23 sig_type=std_logic lab=outn}
T {10 pF, bottom plate on output} 245 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -740 0 0 {name=C1N model=cap_mim_m3_1 W=35.2 L=35.2 MF=4 spiceprefix=X}
N 420 -770 420 -790 {lab=sn}
C {lab_pin.sym} 420 -790 1 0 {name=l24 sig_type=std_logic lab=sn}
N 420 -710 420 -690 {lab=outp}
C {lab_pin.sym} 420 -690 3 0 {name=l25 sig_type=std_logic lab=outp}
T {10 pF, bottom plate on output} 465 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -740 0 0 {name=MIRN
L=0.15
W=1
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
N 660 -770 680 -770 {lab=rstb}
C {lab_pin.sym} 680 -770 2 0 {name=l26 sig_type=std_logic lab=rstb}
N 620 -740 600 -740 {lab=rst}
C {lab_pin.sym} 600 -740 0 0 {name=l27 sig_type=std_logic lab=rst}
N 660 -710 680 -710 {lab=vss}
C {lab_pin.sym} 680 -710 2 0 {name=l28 sig_type=std_logic lab=vss}
N 660 -740 680 -740 {lab=vss}
C {lab_pin.sym} 680 -740 2 0 {name=l29 sig_type=std_logic lab=vss}
T {local inverter} 685 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -740 0 0 {name=MIRP
L=0.5
W=2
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
N 880 -710 900 -710 {lab=rstb}
C {lab_pin.sym} 900 -710 2 0 {name=l30 sig_type=std_logic lab=rstb}
N 840 -740 820 -740 {lab=rst}
C {lab_pin.sym} 820 -740 0 0 {name=l31 sig_type=std_logic lab=rst}
N 880 -770 900 -770 {lab=vdd}
C {lab_pin.sym} 900 -770 2 0 {name=l32 sig_type=std_logic lab=vdd}
N 880 -740 900 -740 {lab=vdd}
C {lab_pin.sym} 900 -740 2 0 {name=l33 sig_type=std_logic lab=vdd}
T {L=0.5: leakage at ff, 125 C} 905 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -740 0 0 {name=MSRPN
L=0.15
W=2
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
N 1100 -770 1120 -770 {lab=sp}
C {lab_pin.sym} 1120 -770 2 0 {name=l34 sig_type=std_logic lab=sp}
N 1060 -740 1040 -740 {lab=rst}
C {lab_pin.sym} 1040 -740 0 0 {name=l35 sig_type=std_logic lab=rst}
N 1100 -710 1120 -710 {lab=outn}
C {lab_pin.sym} 1120 -710 2 0 {name=l36 sig_type=std_logic lab=outn}
N 1100 -740 1120 -740 {lab=vss}
C {lab_pin.sym} 1120 -740 2 0 {name=l37 sig_type=std_logic lab=vss}
T {reset, 6 k at ss} 1125 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -740 0 0 {name=MSRPP
L=0.35
W=4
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
N 1320 -710 1340 -710 {lab=sp}
C {lab_pin.sym} 1340 -710 2 0 {name=l38 sig_type=std_logic lab=sp}
N 1280 -740 1260 -740 {lab=rstb}
C {lab_pin.sym} 1260 -740 0 0 {name=l39 sig_type=std_logic lab=rstb}
N 1320 -770 1340 -770 {lab=outn}
C {lab_pin.sym} 1340 -770 2 0 {name=l40 sig_type=std_logic lab=outn}
N 1320 -740 1340 -740 {lab=vdd}
C {lab_pin.sym} 1340 -740 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {reset, 6 k at ss} 1345 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -740 0 0 {name=MSRNN
L=0.15
W=2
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
N 1540 -770 1560 -770 {lab=sn}
C {lab_pin.sym} 1560 -770 2 0 {name=l42 sig_type=std_logic lab=sn}
N 1500 -740 1480 -740 {lab=rst}
C {lab_pin.sym} 1480 -740 0 0 {name=l43 sig_type=std_logic lab=rst}
N 1540 -710 1560 -710 {lab=outp}
C {lab_pin.sym} 1560 -710 2 0 {name=l44 sig_type=std_logic lab=outp}
N 1540 -740 1560 -740 {lab=vss}
C {lab_pin.sym} 1560 -740 2 0 {name=l45 sig_type=std_logic lab=vss}
T {reset, 6 k at ss} 1565 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -740 0 0 {name=MSRNP
L=0.35
W=4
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
N 1760 -710 1780 -710 {lab=sn}
C {lab_pin.sym} 1780 -710 2 0 {name=l46 sig_type=std_logic lab=sn}
N 1720 -740 1700 -740 {lab=rstb}
C {lab_pin.sym} 1700 -740 0 0 {name=l47 sig_type=std_logic lab=rstb}
N 1760 -770 1780 -770 {lab=outp}
C {lab_pin.sym} 1780 -770 2 0 {name=l48 sig_type=std_logic lab=outp}
N 1760 -740 1780 -740 {lab=vdd}
C {lab_pin.sym} 1780 -740 2 0 {name=l49 sig_type=std_logic lab=vdd}
T {reset, 6 k at ss} 1785 -695 0 0 0.15 0.15 {}
T {Rin, 23 units of 43.5 k per side} 200 -550 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 -480 0 0 {name=RINP1
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 -510 200 -530 {lab=inp}
C {lab_pin.sym} 200 -530 1 0 {name=l50 sig_type=std_logic lab=inp}
N 200 -450 200 -430 {lab=rinp_1}
C {lab_pin.sym} 200 -430 3 0 {name=l51 sig_type=std_logic lab=rinp_1}
N 180 -480 160 -480 {lab=vss}
C {lab_pin.sym} 160 -480 0 0 {name=l52 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 -480 0 0 {name=RINP2
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 -510 420 -530 {lab=rinp_1}
C {lab_pin.sym} 420 -530 1 0 {name=l53 sig_type=std_logic lab=rinp_1}
N 420 -450 420 -430 {lab=rinp_2}
C {lab_pin.sym} 420 -430 3 0 {name=l54 sig_type=std_logic lab=rinp_2}
N 400 -480 380 -480 {lab=vss}
C {lab_pin.sym} 380 -480 0 0 {name=l55 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 -480 0 0 {name=RINP3
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 -510 640 -530 {lab=rinp_2}
C {lab_pin.sym} 640 -530 1 0 {name=l56 sig_type=std_logic lab=rinp_2}
N 640 -450 640 -430 {lab=rinp_3}
C {lab_pin.sym} 640 -430 3 0 {name=l57 sig_type=std_logic lab=rinp_3}
N 620 -480 600 -480 {lab=vss}
C {lab_pin.sym} 600 -480 0 0 {name=l58 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 -480 0 0 {name=RINP4
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 -510 860 -530 {lab=rinp_3}
C {lab_pin.sym} 860 -530 1 0 {name=l59 sig_type=std_logic lab=rinp_3}
N 860 -450 860 -430 {lab=rinp_4}
C {lab_pin.sym} 860 -430 3 0 {name=l60 sig_type=std_logic lab=rinp_4}
N 840 -480 820 -480 {lab=vss}
C {lab_pin.sym} 820 -480 0 0 {name=l61 sig_type=std_logic lab=vss}
T {unit 43.5 k} 905 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -480 0 0 {name=RINP5
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 -510 1080 -530 {lab=rinp_4}
C {lab_pin.sym} 1080 -530 1 0 {name=l62 sig_type=std_logic lab=rinp_4}
N 1080 -450 1080 -430 {lab=rinp_5}
C {lab_pin.sym} 1080 -430 3 0 {name=l63 sig_type=std_logic lab=rinp_5}
N 1060 -480 1040 -480 {lab=vss}
C {lab_pin.sym} 1040 -480 0 0 {name=l64 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1125 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -480 0 0 {name=RINP6
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -510 1300 -530 {lab=rinp_5}
C {lab_pin.sym} 1300 -530 1 0 {name=l65 sig_type=std_logic lab=rinp_5}
N 1300 -450 1300 -430 {lab=rinp_6}
C {lab_pin.sym} 1300 -430 3 0 {name=l66 sig_type=std_logic lab=rinp_6}
N 1280 -480 1260 -480 {lab=vss}
C {lab_pin.sym} 1260 -480 0 0 {name=l67 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1345 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -480 0 0 {name=RINP7
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 -510 1520 -530 {lab=rinp_6}
C {lab_pin.sym} 1520 -530 1 0 {name=l68 sig_type=std_logic lab=rinp_6}
N 1520 -450 1520 -430 {lab=rinp_7}
C {lab_pin.sym} 1520 -430 3 0 {name=l69 sig_type=std_logic lab=rinp_7}
N 1500 -480 1480 -480 {lab=vss}
C {lab_pin.sym} 1480 -480 0 0 {name=l70 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1565 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -480 0 0 {name=RINP8
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 -510 1740 -530 {lab=rinp_7}
C {lab_pin.sym} 1740 -530 1 0 {name=l71 sig_type=std_logic lab=rinp_7}
N 1740 -450 1740 -430 {lab=rinp_8}
C {lab_pin.sym} 1740 -430 3 0 {name=l72 sig_type=std_logic lab=rinp_8}
N 1720 -480 1700 -480 {lab=vss}
C {lab_pin.sym} 1700 -480 0 0 {name=l73 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1785 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 -480 0 0 {name=RINP9
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 -510 1960 -530 {lab=rinp_8}
C {lab_pin.sym} 1960 -530 1 0 {name=l74 sig_type=std_logic lab=rinp_8}
N 1960 -450 1960 -430 {lab=rinp_9}
C {lab_pin.sym} 1960 -430 3 0 {name=l75 sig_type=std_logic lab=rinp_9}
N 1940 -480 1920 -480 {lab=vss}
C {lab_pin.sym} 1920 -480 0 0 {name=l76 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2005 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 -480 0 0 {name=RINP10
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 -510 2180 -530 {lab=rinp_9}
C {lab_pin.sym} 2180 -530 1 0 {name=l77 sig_type=std_logic lab=rinp_9}
N 2180 -450 2180 -430 {lab=rinp_10}
C {lab_pin.sym} 2180 -430 3 0 {name=l78 sig_type=std_logic lab=rinp_10}
N 2160 -480 2140 -480 {lab=vss}
C {lab_pin.sym} 2140 -480 0 0 {name=l79 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2225 -435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 -220 0 0 {name=RINP11
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 -250 200 -270 {lab=rinp_10}
C {lab_pin.sym} 200 -270 1 0 {name=l80 sig_type=std_logic lab=rinp_10}
N 200 -190 200 -170 {lab=rinp_11}
C {lab_pin.sym} 200 -170 3 0 {name=l81 sig_type=std_logic lab=rinp_11}
N 180 -220 160 -220 {lab=vss}
C {lab_pin.sym} 160 -220 0 0 {name=l82 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 -220 0 0 {name=RINP12
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 -250 420 -270 {lab=rinp_11}
C {lab_pin.sym} 420 -270 1 0 {name=l83 sig_type=std_logic lab=rinp_11}
N 420 -190 420 -170 {lab=rinp_12}
C {lab_pin.sym} 420 -170 3 0 {name=l84 sig_type=std_logic lab=rinp_12}
N 400 -220 380 -220 {lab=vss}
C {lab_pin.sym} 380 -220 0 0 {name=l85 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 -220 0 0 {name=RINP13
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 -250 640 -270 {lab=rinp_12}
C {lab_pin.sym} 640 -270 1 0 {name=l86 sig_type=std_logic lab=rinp_12}
N 640 -190 640 -170 {lab=rinp_13}
C {lab_pin.sym} 640 -170 3 0 {name=l87 sig_type=std_logic lab=rinp_13}
N 620 -220 600 -220 {lab=vss}
C {lab_pin.sym} 600 -220 0 0 {name=l88 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 -220 0 0 {name=RINP14
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 -250 860 -270 {lab=rinp_13}
C {lab_pin.sym} 860 -270 1 0 {name=l89 sig_type=std_logic lab=rinp_13}
N 860 -190 860 -170 {lab=rinp_14}
C {lab_pin.sym} 860 -170 3 0 {name=l90 sig_type=std_logic lab=rinp_14}
N 840 -220 820 -220 {lab=vss}
C {lab_pin.sym} 820 -220 0 0 {name=l91 sig_type=std_logic lab=vss}
T {unit 43.5 k} 905 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -220 0 0 {name=RINP15
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 -250 1080 -270 {lab=rinp_14}
C {lab_pin.sym} 1080 -270 1 0 {name=l92 sig_type=std_logic lab=rinp_14}
N 1080 -190 1080 -170 {lab=rinp_15}
C {lab_pin.sym} 1080 -170 3 0 {name=l93 sig_type=std_logic lab=rinp_15}
N 1060 -220 1040 -220 {lab=vss}
C {lab_pin.sym} 1040 -220 0 0 {name=l94 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1125 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -220 0 0 {name=RINP16
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -250 1300 -270 {lab=rinp_15}
C {lab_pin.sym} 1300 -270 1 0 {name=l95 sig_type=std_logic lab=rinp_15}
N 1300 -190 1300 -170 {lab=rinp_16}
C {lab_pin.sym} 1300 -170 3 0 {name=l96 sig_type=std_logic lab=rinp_16}
N 1280 -220 1260 -220 {lab=vss}
C {lab_pin.sym} 1260 -220 0 0 {name=l97 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1345 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -220 0 0 {name=RINP17
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 -250 1520 -270 {lab=rinp_16}
C {lab_pin.sym} 1520 -270 1 0 {name=l98 sig_type=std_logic lab=rinp_16}
N 1520 -190 1520 -170 {lab=rinp_17}
C {lab_pin.sym} 1520 -170 3 0 {name=l99 sig_type=std_logic lab=rinp_17}
N 1500 -220 1480 -220 {lab=vss}
C {lab_pin.sym} 1480 -220 0 0 {name=l100 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1565 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -220 0 0 {name=RINP18
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 -250 1740 -270 {lab=rinp_17}
C {lab_pin.sym} 1740 -270 1 0 {name=l101 sig_type=std_logic lab=rinp_17}
N 1740 -190 1740 -170 {lab=rinp_18}
C {lab_pin.sym} 1740 -170 3 0 {name=l102 sig_type=std_logic lab=rinp_18}
N 1720 -220 1700 -220 {lab=vss}
C {lab_pin.sym} 1700 -220 0 0 {name=l103 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1785 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 -220 0 0 {name=RINP19
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 -250 1960 -270 {lab=rinp_18}
C {lab_pin.sym} 1960 -270 1 0 {name=l104 sig_type=std_logic lab=rinp_18}
N 1960 -190 1960 -170 {lab=rinp_19}
C {lab_pin.sym} 1960 -170 3 0 {name=l105 sig_type=std_logic lab=rinp_19}
N 1940 -220 1920 -220 {lab=vss}
C {lab_pin.sym} 1920 -220 0 0 {name=l106 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2005 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 -220 0 0 {name=RINP20
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 -250 2180 -270 {lab=rinp_19}
C {lab_pin.sym} 2180 -270 1 0 {name=l107 sig_type=std_logic lab=rinp_19}
N 2180 -190 2180 -170 {lab=rinp_20}
C {lab_pin.sym} 2180 -170 3 0 {name=l108 sig_type=std_logic lab=rinp_20}
N 2160 -220 2140 -220 {lab=vss}
C {lab_pin.sym} 2140 -220 0 0 {name=l109 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2225 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 40 0 0 {name=RINP21
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 10 200 -10 {lab=rinp_20}
C {lab_pin.sym} 200 -10 1 0 {name=l110 sig_type=std_logic lab=rinp_20}
N 200 70 200 90 {lab=rinp_21}
C {lab_pin.sym} 200 90 3 0 {name=l111 sig_type=std_logic lab=rinp_21}
N 180 40 160 40 {lab=vss}
C {lab_pin.sym} 160 40 0 0 {name=l112 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 40 0 0 {name=RINP22
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 10 420 -10 {lab=rinp_21}
C {lab_pin.sym} 420 -10 1 0 {name=l113 sig_type=std_logic lab=rinp_21}
N 420 70 420 90 {lab=rinp_22}
C {lab_pin.sym} 420 90 3 0 {name=l114 sig_type=std_logic lab=rinp_22}
N 400 40 380 40 {lab=vss}
C {lab_pin.sym} 380 40 0 0 {name=l115 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 40 0 0 {name=RINP23
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 10 640 -10 {lab=rinp_22}
C {lab_pin.sym} 640 -10 1 0 {name=l116 sig_type=std_logic lab=rinp_22}
N 640 70 640 90 {lab=sp}
C {lab_pin.sym} 640 90 3 0 {name=l117 sig_type=std_logic lab=sp}
N 620 40 600 40 {lab=vss}
C {lab_pin.sym} 600 40 0 0 {name=l118 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RINN1
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 270 200 250 {lab=inn}
C {lab_pin.sym} 200 250 1 0 {name=l119 sig_type=std_logic lab=inn}
N 200 330 200 350 {lab=rinn_1}
C {lab_pin.sym} 200 350 3 0 {name=l120 sig_type=std_logic lab=rinn_1}
N 180 300 160 300 {lab=vss}
C {lab_pin.sym} 160 300 0 0 {name=l121 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RINN2
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 270 420 250 {lab=rinn_1}
C {lab_pin.sym} 420 250 1 0 {name=l122 sig_type=std_logic lab=rinn_1}
N 420 330 420 350 {lab=rinn_2}
C {lab_pin.sym} 420 350 3 0 {name=l123 sig_type=std_logic lab=rinn_2}
N 400 300 380 300 {lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l124 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 300 0 0 {name=RINN3
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 270 640 250 {lab=rinn_2}
C {lab_pin.sym} 640 250 1 0 {name=l125 sig_type=std_logic lab=rinn_2}
N 640 330 640 350 {lab=rinn_3}
C {lab_pin.sym} 640 350 3 0 {name=l126 sig_type=std_logic lab=rinn_3}
N 620 300 600 300 {lab=vss}
C {lab_pin.sym} 600 300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 300 0 0 {name=RINN4
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 270 860 250 {lab=rinn_3}
C {lab_pin.sym} 860 250 1 0 {name=l128 sig_type=std_logic lab=rinn_3}
N 860 330 860 350 {lab=rinn_4}
C {lab_pin.sym} 860 350 3 0 {name=l129 sig_type=std_logic lab=rinn_4}
N 840 300 820 300 {lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l130 sig_type=std_logic lab=vss}
T {unit 43.5 k} 905 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 300 0 0 {name=RINN5
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 270 1080 250 {lab=rinn_4}
C {lab_pin.sym} 1080 250 1 0 {name=l131 sig_type=std_logic lab=rinn_4}
N 1080 330 1080 350 {lab=rinn_5}
C {lab_pin.sym} 1080 350 3 0 {name=l132 sig_type=std_logic lab=rinn_5}
N 1060 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 0 0 {name=l133 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1125 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RINN6
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 270 1300 250 {lab=rinn_5}
C {lab_pin.sym} 1300 250 1 0 {name=l134 sig_type=std_logic lab=rinn_5}
N 1300 330 1300 350 {lab=rinn_6}
C {lab_pin.sym} 1300 350 3 0 {name=l135 sig_type=std_logic lab=rinn_6}
N 1280 300 1260 300 {lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l136 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1345 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 300 0 0 {name=RINN7
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 270 1520 250 {lab=rinn_6}
C {lab_pin.sym} 1520 250 1 0 {name=l137 sig_type=std_logic lab=rinn_6}
N 1520 330 1520 350 {lab=rinn_7}
C {lab_pin.sym} 1520 350 3 0 {name=l138 sig_type=std_logic lab=rinn_7}
N 1500 300 1480 300 {lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l139 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1565 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 300 0 0 {name=RINN8
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 270 1740 250 {lab=rinn_7}
C {lab_pin.sym} 1740 250 1 0 {name=l140 sig_type=std_logic lab=rinn_7}
N 1740 330 1740 350 {lab=rinn_8}
C {lab_pin.sym} 1740 350 3 0 {name=l141 sig_type=std_logic lab=rinn_8}
N 1720 300 1700 300 {lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l142 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1785 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 300 0 0 {name=RINN9
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 270 1960 250 {lab=rinn_8}
C {lab_pin.sym} 1960 250 1 0 {name=l143 sig_type=std_logic lab=rinn_8}
N 1960 330 1960 350 {lab=rinn_9}
C {lab_pin.sym} 1960 350 3 0 {name=l144 sig_type=std_logic lab=rinn_9}
N 1940 300 1920 300 {lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l145 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2005 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 300 0 0 {name=RINN10
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 270 2180 250 {lab=rinn_9}
C {lab_pin.sym} 2180 250 1 0 {name=l146 sig_type=std_logic lab=rinn_9}
N 2180 330 2180 350 {lab=rinn_10}
C {lab_pin.sym} 2180 350 3 0 {name=l147 sig_type=std_logic lab=rinn_10}
N 2160 300 2140 300 {lab=vss}
C {lab_pin.sym} 2140 300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2225 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 560 0 0 {name=RINN11
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 530 200 510 {lab=rinn_10}
C {lab_pin.sym} 200 510 1 0 {name=l149 sig_type=std_logic lab=rinn_10}
N 200 590 200 610 {lab=rinn_11}
C {lab_pin.sym} 200 610 3 0 {name=l150 sig_type=std_logic lab=rinn_11}
N 180 560 160 560 {lab=vss}
C {lab_pin.sym} 160 560 0 0 {name=l151 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 560 0 0 {name=RINN12
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 530 420 510 {lab=rinn_11}
C {lab_pin.sym} 420 510 1 0 {name=l152 sig_type=std_logic lab=rinn_11}
N 420 590 420 610 {lab=rinn_12}
C {lab_pin.sym} 420 610 3 0 {name=l153 sig_type=std_logic lab=rinn_12}
N 400 560 380 560 {lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l154 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 560 0 0 {name=RINN13
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 530 640 510 {lab=rinn_12}
C {lab_pin.sym} 640 510 1 0 {name=l155 sig_type=std_logic lab=rinn_12}
N 640 590 640 610 {lab=rinn_13}
C {lab_pin.sym} 640 610 3 0 {name=l156 sig_type=std_logic lab=rinn_13}
N 620 560 600 560 {lab=vss}
C {lab_pin.sym} 600 560 0 0 {name=l157 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 560 0 0 {name=RINN14
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 530 860 510 {lab=rinn_13}
C {lab_pin.sym} 860 510 1 0 {name=l158 sig_type=std_logic lab=rinn_13}
N 860 590 860 610 {lab=rinn_14}
C {lab_pin.sym} 860 610 3 0 {name=l159 sig_type=std_logic lab=rinn_14}
N 840 560 820 560 {lab=vss}
C {lab_pin.sym} 820 560 0 0 {name=l160 sig_type=std_logic lab=vss}
T {unit 43.5 k} 905 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 560 0 0 {name=RINN15
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 530 1080 510 {lab=rinn_14}
C {lab_pin.sym} 1080 510 1 0 {name=l161 sig_type=std_logic lab=rinn_14}
N 1080 590 1080 610 {lab=rinn_15}
C {lab_pin.sym} 1080 610 3 0 {name=l162 sig_type=std_logic lab=rinn_15}
N 1060 560 1040 560 {lab=vss}
C {lab_pin.sym} 1040 560 0 0 {name=l163 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1125 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 560 0 0 {name=RINN16
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 530 1300 510 {lab=rinn_15}
C {lab_pin.sym} 1300 510 1 0 {name=l164 sig_type=std_logic lab=rinn_15}
N 1300 590 1300 610 {lab=rinn_16}
C {lab_pin.sym} 1300 610 3 0 {name=l165 sig_type=std_logic lab=rinn_16}
N 1280 560 1260 560 {lab=vss}
C {lab_pin.sym} 1260 560 0 0 {name=l166 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1345 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 560 0 0 {name=RINN17
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 530 1520 510 {lab=rinn_16}
C {lab_pin.sym} 1520 510 1 0 {name=l167 sig_type=std_logic lab=rinn_16}
N 1520 590 1520 610 {lab=rinn_17}
C {lab_pin.sym} 1520 610 3 0 {name=l168 sig_type=std_logic lab=rinn_17}
N 1500 560 1480 560 {lab=vss}
C {lab_pin.sym} 1480 560 0 0 {name=l169 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1565 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 560 0 0 {name=RINN18
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 530 1740 510 {lab=rinn_17}
C {lab_pin.sym} 1740 510 1 0 {name=l170 sig_type=std_logic lab=rinn_17}
N 1740 590 1740 610 {lab=rinn_18}
C {lab_pin.sym} 1740 610 3 0 {name=l171 sig_type=std_logic lab=rinn_18}
N 1720 560 1700 560 {lab=vss}
C {lab_pin.sym} 1700 560 0 0 {name=l172 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1785 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 560 0 0 {name=RINN19
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 530 1960 510 {lab=rinn_18}
C {lab_pin.sym} 1960 510 1 0 {name=l173 sig_type=std_logic lab=rinn_18}
N 1960 590 1960 610 {lab=rinn_19}
C {lab_pin.sym} 1960 610 3 0 {name=l174 sig_type=std_logic lab=rinn_19}
N 1940 560 1920 560 {lab=vss}
C {lab_pin.sym} 1920 560 0 0 {name=l175 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2005 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 560 0 0 {name=RINN20
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 530 2180 510 {lab=rinn_19}
C {lab_pin.sym} 2180 510 1 0 {name=l176 sig_type=std_logic lab=rinn_19}
N 2180 590 2180 610 {lab=rinn_20}
C {lab_pin.sym} 2180 610 3 0 {name=l177 sig_type=std_logic lab=rinn_20}
N 2160 560 2140 560 {lab=vss}
C {lab_pin.sym} 2140 560 0 0 {name=l178 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2225 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=RINN21
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 790 200 770 {lab=rinn_20}
C {lab_pin.sym} 200 770 1 0 {name=l179 sig_type=std_logic lab=rinn_20}
N 200 850 200 870 {lab=rinn_21}
C {lab_pin.sym} 200 870 3 0 {name=l180 sig_type=std_logic lab=rinn_21}
N 180 820 160 820 {lab=vss}
C {lab_pin.sym} 160 820 0 0 {name=l181 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 820 0 0 {name=RINN22
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 790 420 770 {lab=rinn_21}
C {lab_pin.sym} 420 770 1 0 {name=l182 sig_type=std_logic lab=rinn_21}
N 420 850 420 870 {lab=rinn_22}
C {lab_pin.sym} 420 870 3 0 {name=l183 sig_type=std_logic lab=rinn_22}
N 400 820 380 820 {lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l184 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 820 0 0 {name=RINN23
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 790 640 770 {lab=rinn_22}
C {lab_pin.sym} 640 770 1 0 {name=l185 sig_type=std_logic lab=rinn_22}
N 640 850 640 870 {lab=sn}
C {lab_pin.sym} 640 870 3 0 {name=l186 sig_type=std_logic lab=sn}
N 620 820 600 820 {lab=vss}
C {lab_pin.sym} 600 820 0 0 {name=l187 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 865 0 0 0.15 0.15 {}
T {Rdac, 10 units per side} 200 1010 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 1080 0 0 {name=RDACP1
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 1050 200 1030 {lab=dacp}
C {lab_pin.sym} 200 1030 1 0 {name=l188 sig_type=std_logic lab=dacp}
N 200 1110 200 1130 {lab=rdacp_1}
C {lab_pin.sym} 200 1130 3 0 {name=l189 sig_type=std_logic lab=rdacp_1}
N 180 1080 160 1080 {lab=vss}
C {lab_pin.sym} 160 1080 0 0 {name=l190 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 1080 0 0 {name=RDACP2
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 1050 420 1030 {lab=rdacp_1}
C {lab_pin.sym} 420 1030 1 0 {name=l191 sig_type=std_logic lab=rdacp_1}
N 420 1110 420 1130 {lab=rdacp_2}
C {lab_pin.sym} 420 1130 3 0 {name=l192 sig_type=std_logic lab=rdacp_2}
N 400 1080 380 1080 {lab=vss}
C {lab_pin.sym} 380 1080 0 0 {name=l193 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1080 0 0 {name=RDACP3
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 1050 640 1030 {lab=rdacp_2}
C {lab_pin.sym} 640 1030 1 0 {name=l194 sig_type=std_logic lab=rdacp_2}
N 640 1110 640 1130 {lab=rdacp_3}
C {lab_pin.sym} 640 1130 3 0 {name=l195 sig_type=std_logic lab=rdacp_3}
N 620 1080 600 1080 {lab=vss}
C {lab_pin.sym} 600 1080 0 0 {name=l196 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 1080 0 0 {name=RDACP4
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 1050 860 1030 {lab=rdacp_3}
C {lab_pin.sym} 860 1030 1 0 {name=l197 sig_type=std_logic lab=rdacp_3}
N 860 1110 860 1130 {lab=rdacp_4}
C {lab_pin.sym} 860 1130 3 0 {name=l198 sig_type=std_logic lab=rdacp_4}
N 840 1080 820 1080 {lab=vss}
C {lab_pin.sym} 820 1080 0 0 {name=l199 sig_type=std_logic lab=vss}
T {unit 43.5 k} 905 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1080 0 0 {name=RDACP5
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 1050 1080 1030 {lab=rdacp_4}
C {lab_pin.sym} 1080 1030 1 0 {name=l200 sig_type=std_logic lab=rdacp_4}
N 1080 1110 1080 1130 {lab=rdacp_5}
C {lab_pin.sym} 1080 1130 3 0 {name=l201 sig_type=std_logic lab=rdacp_5}
N 1060 1080 1040 1080 {lab=vss}
C {lab_pin.sym} 1040 1080 0 0 {name=l202 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1125 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1080 0 0 {name=RDACP6
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 1050 1300 1030 {lab=rdacp_5}
C {lab_pin.sym} 1300 1030 1 0 {name=l203 sig_type=std_logic lab=rdacp_5}
N 1300 1110 1300 1130 {lab=rdacp_6}
C {lab_pin.sym} 1300 1130 3 0 {name=l204 sig_type=std_logic lab=rdacp_6}
N 1280 1080 1260 1080 {lab=vss}
C {lab_pin.sym} 1260 1080 0 0 {name=l205 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1345 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1080 0 0 {name=RDACP7
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 1050 1520 1030 {lab=rdacp_6}
C {lab_pin.sym} 1520 1030 1 0 {name=l206 sig_type=std_logic lab=rdacp_6}
N 1520 1110 1520 1130 {lab=rdacp_7}
C {lab_pin.sym} 1520 1130 3 0 {name=l207 sig_type=std_logic lab=rdacp_7}
N 1500 1080 1480 1080 {lab=vss}
C {lab_pin.sym} 1480 1080 0 0 {name=l208 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1565 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 1080 0 0 {name=RDACP8
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 1050 1740 1030 {lab=rdacp_7}
C {lab_pin.sym} 1740 1030 1 0 {name=l209 sig_type=std_logic lab=rdacp_7}
N 1740 1110 1740 1130 {lab=rdacp_8}
C {lab_pin.sym} 1740 1130 3 0 {name=l210 sig_type=std_logic lab=rdacp_8}
N 1720 1080 1700 1080 {lab=vss}
C {lab_pin.sym} 1700 1080 0 0 {name=l211 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1785 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 1080 0 0 {name=RDACP9
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 1050 1960 1030 {lab=rdacp_8}
C {lab_pin.sym} 1960 1030 1 0 {name=l212 sig_type=std_logic lab=rdacp_8}
N 1960 1110 1960 1130 {lab=rdacp_9}
C {lab_pin.sym} 1960 1130 3 0 {name=l213 sig_type=std_logic lab=rdacp_9}
N 1940 1080 1920 1080 {lab=vss}
C {lab_pin.sym} 1920 1080 0 0 {name=l214 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2005 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 1080 0 0 {name=RDACP10
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 1050 2180 1030 {lab=rdacp_9}
C {lab_pin.sym} 2180 1030 1 0 {name=l215 sig_type=std_logic lab=rdacp_9}
N 2180 1110 2180 1130 {lab=sn}
C {lab_pin.sym} 2180 1130 3 0 {name=l216 sig_type=std_logic lab=sn}
N 2160 1080 2140 1080 {lab=vss}
C {lab_pin.sym} 2140 1080 0 0 {name=l217 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2225 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1340 0 0 {name=RDACN1
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 1310 200 1290 {lab=dacn}
C {lab_pin.sym} 200 1290 1 0 {name=l218 sig_type=std_logic lab=dacn}
N 200 1370 200 1390 {lab=rdacn_1}
C {lab_pin.sym} 200 1390 3 0 {name=l219 sig_type=std_logic lab=rdacn_1}
N 180 1340 160 1340 {lab=vss}
C {lab_pin.sym} 160 1340 0 0 {name=l220 sig_type=std_logic lab=vss}
T {unit 43.5 k} 245 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 1340 0 0 {name=RDACN2
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 1310 420 1290 {lab=rdacn_1}
C {lab_pin.sym} 420 1290 1 0 {name=l221 sig_type=std_logic lab=rdacn_1}
N 420 1370 420 1390 {lab=rdacn_2}
C {lab_pin.sym} 420 1390 3 0 {name=l222 sig_type=std_logic lab=rdacn_2}
N 400 1340 380 1340 {lab=vss}
C {lab_pin.sym} 380 1340 0 0 {name=l223 sig_type=std_logic lab=vss}
T {unit 43.5 k} 465 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1340 0 0 {name=RDACN3
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 1310 640 1290 {lab=rdacn_2}
C {lab_pin.sym} 640 1290 1 0 {name=l224 sig_type=std_logic lab=rdacn_2}
N 640 1370 640 1390 {lab=rdacn_3}
C {lab_pin.sym} 640 1390 3 0 {name=l225 sig_type=std_logic lab=rdacn_3}
N 620 1340 600 1340 {lab=vss}
C {lab_pin.sym} 600 1340 0 0 {name=l226 sig_type=std_logic lab=vss}
T {unit 43.5 k} 685 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 1340 0 0 {name=RDACN4
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 1310 860 1290 {lab=rdacn_3}
C {lab_pin.sym} 860 1290 1 0 {name=l227 sig_type=std_logic lab=rdacn_3}
N 860 1370 860 1390 {lab=rdacn_4}
C {lab_pin.sym} 860 1390 3 0 {name=l228 sig_type=std_logic lab=rdacn_4}
N 840 1340 820 1340 {lab=vss}
C {lab_pin.sym} 820 1340 0 0 {name=l229 sig_type=std_logic lab=vss}
T {unit 43.5 k} 905 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1340 0 0 {name=RDACN5
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 1310 1080 1290 {lab=rdacn_4}
C {lab_pin.sym} 1080 1290 1 0 {name=l230 sig_type=std_logic lab=rdacn_4}
N 1080 1370 1080 1390 {lab=rdacn_5}
C {lab_pin.sym} 1080 1390 3 0 {name=l231 sig_type=std_logic lab=rdacn_5}
N 1060 1340 1040 1340 {lab=vss}
C {lab_pin.sym} 1040 1340 0 0 {name=l232 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1125 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1340 0 0 {name=RDACN6
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 1310 1300 1290 {lab=rdacn_5}
C {lab_pin.sym} 1300 1290 1 0 {name=l233 sig_type=std_logic lab=rdacn_5}
N 1300 1370 1300 1390 {lab=rdacn_6}
C {lab_pin.sym} 1300 1390 3 0 {name=l234 sig_type=std_logic lab=rdacn_6}
N 1280 1340 1260 1340 {lab=vss}
C {lab_pin.sym} 1260 1340 0 0 {name=l235 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1345 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1340 0 0 {name=RDACN7
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 1310 1520 1290 {lab=rdacn_6}
C {lab_pin.sym} 1520 1290 1 0 {name=l236 sig_type=std_logic lab=rdacn_6}
N 1520 1370 1520 1390 {lab=rdacn_7}
C {lab_pin.sym} 1520 1390 3 0 {name=l237 sig_type=std_logic lab=rdacn_7}
N 1500 1340 1480 1340 {lab=vss}
C {lab_pin.sym} 1480 1340 0 0 {name=l238 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1565 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 1340 0 0 {name=RDACN8
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 1310 1740 1290 {lab=rdacn_7}
C {lab_pin.sym} 1740 1290 1 0 {name=l239 sig_type=std_logic lab=rdacn_7}
N 1740 1370 1740 1390 {lab=rdacn_8}
C {lab_pin.sym} 1740 1390 3 0 {name=l240 sig_type=std_logic lab=rdacn_8}
N 1720 1340 1700 1340 {lab=vss}
C {lab_pin.sym} 1700 1340 0 0 {name=l241 sig_type=std_logic lab=vss}
T {unit 43.5 k} 1785 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 1340 0 0 {name=RDACN9
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 1310 1960 1290 {lab=rdacn_8}
C {lab_pin.sym} 1960 1290 1 0 {name=l242 sig_type=std_logic lab=rdacn_8}
N 1960 1370 1960 1390 {lab=rdacn_9}
C {lab_pin.sym} 1960 1390 3 0 {name=l243 sig_type=std_logic lab=rdacn_9}
N 1940 1340 1920 1340 {lab=vss}
C {lab_pin.sym} 1920 1340 0 0 {name=l244 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2005 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 1340 0 0 {name=RDACN10
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 1310 2180 1290 {lab=rdacn_9}
C {lab_pin.sym} 2180 1290 1 0 {name=l245 sig_type=std_logic lab=rdacn_9}
N 2180 1370 2180 1390 {lab=sp}
C {lab_pin.sym} 2180 1390 3 0 {name=l246 sig_type=std_logic lab=sp}
N 2160 1340 2140 1340 {lab=vss}
C {lab_pin.sym} 2140 1340 0 0 {name=l247 sig_type=std_logic lab=vss}
T {unit 43.5 k} 2225 1385 0 0 0.15 0.15 {}

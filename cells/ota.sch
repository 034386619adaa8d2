v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  fully differential two-stage Miller OTA} 200 -1240 0 0 0.6 0.6 {}
C {ipin.sym} -100 -1000 0 0 {name=p1 lab=inp}
N -100 -1000 -40 -1000 {lab=inp}
C {lab_pin.sym} -40 -1000 2 0 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -100 -960 0 0 {name=p2 lab=inn}
N -100 -960 -40 -960 {lab=inn}
C {lab_pin.sym} -40 -960 2 0 {name=l2 sig_type=std_logic lab=inn}
C {opin.sym} -100 -920 0 0 {name=p3 lab=outp}
N -100 -920 -40 -920 {lab=outp}
C {lab_pin.sym} -40 -920 2 0 {name=l3 sig_type=std_logic lab=outp}
C {opin.sym} -100 -880 0 0 {name=p4 lab=outn}
N -100 -880 -40 -880 {lab=outn}
C {lab_pin.sym} -40 -880 2 0 {name=l4 sig_type=std_logic lab=outn}
C {ipin.sym} -100 -840 0 0 {name=p5 lab=vcm}
N -100 -840 -40 -840 {lab=vcm}
C {lab_pin.sym} -40 -840 2 0 {name=l5 sig_type=std_logic lab=vcm}
C {iopin.sym} -100 -800 0 0 {name=p6 lab=ib}
N -100 -800 -40 -800 {lab=ib}
C {lab_pin.sym} -40 -800 2 0 {name=l6 sig_type=std_logic lab=ib}
C {ipin.sym} -100 -760 0 0 {name=p7 lab=pd}
N -100 -760 -40 -760 {lab=pd}
C {lab_pin.sym} -40 -760 2 0 {name=l7 sig_type=std_logic lab=pd}
C {iopin.sym} -100 -720 0 0 {name=p8 lab=vdd}
N -100 -720 -40 -720 {lab=vdd}
C {lab_pin.sym} -40 -720 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {iopin.sym} -100 -680 0 0 {name=p9 lab=vss}
N -100 -680 -40 -680 {lab=vss}
C {lab_pin.sym} -40 -680 2 0 {name=l9 sig_type=std_logic lab=vss}
T {bias reference and power-down} 200 -1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MB
L=4
W=12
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
N 220 -1030 240 -1030 {lab=ib}
C {lab_pin.sym} 240 -1030 2 0 {name=l10 sig_type=std_logic lab=ib}
N 180 -1000 160 -1000 {lab=ib}
C {lab_pin.sym} 160 -1000 0 0 {name=l11 sig_type=std_logic lab=ib}
N 220 -970 240 -970 {lab=vss}
C {lab_pin.sym} 240 -970 2 0 {name=l12 sig_type=std_logic lab=vss}
N 220 -1000 240 -1000 {lab=vss}
C {lab_pin.sym} 240 -1000 2 0 {name=l13 sig_type=std_logic lab=vss}
T {L=4: mirror reference, ib diode} 245 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -1000 0 0 {name=MPD1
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
N 440 -1030 460 -1030 {lab=ib}
C {lab_pin.sym} 460 -1030 2 0 {name=l14 sig_type=std_logic lab=ib}
N 400 -1000 380 -1000 {lab=pd}
C {lab_pin.sym} 380 -1000 0 0 {name=l15 sig_type=std_logic lab=pd}
N 440 -970 460 -970 {lab=vss}
C {lab_pin.sym} 460 -970 2 0 {name=l16 sig_type=std_logic lab=vss}
N 440 -1000 460 -1000 {lab=vss}
C {lab_pin.sym} 460 -1000 2 0 {name=l17 sig_type=std_logic lab=vss}
T {pd: mirror gates to vss} 465 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -1000 0 0 {name=MPD2
L=0.5
W=1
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
N 660 -970 680 -970 {lab=cmfb}
C {lab_pin.sym} 680 -970 2 0 {name=l18 sig_type=std_logic lab=cmfb}
N 620 -1000 600 -1000 {lab=pdb}
C {lab_pin.sym} 600 -1000 0 0 {name=l19 sig_type=std_logic lab=pdb}
N 660 -1030 680 -1030 {lab=vdd}
C {lab_pin.sym} 680 -1030 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 660 -1000 680 -1000 {lab=vdd}
C {lab_pin.sym} 680 -1000 2 0 {name=l21 sig_type=std_logic lab=vdd}
T {pd: load gates to vdd, L=0.5 for leakage} 685 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -1000 0 0 {name=MPD3
L=0.5
W=1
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
N 880 -970 900 -970 {lab=cmr}
C {lab_pin.sym} 900 -970 2 0 {name=l22 sig_type=std_logic lab=cmr}
N 840 -1000 820 -1000 {lab=pdb}
C {lab_pin.sym} 820 -1000 0 0 {name=l23 sig_type=std_logic lab=pdb}
N 880 -1030 900 -1030 {lab=vdd}
C {lab_pin.sym} 900 -1030 2 0 {name=l24 sig_type=std_logic lab=vdd}
N 880 -1000 900 -1000 {lab=vdd}
C {lab_pin.sym} 900 -1000 2 0 {name=l25 sig_type=std_logic lab=vdd}
T {pd: load gates to vdd, L=0.5 for leakage} 905 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -1000 0 0 {name=MPD4
L=0.5
W=1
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
N 1100 -970 1120 -970 {lab=o1n}
C {lab_pin.sym} 1120 -970 2 0 {name=l26 sig_type=std_logic lab=o1n}
N 1060 -1000 1040 -1000 {lab=pdb}
C {lab_pin.sym} 1040 -1000 0 0 {name=l27 sig_type=std_logic lab=pdb}
N 1100 -1030 1120 -1030 {lab=vdd}
C {lab_pin.sym} 1120 -1030 2 0 {name=l28 sig_type=std_logic lab=vdd}
N 1100 -1000 1120 -1000 {lab=vdd}
C {lab_pin.sym} 1120 -1000 2 0 {name=l29 sig_type=std_logic lab=vdd}
T {pd: second stage off, L=0.5 for leakage} 1125 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 0 {name=MPD5
L=0.5
W=1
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
N 1320 -970 1340 -970 {lab=o1p}
C {lab_pin.sym} 1340 -970 2 0 {name=l30 sig_type=std_logic lab=o1p}
N 1280 -1000 1260 -1000 {lab=pdb}
C {lab_pin.sym} 1260 -1000 0 0 {name=l31 sig_type=std_logic lab=pdb}
N 1320 -1030 1340 -1030 {lab=vdd}
C {lab_pin.sym} 1340 -1030 2 0 {name=l32 sig_type=std_logic lab=vdd}
N 1320 -1000 1340 -1000 {lab=vdd}
C {lab_pin.sym} 1340 -1000 2 0 {name=l33 sig_type=std_logic lab=vdd}
T {pd: second stage off, L=0.5 for leakage} 1345 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -1000 0 0 {name=MI1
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
N 1540 -1030 1560 -1030 {lab=pdb}
C {lab_pin.sym} 1560 -1030 2 0 {name=l34 sig_type=std_logic lab=pdb}
N 1500 -1000 1480 -1000 {lab=pd}
C {lab_pin.sym} 1480 -1000 0 0 {name=l35 sig_type=std_logic lab=pd}
N 1540 -970 1560 -970 {lab=vss}
C {lab_pin.sym} 1560 -970 2 0 {name=l36 sig_type=std_logic lab=vss}
N 1540 -1000 1560 -1000 {lab=vss}
C {lab_pin.sym} 1560 -1000 2 0 {name=l37 sig_type=std_logic lab=vss}
T {local pd inverter} 1565 -955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -1000 0 0 {name=MI2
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
N 1760 -970 1780 -970 {lab=pdb}
C {lab_pin.sym} 1780 -970 2 0 {name=l38 sig_type=std_logic lab=pdb}
N 1720 -1000 1700 -1000 {lab=pd}
C {lab_pin.sym} 1700 -1000 0 0 {name=l39 sig_type=std_logic lab=pd}
N 1760 -1030 1780 -1030 {lab=vdd}
C {lab_pin.sym} 1780 -1030 2 0 {name=l40 sig_type=std_logic lab=vdd}
N 1760 -1000 1780 -1000 {lab=vdd}
C {lab_pin.sym} 1780 -1000 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {L=0.5: leakage at ff, 125 C} 1785 -955 0 0 0.15 0.15 {}
T {input stage} 200 -810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -740 0 0 {name=MT
L=4
W=12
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
N 220 -770 240 -770 {lab=tail}
C {lab_pin.sym} 240 -770 2 0 {name=l42 sig_type=std_logic lab=tail}
N 180 -740 160 -740 {lab=ib}
C {lab_pin.sym} 160 -740 0 0 {name=l43 sig_type=std_logic lab=ib}
N 220 -710 240 -710 {lab=vss}
C {lab_pin.sym} 240 -710 2 0 {name=l44 sig_type=std_logic lab=vss}
N 220 -740 240 -740 {lab=vss}
C {lab_pin.sym} 240 -740 2 0 {name=l45 sig_type=std_logic lab=vss}
T {tail 1:1, L=4 for output resistance} 245 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -740 0 0 {name=M1
L=4
W=60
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
N 440 -770 460 -770 {lab=o1n}
C {lab_pin.sym} 460 -770 2 0 {name=l46 sig_type=std_logic lab=o1n}
N 400 -740 380 -740 {lab=inp}
C {lab_pin.sym} 380 -740 0 0 {name=l47 sig_type=std_logic lab=inp}
N 440 -710 460 -710 {lab=tail}
C {lab_pin.sym} 460 -710 2 0 {name=l48 sig_type=std_logic lab=tail}
N 440 -740 460 -740 {lab=vss}
C {lab_pin.sym} 460 -740 2 0 {name=l49 sig_type=std_logic lab=vss}
T {W=60 L=4: flicker noise, LVT for headroom} 465 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -740 0 0 {name=M2
L=4
W=60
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
N 660 -770 680 -770 {lab=o1p}
C {lab_pin.sym} 680 -770 2 0 {name=l50 sig_type=std_logic lab=o1p}
N 620 -740 600 -740 {lab=inn}
C {lab_pin.sym} 600 -740 0 0 {name=l51 sig_type=std_logic lab=inn}
N 660 -710 680 -710 {lab=tail}
C {lab_pin.sym} 680 -710 2 0 {name=l52 sig_type=std_logic lab=tail}
N 660 -740 680 -740 {lab=vss}
C {lab_pin.sym} 680 -740 2 0 {name=l53 sig_type=std_logic lab=vss}
T {W=60 L=4: flicker noise, LVT for headroom} 685 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -740 0 0 {name=M3
L=4
W=32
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
N 880 -710 900 -710 {lab=o1n}
C {lab_pin.sym} 900 -710 2 0 {name=l54 sig_type=std_logic lab=o1n}
N 840 -740 820 -740 {lab=cmfb}
C {lab_pin.sym} 820 -740 0 0 {name=l55 sig_type=std_logic lab=cmfb}
N 880 -770 900 -770 {lab=s3}
C {lab_pin.sym} 900 -770 2 0 {name=l56 sig_type=std_logic lab=s3}
N 880 -740 900 -740 {lab=vdd}
C {lab_pin.sym} 900 -740 2 0 {name=l57 sig_type=std_logic lab=vdd}
T {L=4: low gm, load noise} 905 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -740 0 0 {name=M4
L=4
W=32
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
N 1100 -710 1120 -710 {lab=o1p}
C {lab_pin.sym} 1120 -710 2 0 {name=l58 sig_type=std_logic lab=o1p}
N 1060 -740 1040 -740 {lab=cmfb}
C {lab_pin.sym} 1040 -740 0 0 {name=l59 sig_type=std_logic lab=cmfb}
N 1100 -770 1120 -770 {lab=s4}
C {lab_pin.sym} 1120 -770 2 0 {name=l60 sig_type=std_logic lab=s4}
N 1100 -740 1120 -740 {lab=vdd}
C {lab_pin.sym} 1120 -740 2 0 {name=l61 sig_type=std_logic lab=vdd}
T {L=4: low gm, load noise} 1125 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -740 0 0 {name=RD3
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 -770 1300 -790 {lab=vdd}
C {lab_pin.sym} 1300 -790 1 0 {name=l62 sig_type=std_logic lab=vdd}
N 1300 -710 1300 -690 {lab=s3}
C {lab_pin.sym} 1300 -690 3 0 {name=l63 sig_type=std_logic lab=s3}
N 1280 -740 1260 -740 {lab=vss}
C {lab_pin.sym} 1260 -740 0 0 {name=l64 sig_type=std_logic lab=vss}
T {degeneration: load current set by resistor match, for supply rejection} 1345 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -740 0 0 {name=RD4
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 -770 1520 -790 {lab=vdd}
C {lab_pin.sym} 1520 -790 1 0 {name=l65 sig_type=std_logic lab=vdd}
N 1520 -710 1520 -690 {lab=s4}
C {lab_pin.sym} 1520 -690 3 0 {name=l66 sig_type=std_logic lab=s4}
N 1500 -740 1480 -740 {lab=vss}
C {lab_pin.sym} 1480 -740 0 0 {name=l67 sig_type=std_logic lab=vss}
T {degeneration: load current set by resistor match, for supply rejection} 1565 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -740 0 0 {name=RD11
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 -770 1740 -790 {lab=vdd}
C {lab_pin.sym} 1740 -790 1 0 {name=l68 sig_type=std_logic lab=vdd}
N 1740 -710 1740 -690 {lab=s11}
C {lab_pin.sym} 1740 -690 3 0 {name=l69 sig_type=std_logic lab=s11}
N 1720 -740 1700 -740 {lab=vss}
C {lab_pin.sym} 1700 -740 0 0 {name=l70 sig_type=std_logic lab=vss}
T {degeneration: load current set by resistor match, for supply rejection} 1785 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 -740 0 0 {name=RD12
W=2
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 -770 1960 -790 {lab=vdd}
C {lab_pin.sym} 1960 -790 1 0 {name=l71 sig_type=std_logic lab=vdd}
N 1960 -710 1960 -690 {lab=s12}
C {lab_pin.sym} 1960 -690 3 0 {name=l72 sig_type=std_logic lab=s12}
N 1940 -740 1920 -740 {lab=vss}
C {lab_pin.sym} 1920 -740 0 0 {name=l73 sig_type=std_logic lab=vss}
T {degeneration: load current set by resistor match, for supply rejection} 2005 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -740 0 0 {name=MBLP
L=8
W=2.4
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
N 2200 -770 2220 -770 {lab=o1n}
C {lab_pin.sym} 2220 -770 2 0 {name=l74 sig_type=std_logic lab=o1n}
N 2160 -740 2140 -740 {lab=ib}
C {lab_pin.sym} 2140 -740 0 0 {name=l75 sig_type=std_logic lab=ib}
N 2200 -710 2220 -710 {lab=vss}
C {lab_pin.sym} 2220 -710 2 0 {name=l76 sig_type=std_logic lab=vss}
N 2200 -740 2220 -740 {lab=vss}
C {lab_pin.sym} 2220 -740 2 0 {name=l77 sig_type=std_logic lab=vss}
T {start-up bleeder: holds M5 on while the pair is off} 2225 -695 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=MBLN
L=8
W=2.4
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
N 220 -510 240 -510 {lab=o1p}
C {lab_pin.sym} 240 -510 2 0 {name=l78 sig_type=std_logic lab=o1p}
N 180 -480 160 -480 {lab=ib}
C {lab_pin.sym} 160 -480 0 0 {name=l79 sig_type=std_logic lab=ib}
N 220 -450 240 -450 {lab=vss}
C {lab_pin.sym} 240 -450 2 0 {name=l80 sig_type=std_logic lab=vss}
N 220 -480 240 -480 {lab=vss}
C {lab_pin.sym} 240 -480 2 0 {name=l81 sig_type=std_logic lab=vss}
T {start-up bleeder: holds M6 on while the pair is off} 245 -435 0 0 0.15 0.15 {}
T {output stage and compensation} 200 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -220 0 0 {name=M5
L=1
W=6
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
N 220 -190 240 -190 {lab=outp}
C {lab_pin.sym} 240 -190 2 0 {name=l82 sig_type=std_logic lab=outp}
N 180 -220 160 -220 {lab=o1n}
C {lab_pin.sym} 160 -220 0 0 {name=l83 sig_type=std_logic lab=o1n}
N 220 -250 240 -250 {lab=vdd}
C {lab_pin.sym} 240 -250 2 0 {name=l84 sig_type=std_logic lab=vdd}
N 220 -220 240 -220 {lab=vdd}
C {lab_pin.sym} 240 -220 2 0 {name=l85 sig_type=std_logic lab=vdd}
T {gm sets second pole} 245 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -220 0 0 {name=M6
L=1
W=6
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
N 440 -190 460 -190 {lab=outn}
C {lab_pin.sym} 460 -190 2 0 {name=l86 sig_type=std_logic lab=outn}
N 400 -220 380 -220 {lab=o1p}
C {lab_pin.sym} 380 -220 0 0 {name=l87 sig_type=std_logic lab=o1p}
N 440 -250 460 -250 {lab=vdd}
C {lab_pin.sym} 460 -250 2 0 {name=l88 sig_type=std_logic lab=vdd}
N 440 -220 460 -220 {lab=vdd}
C {lab_pin.sym} 460 -220 2 0 {name=l89 sig_type=std_logic lab=vdd}
T {gm sets second pole} 465 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -220 0 0 {name=M7
L=4
W=12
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
N 660 -250 680 -250 {lab=outp}
C {lab_pin.sym} 680 -250 2 0 {name=l90 sig_type=std_logic lab=outp}
N 620 -220 600 -220 {lab=ib}
C {lab_pin.sym} 600 -220 0 0 {name=l91 sig_type=std_logic lab=ib}
N 660 -190 680 -190 {lab=vss}
C {lab_pin.sym} 680 -190 2 0 {name=l92 sig_type=std_logic lab=vss}
N 660 -220 680 -220 {lab=vss}
C {lab_pin.sym} 680 -220 2 0 {name=l93 sig_type=std_logic lab=vss}
T {sink 1:1} 685 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -220 0 0 {name=M8
L=4
W=12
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
N 880 -250 900 -250 {lab=outn}
C {lab_pin.sym} 900 -250 2 0 {name=l94 sig_type=std_logic lab=outn}
N 840 -220 820 -220 {lab=ib}
C {lab_pin.sym} 820 -220 0 0 {name=l95 sig_type=std_logic lab=ib}
N 880 -190 900 -190 {lab=vss}
C {lab_pin.sym} 900 -190 2 0 {name=l96 sig_type=std_logic lab=vss}
N 880 -220 900 -220 {lab=vss}
C {lab_pin.sym} 900 -220 2 0 {name=l97 sig_type=std_logic lab=vss}
T {sink 1:1} 905 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -220 0 0 {name=CCP model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
N 1080 -250 1080 -270 {lab=zp}
C {lab_pin.sym} 1080 -270 1 0 {name=l98 sig_type=std_logic lab=zp}
N 1080 -190 1080 -170 {lab=outp}
C {lab_pin.sym} 1080 -170 3 0 {name=l99 sig_type=std_logic lab=outp}
T {Miller cap, bottom plate on output} 1125 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -220 0 0 {name=CCN model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
N 1300 -250 1300 -270 {lab=zn}
C {lab_pin.sym} 1300 -270 1 0 {name=l100 sig_type=std_logic lab=zn}
N 1300 -190 1300 -170 {lab=outn}
C {lab_pin.sym} 1300 -170 3 0 {name=l101 sig_type=std_logic lab=outn}
T {Miller cap, bottom plate on output} 1345 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 -220 0 0 {name=RZP
W=1
L=90
model=res_high_po
spiceprefix=X
mult=1}
N 1520 -250 1520 -270 {lab=zp}
C {lab_pin.sym} 1520 -270 1 0 {name=l102 sig_type=std_logic lab=zp}
N 1520 -190 1520 -170 {lab=o1n}
C {lab_pin.sym} 1520 -170 3 0 {name=l103 sig_type=std_logic lab=o1n}
N 1500 -220 1480 -220 {lab=vss}
C {lab_pin.sym} 1480 -220 0 0 {name=l104 sig_type=std_logic lab=vss}
T {Rz about 2/gm5: zero in the left half plane} 1565 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 -220 0 0 {name=RZN
W=1
L=90
model=res_high_po
spiceprefix=X
mult=1}
N 1740 -250 1740 -270 {lab=zn}
C {lab_pin.sym} 1740 -270 1 0 {name=l105 sig_type=std_logic lab=zn}
N 1740 -190 1740 -170 {lab=o1p}
C {lab_pin.sym} 1740 -170 3 0 {name=l106 sig_type=std_logic lab=o1p}
N 1720 -220 1700 -220 {lab=vss}
C {lab_pin.sym} 1700 -220 0 0 {name=l107 sig_type=std_logic lab=vss}
T {Rz about 2/gm5: zero in the left half plane} 1785 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -220 0 0 {name=CLP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1960 -250 1960 -270 {lab=outp}
C {lab_pin.sym} 1960 -270 1 0 {name=l108 sig_type=std_logic lab=outp}
N 1960 -190 1960 -170 {lab=vss}
C {lab_pin.sym} 1960 -170 3 0 {name=l109 sig_type=std_logic lab=vss}
T {output load, moves the output-stage loop below the Rz Co1 pole} 2005 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -220 0 0 {name=CLN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2180 -250 2180 -270 {lab=outn}
C {lab_pin.sym} 2180 -270 1 0 {name=l110 sig_type=std_logic lab=outn}
N 2180 -190 2180 -170 {lab=vss}
C {lab_pin.sym} 2180 -170 3 0 {name=l111 sig_type=std_logic lab=vss}
T {output load, moves the output-stage loop below the Rz Co1 pole} 2225 -175 0 0 0.15 0.15 {}
T {common-mode sense} 200 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 40 0 0 {name=RSP1
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 10 200 -10 {lab=outp}
C {lab_pin.sym} 200 -10 1 0 {name=l112 sig_type=std_logic lab=outp}
N 200 70 200 90 {lab=rsp_1}
C {lab_pin.sym} 200 90 3 0 {name=l113 sig_type=std_logic lab=rsp_1}
N 180 40 160 40 {lab=vss}
C {lab_pin.sym} 160 40 0 0 {name=l114 sig_type=std_logic lab=vss}
T {sense unit} 245 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 40 0 0 {name=RSP2
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 10 420 -10 {lab=rsp_1}
C {lab_pin.sym} 420 -10 1 0 {name=l115 sig_type=std_logic lab=rsp_1}
N 420 70 420 90 {lab=rsp_2}
C {lab_pin.sym} 420 90 3 0 {name=l116 sig_type=std_logic lab=rsp_2}
N 400 40 380 40 {lab=vss}
C {lab_pin.sym} 380 40 0 0 {name=l117 sig_type=std_logic lab=vss}
T {sense unit} 465 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 40 0 0 {name=RSP3
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 10 640 -10 {lab=rsp_2}
C {lab_pin.sym} 640 -10 1 0 {name=l118 sig_type=std_logic lab=rsp_2}
N 640 70 640 90 {lab=rsp_3}
C {lab_pin.sym} 640 90 3 0 {name=l119 sig_type=std_logic lab=rsp_3}
N 620 40 600 40 {lab=vss}
C {lab_pin.sym} 600 40 0 0 {name=l120 sig_type=std_logic lab=vss}
T {sense unit} 685 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 40 0 0 {name=RSP4
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 10 860 -10 {lab=rsp_3}
C {lab_pin.sym} 860 -10 1 0 {name=l121 sig_type=std_logic lab=rsp_3}
N 860 70 860 90 {lab=rsp_4}
C {lab_pin.sym} 860 90 3 0 {name=l122 sig_type=std_logic lab=rsp_4}
N 840 40 820 40 {lab=vss}
C {lab_pin.sym} 820 40 0 0 {name=l123 sig_type=std_logic lab=vss}
T {sense unit} 905 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 40 0 0 {name=RSP5
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 10 1080 -10 {lab=rsp_4}
C {lab_pin.sym} 1080 -10 1 0 {name=l124 sig_type=std_logic lab=rsp_4}
N 1080 70 1080 90 {lab=rsp_5}
C {lab_pin.sym} 1080 90 3 0 {name=l125 sig_type=std_logic lab=rsp_5}
N 1060 40 1040 40 {lab=vss}
C {lab_pin.sym} 1040 40 0 0 {name=l126 sig_type=std_logic lab=vss}
T {sense unit} 1125 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 40 0 0 {name=RSP6
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 10 1300 -10 {lab=rsp_5}
C {lab_pin.sym} 1300 -10 1 0 {name=l127 sig_type=std_logic lab=rsp_5}
N 1300 70 1300 90 {lab=rsp_6}
C {lab_pin.sym} 1300 90 3 0 {name=l128 sig_type=std_logic lab=rsp_6}
N 1280 40 1260 40 {lab=vss}
C {lab_pin.sym} 1260 40 0 0 {name=l129 sig_type=std_logic lab=vss}
T {sense unit} 1345 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 40 0 0 {name=RSP7
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 10 1520 -10 {lab=rsp_6}
C {lab_pin.sym} 1520 -10 1 0 {name=l130 sig_type=std_logic lab=rsp_6}
N 1520 70 1520 90 {lab=rsp_7}
C {lab_pin.sym} 1520 90 3 0 {name=l131 sig_type=std_logic lab=rsp_7}
N 1500 40 1480 40 {lab=vss}
C {lab_pin.sym} 1480 40 0 0 {name=l132 sig_type=std_logic lab=vss}
T {sense unit} 1565 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 40 0 0 {name=RSP8
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 10 1740 -10 {lab=rsp_7}
C {lab_pin.sym} 1740 -10 1 0 {name=l133 sig_type=std_logic lab=rsp_7}
N 1740 70 1740 90 {lab=rsp_8}
C {lab_pin.sym} 1740 90 3 0 {name=l134 sig_type=std_logic lab=rsp_8}
N 1720 40 1700 40 {lab=vss}
C {lab_pin.sym} 1700 40 0 0 {name=l135 sig_type=std_logic lab=vss}
T {sense unit} 1785 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 40 0 0 {name=RSP9
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 10 1960 -10 {lab=rsp_8}
C {lab_pin.sym} 1960 -10 1 0 {name=l136 sig_type=std_logic lab=rsp_8}
N 1960 70 1960 90 {lab=rsp_9}
C {lab_pin.sym} 1960 90 3 0 {name=l137 sig_type=std_logic lab=rsp_9}
N 1940 40 1920 40 {lab=vss}
C {lab_pin.sym} 1920 40 0 0 {name=l138 sig_type=std_logic lab=vss}
T {sense unit} 2005 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 40 0 0 {name=RSP10
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 10 2180 -10 {lab=rsp_9}
C {lab_pin.sym} 2180 -10 1 0 {name=l139 sig_type=std_logic lab=rsp_9}
N 2180 70 2180 90 {lab=rsp_10}
C {lab_pin.sym} 2180 90 3 0 {name=l140 sig_type=std_logic lab=rsp_10}
N 2160 40 2140 40 {lab=vss}
C {lab_pin.sym} 2140 40 0 0 {name=l141 sig_type=std_logic lab=vss}
T {sense unit} 2225 85 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RSP11
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 270 200 250 {lab=rsp_10}
C {lab_pin.sym} 200 250 1 0 {name=l142 sig_type=std_logic lab=rsp_10}
N 200 330 200 350 {lab=rsp_11}
C {lab_pin.sym} 200 350 3 0 {name=l143 sig_type=std_logic lab=rsp_11}
N 180 300 160 300 {lab=vss}
C {lab_pin.sym} 160 300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {sense unit} 245 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RSP12
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 270 420 250 {lab=rsp_11}
C {lab_pin.sym} 420 250 1 0 {name=l145 sig_type=std_logic lab=rsp_11}
N 420 330 420 350 {lab=rsp_12}
C {lab_pin.sym} 420 350 3 0 {name=l146 sig_type=std_logic lab=rsp_12}
N 400 300 380 300 {lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l147 sig_type=std_logic lab=vss}
T {sense unit} 465 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 300 0 0 {name=RSP13
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 270 640 250 {lab=rsp_12}
C {lab_pin.sym} 640 250 1 0 {name=l148 sig_type=std_logic lab=rsp_12}
N 640 330 640 350 {lab=rsp_13}
C {lab_pin.sym} 640 350 3 0 {name=l149 sig_type=std_logic lab=rsp_13}
N 620 300 600 300 {lab=vss}
C {lab_pin.sym} 600 300 0 0 {name=l150 sig_type=std_logic lab=vss}
T {sense unit} 685 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 300 0 0 {name=RSP14
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 270 860 250 {lab=rsp_13}
C {lab_pin.sym} 860 250 1 0 {name=l151 sig_type=std_logic lab=rsp_13}
N 860 330 860 350 {lab=rsp_14}
C {lab_pin.sym} 860 350 3 0 {name=l152 sig_type=std_logic lab=rsp_14}
N 840 300 820 300 {lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l153 sig_type=std_logic lab=vss}
T {sense unit} 905 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 300 0 0 {name=RSP15
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 270 1080 250 {lab=rsp_14}
C {lab_pin.sym} 1080 250 1 0 {name=l154 sig_type=std_logic lab=rsp_14}
N 1080 330 1080 350 {lab=rsp_15}
C {lab_pin.sym} 1080 350 3 0 {name=l155 sig_type=std_logic lab=rsp_15}
N 1060 300 1040 300 {lab=vss}
C {lab_pin.sym} 1040 300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {sense unit} 1125 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 300 0 0 {name=RSP16
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 270 1300 250 {lab=rsp_15}
C {lab_pin.sym} 1300 250 1 0 {name=l157 sig_type=std_logic lab=rsp_15}
N 1300 330 1300 350 {lab=rsp_16}
C {lab_pin.sym} 1300 350 3 0 {name=l158 sig_type=std_logic lab=rsp_16}
N 1280 300 1260 300 {lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l159 sig_type=std_logic lab=vss}
T {sense unit} 1345 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 300 0 0 {name=RSP17
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 270 1520 250 {lab=rsp_16}
C {lab_pin.sym} 1520 250 1 0 {name=l160 sig_type=std_logic lab=rsp_16}
N 1520 330 1520 350 {lab=rsp_17}
C {lab_pin.sym} 1520 350 3 0 {name=l161 sig_type=std_logic lab=rsp_17}
N 1500 300 1480 300 {lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l162 sig_type=std_logic lab=vss}
T {sense unit} 1565 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 300 0 0 {name=RSP18
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 270 1740 250 {lab=rsp_17}
C {lab_pin.sym} 1740 250 1 0 {name=l163 sig_type=std_logic lab=rsp_17}
N 1740 330 1740 350 {lab=rsp_18}
C {lab_pin.sym} 1740 350 3 0 {name=l164 sig_type=std_logic lab=rsp_18}
N 1720 300 1700 300 {lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l165 sig_type=std_logic lab=vss}
T {sense unit} 1785 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 300 0 0 {name=RSP19
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 270 1960 250 {lab=rsp_18}
C {lab_pin.sym} 1960 250 1 0 {name=l166 sig_type=std_logic lab=rsp_18}
N 1960 330 1960 350 {lab=rsp_19}
C {lab_pin.sym} 1960 350 3 0 {name=l167 sig_type=std_logic lab=rsp_19}
N 1940 300 1920 300 {lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l168 sig_type=std_logic lab=vss}
T {sense unit} 2005 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 300 0 0 {name=RSP20
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 270 2180 250 {lab=rsp_19}
C {lab_pin.sym} 2180 250 1 0 {name=l169 sig_type=std_logic lab=rsp_19}
N 2180 330 2180 350 {lab=rsp_20}
C {lab_pin.sym} 2180 350 3 0 {name=l170 sig_type=std_logic lab=rsp_20}
N 2160 300 2140 300 {lab=vss}
C {lab_pin.sym} 2140 300 0 0 {name=l171 sig_type=std_logic lab=vss}
T {sense unit} 2225 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 560 0 0 {name=RSP21
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 530 200 510 {lab=rsp_20}
C {lab_pin.sym} 200 510 1 0 {name=l172 sig_type=std_logic lab=rsp_20}
N 200 590 200 610 {lab=rsp_21}
C {lab_pin.sym} 200 610 3 0 {name=l173 sig_type=std_logic lab=rsp_21}
N 180 560 160 560 {lab=vss}
C {lab_pin.sym} 160 560 0 0 {name=l174 sig_type=std_logic lab=vss}
T {sense unit} 245 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 560 0 0 {name=RSP22
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 530 420 510 {lab=rsp_21}
C {lab_pin.sym} 420 510 1 0 {name=l175 sig_type=std_logic lab=rsp_21}
N 420 590 420 610 {lab=rsp_22}
C {lab_pin.sym} 420 610 3 0 {name=l176 sig_type=std_logic lab=rsp_22}
N 400 560 380 560 {lab=vss}
C {lab_pin.sym} 380 560 0 0 {name=l177 sig_type=std_logic lab=vss}
T {sense unit} 465 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 560 0 0 {name=RSP23
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 530 640 510 {lab=rsp_22}
C {lab_pin.sym} 640 510 1 0 {name=l178 sig_type=std_logic lab=rsp_22}
N 640 590 640 610 {lab=cms}
C {lab_pin.sym} 640 610 3 0 {name=l179 sig_type=std_logic lab=cms}
N 620 560 600 560 {lab=vss}
C {lab_pin.sym} 600 560 0 0 {name=l180 sig_type=std_logic lab=vss}
T {sense unit} 685 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 560 0 0 {name=CSP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 860 530 860 510 {lab=cms}
C {lab_pin.sym} 860 510 1 0 {name=l181 sig_type=std_logic lab=cms}
N 860 590 860 610 {lab=outp}
C {lab_pin.sym} 860 610 3 0 {name=l182 sig_type=std_logic lab=outp}
T {CM loop zero} 905 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 560 0 0 {name=RSN1
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 530 1080 510 {lab=outn}
C {lab_pin.sym} 1080 510 1 0 {name=l183 sig_type=std_logic lab=outn}
N 1080 590 1080 610 {lab=rsn_1}
C {lab_pin.sym} 1080 610 3 0 {name=l184 sig_type=std_logic lab=rsn_1}
N 1060 560 1040 560 {lab=vss}
C {lab_pin.sym} 1040 560 0 0 {name=l185 sig_type=std_logic lab=vss}
T {sense unit} 1125 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 560 0 0 {name=RSN2
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 530 1300 510 {lab=rsn_1}
C {lab_pin.sym} 1300 510 1 0 {name=l186 sig_type=std_logic lab=rsn_1}
N 1300 590 1300 610 {lab=rsn_2}
C {lab_pin.sym} 1300 610 3 0 {name=l187 sig_type=std_logic lab=rsn_2}
N 1280 560 1260 560 {lab=vss}
C {lab_pin.sym} 1260 560 0 0 {name=l188 sig_type=std_logic lab=vss}
T {sense unit} 1345 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 560 0 0 {name=RSN3
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 530 1520 510 {lab=rsn_2}
C {lab_pin.sym} 1520 510 1 0 {name=l189 sig_type=std_logic lab=rsn_2}
N 1520 590 1520 610 {lab=rsn_3}
C {lab_pin.sym} 1520 610 3 0 {name=l190 sig_type=std_logic lab=rsn_3}
N 1500 560 1480 560 {lab=vss}
C {lab_pin.sym} 1480 560 0 0 {name=l191 sig_type=std_logic lab=vss}
T {sense unit} 1565 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 560 0 0 {name=RSN4
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 530 1740 510 {lab=rsn_3}
C {lab_pin.sym} 1740 510 1 0 {name=l192 sig_type=std_logic lab=rsn_3}
N 1740 590 1740 610 {lab=rsn_4}
C {lab_pin.sym} 1740 610 3 0 {name=l193 sig_type=std_logic lab=rsn_4}
N 1720 560 1700 560 {lab=vss}
C {lab_pin.sym} 1700 560 0 0 {name=l194 sig_type=std_logic lab=vss}
T {sense unit} 1785 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 560 0 0 {name=RSN5
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 530 1960 510 {lab=rsn_4}
C {lab_pin.sym} 1960 510 1 0 {name=l195 sig_type=std_logic lab=rsn_4}
N 1960 590 1960 610 {lab=rsn_5}
C {lab_pin.sym} 1960 610 3 0 {name=l196 sig_type=std_logic lab=rsn_5}
N 1940 560 1920 560 {lab=vss}
C {lab_pin.sym} 1920 560 0 0 {name=l197 sig_type=std_logic lab=vss}
T {sense unit} 2005 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 560 0 0 {name=RSN6
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 530 2180 510 {lab=rsn_5}
C {lab_pin.sym} 2180 510 1 0 {name=l198 sig_type=std_logic lab=rsn_5}
N 2180 590 2180 610 {lab=rsn_6}
C {lab_pin.sym} 2180 610 3 0 {name=l199 sig_type=std_logic lab=rsn_6}
N 2160 560 2140 560 {lab=vss}
C {lab_pin.sym} 2140 560 0 0 {name=l200 sig_type=std_logic lab=vss}
T {sense unit} 2225 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=RSN7
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 790 200 770 {lab=rsn_6}
C {lab_pin.sym} 200 770 1 0 {name=l201 sig_type=std_logic lab=rsn_6}
N 200 850 200 870 {lab=rsn_7}
C {lab_pin.sym} 200 870 3 0 {name=l202 sig_type=std_logic lab=rsn_7}
N 180 820 160 820 {lab=vss}
C {lab_pin.sym} 160 820 0 0 {name=l203 sig_type=std_logic lab=vss}
T {sense unit} 245 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 820 0 0 {name=RSN8
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 790 420 770 {lab=rsn_7}
C {lab_pin.sym} 420 770 1 0 {name=l204 sig_type=std_logic lab=rsn_7}
N 420 850 420 870 {lab=rsn_8}
C {lab_pin.sym} 420 870 3 0 {name=l205 sig_type=std_logic lab=rsn_8}
N 400 820 380 820 {lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l206 sig_type=std_logic lab=vss}
T {sense unit} 465 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 820 0 0 {name=RSN9
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 790 640 770 {lab=rsn_8}
C {lab_pin.sym} 640 770 1 0 {name=l207 sig_type=std_logic lab=rsn_8}
N 640 850 640 870 {lab=rsn_9}
C {lab_pin.sym} 640 870 3 0 {name=l208 sig_type=std_logic lab=rsn_9}
N 620 820 600 820 {lab=vss}
C {lab_pin.sym} 600 820 0 0 {name=l209 sig_type=std_logic lab=vss}
T {sense unit} 685 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 820 0 0 {name=RSN10
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 790 860 770 {lab=rsn_9}
C {lab_pin.sym} 860 770 1 0 {name=l210 sig_type=std_logic lab=rsn_9}
N 860 850 860 870 {lab=rsn_10}
C {lab_pin.sym} 860 870 3 0 {name=l211 sig_type=std_logic lab=rsn_10}
N 840 820 820 820 {lab=vss}
C {lab_pin.sym} 820 820 0 0 {name=l212 sig_type=std_logic lab=vss}
T {sense unit} 905 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 820 0 0 {name=RSN11
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 790 1080 770 {lab=rsn_10}
C {lab_pin.sym} 1080 770 1 0 {name=l213 sig_type=std_logic lab=rsn_10}
N 1080 850 1080 870 {lab=rsn_11}
C {lab_pin.sym} 1080 870 3 0 {name=l214 sig_type=std_logic lab=rsn_11}
N 1060 820 1040 820 {lab=vss}
C {lab_pin.sym} 1040 820 0 0 {name=l215 sig_type=std_logic lab=vss}
T {sense unit} 1125 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 820 0 0 {name=RSN12
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 790 1300 770 {lab=rsn_11}
C {lab_pin.sym} 1300 770 1 0 {name=l216 sig_type=std_logic lab=rsn_11}
N 1300 850 1300 870 {lab=rsn_12}
C {lab_pin.sym} 1300 870 3 0 {name=l217 sig_type=std_logic lab=rsn_12}
N 1280 820 1260 820 {lab=vss}
C {lab_pin.sym} 1260 820 0 0 {name=l218 sig_type=std_logic lab=vss}
T {sense unit} 1345 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 820 0 0 {name=RSN13
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 790 1520 770 {lab=rsn_12}
C {lab_pin.sym} 1520 770 1 0 {name=l219 sig_type=std_logic lab=rsn_12}
N 1520 850 1520 870 {lab=rsn_13}
C {lab_pin.sym} 1520 870 3 0 {name=l220 sig_type=std_logic lab=rsn_13}
N 1500 820 1480 820 {lab=vss}
C {lab_pin.sym} 1480 820 0 0 {name=l221 sig_type=std_logic lab=vss}
T {sense unit} 1565 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1740 820 0 0 {name=RSN14
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1740 790 1740 770 {lab=rsn_13}
C {lab_pin.sym} 1740 770 1 0 {name=l222 sig_type=std_logic lab=rsn_13}
N 1740 850 1740 870 {lab=rsn_14}
C {lab_pin.sym} 1740 870 3 0 {name=l223 sig_type=std_logic lab=rsn_14}
N 1720 820 1700 820 {lab=vss}
C {lab_pin.sym} 1700 820 0 0 {name=l224 sig_type=std_logic lab=vss}
T {sense unit} 1785 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1960 820 0 0 {name=RSN15
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1960 790 1960 770 {lab=rsn_14}
C {lab_pin.sym} 1960 770 1 0 {name=l225 sig_type=std_logic lab=rsn_14}
N 1960 850 1960 870 {lab=rsn_15}
C {lab_pin.sym} 1960 870 3 0 {name=l226 sig_type=std_logic lab=rsn_15}
N 1940 820 1920 820 {lab=vss}
C {lab_pin.sym} 1920 820 0 0 {name=l227 sig_type=std_logic lab=vss}
T {sense unit} 2005 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2180 820 0 0 {name=RSN16
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 2180 790 2180 770 {lab=rsn_15}
C {lab_pin.sym} 2180 770 1 0 {name=l228 sig_type=std_logic lab=rsn_15}
N 2180 850 2180 870 {lab=rsn_16}
C {lab_pin.sym} 2180 870 3 0 {name=l229 sig_type=std_logic lab=rsn_16}
N 2160 820 2140 820 {lab=vss}
C {lab_pin.sym} 2140 820 0 0 {name=l230 sig_type=std_logic lab=vss}
T {sense unit} 2225 865 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1080 0 0 {name=RSN17
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 200 1050 200 1030 {lab=rsn_16}
C {lab_pin.sym} 200 1030 1 0 {name=l231 sig_type=std_logic lab=rsn_16}
N 200 1110 200 1130 {lab=rsn_17}
C {lab_pin.sym} 200 1130 3 0 {name=l232 sig_type=std_logic lab=rsn_17}
N 180 1080 160 1080 {lab=vss}
C {lab_pin.sym} 160 1080 0 0 {name=l233 sig_type=std_logic lab=vss}
T {sense unit} 245 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 1080 0 0 {name=RSN18
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 420 1050 420 1030 {lab=rsn_17}
C {lab_pin.sym} 420 1030 1 0 {name=l234 sig_type=std_logic lab=rsn_17}
N 420 1110 420 1130 {lab=rsn_18}
C {lab_pin.sym} 420 1130 3 0 {name=l235 sig_type=std_logic lab=rsn_18}
N 400 1080 380 1080 {lab=vss}
C {lab_pin.sym} 380 1080 0 0 {name=l236 sig_type=std_logic lab=vss}
T {sense unit} 465 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1080 0 0 {name=RSN19
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 640 1050 640 1030 {lab=rsn_18}
C {lab_pin.sym} 640 1030 1 0 {name=l237 sig_type=std_logic lab=rsn_18}
N 640 1110 640 1130 {lab=rsn_19}
C {lab_pin.sym} 640 1130 3 0 {name=l238 sig_type=std_logic lab=rsn_19}
N 620 1080 600 1080 {lab=vss}
C {lab_pin.sym} 600 1080 0 0 {name=l239 sig_type=std_logic lab=vss}
T {sense unit} 685 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 860 1080 0 0 {name=RSN20
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 860 1050 860 1030 {lab=rsn_19}
C {lab_pin.sym} 860 1030 1 0 {name=l240 sig_type=std_logic lab=rsn_19}
N 860 1110 860 1130 {lab=rsn_20}
C {lab_pin.sym} 860 1130 3 0 {name=l241 sig_type=std_logic lab=rsn_20}
N 840 1080 820 1080 {lab=vss}
C {lab_pin.sym} 820 1080 0 0 {name=l242 sig_type=std_logic lab=vss}
T {sense unit} 905 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1080 0 0 {name=RSN21
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1080 1050 1080 1030 {lab=rsn_20}
C {lab_pin.sym} 1080 1030 1 0 {name=l243 sig_type=std_logic lab=rsn_20}
N 1080 1110 1080 1130 {lab=rsn_21}
C {lab_pin.sym} 1080 1130 3 0 {name=l244 sig_type=std_logic lab=rsn_21}
N 1060 1080 1040 1080 {lab=vss}
C {lab_pin.sym} 1040 1080 0 0 {name=l245 sig_type=std_logic lab=vss}
T {sense unit} 1125 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1080 0 0 {name=RSN22
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1300 1050 1300 1030 {lab=rsn_21}
C {lab_pin.sym} 1300 1030 1 0 {name=l246 sig_type=std_logic lab=rsn_21}
N 1300 1110 1300 1130 {lab=rsn_22}
C {lab_pin.sym} 1300 1130 3 0 {name=l247 sig_type=std_logic lab=rsn_22}
N 1280 1080 1260 1080 {lab=vss}
C {lab_pin.sym} 1260 1080 0 0 {name=l248 sig_type=std_logic lab=vss}
T {sense unit} 1345 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1080 0 0 {name=RSN23
W=1
L=132.7
model=res_high_po
spiceprefix=X
mult=1}
N 1520 1050 1520 1030 {lab=rsn_22}
C {lab_pin.sym} 1520 1030 1 0 {name=l249 sig_type=std_logic lab=rsn_22}
N 1520 1110 1520 1130 {lab=cms}
C {lab_pin.sym} 1520 1130 3 0 {name=l250 sig_type=std_logic lab=cms}
N 1500 1080 1480 1080 {lab=vss}
C {lab_pin.sym} 1480 1080 0 0 {name=l251 sig_type=std_logic lab=vss}
T {sense unit} 1565 1125 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1080 0 0 {name=CSN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1740 1050 1740 1030 {lab=cms}
C {lab_pin.sym} 1740 1030 1 0 {name=l252 sig_type=std_logic lab=cms}
N 1740 1110 1740 1130 {lab=outn}
C {lab_pin.sym} 1740 1130 3 0 {name=l253 sig_type=std_logic lab=outn}
T {CM loop zero} 1785 1125 0 0 0.15 0.15 {}
T {common-mode amplifier} 200 1270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1340 0 0 {name=ME
L=4
W=14.4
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
N 220 1310 240 1310 {lab=tailc}
C {lab_pin.sym} 240 1310 2 0 {name=l254 sig_type=std_logic lab=tailc}
N 180 1340 160 1340 {lab=ib}
C {lab_pin.sym} 160 1340 0 0 {name=l255 sig_type=std_logic lab=ib}
N 220 1370 240 1370 {lab=vss}
C {lab_pin.sym} 240 1370 2 0 {name=l256 sig_type=std_logic lab=vss}
N 220 1340 240 1340 {lab=vss}
C {lab_pin.sym} 240 1340 2 0 {name=l257 sig_type=std_logic lab=vss}
T {half of ib} 245 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1340 0 0 {name=M9
L=2
W=8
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
N 440 1310 460 1310 {lab=cmfb}
C {lab_pin.sym} 460 1310 2 0 {name=l258 sig_type=std_logic lab=cmfb}
N 400 1340 380 1340 {lab=cms}
C {lab_pin.sym} 380 1340 0 0 {name=l259 sig_type=std_logic lab=cms}
N 440 1370 460 1370 {lab=tailc}
C {lab_pin.sym} 460 1370 2 0 {name=l260 sig_type=std_logic lab=tailc}
N 440 1340 460 1340 {lab=vss}
C {lab_pin.sym} 460 1340 2 0 {name=l261 sig_type=std_logic lab=vss}
T {CM error pair} 465 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1340 0 0 {name=M10
L=2
W=8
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
N 660 1310 680 1310 {lab=cmr}
C {lab_pin.sym} 680 1310 2 0 {name=l262 sig_type=std_logic lab=cmr}
N 620 1340 600 1340 {lab=vcm}
C {lab_pin.sym} 600 1340 0 0 {name=l263 sig_type=std_logic lab=vcm}
N 660 1370 680 1370 {lab=tailc}
C {lab_pin.sym} 680 1370 2 0 {name=l264 sig_type=std_logic lab=tailc}
N 660 1340 680 1340 {lab=vss}
C {lab_pin.sym} 680 1340 2 0 {name=l265 sig_type=std_logic lab=vss}
T {CM error pair} 685 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1340 0 0 {name=M11
L=4
W=32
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
N 880 1370 900 1370 {lab=cmfb}
C {lab_pin.sym} 900 1370 2 0 {name=l266 sig_type=std_logic lab=cmfb}
N 840 1340 820 1340 {lab=cmfb}
C {lab_pin.sym} 820 1340 0 0 {name=l267 sig_type=std_logic lab=cmfb}
N 880 1310 900 1310 {lab=s11}
C {lab_pin.sym} 900 1310 2 0 {name=l268 sig_type=std_logic lab=s11}
N 880 1340 900 1340 {lab=vdd}
C {lab_pin.sym} 900 1340 2 0 {name=l269 sig_type=std_logic lab=vdd}
T {mirror to M3, M4} 905 1385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1340 0 0 {name=M12
L=4
W=32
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
N 1100 1370 1120 1370 {lab=cmr}
C {lab_pin.sym} 1120 1370 2 0 {name=l270 sig_type=std_logic lab=cmr}
N 1060 1340 1040 1340 {lab=cmr}
C {lab_pin.sym} 1040 1340 0 0 {name=l271 sig_type=std_logic lab=cmr}
N 1100 1310 1120 1310 {lab=s12}
C {lab_pin.sym} 1120 1310 2 0 {name=l272 sig_type=std_logic lab=s12}
N 1100 1340 1120 1340 {lab=vdd}
C {lab_pin.sym} 1120 1340 2 0 {name=l273 sig_type=std_logic lab=vdd}
T {matches M11} 1125 1385 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header    PD-controlled supply switch for decim's rail} 0 -520 0 0 0.5 0.5 {}
T {pd high: gate at vdd, header off. pd low: gate pulled down slowly, so decim's rail charges without a dip on vdd.} 0 -460 0 0 0.25 0.25 {}

C {devices/ipin.sym} 100 -150 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} 100 -300 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} 100 0 0 1 {name=p3 lab=vss}
C {devices/iopin.sym} 600 -40 1 0 {name=p4 lab=vdds}

T {vdd} 100 -340 0 0 0.3 0.3 {}
N 100 -300 220 -300 {lab=vdd}
N 220 -300 420 -300 {lab=vdd}
N 420 -300 600 -300 {lab=vdd}
N 100 0 220 0 {lab=vss}
N 220 0 420 0 {lab=vss}

T {input inverter} 160 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -200 0 0 {name=M_inv_p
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 -100 0 0 {name=M_inv_n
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
T {L=0.5: leakage in PD;
drives two gates only} 60 -260 0 0 0.2 0.2 {}
N 220 -230 220 -300 {lab=vdd}
N 220 -70 220 0 {lab=vss}
N 100 -150 180 -150 {lab=pd}
N 180 -200 180 -150 {lab=pd}
N 180 -150 180 -100 {lab=pd}
N 220 -170 220 -150 {lab=pdb}
N 220 -150 220 -130 {lab=pdb}
N 220 -150 380 -150 {lab=pdb}
C {devices/lab_wire.sym} 300 -150 0 0 {name=l1 sig_type=std_logic lab=pdb}

T {gate driver} 360 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -200 0 0 {name=M_off
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
T {W=4: header off within
tens of ns at PD} 440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -100 0 0 {name=M_on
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
T {W/L=0.42/4: weak on purpose.
Slews the header's gate over
about 1 us, so the inrush into
decim's rail stays below 0.3 mA} 440 -80 0 0 0.2 0.2 {}
N 420 -230 420 -300 {lab=vdd}
N 420 -70 420 0 {lab=vss}
N 380 -200 380 -150 {lab=pdb}
N 380 -150 380 -100 {lab=pdb}
N 420 -170 420 -150 {lab=gate}
N 420 -150 420 -130 {lab=gate}
N 420 -150 560 -150 {lab=gate}
C {devices/lab_wire.sym} 500 -150 0 0 {name=l2 sig_type=std_logic lab=gate}

T {header} 620 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 580 -150 0 0 {name=M_head
L=0.5
W=1000
body=vdd
nf=40
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
T {HVT, L=0.5: off current in nA at ff_hot.
W=7 x 1000: 2.1 ohm at ss_cold, 13.7 mV
at decim's 6.6 mA peak (20 mV allowed).
The kit's bins end at W=1.01 mm.} 640 -240 0 0 0.2 0.2 {}
N 600 -180 600 -300 {lab=vdd}
N 600 -120 600 -40 {lab=vdds}

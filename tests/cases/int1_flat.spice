* ==============================================================================
* int1_flat.spice   int1 flattened as the extractor writes it
* ==============================================================================

* Written by hand from the schematic netlist of int1 and ota, flattened as the
* extractor does: the OTA instance XA is gone, its nets are xa_<net>, devices are
* renumbered, the input pair and the first-stage loads are split into two
* fingers each with dummies beside them, and the MIM arrays are unit caps. The
* resistor strings are written as one resistor of the whole length each, and a
* few parasitic caps stand in for the extracted ones.

.subckt int1 inp inn dacp dacn outp outn vcm ib rst pd vdd vss

* input pair, two fingers a side, dummies at both ends
X0 xa_o1n sp xa_tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
X1 xa_o1p sn xa_tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
X2 xa_o1p sn xa_tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
X3 xa_o1n sp xa_tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
X4 xa_tail vss xa_tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
X5 xa_tail xa_tail xa_tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* tail, bias diode and power-down
X6 xa_tail ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
X7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
X8 ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 xa_pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 xa_pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X11 xa_cmfb xa_pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X12 xa_cmr xa_pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X13 xa_o1n xa_pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X14 xa_o1p xa_pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first-stage loads, two fingers a side, dummies with their gates on vdd
X15 xa_o1n xa_cmfb xa_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
X16 xa_o1n xa_cmfb xa_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
X17 xa_o1p xa_cmfb xa_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
X18 xa_o1p xa_cmfb xa_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
X19 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
X20 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
X21 xa_s3 vdd vss sky130_fd_pr__res_high_po w=2 l=132.7
X22 xa_s4 vdd vss sky130_fd_pr__res_high_po w=2 l=132.7
X23 xa_o1n ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
X24 xa_o1p ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38

* second stage and compensation
X25 outp xa_o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X26 outn xa_o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
X27 outp ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
X28 outn ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
X29 xa_zp outp sky130_fd_pr__cap_mim_m3_1 w=60 l=60
X30 xa_zn outn sky130_fd_pr__cap_mim_m3_1 w=60 l=60
X31 xa_o1n xa_zp vss sky130_fd_pr__res_high_po w=1 l=90
X32 xa_o1p xa_zn vss sky130_fd_pr__res_high_po w=1 l=90
X33 outp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X34 outn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CMFB sense string, sense pair and its loads
X35 xa_cms outp vss sky130_fd_pr__res_high_po w=1 l=3052.1
X36 xa_cms outn vss sky130_fd_pr__res_high_po w=1 l=3052.1
X37 xa_cms outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X38 xa_cms outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X39 xa_tailc ib vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=4 ad=4.176 as=4.176 pd=29.38 ps=29.38
X40 xa_cmfb xa_cms xa_tailc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
X41 xa_cmr vcm xa_tailc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
X42 xa_cmfb xa_cmfb xa_s11 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
X43 xa_cmr xa_cmr xa_s12 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
X44 xa_s11 vdd vss sky130_fd_pr__res_high_po w=2 l=132.7
X45 xa_s12 vdd vss sky130_fd_pr__res_high_po w=2 l=132.7

* integrating caps, four units a side
X46 sp outn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X47 sp outn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X48 sp outn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X49 sp outn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X50 sn outp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X51 sn outp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X52 sn outp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X53 sn outp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* reset switches across the caps
X54 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X55 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
X56 sp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X57 sp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
X58 sn rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X59 sn rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input and DAC resistors
X60 sp inp vss sky130_fd_pr__res_high_po w=1 l=3052.1
X61 sn inn vss sky130_fd_pr__res_high_po w=1 l=3052.1
X62 sn dacp vss sky130_fd_pr__res_high_po w=1 l=1327
X63 sp dacn vss sky130_fd_pr__res_high_po w=1 l=1327

* parasitic caps
C0 sp vss 24f
C1 sn vss 24f
C2 xa_o1n outp 2.1f
C3 xa_o1p outn 2.1f
C4 outp vss 31f
C5 outn vss 31f
C6 xa_tail vss 8.3f

.ends

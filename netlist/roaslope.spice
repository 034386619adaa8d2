* ==============================================================================
* roaslope.spice  top level of the modulator above the leaf cells
* ==============================================================================

.subckt roaslope VDD VSS INP INN VREFP VREFN VCM CLK_C CLK_S PD
+ CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DRDY VALID RATE_1 RATE_0
+ DOUT_23 DOUT_22 DOUT_21 DOUT_20 DOUT_19 DOUT_18 DOUT_17 DOUT_16 DOUT_15 DOUT_14 DOUT_13 DOUT_12 DOUT_11 DOUT_10 DOUT_9 DOUT_8 DOUT_7 DOUT_6 DOUT_5 DOUT_4 DOUT_3 DOUT_2 DOUT_1 DOUT_0
+ DOUT_RDY DOUT_VALID

* Bias and the always-on reset: rst = PD or not ok
xbias   PD ok ib1 ib2 ib3 ib4 VDD VSS bias
xrst    PD ok VSS VSS VDD VDD rst sky130_fd_sc_hd__nand2b_1

* 2 pF decoupling beside the logic for its clock-edge current
xdecap  VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

xctrl   CLK_C CLK_S rst comp integ rdp rdn latch dump up_even up_odd dn_even dn_odd
+ CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 DRDY VALID VDD VSS ctrl

* Decimation filter on vdd_dec, behind the header
xhead   PD VDD vdd_dec VSS header
xdecim  CLK_C rst CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 DRDY VALID RATE_0 RATE_1
+ dec_0 dec_1 dec_2 dec_3 dec_4 dec_5 dec_6 dec_7 dec_8 dec_9 dec_10 dec_11 dec_12 dec_13 dec_14 dec_15 dec_16 dec_17 dec_18 dec_19 dec_20 dec_21 dec_22 dec_23
+ dec_rdy dec_valid vdd_dec VSS decim

* Isolation on the always-on rail. The clamp follows rst, not PD: rst covers
* PD, and also holds the outputs low while the header ramps and decim leaves
* reset. and2b takes the floating input at its nand stage only, behind the
* transistor that rst cuts, so no current crosses a gate while decim is off.
xiso0   rst dec_0     VSS VSS VDD VDD DOUT_0     sky130_fd_sc_hd__and2b_1
xiso1   rst dec_1     VSS VSS VDD VDD DOUT_1     sky130_fd_sc_hd__and2b_1
xiso2   rst dec_2     VSS VSS VDD VDD DOUT_2     sky130_fd_sc_hd__and2b_1
xiso3   rst dec_3     VSS VSS VDD VDD DOUT_3     sky130_fd_sc_hd__and2b_1
xiso4   rst dec_4     VSS VSS VDD VDD DOUT_4     sky130_fd_sc_hd__and2b_1
xiso5   rst dec_5     VSS VSS VDD VDD DOUT_5     sky130_fd_sc_hd__and2b_1
xiso6   rst dec_6     VSS VSS VDD VDD DOUT_6     sky130_fd_sc_hd__and2b_1
xiso7   rst dec_7     VSS VSS VDD VDD DOUT_7     sky130_fd_sc_hd__and2b_1
xiso8   rst dec_8     VSS VSS VDD VDD DOUT_8     sky130_fd_sc_hd__and2b_1
xiso9   rst dec_9     VSS VSS VDD VDD DOUT_9     sky130_fd_sc_hd__and2b_1
xiso10  rst dec_10    VSS VSS VDD VDD DOUT_10    sky130_fd_sc_hd__and2b_1
xiso11  rst dec_11    VSS VSS VDD VDD DOUT_11    sky130_fd_sc_hd__and2b_1
xiso12  rst dec_12    VSS VSS VDD VDD DOUT_12    sky130_fd_sc_hd__and2b_1
xiso13  rst dec_13    VSS VSS VDD VDD DOUT_13    sky130_fd_sc_hd__and2b_1
xiso14  rst dec_14    VSS VSS VDD VDD DOUT_14    sky130_fd_sc_hd__and2b_1
xiso15  rst dec_15    VSS VSS VDD VDD DOUT_15    sky130_fd_sc_hd__and2b_1
xiso16  rst dec_16    VSS VSS VDD VDD DOUT_16    sky130_fd_sc_hd__and2b_1
xiso17  rst dec_17    VSS VSS VDD VDD DOUT_17    sky130_fd_sc_hd__and2b_1
xiso18  rst dec_18    VSS VSS VDD VDD DOUT_18    sky130_fd_sc_hd__and2b_1
xiso19  rst dec_19    VSS VSS VDD VDD DOUT_19    sky130_fd_sc_hd__and2b_1
xiso20  rst dec_20    VSS VSS VDD VDD DOUT_20    sky130_fd_sc_hd__and2b_1
xiso21  rst dec_21    VSS VSS VDD VDD DOUT_21    sky130_fd_sc_hd__and2b_1
xiso22  rst dec_22    VSS VSS VDD VDD DOUT_22    sky130_fd_sc_hd__and2b_1
xiso23  rst dec_23    VSS VSS VDD VDD DOUT_23    sky130_fd_sc_hd__and2b_1
xisordy rst dec_rdy   VSS VSS VDD VDD DOUT_RDY   sky130_fd_sc_hd__and2b_1
xisoval rst dec_valid VSS VSS VDD VDD DOUT_VALID sky130_fd_sc_hd__and2b_1

* Loop filter, quantizer and feedback
xint1   INP INN dacp dacn v1p v1n VCM ib1 rst PD VDD VSS int1
xint2   v1p v1n v2p v2n VCM ib2 rst PD VDD VSS int2
xquant  v1p v1n v2p v2n VREFP VREFN VCM integ rdp rdn v3p v3n ib3 rstq PD VDD VSS quant
xcomp   v3p v3n latch comp ib4 PD VDD VSS comp
xdac    up_even up_odd dn_even dn_odd VREFP VREFN VCM dacp dacn PD VDD VSS dac

* The quantizer integrator is also cleared after a run-down without a trip.
xrstq   rst dump VSS VSS VDD VDD rstq sky130_fd_sc_hd__or2_1

* Wire load estimates between blocks
cw_v1p  v1p  VSS 20f
cw_v1n  v1n  VSS 20f
cw_v2p  v2p  VSS 15f
cw_v2n  v2n  VSS 15f
cw_v3p  v3p  VSS 10f
cw_v3n  v3n  VSS 10f
cw_dacp dacp VSS 15f
cw_dacn dacn VSS 15f
cw_comp comp VSS 5f
cw_upe  up_even VSS 5f
cw_upo  up_odd  VSS 5f
cw_dne  dn_even VSS 5f
cw_dno  dn_odd  VSS 5f

.ends roaslope

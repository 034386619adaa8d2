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

* Isolation on the always-on rail (netlist/isolation.spice)
xiso    rst dec_0 dec_1 dec_2 dec_3 dec_4 dec_5 dec_6 dec_7 dec_8 dec_9 dec_10 dec_11 dec_12 dec_13 dec_14 dec_15 dec_16 dec_17 dec_18 dec_19 dec_20 dec_21 dec_22 dec_23 dec_rdy dec_valid
+ DOUT_0 DOUT_1 DOUT_2 DOUT_3 DOUT_4 DOUT_5 DOUT_6 DOUT_7 DOUT_8 DOUT_9 DOUT_10 DOUT_11 DOUT_12 DOUT_13 DOUT_14 DOUT_15 DOUT_16 DOUT_17 DOUT_18 DOUT_19 DOUT_20 DOUT_21 DOUT_22 DOUT_23 DOUT_RDY DOUT_VALID VDD VSS isolation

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

* ==============================================================================
* roaslope.spice  top level of the modulator above the leaf cells
* ==============================================================================

.subckt roaslope VDD VSS INP INN VREFP VREFN VCM CLK_C CLK_S PD
+ CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DRDY VALID

* Bias and the always-on reset: rst = PD or not ok
xbias   PD ok ib1 ib2 ib3 ib4 VDD VSS bias
xrst    PD ok VSS VSS VDD VDD rst sky130_fd_sc_hd__nand2b_1

* 2 pF decoupling beside the logic for its clock-edge current
xdecap  VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

xctrl   CLK_C CLK_S rst comp integ rdp rdn latch dump up_even up_odd dn_even dn_odd
+ CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 DRDY VALID VDD VSS ctrl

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

* pd: whole modulator in power-down with its clocks running
* ==============================================================================
* pd.sp           power-down current from VDD and the references
* ==============================================================================

.include ../build/ctrl/ctrl.spice
.include ../benches/decim_off.inc
.include ../netlist/isolation.spice
.include ../netlist/roaslope.spice

.param tc=244.140625n ts=3.90625u

* Supply and references through real source impedances
vvdd   vdd_src   0 pwl(0 0 2u {vdd})
rvdd   vdd_src   vdd 0.5
vrefp  vrefp_src 0 1.3
rrefp  vrefp_src vrefp 10
vrefn  vrefn_src 0 0.5
rrefn  vrefn_src vrefn 10
vvcm   vcm_src   0 0.9
rvcm   vcm_src   vcm 10
vinp   inp_src   0 1.1
rinp   inp_src   inp 100
vinn   inn_src   0 0.7
rinn   inn_src   inn 100

* Clocks running, PD high with the supply
vclkc  clkc_src  0 pulse(0 {vdd} 1u 2n 2n {tc/2-2n} {tc})
rclkc  clkc_src  clk_c 50
vclks  clks_src  0 pulse(0 {vdd} {1u+tc/2} 2n 2n {ts/2-2n} {ts})
rclks  clks_src  clk_s 50
vpd    pd_src    0 pwl(0 0 2u {vdd})
rpd    pd_src    pd 50

* Decimation ratio 32 through 50 ohm
vrate1 rate1_src 0 0
rrate1 rate1_src rate_1 50
vrate0 rate0_src 0 0
rrate0 rate0_src rate_0 50

xdut vdd 0 inp inn vrefp vrefn vcm clk_c clk_s pd c4 c3 c2 c1 c0 drdy valid rate_1 rate_0
+ dout_23 dout_22 dout_21 dout_20 dout_19 dout_18 dout_17 dout_16 dout_15 dout_14 dout_13 dout_12 dout_11 dout_10 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dout_rdy dout_valid roaslope
xlv valid 0 0 vdd vdd ov sky130_fd_sc_hd__buf_1
xld drdy  0 0 vdd vdd od sky130_fd_sc_hd__buf_1

* Each word pin loaded by one gate input and its wire
cl_0   dout_0     0 5f
cl_1   dout_1     0 5f
cl_2   dout_2     0 5f
cl_3   dout_3     0 5f
cl_4   dout_4     0 5f
cl_5   dout_5     0 5f
cl_6   dout_6     0 5f
cl_7   dout_7     0 5f
cl_8   dout_8     0 5f
cl_9   dout_9     0 5f
cl_10  dout_10    0 5f
cl_11  dout_11    0 5f
cl_12  dout_12    0 5f
cl_13  dout_13    0 5f
cl_14  dout_14    0 5f
cl_15  dout_15    0 5f
cl_16  dout_16    0 5f
cl_17  dout_17    0 5f
cl_18  dout_18    0 5f
cl_19  dout_19    0 5f
cl_20  dout_20    0 5f
cl_21  dout_21    0 5f
cl_22  dout_22    0 5f
cl_23  dout_23    0 5f
cl_rdy dout_rdy   0 5f
cl_val dout_valid 0 5f

* The logic's shares: the 0 V source between each block's vdd pin and its
* cells (decim's pin is vdd_dec, behind the header)
.save vvdd#branch vrefp#branch vrefn#branch vvcm#branch v.xdut.xctrl.vlogic#branch
+ v.xdut.xdecim.vlogic#branch
* KLU: ngspice's default Sparse 1.3 spends about half of each step factoring
* the equations of ctrl's extracted cells (design notes, section 27).
.options klu
.tran 20n 30u 0 20n

.control
set num_threads=1
run
meas tran ivdd   avg vvdd#branch  from=20u to=30u
meas tran irefp  avg vrefp#branch from=20u to=30u
meas tran irefn  avg vrefn#branch from=20u to=30u
meas tran ivcm   avg vvcm#branch  from=20u to=30u
meas tran ilogic avg v.xdut.xctrl.vlogic#branch from=20u to=30u
meas tran idecim avg v.xdut.xdecim.vlogic#branch from=20u to=30u
if (ivdd eq 0) or (ilogic eq 0) or (idecim eq 0)
  echo "pd: a measure failed"
  quit 1
end
let total = 1e6 * (abs(ivdd) + abs(irefp) + abs(irefn) + abs(ivcm))
echo "ipd_ua = $&total"
let logic = 1e6 * abs(ilogic)
echo "ipd_logic_ua = $&logic"
let decim = 1e6 * abs(idecim)
echo "ipd_decim_ua = $&decim"
let refs = 1e6 * (abs(irefp) + abs(irefn) + abs(ivcm))
echo "ipd_refs_ua = $&refs"
quit 0
.endc
.end

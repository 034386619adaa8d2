* ==============================================================================
* wake.inc        whole modulator with running clocks, for wake and powerup
* ==============================================================================

.param tc=244.140625n ts=3.90625u

* Supply ramp, references and inputs through real source impedances
vvdd   vdd_src   0 pwl(0 0 {tramp} {vdd})
rvdd   vdd_src   vdd 0.5
vrefp  vrefp_src 0 1.3
rrefp  vrefp_src vrefp 10
vrefn  vrefn_src 0 0.5
rrefn  vrefn_src vrefn 10
vvcm   vcm_src   0 0.9
rvcm   vcm_src   vcm 10
vinp   inp_src   0 0.95
rinp   inp_src   inp 100
vinn   inn_src   0 0.85
rinn   inn_src   inn 100

* Clocks running throughout; PD high until tpd (tpd = 0: PD low from the start).
* CLK_C carries a point every 0.25 ns through each 2 ns edge, and CLK_S edges
* lie on its falling edges. The points were placed when ctrl was simulated
* with the kit's library netlists, which have no wiring or junction
* capacitance, so that ngspice's step control would not cross an edge in one
* step (design review R14). ctrl's cells are now as Magic extracts them, with
* the routed wiring (design notes, section 18.3), and the points were kept.
* A point 1 ns before each edge ends the 20 ns steps of the quiet half period
* there, so that no edge starts with a long step behind it: after one, the
* stored states of flip-flops whose inputs had not moved fell in the first
* 0.2 ns step of the ramp (design notes, section 29.6).
vclkc  clkc_src  0 pwl(0 0 0.25n {vdd/8} 0.5n {vdd/4} 0.75n {3*vdd/8} 1n {vdd/2} 1.25n {5*vdd/8}
+ 1.5n {3*vdd/4} 1.75n {7*vdd/8} 2n {vdd} {tc/2-1n} {vdd} {tc/2} {vdd} {tc/2+0.25n} {7*vdd/8} {tc/2+0.5n} {3*vdd/4}
+ {tc/2+0.75n} {5*vdd/8} {tc/2+1n} {vdd/2} {tc/2+1.25n} {3*vdd/8} {tc/2+1.5n} {vdd/4}
+ {tc/2+1.75n} {vdd/8} {tc/2+2n} 0 {tc-1n} 0 {tc} 0 r=0 td=1u)
rclkc  clkc_src  clk_c 50
vclks  clks_src  0 pulse(0 {vdd} {1u+tc/2} 2n 2n {ts/2-2n} {ts})
rclks  clks_src  clk_s 50

vpd    pd_src    0 pwl(0 0 {tramp} {vdd*(tpd>0)} {max(tpd,tramp+1n)} {vdd*(tpd>0)} {max(tpd,tramp+1n)+2n} 0)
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
cl_rdy dout_rdy   0 5f
cl_val dout_valid 0 5f
cl_0  dout_0  0 5f
cl_1  dout_1  0 5f
cl_2  dout_2  0 5f
cl_3  dout_3  0 5f
cl_4  dout_4  0 5f
cl_5  dout_5  0 5f
cl_6  dout_6  0 5f
cl_7  dout_7  0 5f
cl_8  dout_8  0 5f
cl_9  dout_9  0 5f
cl_10 dout_10 0 5f
cl_11 dout_11 0 5f
cl_12 dout_12 0 5f
cl_13 dout_13 0 5f
cl_14 dout_14 0 5f
cl_15 dout_15 0 5f
cl_16 dout_16 0 5f
cl_17 dout_17 0 5f
cl_18 dout_18 0 5f
cl_19 dout_19 0 5f
cl_20 dout_20 0 5f
cl_21 dout_21 0 5f
cl_22 dout_22 0 5f
cl_23 dout_23 0 5f

.save v(xdut.ib1) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(valid) v(clk_c) v(drdy) v(vdd) v(xdut.vdd_dec)

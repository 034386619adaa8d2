* ==============================================================================
* isolation.spice clamps decim's outputs low while decim is off
* ==============================================================================

* The clamp follows rst, not PD: rst covers PD, and also holds the outputs low
* while the header ramps and decim leaves reset. and2b takes the floating
* input at its nand stage only, behind the transistor that rst cuts, so no
* current crosses a gate while decim is off.
.subckt isolation rst dec_0 dec_1 dec_2 dec_3 dec_4 dec_5 dec_6 dec_7 dec_8 dec_9 dec_10 dec_11 dec_12 dec_13 dec_14 dec_15 dec_16 dec_17 dec_18 dec_19 dec_20 dec_21 dec_22 dec_23 dec_rdy dec_valid
+ dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 dout_9 dout_10 dout_11 dout_12 dout_13 dout_14 dout_15 dout_16 dout_17 dout_18 dout_19 dout_20 dout_21 dout_22 dout_23 dout_rdy dout_valid vdd vss
xiso0   rst dec_0     vss vss vdd vdd dout_0     sky130_fd_sc_hd__and2b_1
xiso1   rst dec_1     vss vss vdd vdd dout_1     sky130_fd_sc_hd__and2b_1
xiso2   rst dec_2     vss vss vdd vdd dout_2     sky130_fd_sc_hd__and2b_1
xiso3   rst dec_3     vss vss vdd vdd dout_3     sky130_fd_sc_hd__and2b_1
xiso4   rst dec_4     vss vss vdd vdd dout_4     sky130_fd_sc_hd__and2b_1
xiso5   rst dec_5     vss vss vdd vdd dout_5     sky130_fd_sc_hd__and2b_1
xiso6   rst dec_6     vss vss vdd vdd dout_6     sky130_fd_sc_hd__and2b_1
xiso7   rst dec_7     vss vss vdd vdd dout_7     sky130_fd_sc_hd__and2b_1
xiso8   rst dec_8     vss vss vdd vdd dout_8     sky130_fd_sc_hd__and2b_1
xiso9   rst dec_9     vss vss vdd vdd dout_9     sky130_fd_sc_hd__and2b_1
xiso10  rst dec_10    vss vss vdd vdd dout_10    sky130_fd_sc_hd__and2b_1
xiso11  rst dec_11    vss vss vdd vdd dout_11    sky130_fd_sc_hd__and2b_1
xiso12  rst dec_12    vss vss vdd vdd dout_12    sky130_fd_sc_hd__and2b_1
xiso13  rst dec_13    vss vss vdd vdd dout_13    sky130_fd_sc_hd__and2b_1
xiso14  rst dec_14    vss vss vdd vdd dout_14    sky130_fd_sc_hd__and2b_1
xiso15  rst dec_15    vss vss vdd vdd dout_15    sky130_fd_sc_hd__and2b_1
xiso16  rst dec_16    vss vss vdd vdd dout_16    sky130_fd_sc_hd__and2b_1
xiso17  rst dec_17    vss vss vdd vdd dout_17    sky130_fd_sc_hd__and2b_1
xiso18  rst dec_18    vss vss vdd vdd dout_18    sky130_fd_sc_hd__and2b_1
xiso19  rst dec_19    vss vss vdd vdd dout_19    sky130_fd_sc_hd__and2b_1
xiso20  rst dec_20    vss vss vdd vdd dout_20    sky130_fd_sc_hd__and2b_1
xiso21  rst dec_21    vss vss vdd vdd dout_21    sky130_fd_sc_hd__and2b_1
xiso22  rst dec_22    vss vss vdd vdd dout_22    sky130_fd_sc_hd__and2b_1
xiso23  rst dec_23    vss vss vdd vdd dout_23    sky130_fd_sc_hd__and2b_1
xisordy rst dec_rdy   vss vss vdd vdd dout_rdy   sky130_fd_sc_hd__and2b_1
xisoval rst dec_valid vss vss vdd vdd dout_valid sky130_fd_sc_hd__and2b_1
.ends isolation

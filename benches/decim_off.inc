* ==============================================================================
* decim_off.inc   decim with its rail held at VSS, for power-down
* ==============================================================================

* decim's extracted cells take 12.7 GB and 280 s of subcircuit expansion in
* ngspice, more than a CI process can hold beside the others. In power-down
* decim draws only what the header passes, and the header passes most with
* its drain at VSS, so the rail is held there through the meter and the
* header's current bounds decim's share from above.
.subckt decim clk rst code_0 code_1 code_2 code_3 code_4 drdy valid rate_0 rate_1 dout_0 dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 dout_9 dout_10 dout_11 dout_12 dout_13 dout_14 dout_15 dout_16 dout_17 dout_18 dout_19 dout_20 dout_21 dout_22 dout_23 dout_rdy dout_valid vdd vss
vlogic vdd vss 0

* Outputs sit at the dead rail
rdout_0      dout_0      vss 10k
rdout_1      dout_1      vss 10k
rdout_2      dout_2      vss 10k
rdout_3      dout_3      vss 10k
rdout_4      dout_4      vss 10k
rdout_5      dout_5      vss 10k
rdout_6      dout_6      vss 10k
rdout_7      dout_7      vss 10k
rdout_8      dout_8      vss 10k
rdout_9      dout_9      vss 10k
rdout_10     dout_10     vss 10k
rdout_11     dout_11     vss 10k
rdout_12     dout_12     vss 10k
rdout_13     dout_13     vss 10k
rdout_14     dout_14     vss 10k
rdout_15     dout_15     vss 10k
rdout_16     dout_16     vss 10k
rdout_17     dout_17     vss 10k
rdout_18     dout_18     vss 10k
rdout_19     dout_19     vss 10k
rdout_20     dout_20     vss 10k
rdout_21     dout_21     vss 10k
rdout_22     dout_22     vss 10k
rdout_23     dout_23     vss 10k
rdout_rdy    dout_rdy    vss 10k
rdout_valid  dout_valid  vss 10k
.ends decim

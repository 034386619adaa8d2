* holds_top: a bench deck with the whole modulator
.include ../build/ctrl/ctrl.spice
.include ../netlist/roaslope.spice
xdut vdd 0 inp inn vrefp vrefn vcm clk_c clk_s pd c4 c3 c2 c1 c0 drdy valid roaslope
.end

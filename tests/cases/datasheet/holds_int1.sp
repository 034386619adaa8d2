* holds_int1: a bench deck with the drawn first integrator as its load
vdd    vdd   0 1.8
xdac   lo lo vrefp vrefn vcm dacp dacn pd vdd 0 dac
xi1    inp inn dacp dacn v1p v1n vcm ib1 lo pd vdd 0 int1
.end

* bias_only: a bench deck without int1; a comment naming int1 does not count
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
* xi1 inp inn dacp dacn v1p v1n vcm ib1 lo pd vdd 0 int1
xint2  a b c d vcm ib2 lo pd vdd 0 int2
.end

* wake: whole modulator from power-down release
* ==============================================================================
* wake.sp         bias and integrator common modes after PD release
* ==============================================================================

.include ../build/ctrl/ctrl.spice
.include ../netlist/roaslope.spice

* PD release at 5 us, 24 us before the end
.param tramp=2u tpd=5u
.include wake.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 29u 0 20n
wrdata wake_release.data v(xdut.ib1) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(valid) v(clk_c) v(drdy)
quit 0
.endc
.end

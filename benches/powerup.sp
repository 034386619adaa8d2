* powerup: whole modulator from a 10 us supply ramp with PD held low
* ==============================================================================
* powerup.sp      bias and integrator common modes after power-up
* ==============================================================================

.include ../build/ctrl/ctrl.spice
.include ../netlist/roaslope.spice

* The ramp ends at 10 us, 24 us before the end
.param tramp=10u tpd=0
.include wake.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 34u 0 20n
wrdata wake_powerup.data v(xdut.ib1) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(valid) v(clk_c) v(drdy)
quit 0
.endc
.end

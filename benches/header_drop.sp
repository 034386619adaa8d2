* header_drop: decim's extracted cells behind the header, converting
* ==============================================================================
* header_drop.sp  header turn-on, decim's rail charge and its drop
* ==============================================================================

.include ../build/decim/decim.spice

.param tc=244.140625n trel=0.5u trst=1.5u tdrdy={0.25u+8*tc+20n}

* Supply through the same 0.5 ohm as the whole-circuit benches
vvdd   vdd_src 0 pwl(0 0 0.2u {vdd})
rvdd   vdd_src vdd 0.5
cdec   vdd 0 2p
vband  band 0 {0.01*vdd}

* PD released at trel, rst at trst once the rail is up
vpd    pd_src  0 pwl(0 0 0.2u {vdd} {trel} {vdd} {trel+2n} 0)
rpd    pd_src  pd 50
vrst   rst     0 pwl(0 0 0.2u {vdd} {trst} {vdd} {trst+2n} 0)

xhead  pd vdd vdd_dec 0 header

* One sample every second clock, the code swinging between +7 and -8, so
* that every bit of the integrators' adders moves at each sample
vclk   clk  0 pulse(0 {vdd} 0.25u 2n 2n {tc/2-2n} {tc})
vdrdy  drdy 0 pulse(0 {vdd} {tdrdy} 2n 2n {tc-2n} {2*tc})
vlow   low  0 pulse(0 {vdd} {tdrdy} 2n 2n {2*tc-2n} {4*tc})
vhigh  high 0 pulse({vdd} 0 {tdrdy} 2n 2n {2*tc-2n} {4*tc})
vvalid valid 0 {vdd}

xdecim clk rst low low low high high drdy valid 0 0
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ rdy ok vdd_dec 0 decim

* Each output loaded by one gate input and its wire
cl0  d0  0 5f
cl1  d1  0 5f
cl2  d2  0 5f
cl3  d3  0 5f
cl4  d4  0 5f
cl5  d5  0 5f
cl6  d6  0 5f
cl7  d7  0 5f
cl8  d8  0 5f
cl9  d9  0 5f
cl10 d10 0 5f
cl11 d11 0 5f
cl12 d12 0 5f
cl13 d13 0 5f
cl14 d14 0 5f
cl15 d15 0 5f
cl16 d16 0 5f
cl17 d17 0 5f
cl18 d18 0 5f
cl19 d19 0 5f
cl20 d20 0 5f
cl21 d21 0 5f
cl22 d22 0 5f
cl23 d23 0 5f
clr  rdy 0 5f
clv  ok  0 5f

.save v(vdd) v(vdd_dec) v(band) v.xdecim.vlogic#branch
.options klu
.tran 20n {tdrdy+10*tc} 0 20n

.control
set num_threads=1
run

* Turn-on and the rail's charge before rst releases
let gap = v(vdd) - v(vdd_dec)
meas tran on_at when gap=v(band) fall=1
meas tran charge integ v.xdecim.vlogic#branch from=0.5u to=1.5u
meas tran rail find v(vdd_dec) at=1.5u

* Converting: four samples from the first DRDY edge
let idec = v.xdecim.vlogic#branch
meas tran ipeak max idec from=2.2u to=4.4u
meas tran imean avg idec from=2.223u to=4.176u
meas tran drop max gap from=2.2u to=4.4u
if (on_at eq 0) or (rail eq 0) or (ipeak eq 0)
  echo "header_drop: a measure failed"
  quit 1
end
let on_us = 1e6 * (on_at - 0.5e-6)
echo "header_on_us = $&on_us"
let cap = 1e12 * charge / rail
echo "rail_cap_pf = $&cap"
let peak = 1e3 * ipeak
echo "ipeak_ma = $&peak"
let mean = 1e6 * imean
echo "imean_ua = $&mean"
let mv = 1e3 * drop
echo "drop_mv = $&mv"
quit 0
.endc
.end

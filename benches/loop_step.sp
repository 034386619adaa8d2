* loop_step: closed-loop small steps of the three integrators
* ==============================================================================
* loop_step.sp    integrator step overshoot against the stab margins
* ==============================================================================

.param sel1=0 sel2=0 sel3=0 integ_level=1 rdp_level=0

* ------------------------------------------------------------------------------
* Supply, common mode and logic levels
* ------------------------------------------------------------------------------

vdd    vdd       0 {vdd}
vvcm   vcm_src   0 0.9
rvcm   vcm_src   vcm 10
vref   ref_src   0 pwl 0 0.9 3u 0.9 3.001u 0.91
rref   ref_src   vcm_ref 10
vpd    pd_src    0 0
rpd    pd_src    pd 1k
vrst   rst_src   0 0
rrst   rst_src   rst 1k
vinteg integ_src 0 {integ_level*vdd}
rinteg integ_src integ 1k
vrdp   rdp_src   0 {rdp_level*vdd}
rrdp   rdp_src   rdp 1k
vrdn   rdn_src   0 0
rrdn   rdn_src   rdn 1k
vclk   clk_src   0 0
rclk   clk_src   clk 1k

* Inputs, DAC ends and references at VCM through the source resistance
rinp   vcm inp   1k
rinn   vcm inn   1k
rdacp  vcm dacp  1k
rdacn  vcm dacn  1k
rrefp  vcm vrefp 1k
rrefn  vcm vrefn 1k

* ------------------------------------------------------------------------------
* Blocks, loaded as in stab
* ------------------------------------------------------------------------------

* The integrators take their vcm on vcm_ref, which reaches only the OTA's CMFB
* reference, so a step there drives the CMFB loop alone.
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
cok    ok 0 5f
xint1  inp inn dacp dacn v1p v1n vcm_ref ib1 rst pd vdd 0 int1
xint2  v1p v1n v2p v2n vcm_ref ib2 rst pd vdd 0 int2
xquant v1p v1n v2p v2n vrefp vrefn vcm_ref integ rdp rdn v3p v3n ib3 rst pd vdd 0 quant
xcomp  v3p v3n clk out ib4 pd vdd 0 comp
cout   out 0 5f

rdc1p  xint1.sp  v1n 1g
rdc1n  xint1.sn  v1p 1g
rdc2p  xint2.sp  v2n 1g
rdc2n  xint2.sn  v2p 1g
rdc3p  xquant.sp v3n 1g
rdc3n  xquant.sn v3p 1g

* ------------------------------------------------------------------------------
* Charge steps into the summing nodes
* ------------------------------------------------------------------------------

* 0.25 pF from a +-0.2 V step moves each output 5 mV (10 mV differential on
* 10 pF), small enough to stay linear. Only the selected integrator is stepped,
* because a step of V1 ramps the integrators behind it.
vstepp stepp 0 pwl 0 0 0.5u 0 0.501u 0.2
vstepn stepn 0 pwl 0 0 0.5u 0 0.501u -0.2
cs1p   stepp xint1.sp  {sel1*0.25e-12+1e-18}
cs1n   stepn xint1.sn  {sel1*0.25e-12+1e-18}
cs2p   stepp xint2.sp  {sel2*0.25e-12+1e-18}
cs2n   stepn xint2.sn  {sel2*0.25e-12+1e-18}
cs3p   stepp xquant.sp {sel3*0.25e-12+1e-18}
cs3n   stepn xquant.sn {sel3*0.25e-12+1e-18}

.control
set num_threads=1

* One transient a case: int1, int2, quant integrating, quant running down.
* The differential step comes at 0.5 us, a 10 mV VCM step at 3 us, which the
* CMFB loop follows. The waveforms go to loop_step_post.py for the ringing count.
foreach case 1 2 3 4
  if $case = 1
    alterparam sel1=1
  end
  if $case = 2
    alterparam sel1=0
    alterparam sel2=1
  end
  if $case = 3
    alterparam sel2=0
    alterparam sel3=1
  end
  if $case = 4
    alterparam integ_level=0
    alterparam rdp_level=1
  end
  reset
  tran 1n 12u 0 2n
  if $case = 1
    let dm = v(v1p) - v(v1n)
    let cm = (v(v1p) + v(v1n)) / 2
  end
  if $case = 2
    let dm = v(v2p) - v(v2n)
    let cm = (v(v2p) + v(v2n)) / 2
  end
  if $case > 2
    let dm = v(v3p) - v(v3n)
    let cm = (v(v3p) + v(v3n)) / 2
  end

  wrdata step_$case dm cm
  let dm_start = 0
  let dm_peak = 0
  let dm_final = 0
  let cm_start = 0
  let cm_peak = 0
  let cm_final = 0
  meas tran dm_start avg dm from=0.4u  to=0.49u
  meas tran dm_peak  max dm from=0.5u  to=1.5u
  meas tran dm_final avg dm from=2.0u  to=2.9u
  meas tran cm_start avg cm from=2.8u  to=2.99u
  meas tran cm_peak  max cm from=3.0u  to=8.0u
  meas tran cm_final avg cm from=11.0u to=11.9u
  let dm_step = dm_final - dm_start
  let cm_step = cm_final - cm_start

  * A failed measure leaves its zero, which fails the step checks here.
  if dm_step < 5m or dm_step > 20m or cm_step < 5m or cm_step > 12m
    echo "loop_step: case $case steps of $&dm_step (dm) and $&cm_step (cm) V are not the expected size"
    quit 1
  end
  let overshoot_dm = 100 * (dm_peak - dm_final) / dm_step
  let overshoot_cm = 100 * (cm_peak - cm_final) / cm_step
  echo "case $case: overshoot $&overshoot_dm % (dm), $&overshoot_cm % (cm)"
  destroy all
end

quit 0
.endc
.end

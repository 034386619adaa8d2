* noise: first integrator input-referred noise, 0.5 Hz to 1 kHz
* ==============================================================================
* noise.sp        int1 input-referred noise (.noise estimate)
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vcm    vcm_s  0 0.9
Rcm    vcm_s  vcm 10
Vrp    vrp_s  0 1.3
Rrp    vrp_s  vrefp 10
Vrn    vrn_s  0 0.5
Rrn    vrn_s  vrefn 10
Vhi    hi     0 {vdd}
Vlo    lo     0 0
Vpd    pd_s   0 0
Rpd    pd_s   pd 1k noisy=0

* The bias cell's own noise reaches every OTA. The comparator is ib4's load,
* its clock held low.
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
Cok    ok     0 5f
xcomp  v3p v3n lo cout ib4 pd vdd 0 comp
Cout   cout   0 5f

* ------------------------------------------------------------------------------
* Input and DC loop of int1
* ------------------------------------------------------------------------------

* C1 cannot be reached from here, so its DC loop is closed through the input
* terminals: each side is driven with 1e-3 of the opposite output, which is the
* same as 1 GOhm (1000 Rin) across C1 and leaves the in-band noise unchanged.
* A slow term (corner 1e-6 Hz) adds DC gain so that offset cannot rail the
* outputs. The bench sources are noiseless.
Vsig   sig    0 dc 0 ac 1
Esp    sfp    0 v1n vcm 1
Rsp    sfp    ffp 159.155k noisy=0
Csp    ffp    0 1
Esn    sfn    0 v1p vcm 1
Rsn    sfn    ffn 159.155k noisy=0
Csn    ffn    0 1
Edp    drvp   vcm vol='0.5*v(sig)+1e-3*v(sfp)+v(ffp)'
Edn    drvn   vcm vol='-0.5*v(sig)+1e-3*v(sfn)+v(ffn)'
Rinp   drvp   inp 1k noisy=0
Rinn   drvn   inn 1k noisy=0

* ------------------------------------------------------------------------------
* int1, its DAC at VCM and its loads
* ------------------------------------------------------------------------------

* The DAC ends sit at VCM through the dac cell's own switches (up = dn = 0).
* int2 and quant load V1 as in the integrate phase (integ = 1); both are held
* in reset, which keeps their summing nodes at VCM without a DC loop of their own.
xdac   lo lo lo lo vrefp vrefn vcm dacp dacn pd vdd 0 dac
xi1    inp inn dacp dacn v1p v1n vcm ib1 lo pd vdd 0 int1
xi2    v1p v1n v2p v2n vcm ib2 hi pd vdd 0 int2
xq     v1p v1n v2p v2n vrefp vrefn vcm hi lo lo v3p v3n ib3 hi pd vdd 0 quant

* ------------------------------------------------------------------------------
* Poly resistor noise check
* ------------------------------------------------------------------------------

* One res_high_po unit and an ideal resistor, each fed 1 uA, their noise read
* through a noiseless 1 GOhm. The kit's resistor must give the ideal one's
* noise scaled by the resistance ratio.
Vchk   chk    0 dc 0 ac 1
Rchkp  chk    rpoly 1g noisy=0
Ichkp  0      rpoly 1u
xrpoly rpoly  0 0 sky130_fd_pr__res_high_po W=1 L=132.7 mult=1 m=1
Rchki  chk    rideal 1g noisy=0
Ichki  0      rideal 1u
Rideal rideal 0 43.5k

.control
set num_threads=1
option sparse

* operating point check
op
let cm = (v(v1p)+v(v1n))/2
let dm = v(v1p)-v(v1n)
if abs(cm-0.9) > 0.05 or abs(dm) > 0.1 or v(ok) < 0.5*v(vdd)
  echo "noise: int1 or the bias cell is not at its operating point"
  print cm dm v(ok)
  quit 1
end
let resistance_ratio = v(rpoly)/v(rideal)
set resistance_ratio = $&resistance_ratio

* poly resistor against the ideal one
noise v(rpoly) Vchk lin 2 1k 2k
noise v(rideal) Vchk lin 2 1k 2k
let noise_ratio = (noise1.onoise_spectrum[0]/noise3.onoise_spectrum[0])^2
let noise_check = noise_ratio/$resistance_ratio
echo "poly resistor noise power: $&noise_ratio of the ideal one's, resistance $resistance_ratio of it"
if noise_check < 0.9 or noise_check > 1.1
  echo "noise: the poly resistors do not make their thermal noise in .noise"
  quit 1
end

* input-referred noise
noise v(v1p,v1n) Vsig dec 25 0.5 1k

* density for the datasheet
setplot noise5
wrdata noise_density.txt inoise_spectrum
setplot noise6
let vn_uvrms = 1e6*inoise_total
if vn_uvrms > 0 and vn_uvrms < 1e6
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "noise: no input-referred total"
  quit 1
end
quit 0
.endc
.end

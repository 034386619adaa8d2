* noise: first integrator input-referred noise, 0.5 Hz to 1 kHz
* ==============================================================================
* noise.sp        int1 input-referred noise (.noise estimate)
* ==============================================================================

* DAC state: 0 idle (VCM), 1 up (dacp on VREFP, dacn on VREFN), -1 dn. In the
* reference states the input DC cancels the DAC current at the summing nodes,
* Rin over Rdac being 23 over 10 units, so int1's outputs carry no current.
* That input is +-1.84 V, outside the +-0.8 V full scale.
.param dacstate=0
.param vref_p=1.3 vref_n=0.5
.param vin_dc='dacstate*(vref_p-vref_n)*23/10'

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vcm    vcm_s  0 0.9
Rcm    vcm_s  vcm 10
Vrp    vrp_s  0 {vref_p}
Rrp    vrp_s  vrefp 10
Vrn    vrn_s  0 {vref_n}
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
Edp    drvp   vcm vol='0.5*vin_dc+0.5*v(sig)+1e-3*v(sfp)+v(ffp)'
Edn    drvn   vcm vol='-0.5*vin_dc-0.5*v(sig)+1e-3*v(sfn)+v(ffn)'
Rinp   drvp   inp 1k noisy=0
Rinn   drvn   inn 1k noisy=0

* ------------------------------------------------------------------------------
* int1, its DAC and its loads
* ------------------------------------------------------------------------------

* The DAC ends sit on VCM or on the references through the dac cell's own
* switches. Each state is driven on the even strobe or on the odd one, the
* other three strobes low: ctrl sends an even code's pulse on one and an odd
* code's on the other, and the dac cell merges them in its input NORs. A high
* strobe is ctrl's flip-flop output, which follows VDD with its ripple, so it
* is VDD through a unit-gain source; a low one is VSS. int2 and quant load V1
* as in the integrate phase (integ = 1); both are held in reset, which keeps
* their summing nodes at VCM without a DC loop of their own.
.param odd=0
Eupe   up_e   0 vdd 0 {dacstate > 0 ? (odd > 0 ? 0 : 1) : 0}
Eupo   up_o   0 vdd 0 {dacstate > 0 ? (odd > 0 ? 1 : 0) : 0}
Edne   dn_e   0 vdd 0 {dacstate < 0 ? (odd > 0 ? 0 : 1) : 0}
Edno   dn_o   0 vdd 0 {dacstate < 0 ? (odd > 0 ? 1 : 0) : 0}
xdac   up_e up_o dn_e dn_o vrefp vrefn vcm dacp dacn pd vdd 0 dac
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

* poly resistor against the ideal one
op
let resistance_ratio = v(rpoly)/v(rideal)
set resistance_ratio = $&resistance_ratio
noise v(rpoly) Vchk lin 2 1k 2k
noise v(rideal) Vchk lin 2 1k 2k
let noise_ratio = (noise1.onoise_spectrum[0]/noise3.onoise_spectrum[0])^2
let noise_check = noise_ratio/$resistance_ratio
echo "poly resistor noise power: $&noise_ratio of the ideal one's, resistance $resistance_ratio of it"
if noise_check < 0.9 or noise_check > 1.1
  echo "noise: the poly resistors do not make their thermal noise in .noise"
  quit 1
end

* Each DAC state is its own operating point and noise run. A run that fails
* leaves ngspice on the empty plot made before it, so every figure below is
* read from fresh vectors or the bench fails.
set worst_state = none
set worst_uvrms = 0
foreach state idle up up_odd dn dn_odd
  set polarity = 0
  set oddness = 0
  strcmp differs $state up
  if $differs = 0
    set polarity = 1
  end
  strcmp differs $state up_odd
  if $differs = 0
    set polarity = 1
    set oddness = 1
  end
  strcmp differs $state dn
  if $differs = 0
    set polarity = -1
  end
  strcmp differs $state dn_odd
  if $differs = 0
    set polarity = -1
    set oddness = 1
  end

  * operating point check
  alterparam dacstate = $polarity
  alterparam odd = $oddness
  reset
  setplot new
  op
  let cm = (v(v1p)+v(v1n))/2
  let dm_mv = 1000*(v(v1p)-v(v1n))
  let sum_p = v(xi1.sp)
  let sum_n = v(xi1.sn)
  let vin = v(inp)-v(inn)
  let dacp_target = v(vcm)
  let dacn_target = v(vcm)
  if $polarity > 0
    let dacp_target = v(vrefp)
    let dacn_target = v(vrefn)
  end
  if $polarity < 0
    let dacp_target = v(vrefn)
    let dacn_target = v(vrefp)
  end
  let dacp_error = v(dacp)-dacp_target
  let dacn_error = v(dacn)-dacn_target
  echo "noise: op $state: V1 cm $&cm V, dm $&dm_mv mV, summing nodes $&sum_p and $&sum_n V, input $&vin V, dacp $&v(dacp) V, dacn $&v(dacn) V"
  if abs(cm-0.9) < 0.05 and abs(dm_mv) < 100 and abs(sum_p-v(vcm)) < 0.02 and abs(sum_n-v(vcm)) < 0.02 and abs(dacp_error) < 0.02 and abs(dacn_error) < 0.02 and v(ok) > 0.5*v(vdd)
    echo "noise: op $state is int1's operating point"
  else
    echo "noise: int1, the DAC or the bias cell is not at its operating point in state $state"
    quit 1
  end

  * input-referred noise
  setplot new
  noise v(v1p,v1n) Vsig dec 25 0.5 1k
  let vn = 1e6*inoise_total
  if vn > 0 and vn < 1e6
    echo "vn_{$state}_uvrms = $&vn"
  else
    echo "noise: no input-referred total in state $state"
    quit 1
  end

  * worst state and its density for the datasheet
  if vn > $worst_uvrms
    set worst_uvrms = $&vn
    set worst_state = $state
    setplot previous
    wrdata noise_density.txt inoise_spectrum
  end
end

echo "noise: worst state $worst_state"
echo "vn_uvrms = $worst_uvrms"
quit 0
.endc
.end

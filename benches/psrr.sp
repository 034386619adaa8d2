* psrr: first integrator differential supply rejection, 0.1 Hz to 100 kHz
* ==============================================================================
* psrr.sp         int1 supply rejection, input against supply gain
* ==============================================================================

.param ainput=1 asupply=0

* DAC state: 0 idle (VCM), 1 up (dacp on VREFP, dacn on VREFN), -1 dn. In the
* reference states the input DC cancels the DAC current at the summing nodes,
* Rin over Rdac being 23 over 10 units, which is int1's operating point while
* converting.
.param dacstate=0
.param vref_p=1.3 vref_n=0.5
.param vin_dc='dacstate*(vref_p-vref_n)*23/10'

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0 dc {vdd} ac {asupply}
Vcm    vcm_s  0 0.9
Rcm    vcm_s  vcm 10
Vrp    vrp_s  0 {vref_p}
Rrp    vrp_s  vrefp 10
Vrn    vrn_s  0 {vref_n}
Rrn    vrn_s  vrefn 10
Vhi    hi     0 {vdd}
Vlo    lo     0 0
Vpd    pd_s   0 0
Rpd    pd_s   pd 1k

* The bias cell sits on the rippled supply, so its own supply gain reaches
* every OTA. The comparator is ib4's load, its clock held low.
xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
Cok    ok     0 5f
xcomp  v3p v3n lo cout ib4 pd vdd 0 comp
Cout   cout   0 5f

* ------------------------------------------------------------------------------
* Input and DC loop of int1
* ------------------------------------------------------------------------------

* C1 cannot be reached from here, so its DC loop is closed through the input
* terminals: each side is driven with 1e-3 of the opposite output, which is the
* same as 1 GOhm (1000 Rin) across C1. A slow term (corner 1e-6 Hz) adds DC
* gain so that mismatch offset cannot rail the outputs. Both gains pass through
* this same loop, so their ratio is unchanged.
Vsig   sig    0 dc 0 ac {ainput}
Esp    sfp    0 v1n vcm 1
Rsp    sfp    ffp 159.155k
Csp    ffp    0 1
Esn    sfn    0 v1p vcm 1
Rsn    sfn    ffn 159.155k
Csn    ffn    0 1
Edp    drvp   vcm vol='0.5*vin_dc+0.5*v(sig)+1e-3*v(sfp)+v(ffp)'
Edn    drvn   vcm vol='-0.5*vin_dc-0.5*v(sig)+1e-3*v(sfn)+v(ffn)'
Rinp   drvp   inp 1k
Rinn   drvn   inn 1k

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

.control
set num_threads=1
save v1p v1n inp inn ok vdd vcm vrefp vrefn dacp dacn xi1.sp xi1.sn

* Each DAC state is its own operating point and pair of AC runs. A run that
* fails leaves ngspice on the empty plot made before it, so every figure below
* is read from fresh vectors or the bench fails.
set worst_state = none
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
  alterparam ainput = 1
  alterparam asupply = 0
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
  echo "psrr: op $state: V1 cm $&cm V, dm $&dm_mv mV, summing nodes $&sum_p and $&sum_n V, input $&vin V, dacp $&v(dacp) V, dacn $&v(dacn) V"
  if abs(cm-0.9) < 0.05 and abs(dm_mv) < 100 and abs(sum_p-v(vcm)) < 0.02 and abs(sum_n-v(vcm)) < 0.02 and abs(dacp_error) < 0.02 and abs(dacn_error) < 0.02 and v(ok) > 0.5*v(vdd)
    echo "psrr: op $state is int1's operating point"
  else
    echo "psrr: int1, the DAC or the bias cell is not at its operating point in state $state"
    quit 1
  end

  * The DC loop holds the input at the voltage that nulls int1's current, so
  * in the idle state its differential is int1's input-referred offset, untrimmed.
  if $polarity = 0
    let offset_mv = 1000*abs(vin)
    echo "offset_mv = $&offset_mv"
  end

  * gain from the input
  setplot new
  ac dec 20 0.1 100k
  set input_plot = $curplot
  let hin = mag(v(v1p)-v(v1n))

  * gain from the supply
  alterparam ainput = 0
  alterparam asupply = 1
  reset
  setplot new
  ac dec 20 0.1 100k
  set supply_plot = $curplot
  let hsupply = mag(v(v1p)-v(v1n))

  * Without mismatch the supply gain is numerical noise, so it is floored at
  * 1e-12 of the input gain (240 dB) to keep the figure finite.
  let hin = {$input_plot}.hin
  let ratio = hin/(hsupply+1e-12*hin)
  let curve = db(ratio)
  let figure = vecmin(curve)
  if length(curve) = 121 and length(hin) = 121 and figure > -100 and figure < 300
    echo "psrr_{$state}_db = $&figure"
  else
    echo "psrr: no supply rejection figure in state $state"
    quit 1
  end

  * worst state and its curve so far
  if $polarity = 0
    let worst_curve = curve
    set worst_state = $state
  else
    let worst_before = {$worst_plot}.worst_curve
    let worst_curve = curve*(curve lt worst_before) + worst_before*(curve ge worst_before)
    if figure < vecmin(worst_before)
      set worst_state = $state
    end
  end
  set worst_plot = $supply_plot
end

* worst of the states and its curve for the datasheet
setplot $worst_plot
let psrr_db = vecmin(worst_curve)
let psrr_curve = worst_curve
wrdata psrr_curve.txt psrr_curve
if length(psrr_curve) = 121 and psrr_db > -100 and psrr_db < 300
  echo "psrr: worst state $worst_state"
  echo "psrr_db = $&psrr_db"
else
  echo "psrr: no supply rejection figure"
  quit 1
end
quit 0
.endc
.end

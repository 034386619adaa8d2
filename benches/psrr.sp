* psrr: first integrator differential supply rejection, 0.1 Hz to 100 kHz
* ==============================================================================
* psrr.sp         int1 supply rejection, input against supply gain
* ==============================================================================

.param ainput=1 asupply=0

* DAC state: 0 idle (VCM), 1 up (dacp on VREFP, dacn on VREFN), -1 dn. vin_dc
* is the differential input that int1 is held at, inside the +-0.8 V full
* scale. In the states that carry a current (a DAC state or an input off
* zero), that current reaches the output stage through C1's place, as it does
* during a DAC pulse while converting: see the DC loop below.
.param dacstate=0 vin_dc=0 carry=0
.param vref_p=1.3 vref_n=0.5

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

* C1's DC loop. Each input side is driven with 1e-3 of the opposite output,
* which is the same as 1 GOhm (1000 Rin) across C1. In the idle state at 0 V
* (carry = 0) a slow term (corner 1e-6 Hz) adds DC gain through the input,
* so the input settles at the voltage that nulls int1's current: its offset.
* In every other state (carry = 1) the input stays at vin_dc and an
* inductance of 1e14 H across each half of C1, from summing node to output,
* closes the DC loop: it carries the DAC current less the input current, so
* int1's output stage delivers that current as it does during a DAC pulse.
* It resonates with C1 at 0.005 Hz and is 6e13 Ohm at 0.1 Hz, 400 times C1.
* In the idle state at 0 V 1e15 Ohm in series opens it. Both gains pass
* through this same loop, so their ratio is unchanged.
Vsig   sig    0 dc 0 ac {ainput}
Esp    sfp    0 v1n vcm 1
Rsp    sfp    ffp 159.155k
Csp    ffp    0 1
Esn    sfn    0 v1p vcm 1
Rsn    sfn    ffn 159.155k
Csn    ffn    0 1
Edp    drvp   vcm vol='0.5*vin_dc+0.5*v(sig)+1e-3*v(sfp)+(1-carry)*v(ffp)'
Edn    drvn   vcm vol='-0.5*vin_dc-0.5*v(sig)+1e-3*v(sfn)+(1-carry)*v(ffn)'
Lcp    xi1.sp lcp 1e14
Rcp    lcp    v1n {1e-3+(1-carry)*1e15}
Lcn    xi1.sn lcn 1e14
Rcn    lcn    v1p {1e-3+(1-carry)*1e15}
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

* Each state is its own operating point and pair of AC runs. A run that
* fails leaves ngspice on the empty plot made before it, so every figure below
* is read from fresh vectors or the bench fails.
*
* The states: the DAC idle, up or dn (up_odd and dn_odd on the odd strobe),
* with the differential input at 0 V or at +-0.8 V, full scale, in the same
* sense as the DAC's current and in the other. The idle state at 0 V keeps
* the input loop and gives the offset; every other state carries its current
* through int1's output stage.
set names    = ( idle idle_p0v8 idle_m0v8 up_0v up_p0v8 up_m0v8 dn_0v dn_p0v8 dn_m0v8 up_odd_0v dn_odd_0v )
set polarity = ( 0    0         0         1     1       1       -1    -1      -1      1         -1        )
set oddness  = ( 0    0         0         0     0       0       0     0       0       1         1         )
set input    = ( 0    0.8       -0.8      0     0.8     -0.8    0     0.8     -0.8    0         0         )
set carries  = ( 0    1         1         1     1       1       1     1       1       1         1         )
set worst_state = none
set n = 0
foreach state $names
  let next = $n + 1
  set n = "$&next"
  set pol = $polarity[$n]

  * operating point check
  alterparam dacstate = $pol
  alterparam odd = $oddness[$n]
  alterparam vin_dc = $input[$n]
  alterparam carry = $carries[$n]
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
  if $pol > 0
    let dacp_target = v(vrefp)
    let dacn_target = v(vrefn)
  end
  if $pol < 0
    let dacp_target = v(vrefn)
    let dacn_target = v(vrefp)
  end
  let dacp_error = v(dacp)-dacp_target
  let dacn_error = v(dacn)-dacn_target
  echo "psrr: op $state: V1 cm $&cm V, dm $&dm_mv mV, summing nodes $&sum_p and $&sum_n V, input $&vin V, dacp $&v(dacp) V, dacn $&v(dacn) V"
  let vin_error = vin-$input[$n]
  if $carries[$n] = 0
    let vin_error = 0
  end
  if abs(vin_error) < 0.005 and abs(cm-0.9) < 0.05 and abs(dm_mv) < 100 and abs(sum_p-v(vcm)) < 0.02 and abs(sum_n-v(vcm)) < 0.02 and abs(dacp_error) < 0.02 and abs(dacn_error) < 0.02 and v(ok) > 0.5*v(vdd)
    echo "psrr: op $state is int1's operating point"
  else
    echo "psrr: int1, the DAC or the bias cell is not at its operating point in state $state"
    quit 1
  end

  * The DC loop holds the input at the voltage that nulls int1's current, so
  * in the idle state its differential is int1's input-referred offset, untrimmed.
  if $carries[$n] = 0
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
  if $n = 1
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

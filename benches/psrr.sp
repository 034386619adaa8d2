* psrr: first integrator differential supply rejection, 0.1 Hz to 100 kHz
* ==============================================================================
* psrr.sp         int1 supply rejection, input against supply gain
* ==============================================================================

.param ainput=1 asupply=0

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0 dc {vdd} ac {asupply}
Vcm    vcm_s  0 0.9
Rcm    vcm_s  vcm 10
Vrp    vrp_s  0 1.3
Rrp    vrp_s  vrefp 10
Vrn    vrn_s  0 0.5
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
Edp    drvp   vcm vol='0.5*v(sig)+1e-3*v(sfp)+v(ffp)'
Edn    drvn   vcm vol='-0.5*v(sig)+1e-3*v(sfn)+v(ffn)'
Rinp   drvp   inp 1k
Rinn   drvn   inn 1k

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

.control
set num_threads=1
save v1p v1n inp inn ok vdd

* operating point check
op
let cm = (v(v1p)+v(v1n))/2
let dm = v(v1p)-v(v1n)
if abs(cm-0.9) > 0.05 or abs(dm) > 0.1 or v(ok) < 0.5*v(vdd)
  echo "psrr: int1 or the bias cell is not at its operating point"
  print cm dm v(ok)
  quit 1
end

* The DC loop holds the input at the voltage that nulls int1's current with
* the DAC at VCM, which is its input-referred offset, untrimmed.
let offset_mv = 1000*abs(v(inp)-v(inn))
echo "offset_mv = $&offset_mv"

* gain from the input
ac dec 20 0.1 100k
let hin = mag(v(v1p)-v(v1n))

* gain from the supply
alterparam ainput=0
alterparam asupply=1
reset
ac dec 20 0.1 100k
let hsupply = mag(v(v1p)-v(v1n))

* Without mismatch the supply gain is numerical noise, so it is floored at
* 1e-12 of the input gain (240 dB) to keep the figure finite.
let ratio = ac1.hin/(hsupply+1e-12*ac1.hin)
let psrr_db = vecmin(db(ratio))

* curve for the datasheet
let psrr_curve = db(ratio)
wrdata psrr_curve.txt psrr_curve
if length(ratio) = length(ac1.hin) and psrr_db > -100 and psrr_db < 300
  echo "psrr_db = $&psrr_db"
else
  echo "psrr: no supply rejection figure"
  quit 1
end
quit 0
.endc
.end

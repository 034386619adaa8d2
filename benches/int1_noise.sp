* int1_noise: int1 alone (drawn and extracted), input-referred noise 0.5 Hz to 1 kHz
* ==============================================================================
* int1_noise.sp   int1 input-referred noise on its own, for signoff/int1.toml
* ==============================================================================
* The same method as benches/noise.sp, with int1 alone: the DAC resistor ends sit
* at VCM (the dac cell's switches are left out), the outputs carry a small ideal
* load in place of int2 and the quantizer, and the bias is an ideal 10 uA.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vcm    vcm_s  0 0.9
Rcm    vcm_s  vcm 10
Vlo    lo     0 0
Ib1    vdd    ib1 10u

* ------------------------------------------------------------------------------
* Input and DC loop
* ------------------------------------------------------------------------------

* C1 cannot be reached from here, so its DC loop is closed through the input
* terminals: each side is driven with 1e-3 of the opposite output (1 GOhm, 1000 Rin,
* across C1), plus a slow term (corner 1e-6 Hz) for DC gain. Bench sources are noiseless.
Vsig   sig    0 dc 0 ac 1
Esp    sfp    0 outn vcm 1
Rsp    sfp    ffp 159.155k noisy=0
Csp    ffp    0 1
Esn    sfn    0 outp vcm 1
Rsn    sfn    ffn 159.155k noisy=0
Csn    ffn    0 1
Edp    drvp   vcm vol='0.5*v(sig)+1e-3*v(sfp)+v(ffp)'
Edn    drvn   vcm vol='-0.5*v(sig)+1e-3*v(sfn)+v(ffn)'
Rinp   drvp   inp 1k noisy=0
Rinn   drvn   inn 1k noisy=0

* ------------------------------------------------------------------------------
* int1 and its loads
* ------------------------------------------------------------------------------

xi1    inp inn vcm vcm outp outn vcm ib1 lo lo vdd 0 int1
Clp    outp   0 0.5p
Cln    outn   0 0.5p

.control
set num_threads=1
option sparse

* operating point check
op
let cm = (v(outp)+v(outn))/2
let dm = v(outp)-v(outn)
if abs(cm-0.9) > 0.05 or abs(dm) > 0.1
  echo "int1_noise: int1 is not at its operating point"
  print cm dm
  quit 1
end

* input-referred noise
noise v(outp,outn) Vsig dec 25 0.5 1k
setplot noise2
let vn_uvrms = 1e6*inoise_total
if vn_uvrms > 0 and vn_uvrms < 1e6
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "int1_noise: no input-referred total"
  quit 1
end
quit 0
.endc
.end

* comp_lsb: comparator decisions on a sixteenth of the quantizer LSB
* ==============================================================================
* comp_lsb.sp     comparator decisions and delay at the strobe timing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias, as in the top
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vpd    pd_src 0 0
rpd    pd_src pd 1k

xbias  pd ok ib1 ib2 ib3 ib4 vdd 0 bias
cok    ok 0 5f

* The OTAs' bias diodes stand in for int1, int2 and quant (nfet_01v8 W=12 L=4)
xd1    ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+      nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xd2    ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+      nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xd3    ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 L=4 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+      nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Differential input at VCM, changed on each CLK_C rising edge
* ------------------------------------------------------------------------------

* The quantizer LSB is about 60 mV differential. The strobes see +60, then
* +-3.75 mV (a sixteenth of it) in turn with one -60 in the middle, so every
* decision flips the output: 1 0 1 0 1 0 1 0 1 0.
vinp   inp_src 0 pwl
+ 0 0.9  1000n 0.9  1002n 0.93
+ 1244.140625n 0.93  1246.140625n 0.898125
+ 1488.28125n 0.898125  1490.28125n 0.901875
+ 1732.421875n 0.901875  1734.421875n 0.898125
+ 1976.5625n 0.898125  1978.5625n 0.901875
+ 2220.703125n 0.901875  2222.703125n 0.87
+ 2464.84375n 0.87  2466.84375n 0.901875
+ 2708.984375n 0.901875  2710.984375n 0.898125
+ 2953.125n 0.898125  2955.125n 0.901875
+ 3197.265625n 0.901875  3199.265625n 0.898125
vinn   inn_src 0 pwl
+ 0 0.9  1000n 0.9  1002n 0.87
+ 1244.140625n 0.87  1246.140625n 0.901875
+ 1488.28125n 0.901875  1490.28125n 0.898125
+ 1732.421875n 0.898125  1734.421875n 0.901875
+ 1976.5625n 0.901875  1978.5625n 0.898125
+ 2220.703125n 0.898125  2222.703125n 0.93
+ 2464.84375n 0.93  2466.84375n 0.898125
+ 2708.984375n 0.898125  2710.984375n 0.901875
+ 2953.125n 0.901875  2955.125n 0.898125
+ 3197.265625n 0.898125  3199.265625n 0.901875

* The quant OTA drives the inputs in the top; 1 kOhm and the top's wire load
rinp   inp_src inp 1k
rinn   inn_src inn 1k
cinp   inp 0 10f
cinn   inn 0 10f

* ------------------------------------------------------------------------------
* Strobe: latch is high while CLK_C is low, through a kit buffer
* ------------------------------------------------------------------------------

vlatch latch_src 0 pulse(0 {vdd} 1122.0703125n 2n 2n 120.0703125n 244.140625n)
rlatch latch_src latch_in 1k
xbuf   latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

xcomp  inp inn latch out ib4 pd vdd 0 comp
cout   out 0 5f

.control
set num_threads=1
save inp inn latch out ok vdd

op
if v(ok) < 0.5*v(vdd)
  echo "comp_lsb: the bias cell is not up"
  quit 1
end

tran 0.1n 3.45u 0 1n

* ------------------------------------------------------------------------------
* Decision at each read, delay from each strobe
* ------------------------------------------------------------------------------

let tc = 244.140625e-9
let half = v(vdd)[0] / 2
let errors = 0
let delay_worst = 0
let k = 0
repeat 10
  let strobe = 1000e-9 + (k + 0.5) * tc
  let read = 1000e-9 + (k + 1) * tc - 1e-9
  let expect = 1 - (k - 2 * floor(k / 2))
  let level = -1
  let t_strobe = -1
  let t_out = -1
  meas tran level find v(out) at=$&read
  meas tran t_strobe when v(latch)=$&half rise=1 from=$&strobe
  meas tran t_out when v(out)=$&half cross=1 from=$&strobe

  * A failed measure keeps the -1 set above, which counts as an error here.
  * The output's state before the first strobe is unknown, so the first
  * delay is not timed.
  if (level > half) <> (expect > 0.5) or level < -0.5
    let errors = errors + 1
  end
  if k > 0
    if t_strobe < 0 or t_out < t_strobe or t_out > read
      let errors = errors + 1
    else
      let delay = t_out - t_strobe
      if delay > delay_worst
        let delay_worst = delay
      end
    end
  end
  let k = k + 1
end

let delay_ns = 1e9 * delay_worst
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
quit 0
.endc
.end

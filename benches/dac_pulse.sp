* dac_pulse: DAC pulse centroid, sign symmetry and width offset into int1
* ==============================================================================
* dac_pulse.sp    DAC pulse area and centre over codes +-1 to +-8
* ==============================================================================

.include ../build/ctrl/ctrl_strobes.spice

.param tc=244.140625n t0=0.25u

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------

vdd    vdd       0 {vdd}
vrefp  vrefp_src 0 1.3
rrefp  vrefp_src vrefp 10
vrefn  vrefn_src 0 0.5
rrefn  vrefn_src vrefn 10
vvcm   vcm_src   0 0.9
rvcm   vcm_src   vcm 10
vpd    pd_src    0 0
rpd    pd_src    pd 1k

* ------------------------------------------------------------------------------
* ctrl's strobe flip-flops and clock paths as routed
* ------------------------------------------------------------------------------

* ctrl_strobes holds the four strobe flip-flops and every cell of their clock
* paths as Magic extracts them, with the routed wire capacitance; the other
* cells on those nets load them with their Liberty pin capacitance
* (scripts/ctrl_spice.py).

* CLK_C rises at t0 + j tc. The pulse of the code in period i is centred on the
* edge j = 4 + 16 i + 8, on even strobes for even codes and on odd strobes
* (clocked by CLK_C falling edges) for odd codes. Each D changes 5 ns after
* the edge that is not its own, as ctrl's window logic does.
vclkf  clk_free  0 pwl(0 0 0.25n {vdd/8} 0.5n {vdd/4} 0.75n {3*vdd/8} 1n {vdd/2} 1.25n {5*vdd/8}
+ 1.5n {3*vdd/4} 1.75n {7*vdd/8} 2n {vdd} {tc/2} {vdd} {tc/2+0.25n} {7*vdd/8} {tc/2+0.5n} {3*vdd/4}
+ {tc/2+0.75n} {5*vdd/8} {tc/2+1n} {vdd/2} {tc/2+1.25n} {3*vdd/8} {tc/2+1.5n} {vdd/4}
+ {tc/2+1.75n} {vdd/8} {tc/2+2n} 0 {tc} 0 r=0 td={t0})
* CLK_C runs in bursts, each holding the clock period in which a strobe
* flip-flop takes a new D and the period before it. Every node of the
* strobe path settles within a few ns of an edge, so between bursts it rests
* as between two edges of the running clock, and the bench steps through a
* quarter of the edges. Each burst starts and ends while CLK_C is low.
vgate  clk_gate  0 pwl(0 0
+ {t0+9.75*tc} 0 {t0+9.75*tc+1n} 1 {t0+12.75*tc} 1 {t0+12.75*tc+1n} 0
+ {t0+25.75*tc} 0 {t0+25.75*tc+1n} 1 {t0+28.75*tc} 1 {t0+28.75*tc+1n} 0
+ {t0+41.75*tc} 0 {t0+41.75*tc+1n} 1 {t0+45.75*tc} 1 {t0+45.75*tc+1n} 0
+ {t0+57.75*tc} 0 {t0+57.75*tc+1n} 1 {t0+61.75*tc} 1 {t0+61.75*tc+1n} 0
+ {t0+72.75*tc} 0 {t0+72.75*tc+1n} 1 {t0+74.75*tc} 1 {t0+74.75*tc+1n} 0
+ {t0+75.75*tc} 0 {t0+75.75*tc+1n} 1 {t0+77.75*tc} 1 {t0+77.75*tc+1n} 0
+ {t0+88.75*tc} 0 {t0+88.75*tc+1n} 1 {t0+90.75*tc} 1 {t0+90.75*tc+1n} 0
+ {t0+91.75*tc} 0 {t0+91.75*tc+1n} 1 {t0+93.75*tc} 1 {t0+93.75*tc+1n} 0
+ {t0+104.75*tc} 0 {t0+104.75*tc+1n} 1 {t0+106.75*tc} 1 {t0+106.75*tc+1n} 0
+ {t0+108.75*tc} 0 {t0+108.75*tc+1n} 1 {t0+110.75*tc} 1 {t0+110.75*tc+1n} 0
+ {t0+120.75*tc} 0 {t0+120.75*tc+1n} 1 {t0+122.75*tc} 1 {t0+122.75*tc+1n} 0
+ {t0+124.75*tc} 0 {t0+124.75*tc+1n} 1 {t0+126.75*tc} 1 {t0+126.75*tc+1n} 0
+ {t0+135.75*tc} 0 {t0+135.75*tc+1n} 1 {t0+137.75*tc} 1 {t0+137.75*tc+1n} 0
+ {t0+140.75*tc} 0 {t0+140.75*tc+1n} 1 {t0+142.75*tc} 1 {t0+142.75*tc+1n} 0
+ {t0+151.75*tc} 0 {t0+151.75*tc+1n} 1 {t0+153.75*tc} 1 {t0+153.75*tc+1n} 0
+ {t0+156.75*tc} 0 {t0+156.75*tc+1n} 1 {t0+158.75*tc} 1 {t0+158.75*tc+1n} 0
+ {t0+167.75*tc} 0 {t0+167.75*tc+1n} 1 {t0+169.75*tc} 1 {t0+169.75*tc+1n} 0
+ {t0+173.75*tc} 0 {t0+173.75*tc+1n} 1 {t0+175.75*tc} 1 {t0+175.75*tc+1n} 0
+ {t0+183.75*tc} 0 {t0+183.75*tc+1n} 1 {t0+185.75*tc} 1 {t0+185.75*tc+1n} 0
+ {t0+189.75*tc} 0 {t0+189.75*tc+1n} 1 {t0+191.75*tc} 1 {t0+191.75*tc+1n} 0
+ {t0+198.75*tc} 0 {t0+198.75*tc+1n} 1 {t0+200.75*tc} 1 {t0+200.75*tc+1n} 0
+ {t0+205.75*tc} 0 {t0+205.75*tc+1n} 1 {t0+207.75*tc} 1 {t0+207.75*tc+1n} 0
+ {t0+214.75*tc} 0 {t0+214.75*tc+1n} 1 {t0+216.75*tc} 1 {t0+216.75*tc+1n} 0
+ {t0+221.75*tc} 0 {t0+221.75*tc+1n} 1 {t0+223.75*tc} 1 {t0+223.75*tc+1n} 0
+ {t0+230.75*tc} 0 {t0+230.75*tc+1n} 1 {t0+232.75*tc} 1 {t0+232.75*tc+1n} 0
+ {t0+238.75*tc} 0 {t0+238.75*tc+1n} 1 {t0+240.75*tc} 1 {t0+240.75*tc+1n} 0
+ {t0+246.75*tc} 0 {t0+246.75*tc+1n} 1 {t0+248.75*tc} 1 {t0+248.75*tc+1n} 0
+ {t0+254.75*tc} 0 {t0+254.75*tc+1n} 1 {t0+256.75*tc} 1 {t0+256.75*tc+1n} 0)
bclk   clkc_src  0 v = v(clk_free) * v(clk_gate)
rclkc  clkc_src  clk_c 50
vrst   rst_src   0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
rrst   rst_src   rst_ctrl 50
vrstn  rstn_src  0 pwl(0 0 0.2u 0 0.202u {vdd})
rrstn  rstn_src  rst_n 1k

* Codes +1 -1 +2 -2 ... +8 -8 in periods i = 0 to 15
vdupo  d_up_odd_src  0 pwl(0 0
+ {t0+11*tc+5n}    0 {t0+11*tc+7n}    {vdd} {t0+12*tc+5n}    {vdd} {t0+12*tc+7n}    0
+ {t0+74*tc+5n}    0 {t0+74*tc+7n}    {vdd} {t0+77*tc+5n}    {vdd} {t0+77*tc+7n}    0
+ {t0+137*tc+5n}   0 {t0+137*tc+7n}   {vdd} {t0+142*tc+5n}   {vdd} {t0+142*tc+7n}   0
+ {t0+200*tc+5n}   0 {t0+200*tc+7n}   {vdd} {t0+207*tc+5n}   {vdd} {t0+207*tc+7n}   0)
vddno  d_dn_odd_src  0 pwl(0 0
+ {t0+27*tc+5n}    0 {t0+27*tc+7n}    {vdd} {t0+28*tc+5n}    {vdd} {t0+28*tc+7n}    0
+ {t0+90*tc+5n}    0 {t0+90*tc+7n}    {vdd} {t0+93*tc+5n}    {vdd} {t0+93*tc+7n}    0
+ {t0+153*tc+5n}   0 {t0+153*tc+7n}   {vdd} {t0+158*tc+5n}   {vdd} {t0+158*tc+7n}   0
+ {t0+216*tc+5n}   0 {t0+216*tc+7n}   {vdd} {t0+223*tc+5n}   {vdd} {t0+223*tc+7n}   0)
vdupe  d_up_even_src 0 pwl(0 0
+ {t0+42.5*tc+5n}  0 {t0+42.5*tc+7n}  {vdd} {t0+44.5*tc+5n}  {vdd} {t0+44.5*tc+7n}  0
+ {t0+105.5*tc+5n} 0 {t0+105.5*tc+7n} {vdd} {t0+109.5*tc+5n} {vdd} {t0+109.5*tc+7n} 0
+ {t0+168.5*tc+5n} 0 {t0+168.5*tc+7n} {vdd} {t0+174.5*tc+5n} {vdd} {t0+174.5*tc+7n} 0
+ {t0+231.5*tc+5n} 0 {t0+231.5*tc+7n} {vdd} {t0+239.5*tc+5n} {vdd} {t0+239.5*tc+7n} 0)
vddne  d_dn_even_src 0 pwl(0 0
+ {t0+58.5*tc+5n}  0 {t0+58.5*tc+7n}  {vdd} {t0+60.5*tc+5n}  {vdd} {t0+60.5*tc+7n}  0
+ {t0+121.5*tc+5n} 0 {t0+121.5*tc+7n} {vdd} {t0+125.5*tc+5n} {vdd} {t0+125.5*tc+7n} 0
+ {t0+184.5*tc+5n} 0 {t0+184.5*tc+7n} {vdd} {t0+190.5*tc+5n} {vdd} {t0+190.5*tc+7n} 0
+ {t0+247.5*tc+5n} 0 {t0+247.5*tc+7n} {vdd} {t0+255.5*tc+5n} {vdd} {t0+255.5*tc+7n} 0)
rdupo  d_up_odd_src  d_up_odd  1k
rddno  d_dn_odd_src  d_dn_odd  1k
rdupe  d_up_even_src d_up_even 1k
rddne  d_dn_even_src d_dn_even 1k

xctrl  clk_c rst_ctrl rst_n d_up_even d_up_odd d_dn_even d_dn_odd up_even up_odd dn_even dn_odd
+ vdd 0 ctrl_strobes

* Wire load estimates, as in the top
cw_upe up_even 0 5f
cw_upo up_odd  0 5f
cw_dne dn_even 0 5f
cw_dno dn_odd  0 5f

* ------------------------------------------------------------------------------
* DAC and its load
* ------------------------------------------------------------------------------

xdut   up_even up_odd dn_even dn_odd vrefp vrefn vcm dacp dacn pd vdd 0 dac

* Load: the first integrator, caps shorted by rst, zero input
iib    0 ib1 10u
rinp   vcm inp 1k
rinn   vcm inn 1k
rirst  vdd rst 1k
xint1  inp inn dacp dacn outp outn vcm ib1 rst pd vdd 0 int1

* Area to 0.02 ns needs the switching edges resolved. Default steps of 0.5 ns
* across them leave errors of 0.3 ns, so gear and a tight truncation limit are used.
.option method=gear trtol=1
* KLU rather than ngspice's default Sparse 1.3, as for every deck that holds
* ctrl's extracted cells (design notes, section 27).
.options klu

.control
set num_threads=1
save v(dacp) v(dacn)
tran 0.1n 63.73u 0 20n

* ------------------------------------------------------------------------------
* Area and centroid of each period's pulse
* ------------------------------------------------------------------------------

* Period i runs from the edge j = 4 + 16 i (each edge crosses mid-supply 1 ns
* after its start).
let tc      = 244.140625e-9
let origin  = 0.25e-6 + 4 * tc + 1e-9
let vdiff   = v(dacp) - v(dacn)
let moment  = vdiff * time
let period  = 16 * tc
let centre  = 8 * tc
let worst_centroid = 0
let worst_diff     = 0
let sum_width      = 0
let sum_code_width = 0
let sum_odd        = 0
let sum_code_odd   = 0
let sum_even       = 0
let sum_code_even  = 0
let bad = 0
let m = 1
repeat 8
  let start = origin + 2 * (m - 1) * period
  let stop  = start + period
  let area_pos = 0
  let time_pos = 0
  meas tran area_pos integ vdiff  from=$&start to=$&stop
  meas tran time_pos integ moment from=$&start to=$&stop
  let centroid_pos = time_pos / area_pos - start - centre
  let width_pos    = area_pos / 0.8
  let start = stop
  let stop  = start + period
  let area_neg = 0
  let time_neg = 0
  meas tran area_neg integ vdiff  from=$&start to=$&stop
  meas tran time_neg integ moment from=$&start to=$&stop
  let centroid_neg = time_neg / area_neg - start - centre
  let width_neg    = -area_neg / 0.8

  * A window whose measure failed keeps the zero set above, so it fails here.
  if (width_pos < (m - 0.5) * tc) or (width_pos > (m + 0.5) * tc)
    let bad = bad + 1
  end
  if (width_neg < (m - 0.5) * tc) or (width_neg > (m + 0.5) * tc)
    let bad = bad + 1
  end
  if (abs(centroid_pos) > tc) or (abs(centroid_neg) > tc)
    let bad = bad + 1
  end

  if abs(centroid_pos) > worst_centroid
    let worst_centroid = abs(centroid_pos)
  end
  if abs(centroid_neg) > worst_centroid
    let worst_centroid = abs(centroid_neg)
  end
  if abs(width_pos - width_neg) > worst_diff
    let worst_diff = abs(width_pos - width_neg)
  end
  let width          = (width_pos + width_neg) / 2
  let sum_width      = sum_width + width
  let sum_code_width = sum_code_width + m * width
  if m % 2 = 1
    let sum_odd      = sum_odd + width
    let sum_code_odd = sum_code_odd + m * width
  else
    let sum_even      = sum_even + width
    let sum_code_even = sum_code_even + m * width
  end
  let m = m + 1
end

if bad > 0
  echo "Error: dac_pulse: $&bad pulses missing, of the wrong width or off centre"
  quit 1
end

* ------------------------------------------------------------------------------
* Width against code
* ------------------------------------------------------------------------------

* One straight line through the mean width against m = 1..8
let slope     = (sum_code_width - 4.5 * sum_width) / 42
let intercept = sum_width / 8 - 4.5 * slope

* Odd and even codes: one common slope, an offset each (odd codes come from
* the odd strobes). odd_even_ns is the difference of the two offsets. The odd codes' mean m is 4, the even codes' 5.
let slope_split = (sum_code_odd - 4 * sum_odd + sum_code_even - 5 * sum_even) / 40
let offset_odd  = sum_odd / 4 - 4 * slope_split
let offset_even = sum_even / 4 - 5 * slope_split

let centroid_ns     = 1e9 * worst_centroid
let area_diff_ns    = 1e9 * worst_diff
let width_offset_ns = 1e9 * abs(intercept)
let lsb_ns          = 1e9 * slope
let odd_even_ns     = 1e9 * abs(offset_odd - offset_even)
let odd_ns          = 1e9 * offset_odd
let even_ns         = 1e9 * offset_even
echo "centroid_ns = $&centroid_ns"
echo "area_diff_ns = $&area_diff_ns"
echo "width_offset_ns = $&width_offset_ns"
echo "width_per_code_ns = $&lsb_ns"
echo "odd_even_ns = $&odd_even_ns"
echo "offset_odd_ns = $&odd_ns"
echo "offset_even_ns = $&even_ns"

quit 0
.endc
.end

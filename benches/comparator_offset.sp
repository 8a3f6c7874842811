comparator offset and decision time
*----------------------------------------------------------------------
* comparator_offset.sp  top comparator on the ladder, threshold search
*----------------------------------------------------------------------
.include ../circuits/ladder.sp
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* Parameters
*----------------------------------------------------------------------
* comparator 7 threshold, nominal (V differential)
.param th     = 0.24
* differential input about th (V)
.param x      = 0

*----------------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vrefp  refp_s 0      0.76
Vrefn  refn_s 0      0.44
Rrefp  refp_s vrefp  50
Rrefn  refn_s vrefn  50

*----------------------------------------------------------------------
* Inputs around VCM, 50 ohm
*----------------------------------------------------------------------
Vps    inp_s  0      {0.6+(th+x)/2}
Vns    inn_s  0      {0.6-(th+x)/2}
Rinp   inp_s  inp    50
Rinn   inn_s  inn    50

*----------------------------------------------------------------------
* Strobe, 100 MHz as in the converter, 50 ps edges, 50 ohm
*----------------------------------------------------------------------
* The latch kicks the preamplifier outputs by about 0.4 V at reset, and
* they take about 3 ns to recover, so a faster strobe reads memory.
Vclk   clk_s  0      pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk   clk_s  clk    50

*----------------------------------------------------------------------
* Ladder, comparator 7, its bias and its load
*----------------------------------------------------------------------
* An outer comparator has only two of its four preamplifier inputs on at
* the threshold, so its offset is the largest of the seven.
Xladder vrefp vrefn t7 t6 t5 t4 t3 t2 t1 t1 t2 t3 t4 t5 t6 t7 0 ladder
Ibias  vdd    nbias  {10u*ibias_scale}
XMbias nbias  nbias  0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcmp   inp inn t7 t1 clk q qb nbias vdd 0 comparator
Cq     q      0      5f
Cqb    qb     0      5f

.control
save v(vdd) v(clk) v(q) v(t7) v(t1) v(inp_s) v(inn_s) v(xcmp.ol) v(xcmp.or)

*----------------------------------------------------------------------
* Threshold search
*----------------------------------------------------------------------
* Each trial starts from reset and strobes once at 5 ns, so no decision
* carries over. Twelve halvings of +-60 mV leave 0.03 mV.
let lo = -0.06
let hi = 0.06
let trial = 0
while trial < 12
  let mid = (lo + hi)/2
  alterparam x = $&mid
  reset
  tran 20p 6.5n
  let vh = v(vdd)[0]/2
  meas tran qend find v(q) at=6.4n
  if qend > vh
    let hi = mid
  else
    let lo = mid
  end
  let trial = trial + 1
end

* input at the threshold against the ladder's own tap difference
let xflip = (lo + hi)/2
set xflip = $&xflip
alterparam x = $xflip
reset
tran 20p 1n
meas tran pin find v(inp_s) at=0.5n
meas tran nin find v(inn_s) at=0.5n
meas tran tap7 find v(t7) at=0.5n
meas tran tap1 find v(t1) at=0.5n
let offm = (pin - nin - (tap7 - tap1))*1000
set offm = $&offm

*----------------------------------------------------------------------
* Decision time, 1 mV either side of the threshold
*----------------------------------------------------------------------
* Taken from reset on the latch nodes, OL for a high decision and OR for
* a low one. Strobed back to back at 100 MHz, the preamplifier still holds
* 1 to 1.5 mV of the last decision at slow_cold, so a square wave of
* +-1 mV may never flip the output there.
set failed = 0

* high decision, OL falls
let xd = $xflip + 1m
set xd = $&xd
alterparam x = $xd
reset
tran 10p 6.5n
let vh = v(vdd)[0]/2
let tc = -1
let tq = -1
meas tran tc when v(clk)=vh rise=1
meas tran tq when v(xcmp.ol)=vh fall=1 from=$&tc
if tq < tc
  set failed = 1
end
let dhigh = (tq - tc)*1e12
set dhigh = $&dhigh

* low decision, OR falls
let xd = $xflip - 1m
set xd = $&xd
alterparam x = $xd
reset
tran 10p 6.5n
let vh = v(vdd)[0]/2
let tc = -1
let tq = -1
meas tran tc when v(clk)=vh rise=1
meas tran tq when v(xcmp.or)=vh fall=1 from=$&tc
if tq < tc
  set failed = 1
end
let dec = (tq - tc)*1e12
if $dhigh > dec
  let dec = $dhigh
end

if $failed > 0
  echo "comparator_offset: no decision at 1 mV, no figures printed"
else
  echo "offset_mv = $offm"
  echo "decision_ps = $&dec"
end
.endc
.end

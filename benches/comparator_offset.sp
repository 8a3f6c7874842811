comparator offset and decision time
*----------------------------------------------------------------------
* comparator_offset.sp  mid-scale comparator on the ladder, input ramps
*----------------------------------------------------------------------
.include ../circuits/ladder.sp
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* Parameters
*----------------------------------------------------------------------
* differential input ramp, corner values (V) and times
.param x1     = -0.03
.param x2     = 0.03
.param x3     = 0.03
.param x4     = -0.03
.param t2     = 160n
.param t3     = 160.01n
.param t4     = 320n
* square-wave overdrive for the decision time (V differential)
.param od     = 0

*----------------------------------------------------------------------
* Supplies and references
*----------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vrefp  refp_s 0      0.76
Vrefn  refn_s 0      0.44
Rrefp  refp_s vrefp  50
Rrefn  refn_s vrefn  50

*----------------------------------------------------------------------
* Inputs around VCM, ramp plus square wave, 50 ohm
*----------------------------------------------------------------------
Vpr    inp_r  0      pwl(0 {0.6+x1/2} {t2} {0.6+x2/2} {t3} {0.6+x3/2} {t4} {0.6+x4/2})
Vps    inp_s  inp_r  pulse({od/2} {-od/2} 4.5n 50p 50p 3.95n 8n)
Vnr    inn_r  0      pwl(0 {0.6-x1/2} {t2} {0.6-x2/2} {t3} {0.6-x3/2} {t4} {0.6-x4/2})
Vns    inn_s  inn_r  pulse({-od/2} {od/2} 4.5n 50p 50p 3.95n 8n)
Rinp   inp_s  inp    50
Rinn   inn_s  inn    50

*----------------------------------------------------------------------
* Strobe, 4 ns period, 50 ps edges, 50 ohm
*----------------------------------------------------------------------
Vclk   clk_s  0      pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Rclk   clk_s  clk    50

*----------------------------------------------------------------------
* Ladder, comparator 4 and its load
*----------------------------------------------------------------------
* Comparator 4 has all four inputs near VCM, so its kickback is common
* mode and the bench's input source impedance cannot bias the offset.
Xladder vrefp vrefn t7 t6 t5 t4 t3 t2 t1 t1 t2 t3 t4 t5 t6 t7 0 ladder
Xcmp   inp inn t4 t4 clk q qb vdd 0 comparator
Cq     q      0      5f
Cqb    qb     0      5f

.control
save v(vdd) v(inp_s) v(inn_s) v(clk) v(q)
* Vectors live in one plot only, so results pass between runs as variables.
set failed = 0

* coarse triangle, 1.5 mV a strobe
tran 20p 320n
let vh  = v(vdd)[0]/2
let tup = -1
let tdn = -1
meas tran tup when v(q)=vh rise=1 from=3n to=160n
meas tran tdn when v(q)=vh fall=1 from=160n to=320n
if tup < 0
  set failed = 1
end
if tdn < 0
  set failed = 1
end

* input at the strobe before each flip
let tsu = 2n + 4n*floor((tup - 2n)/4n)
let tsd = 2n + 4n*floor((tdn - 2n)/4n)
meas tran pu find v(inp_s) at=tsu
meas tran nu find v(inn_s) at=tsu
meas tran pd find v(inp_s) at=tsd
meas tran nd find v(inn_s) at=tsd
let a1 = pu - nu - 2m
let a2 = pu - nu + 0.5m
let a3 = pd - nd + 2m
let a4 = pd - nd - 0.5m

* fine ramps, 0.05 mV a strobe, across each coarse flip
alterparam x1 = $&a1
alterparam x2 = $&a2
alterparam x3 = $&a3
alterparam x4 = $&a4
alterparam t2 = 200n
alterparam t3 = 200.01n
alterparam t4 = 400n
reset
tran 20p 400n
let vh  = v(vdd)[0]/2
let tup = -1
let tdn = -1
meas tran tup when v(q)=vh rise=1 from=3n to=200n
meas tran tdn when v(q)=vh fall=1 from=200n to=400n
if tup < 0
  set failed = 1
end
if tdn < 0
  set failed = 1
end
let tsu = 2n + 4n*floor((tup - 2n)/4n)
let tsd = 2n + 4n*floor((tdn - 2n)/4n)
meas tran pu find v(inp_s) at=tsu
meas tran nu find v(inn_s) at=tsu
meas tran pd find v(inp_s) at=tsd
meas tran nd find v(inn_s) at=tsd
let offu = (pu - nu)*1000
let offd = (pd - nd)*1000
let offm = (offu + offd)/2
let a1 = offm/1000
set offu = $&offu
set offd = $&offd
set offm = $&offm

* 1 mV either side of the measured threshold
alterparam x1 = $&a1
alterparam x2 = $&a1
alterparam x3 = $&a1
alterparam x4 = $&a1
alterparam od = 2m
reset
tran 10p 16n
let vh  = v(vdd)[0]/2
let tcr = -1
let tqr = -1
let tcf = -1
let tqf = -1
meas tran tcr when v(clk)=vh rise=1 from=9n
meas tran tqr when v(q)=vh rise=1 from=9n
meas tran tcf when v(clk)=vh rise=1 from=13n
meas tran tqf when v(q)=vh fall=1 from=13n
if tqr < 0
  set failed = 1
end
if tqf < 0
  set failed = 1
end
let drise = (tqr - tcr)*1e12
let dfall = (tqf - tcf)*1e12
let dec = drise
if dfall > drise
  let dec = dfall
end

if $failed > 0
  echo "comparator_offset: a flip was not found, no figures printed"
else
  echo "offset_up_mv = $offu"
  echo "offset_down_mv = $offd"
  echo "offset_mv = $offm"
  echo "decision_ps = $&dec"
end
.endc
.end

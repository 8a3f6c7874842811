ring_line: line steps against calibration ring periods
*----------------------------------------------------------------------
* ring_line.sp  delay_line steps against ring-measured tau
*----------------------------------------------------------------------

.include ../circuits/ring_return.sp
.include ../circuits/delay_cell.sp

.options method=trap reltol=1e-4

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------
VDD vdd 0 {vdd}

*----------------------------------------------------------------------
* Device under test
*----------------------------------------------------------------------
XLINE in ring sel7 sel6 sel5 sel4 sel3 sel2 sel1 cal out tap vdd 0 delay_line
XRET  tap ring_en ring ring_out vdd 0 ring_return

* PFD input inverter
XPFDN pfd_in out 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPFDP pfd_in out vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* quiet-line check input
XQUIET out quiet vdd 0 delay_cell
* counter input
XCNTN cnt_in ring_out 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCNTP cnt_in ring_out vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

*----------------------------------------------------------------------
* Stimulus, 50 ohm sources with 50 ps edges
*----------------------------------------------------------------------
RIN  in_src      in      50
RS1  sel1_src    sel1    50
RS2  sel2_src    sel2    50
RS3  sel3_src    sel3    50
RS4  sel4_src    sel4    50
RS5  sel5_src    sel5    50
RS6  sel6_src    sel6    50
RS7  sel7_src    sel7    50
RCAL cal_src     cal     50
REN  ring_en_src ring_en 50

* clock, one 7 ns cycle for each code c = 0..7, then held low
VIN in_src 0 PWL(
+ 0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd} 11n {vdd}
+ 11.05n 0 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 22n 0 22.05n {vdd}
+ 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 32n {vdd} 32.05n 0 36n 0
+ 36.05n {vdd} 39n {vdd} 39.05n 0 43n 0 43.05n {vdd} 46n {vdd} 46.05n 0
+ 50n 0 50.05n {vdd} 53n {vdd} 53.05n 0)

* Code c is set at 7c + 0.4 ns, while the line is quiet. From 57 ns,
* cell k is inserted alone in a 24 ns window of its own, and the selects
* move only while the ring is stopped.
VSEL1 sel1_src 0 PWL(
+ 0 0 7.4n 0 7.45n {vdd} 56.4n {vdd} 56.45n 0 81n 0 81.05n {vdd}
+ 105n {vdd} 105.05n 0)
VSEL2 sel2_src 0 PWL(
+ 0 0 14.4n 0 14.45n {vdd} 56.4n {vdd} 56.45n 0 105n 0 105.05n {vdd}
+ 129n {vdd} 129.05n 0)
VSEL3 sel3_src 0 PWL(
+ 0 0 21.4n 0 21.45n {vdd} 56.4n {vdd} 56.45n 0 129n 0 129.05n {vdd}
+ 153n {vdd} 153.05n 0)
VSEL4 sel4_src 0 PWL(
+ 0 0 28.4n 0 28.45n {vdd} 56.4n {vdd} 56.45n 0 153n 0 153.05n {vdd}
+ 177n {vdd} 177.05n 0)
VSEL5 sel5_src 0 PWL(
+ 0 0 35.4n 0 35.45n {vdd} 56.4n {vdd} 56.45n 0 177n 0 177.05n {vdd}
+ 201n {vdd} 201.05n 0)
VSEL6 sel6_src 0 PWL(
+ 0 0 42.4n 0 42.45n {vdd} 56.4n {vdd} 56.45n 0 201n 0 201.05n {vdd}
+ 225n {vdd} 225.05n 0)
VSEL7 sel7_src 0 PWL(
+ 0 0 49.4n 0 49.45n {vdd} 56.4n {vdd} 56.45n 0 225n 0 225.05n {vdd})

VCAL cal_src 0 PWL(
+ 0 0 56.4n 0 56.45n {vdd})

* ring enabled from 0.5 ns to 21 ns of each window
VEN ring_en_src 0 PWL(
+ 0 0 57.5n 0 57.55n {vdd} 78n {vdd} 78.05n 0 81.5n 0 81.55n {vdd}
+ 102n {vdd} 102.05n 0 105.5n 0 105.55n {vdd} 126n {vdd} 126.05n 0
+ 129.5n 0 129.55n {vdd} 150n {vdd} 150.05n 0 153.5n 0 153.55n {vdd}
+ 174n {vdd} 174.05n 0 177.5n 0 177.55n {vdd} 198n {vdd} 198.05n 0
+ 201.5n 0 201.55n {vdd} 222n {vdd} 222.05n 0 225.5n 0 225.55n {vdd}
+ 246n {vdd} 246.05n 0)

.control
save in out ring_out vdd
tran 10p 246.5n

let vh     = v(vdd)[0]/2
let ok     = 1
let delay  = 0*vector(8)
let step   = 0*vector(8)
let period = 0*vector(8)
let tau    = 0*vector(8)

*----------------------------------------------------------------------
* Line delay D(c) on rising edges
*----------------------------------------------------------------------
let c = 0
while c < 8
  let n = c + 1
  let dc = -1
  meas tran dc trig v(in) val=$&vh rise=$&n targ v(out) val=$&vh rise=$&n
  if dc > 0 and dc < 7e-9
    let delay[c] = dc
  else
    let ok = 0
  end
  let c = c + 1
end

*----------------------------------------------------------------------
* Ring period P_k, mean of three periods after the first
*----------------------------------------------------------------------
let k = 0
while k < 8
  let t0 = 57.5e-9 + 24e-9*k
  let t1 = t0 + 20.5e-9
  let ra = -1
  let rb = -1
  meas tran ra when v(ring_out)=$&vh rise=2 from=$&t0 to=$&t1
  meas tran rb when v(ring_out)=$&vh rise=5 from=$&t0 to=$&t1
  if ra > t0 and rb > ra and rb < t1
    let period[k] = (rb - ra)/3
  else
    let ok = 0
    echo "ring $&k does not run"
  end
  let k = k + 1
end

*----------------------------------------------------------------------
* Figures
*----------------------------------------------------------------------
let err    = 0
let smin   = 1
let smax   = 0
let ssum   = 0
let k = 1
while k < 8
  let step[k] = delay[k] - delay[k-1]
  let tau[k]  = (period[k] - period[0])/2
  if step[k] > 0
    let e = abs(tau[k] - step[k])/step[k]*100
  else
    let e = 999
  end
  if e > err
    let err = e
  end
  if step[k] < smin
    let smin = step[k]
  end
  if step[k] > smax
    let smax = step[k]
  end
  let ssum = ssum + step[k]
  let k = k + 1
end

if ok = 0
  let err = 999
end
if period[0] > 0
  let fmax = 1e-6/period[0]
else
  let fmax = 99999
end
let tmin   = smin*1e12
let spread = (smax - smin)/(ssum/7)*100
let d0     = delay[0]*1e12

echo "tau_error_pct = $&err"
echo "tau_min_ps = $&tmin"
echo "ring_max_mhz = $&fmax"
echo "step_spread_pct = $&spread"
echo "d0_ps = $&d0"
let k = 1
while k < 8
  set idx = "$&k"
  let x = step[k]*1e12
  echo "step{$idx}_ps = $&x"
  let k = k + 1
end
let k = 0
while k < 8
  set idx = "$&k"
  let x = period[k]*1e12
  echo "period{$idx}_ps = $&x"
  let k = k + 1
end
let k = 1
while k < 8
  set idx = "$&k"
  let x = tau[k]*1e12
  echo "tau_ring{$idx}_ps = $&x"
  let k = k + 1
end
.endc

.end

ALLOT model parameters: integrator gain, leak and offset, flash thresholds
*----------------------------------------------------------------------
* integrator.sp  charge packets into the integrator with its flash
*----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/allot_core.sp"

.param vcm     = 0.6
.param release = 40n
.param pulse1  = {release + 55n}
.param pulse2  = {pulse1 + 60n}
.param tstop   = {pulse2 + 55n}

*----------------------------------------------------------------------
* Supply, references and bias
*----------------------------------------------------------------------
Vvdd   vdd     0 pwl(0 0 5n {vdd})
Vrefp  vrefp_s 0 0.76
Vrefn  vrefn_s 0 0.44
Vvcm   vcm_s   0 {vcm}
Rrefp  vrefp_s vrefp 100
Rrefn  vrefn_s vrefn 100
Rvcm   vcm_s   vcm   100
Ibias  vdd     ibias {10u*ibias_scale}
Xbias  ibias   ibcp iboa ibfl vdd 0 bias

*----------------------------------------------------------------------
* Stimulus, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
* The integrator is held in reset through the supply ramp and released at
* 40 ns. A 0.4 ns UP pulse and a 0.8 ns DN pulse then move OUTP - OUTN to
* about +0.17 V and -0.16 V, and the drift is read before and after each.
Vcal   cal_s   0 pwl(0 0 5n {vdd} {release} {vdd} {release+50p} 0)
Vup    up_s    0 pwl(0 0 {pulse1} 0 {pulse1+50p} {vdd} {pulse1+0.4n} {vdd} {pulse1+0.45n} 0)
Vupb   upb_s   0 pwl(0 0 5n {vdd} {pulse1} {vdd} {pulse1+50p} 0 {pulse1+0.4n} 0 {pulse1+0.45n} {vdd})
Vdn    dn_s    0 pwl(0 0 {pulse2} 0 {pulse2+50p} {vdd} {pulse2+0.8n} {vdd} {pulse2+0.85n} 0)
Vdnb   dnb_s   0 pwl(0 0 5n {vdd} {pulse2} {vdd} {pulse2+50p} 0 {pulse2+0.8n} 0 {pulse2+0.85n} {vdd})
Rcal   cal_s   cal  50
Rup    up_s    up   50
Rupb   upb_s   upb  50
Rdn    dn_s    dn   50
Rdnb   dnb_s   dnb  50

* comparators held in reset
Vstb   strobe  0 0

*----------------------------------------------------------------------
* Pump, integrator and flash, as in allot_core
*----------------------------------------------------------------------
XCP    up upb dn dnb pump_p pump_n vcm ibcp vdd 0 charge_pump
Vmp    pump_p  sump 0
Vmn    pump_n  sumn 0
XINT   sump sumn outp outn cal vcm iboa vdd 0 integrator
XADC   outp outn vrefp vrefn strobe ibfl therm7 therm6 therm5 therm4 therm3 therm2 therm1 vdd 0 flash

* With a 1 ns cap C_int reads 0.6 % and lambda 0.5 % below a run at a
* 20 ps cap and reltol = 1e-5 (typical).
.options method=gear reltol=1e-4
.tran 10p {tstop} 0 1n
.csparam release = {release}
.csparam pulse1  = {pulse1}
.csparam pulse2  = {pulse2}

.control
save v(outp) v(outn) i(vmp) i(vmn) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7)
run
let v = v(outp) - v(outn)
let idiff = (i(vmp) - i(vmn))/2

*----------------------------------------------------------------------
* Drift windows, 30 ns each, before and after each pulse
*----------------------------------------------------------------------
* Each window starts 25 ns after its pulse, because the output overshoots
* a pulse by about 8 % and rings for some 10 ns at typical.
let start = vector(3)
let start[0] = release + 20n
let start[1] = pulse1 + 25n
let start[2] = pulse2 + 25n
let w = 0
while w < 3
  let t0 = start[w]
  let t1 = t0 + 30n
  let v0 = 99
  let v1 = 99
  meas tran v0 find v at=$&t0
  meas tran v1 find v at=$&t1
  set idx = "$&w"
  let window{$idx}_start = t0
  print window{$idx}_start
  let window{$idx}_end = t1
  print window{$idx}_end
  let window{$idx}_v0 = v0
  print window{$idx}_v0
  let window{$idx}_v1 = v1
  print window{$idx}_v1
  let w = w + 1
end

*----------------------------------------------------------------------
* Charge of each pulse, through the pump outputs
*----------------------------------------------------------------------
let q1 = 0
let q2 = 0
let t0 = pulse1 - 1n
let t1 = pulse1 + 9n
meas tran q1 integ idiff from=$&t0 to=$&t1
let t0 = pulse2 - 1n
let t1 = pulse2 + 9n
meas tran q2 integ idiff from=$&t0 to=$&t1
let pulse1_time = pulse1
print pulse1_time
let pulse2_time = pulse2
print pulse2_time
let pulse1_charge = q1
print pulse1_charge
let pulse2_charge = q2
print pulse2_charge

*----------------------------------------------------------------------
* Ladder taps at the end of the run
*----------------------------------------------------------------------
let last = length(v) - 1
let k = 1
while k < 8
  set idx = "$&k"
  let tap{$idx} = v(xadc.t{$idx})[last]
  print tap{$idx}
  let k = k + 1
end
.endc
.end

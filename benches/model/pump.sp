ALLOT model parameters: charge per cycle of the PFD and charge pump
*----------------------------------------------------------------------
* pump.sp  pfd and charge_pump into summing nodes held at VCM
*----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/allot_core.sp"

.param tstart = 12n
.param period = 10n
.param lag    = 1.3n
.param vcm    = 0.6

*----------------------------------------------------------------------
* Supply, references and bias
*----------------------------------------------------------------------
Vvdd   vdd     0 pwl(0 0 5n {vdd})
Vvcm   vcm_s   0 {vcm}
Rvcm   vcm_s   vcm 100
Ibias  vdd     ibias {10u*ibias_scale}
Xbias  ibias   ibcp iboa ibfl vdd 0 bias

* op-amp and flash bias diodes
XMoa   iboa    iboa 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMfl   ibfl    ibfl 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* summing nodes held at VCM, pump currents read from the sources
Vsump  sump    0 {vcm}
Vsumn  sumn    0 {vcm}

*----------------------------------------------------------------------
* Clocks, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
* CKA and CKB stand for the line outputs, 1.3 ns after CLKA. From cycle 2
* on, CKB leads or lags CKA by the time error of that cycle.
.param e2 = 180p
.param e3 = -180p
.param e4 = 90p
.param e5 = -90p
.param e6 = 30p
.param e7 = -30p
Vclka  clka_s  0 pulse(0 {vdd} {tstart} 50p 50p 4.95n {period} 8)
Vclkb  clkb_s  0 pulse(0 {vdd} {tstart} 50p 50p 4.95n {period} 8)
Vcka   cka_s   0 pulse(0 {vdd} {tstart+lag} 50p 50p 4.95n {period} 8)
Vckb   ckb_s   0 pwl(0 0
+ {tstart+0*period+lag}    0 {tstart+0*period+lag+50p}    {vdd} {tstart+0*period+lag+5n}    {vdd} {tstart+0*period+lag+5.05n}    0
+ {tstart+1*period+lag}    0 {tstart+1*period+lag+50p}    {vdd} {tstart+1*period+lag+5n}    {vdd} {tstart+1*period+lag+5.05n}    0
+ {tstart+2*period+lag+e2} 0 {tstart+2*period+lag+e2+50p} {vdd} {tstart+2*period+lag+e2+5n} {vdd} {tstart+2*period+lag+e2+5.05n} 0
+ {tstart+3*period+lag+e3} 0 {tstart+3*period+lag+e3+50p} {vdd} {tstart+3*period+lag+e3+5n} {vdd} {tstart+3*period+lag+e3+5.05n} 0
+ {tstart+4*period+lag+e4} 0 {tstart+4*period+lag+e4+50p} {vdd} {tstart+4*period+lag+e4+5n} {vdd} {tstart+4*period+lag+e4+5.05n} 0
+ {tstart+5*period+lag+e5} 0 {tstart+5*period+lag+e5+50p} {vdd} {tstart+5*period+lag+e5+5n} {vdd} {tstart+5*period+lag+e5+5.05n} 0
+ {tstart+6*period+lag+e6} 0 {tstart+6*period+lag+e6+50p} {vdd} {tstart+6*period+lag+e6+5n} {vdd} {tstart+6*period+lag+e6+5.05n} 0
+ {tstart+7*period+lag+e7} 0 {tstart+7*period+lag+e7+50p} {vdd} {tstart+7*period+lag+e7+5n} {vdd} {tstart+7*period+lag+e7+5.05n} 0)
Rclka  clka_s  clka 50
Rclkb  clkb_s  clkb 50
Rcka   cka_s   cka  50
Rckb   ckb_s   ckb  50

* CAL falls just after the first falling edge of CLKA, so the clear holds
* through cycle 1 and the detector runs from cycle 2
Vcal   cal_s   0 pwl(0 0 5n {vdd} {tstart+5.1n} {vdd} {tstart+5.15n} 0)
Rcal   cal_s   cal 50

*----------------------------------------------------------------------
* Detector and pump, as in allot_core
*----------------------------------------------------------------------
XBCA   clka    clka_logic vdd 0 allot_core_buffer
XBCB   clkb    clkb_logic vdd 0 allot_core_buffer
XCLR   clka_logic clkb_logic cal clr cald vdd 0 pfd_clear

* strobe inverter, the other load on CLKA_LOGIC
XMNS   strobe  clka_logic 0   0   sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMPS   strobe  clka_logic vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XPFD   cka ckb clr up upb dn dnb vdd 0 pfd
XCP    up upb dn dnb sump sumn vcm ibcp vdd 0 charge_pump

* With a 20 ps cap the fitted currents are within 0.3 % and the reset pulse
* within 1 ps of a run at a 2 ps cap and reltol = 1e-5 (typical).
.options method=trap reltol=1e-4
.tran 10p {tstart + 8*period} 0 20p
.csparam tstart = {tstart}
.csparam period = {period}

.control
save v(vdd) v(cka) v(ckb) v(up) v(dn) i(vsump) i(vsumn)
run
let vh = v(vdd)[length(v(vdd)) - 1]/2
let idiff = (i(vsump) - i(vsumn))/2

*----------------------------------------------------------------------
* Time error, charge and reset overlap of cycles 2 to 7
*----------------------------------------------------------------------
let c = 2
while c < 8
  let t0 = tstart + c*period
  let t1 = t0 + period
  let ta = -1
  let tb = -1
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  let q = 0
  meas tran ta  when v(cka)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran tb  when v(ckb)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran upr when v(up)=$&vh  rise=1 from=$&t0 to=$&t1
  meas tran upf when v(up)=$&vh  fall=1 from=$&t0 to=$&t1
  meas tran dnr when v(dn)=$&vh  rise=1 from=$&t0 to=$&t1
  meas tran dnf when v(dn)=$&vh  fall=1 from=$&t0 to=$&t1
  meas tran q integ idiff from=$&t0 to=$&t1
  let lead = tb - ta
  let overlap = min(upf, dnf) - max(upr, dnr)
  set idx = "$&c"
  let lead{$idx} = lead
  print lead{$idx}
  let charge{$idx} = q
  print charge{$idx}
  let overlap{$idx} = overlap
  print overlap{$idx}
  let c = c + 1
end
.endc
.end

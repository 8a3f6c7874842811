ALLOT loop: whole converter at one skew, from a supply ramp
*----------------------------------------------------------------------
* loop.sp  converter mean code at one skew
*----------------------------------------------------------------------
.include ../circuits/allot_core.sp

.param skew   = 0
* 8 settling and 96 counted cycles
.param cycles = 104
.param length = {cycles}
.param start  = 20n
.param tstop  = {start + 20n + length*10n}

*----------------------------------------------------------------------
* Supply and references
*----------------------------------------------------------------------
Vvdd   vdd     0 pwl(0 0 5n {vdd})
Vrefp  vrefp_s 0 0.76
Vrefn  vrefn_s 0 0.44
Vvcm   vcm_s   0 0.6
Rrefp  vrefp_s vrefp 100
Rrefn  vrefn_s vrefn 100
Rvcm   vcm_s   vcm   100
Ibias  vdd     ibias {10u*ibias_scale}

*----------------------------------------------------------------------
* Clocks, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
Vclka  clka_s 0 pulse(0 {vdd} {start}      50p 50p 4.95n 10n)
Vclkb  clkb_s 0 pulse(0 {vdd} {start+skew} 50p 50p 4.95n 10n)
Rclka  clka_s clka 50
Rclkb  clkb_s clkb 50

* CAL high through the ramp, dropped just after a falling edge of CLKA
Vcal   cal_s  0 pwl(0 {vdd} {start+15.1n} {vdd} {start+15.15n} 0)
Rcal   cal_s  cal 50
Vring  ring_en 0 0
Vsel   cal_sel 0 0
Vzero  zero    0 0

*----------------------------------------------------------------------
* Converter
*----------------------------------------------------------------------
Xdut clka clkb ibias vrefp vrefn vcm cal zero
+    cal_sel cal_sel cal_sel cal_sel cal_sel cal_sel cal_sel ring_en
+    therm7 therm6 therm5 therm4 therm3 therm2 therm1 ring_out vdd 0 allot_core
Cring ring_out 0 5f

* trtol = 2 holds the line delays. With the default trtol the delay of a
* given code scattered by 20 ps from cycle to cycle and the steps by up to
* 85 ps, while the codes still looked plausible. reltol stays at 1e-3,
* because at 2e-3 the pump charge was lost. The cap only matters where the
* circuit is quiet.
.options method=trap reltol=1e-3 trtol=2 klu
.tran 100p {tstop} 0 500p
.save v(vdd) v(clka) v(cal) v(xdut.cka_d) v(xdut.sump) v(xdut.sumn) v(vcm)
+     v(xdut.outp) v(xdut.outn) v(vrefp) v(vrefn)
+     v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.txt v(vdd) v(clka) v(cal) v(xdut.cka_d) v(xdut.sump) v(xdut.sumn) v(vcm) v(xdut.outp) v(xdut.outn) v(vrefp) v(vrefn) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end

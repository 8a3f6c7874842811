ALLOT accuracy window: zero step or conversion from the release of CAL
*----------------------------------------------------------------------
* window.sp  16 + 96 cycles after CAL falls, ZERO high or low
*----------------------------------------------------------------------
.include ../../circuits/allot_core.sp

* zero = 1 runs the zero step, with CLKA in both paths
.param zero   = 0
.param skew   = 200p
.param start  = 20n
* CAL falls just after the second falling edge of CLKA, ZERO rises with it
* and falls after the last counted cycle, as the sequencer sets them
.param release = {start + 15.1n}
.param cycles  = 112
.param tstop   = {release + (cycles + 1)*10n}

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

*----------------------------------------------------------------------
* Controls as the sequencer sets them, 50 ohm
*----------------------------------------------------------------------
Vcal   cal_s  0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
Vzero  zero_s 0 pwl(0 0 {release} 0 {release+50p} {vdd*zero}
+                   {tstop-5.1n} {vdd*zero} {tstop-5.05n} 0)
Rcal   cal_s  cal  50
Rzero  zero_s zero 50
Vring  ring_en 0 0
Vsel   cal_sel 0 0

*----------------------------------------------------------------------
* Converter
*----------------------------------------------------------------------
Xdut clka clkb ibias vrefp vrefn vcm cal zero
+    cal_sel cal_sel cal_sel cal_sel cal_sel cal_sel cal_sel ring_en
+    therm7 therm6 therm5 therm4 therm3 therm2 therm1 ring_out vdd 0 allot_core
Cring ring_out 0 5f

* trtol = 1 and reltol = 1e-3 hold the line delays to the sub-ps that a
* 96-cycle mean needs (design notes, section 7.2)
.options method=trap reltol=1e-3 trtol=1 klu
* fine = 1 tightens reltol, so a rerun can show the numerical share
.param fine = 0
.csparam fine = {fine}
.tran 100p {tstop} 0 500p
.save v(vdd) v(clka) v(cal) v(zero) v(xdut.cka_d) v(xdut.ckb_d) v(vrefp) v(vrefn) v(vcm)
+     v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn) v(xdut.up) v(xdut.dn)
+     v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+     i(vvdd) i(vrefp) i(vrefn) i(vvcm)

.control
if fine > 0
  option reltol=1e-4
end
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.txt v(vdd) v(clka) v(cal) v(zero) v(xdut.cka_d) v(xdut.ckb_d) v(vrefp) v(vrefn) v(vcm) v(xdut.outp) v(xdut.outn) v(xdut.sump) v(xdut.sumn) v(xdut.up) v(xdut.dn) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) i(vvdd) i(vrefp) i(vrefn) i(vvcm)
.endc
.end

ALLOT accuracy: calibration rings, zero step, conversion at +200 ps
*----------------------------------------------------------------------
* accuracy.sp  calibrated skew and power in one transient
*----------------------------------------------------------------------
.include ../circuits/allot_core.sp

.param skew   = 200p
.param cycles = 112
.param length = {cycles}
.param start  = 20n
* first falling edge of CLKA used by the calibration sequence, plus clock-to-output
.param t0     = {start + 15.1n}
.param tcal   = {t0 + 320n}
.param tzero  = {tcal + length*10n}
.param tstop  = {tzero + 5n + length*10n}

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
* Calibration sequence, every change just after a falling edge of CLKA
*----------------------------------------------------------------------
* ring k: selected at t0 + 40k ns, run for two cycles from t0 + 40k + 10 ns,
* deselected a cycle after it stopped
Vring  ring_en_s 0 pwl(0 0
+ {t0+10n} 0 {t0+10n+50p} {vdd} {t0+30n} {vdd} {t0+30n+50p} 0
+ {t0+50n} 0 {t0+50n+50p} {vdd} {t0+70n} {vdd} {t0+70n+50p} 0
+ {t0+90n} 0 {t0+90n+50p} {vdd} {t0+110n} {vdd} {t0+110n+50p} 0
+ {t0+130n} 0 {t0+130n+50p} {vdd} {t0+150n} {vdd} {t0+150n+50p} 0
+ {t0+170n} 0 {t0+170n+50p} {vdd} {t0+190n} {vdd} {t0+190n+50p} 0
+ {t0+210n} 0 {t0+210n+50p} {vdd} {t0+230n} {vdd} {t0+230n+50p} 0
+ {t0+250n} 0 {t0+250n+50p} {vdd} {t0+270n} {vdd} {t0+270n+50p} 0
+ {t0+290n} 0 {t0+290n+50p} {vdd} {t0+310n} {vdd} {t0+310n+50p} 0)
Vsel1  cal_sel1_s 0 pwl(0 0 {t0+40n} 0 {t0+40n+50p} {vdd} {t0+80n} {vdd} {t0+80n+50p} 0)
Vsel2  cal_sel2_s 0 pwl(0 0 {t0+80n} 0 {t0+80n+50p} {vdd} {t0+120n} {vdd} {t0+120n+50p} 0)
Vsel3  cal_sel3_s 0 pwl(0 0 {t0+120n} 0 {t0+120n+50p} {vdd} {t0+160n} {vdd} {t0+160n+50p} 0)
Vsel4  cal_sel4_s 0 pwl(0 0 {t0+160n} 0 {t0+160n+50p} {vdd} {t0+200n} {vdd} {t0+200n+50p} 0)
Vsel5  cal_sel5_s 0 pwl(0 0 {t0+200n} 0 {t0+200n+50p} {vdd} {t0+240n} {vdd} {t0+240n+50p} 0)
Vsel6  cal_sel6_s 0 pwl(0 0 {t0+240n} 0 {t0+240n+50p} {vdd} {t0+280n} {vdd} {t0+280n+50p} 0)
Vsel7  cal_sel7_s 0 pwl(0 0 {t0+280n} 0 {t0+280n+50p} {vdd} {t0+320n} {vdd} {t0+320n+50p} 0)
Vcal   cal_s 0 pwl(0 {vdd} {tcal} {vdd} {tcal+50p} 0)

* zero step from the release of CAL, 16 + 96 cycles
Vzero  zero_s 0 pwl(0 0 {tcal} 0 {tcal+50p} {vdd} {tzero} {vdd} {tzero+50p} 0)

Rring  ring_en_s ring_en 50
Rcal   cal_s     cal     50
Rzero  zero_s    zero    50
Rsel1  cal_sel1_s cal_sel1 50
Rsel2  cal_sel2_s cal_sel2 50
Rsel3  cal_sel3_s cal_sel3 50
Rsel4  cal_sel4_s cal_sel4 50
Rsel5  cal_sel5_s cal_sel5 50
Rsel6  cal_sel6_s cal_sel6 50
Rsel7  cal_sel7_s cal_sel7 50

*----------------------------------------------------------------------
* Converter
*----------------------------------------------------------------------
Xdut clka clkb ibias vrefp vrefn vcm cal zero
+    cal_sel7 cal_sel6 cal_sel5 cal_sel4 cal_sel3 cal_sel2 cal_sel1 ring_en
+    therm7 therm6 therm5 therm4 therm3 therm2 therm1 ring_out vdd 0 allot_core
Cring ring_out 0 5f

* trtol = 2 for the ring periods and the line delays, as in loop
.options method=trap reltol=1e-3 trtol=2 klu

* fine = 1 tightens the tolerances, so a rerun can show the numerical share
.param fine = 0
.csparam fine = {fine}
.tran 100p {tstop} 0 500p
.save v(vdd) v(clka) v(cal) v(zero) v(ring_en) v(ring_out) v(xdut.cka_d) v(vrefp) v(vrefn) v(vcm)
+     v(xdut.outp) v(xdut.outn)
+     v(cal_sel1) v(cal_sel2) v(cal_sel3) v(cal_sel4) v(cal_sel5) v(cal_sel6) v(cal_sel7)
+     v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+     i(vvdd) i(vrefp) i(vrefn) i(vvcm)

.control
if fine > 0
  option reltol=1e-4 trtol=1
end
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata accuracy.txt v(vdd) v(clka) v(cal) v(zero) v(ring_en) v(ring_out) v(xdut.cka_d) v(vrefp) v(vrefn) v(vcm) v(xdut.outp) v(xdut.outn) v(cal_sel1) v(cal_sel2) v(cal_sel3) v(cal_sel4) v(cal_sel5) v(cal_sel6) v(cal_sel7) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) i(vvdd) i(vrefp) i(vrefn) i(vvcm)
.endc
.end

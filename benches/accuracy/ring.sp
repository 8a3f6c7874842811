ALLOT calibration ring: allot_core in CAL with one ring enabled
*----------------------------------------------------------------------
* ring.sp  one calibration ring, clocks running or held
*----------------------------------------------------------------------
.include ../../circuits/allot_core.sp

* cells inserted (0 or 1 each), and clocks = 0 holds both clocks low
.param sel1 = 0
.param sel2 = 0
.param sel3 = 0
.param sel4 = 0
.param sel5 = 0
.param sel6 = 0
.param sel7 = 0
.param clocks = 1
.param skew   = 200p
.param start  = 10n
* the ring starts just after a falling edge of CLKA and is measured over
* whole CLKA cycles from 5 ns after its start
.param window  = 80n
.param ring_on = {start + 15.1n}
.param tstop   = {ring_on + 6n + window}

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
Vclka  clka_s 0 pulse(0 {vdd*clocks} {start}      50p 50p 4.95n 10n)
Vclkb  clkb_s 0 pulse(0 {vdd*clocks} {start+skew} 50p 50p 4.95n 10n)
Rclka  clka_s clka 50
Rclkb  clkb_s clkb 50

*----------------------------------------------------------------------
* Controls as the sequencer sets them, 50 ohm
*----------------------------------------------------------------------
Vcal   cal_s     0 pwl(0 0 1n {vdd})
Vring  ring_en_s 0 pwl(0 0 {ring_on} 0 {ring_on+50p} {vdd})
Vzero  zero_s    0 0
Vsel1  cal_sel1_s 0 pwl(0 0 1n {vdd*sel1})
Vsel2  cal_sel2_s 0 pwl(0 0 1n {vdd*sel2})
Vsel3  cal_sel3_s 0 pwl(0 0 1n {vdd*sel3})
Vsel4  cal_sel4_s 0 pwl(0 0 1n {vdd*sel4})
Vsel5  cal_sel5_s 0 pwl(0 0 1n {vdd*sel5})
Vsel6  cal_sel6_s 0 pwl(0 0 1n {vdd*sel6})
Vsel7  cal_sel7_s 0 pwl(0 0 1n {vdd*sel7})
Rcal   cal_s      cal      50
Rring  ring_en_s  ring_en  50
Rzero  zero_s     zero     50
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

.options method=trap reltol=1e-3 trtol=1 klu
* fine = 1 tightens reltol, so a rerun can show the numerical share
.param fine = 0
.csparam fine = {fine}
.tran 100p {tstop} 0 500p
.save v(vdd) v(clka) v(ring_en) v(ring_out) v(xdut.cka_d) v(xdut.clka_line) v(xdut.clkb_line) v(xdut.ckb_d)

.control
if fine > 0
  option reltol=1e-4
end
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ring.txt v(vdd) v(clka) v(ring_en) v(ring_out) v(xdut.cka_d) v(xdut.clka_line) v(xdut.clkb_line) v(xdut.ckb_d)
.endc
.end

ALLOT sequence: allot_ctrl drives allot_core through d_cosim
*----------------------------------------------------------------------
* sequence.sp  two rings, zero step and a window, shortest settings
*----------------------------------------------------------------------
.include ../../circuits/allot_core.sp

.param skew   = 200p
.param start  = 20n
* Two rings of a 2-cycle gate and an 8-cycle tail, a zero step and a
* window of 4 + 4 cycles each. An Icarus run of the control module alone
* writes counts.txt 425 ns after the first CLKA edge.
.param tstop  = {start + 445n}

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
* Control logic, allot_ctrl through d_cosim
*----------------------------------------------------------------------
* power-on reset, released before the first CLKA edge
Vrst   rst_n 0 pwl(0 0 10n 0 10.05n {vdd})

Asense [rst_n clka ring_out therm7 therm6 therm5 therm4 therm3 therm2 therm1]
+      [rst_d clka_d ring_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

Actrl  [rst_d clka_d ring_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d]
+      [cal_d zero_d ring_en_d cal_sel7_d cal_sel6_d cal_sel5_d cal_sel4_d cal_sel3_d cal_sel2_d cal_sel1_d] control
.model control d_cosim simulation="ivlng" sim_args=["sequence_ctrl.vvp"] delay=1e-12

* outputs with 50 ps edges through 50 ohm, as a logic driver
Adrive [cal_d zero_d ring_en_d cal_sel7_d cal_sel6_d cal_sel5_d cal_sel4_d cal_sel3_d cal_sel2_d cal_sel1_d]
+      [cal_s zero_s ring_en_s cal_sel7_s cal_sel6_s cal_sel5_s cal_sel4_s cal_sel3_s cal_sel2_s cal_sel1_s] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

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

* ngspice runs any circuit with an XSPICE device at trtol = 1
.options method=trap reltol=1e-3 trtol=1 klu
.tran 100p {tstop} 0 500p
.save v(vdd) v(clka) v(cal) v(zero) v(ring_en) v(ring_out) v(xdut.cka_d) v(vrefp) v(vrefn)
+     v(xdut.outp) v(xdut.outn) v(xdut.sel1) v(xdut.sel7)
+     v(cal_sel1) v(cal_sel2) v(cal_sel3) v(cal_sel4) v(cal_sel5) v(cal_sel6) v(cal_sel7)
+     v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sequence.txt v(vdd) v(clka) v(cal) v(zero) v(ring_en) v(ring_out) v(xdut.cka_d) v(vrefp) v(vrefn) v(xdut.outp) v(xdut.outn) v(xdut.sel1) v(xdut.sel7) v(cal_sel1) v(cal_sel2) v(cal_sel3) v(cal_sel4) v(cal_sel5) v(cal_sel6) v(cal_sel7) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
.endc
.end

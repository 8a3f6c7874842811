ALLOT model parameters: line delays and calibration rings
*----------------------------------------------------------------------
* line.sp  converting path, line delay of each code, ring periods
*----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/allot_core.sp"

* The whole sequence is stretched at the slow corners, where the line and
* the rings run up to 1.5 times slower than at typical.
.param stretch = @STRETCH@
.param tstart  = 8n
.param tcode   = {5n*stretch}
.param high    = {2n*stretch}
.param tring   = {tstart + 8*tcode}
.param window  = {8n*stretch}
.param guard   = {0.6n*stretch}

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------
Vvdd   vdd     0 pwl(0 0 5n {vdd})

*----------------------------------------------------------------------
* Clocks at zero skew, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
* one cycle for each code 0 to 7, then held low
* No warm-up cycle is spent, because the first edge after the ramp read
* the code 0 delay within 0.01 ps of the second at typical.
Vclka  clka_s  0 pulse(0 {vdd} {tstart} 50p 50p {high} {tcode} 8)
Vclkb  clkb_s  0 pulse(0 {vdd} {tstart} 50p 50p {high} {tcode} 8)
Rclka  clka_s  clka 50
Rclkb  clkb_s  clkb 50
Vzero  zero_s  0 0
Rzero  zero_s  zero 50

* CAL high once the last code has left the line
Vcal   cal_s   0 pwl(0 0 {tring-guard} 0 {tring-guard+50p} {vdd})
Rcal   cal_s   cal 50

* ring k enabled from 0.3 ns to 6 ns of its 8 ns window (typical timing)
Vring  ring_en_s 0 pulse(0 {vdd} {tring+0.3n*stretch} 50p 50p {5.7n*stretch} {window} 8)
Rring  ring_en_s ring_en 50

*----------------------------------------------------------------------
* Selects
*----------------------------------------------------------------------
* Each source plays the latch node of dtc_select and drives a copy of its
* 2u/3u select driver, so it is low while its cell is inserted. Cell k
* joins the code in cycle k, 0.6 ns before the edge, and is inserted
* alone in ring window k.
Vsel1  hold1_s 0 pwl(0 0 5n {vdd} {tstart+1*tcode-guard} {vdd} {tstart+1*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+1*window} {vdd} {tring+1*window+50p} 0 {tring+2*window} 0 {tring+2*window+50p} {vdd})
Vsel2  hold2_s 0 pwl(0 0 5n {vdd} {tstart+2*tcode-guard} {vdd} {tstart+2*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+2*window} {vdd} {tring+2*window+50p} 0 {tring+3*window} 0 {tring+3*window+50p} {vdd})
Vsel3  hold3_s 0 pwl(0 0 5n {vdd} {tstart+3*tcode-guard} {vdd} {tstart+3*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+3*window} {vdd} {tring+3*window+50p} 0 {tring+4*window} 0 {tring+4*window+50p} {vdd})
Vsel4  hold4_s 0 pwl(0 0 5n {vdd} {tstart+4*tcode-guard} {vdd} {tstart+4*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+4*window} {vdd} {tring+4*window+50p} 0 {tring+5*window} 0 {tring+5*window+50p} {vdd})
Vsel5  hold5_s 0 pwl(0 0 5n {vdd} {tstart+5*tcode-guard} {vdd} {tstart+5*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+5*window} {vdd} {tring+5*window+50p} 0 {tring+6*window} 0 {tring+6*window+50p} {vdd})
Vsel6  hold6_s 0 pwl(0 0 5n {vdd} {tstart+6*tcode-guard} {vdd} {tstart+6*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+6*window} {vdd} {tring+6*window+50p} 0 {tring+7*window} 0 {tring+7*window+50p} {vdd})
Vsel7  hold7_s 0 pwl(0 0 5n {vdd} {tstart+7*tcode-guard} {vdd} {tstart+7*tcode-guard+50p} 0 {tring-guard} 0 {tring-guard+50p} {vdd}
+                    {tring+7*window} {vdd} {tring+7*window+50p} 0 {tring+8*window} 0 {tring+8*window+50p} {vdd})
Rsel1  hold1_s hold1 50
Rsel2  hold2_s hold2 50
Rsel3  hold3_s hold3 50
Rsel4  hold4_s hold4 50
Rsel5  hold5_s hold5 50
Rsel6  hold6_s hold6 50
Rsel7  hold7_s hold7 50
XDN1   sel1 hold1 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP1   sel1 hold1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDN2   sel2 hold2 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP2   sel2 hold2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDN3   sel3 hold3 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP3   sel3 hold3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDN4   sel4 hold4 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP4   sel4 hold4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDN5   sel5 hold5 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP5   sel5 hold5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDN6   sel6 hold6 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP6   sel6 hold6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDN7   sel7 hold7 0   0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDP7   sel7 hold7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Cws1   sel1 0 2f
Cws2   sel2 0 2f
Cws3   sel3 0 2f
Cws4   sel4 0 2f
Cws5   sel5 0 2f
Cws6   sel6 0 2f
Cws7   sel7 0 2f

*----------------------------------------------------------------------
* Front end of allot_core with the converting line
*----------------------------------------------------------------------
* Both clock paths up to the line buffers, so that each clock pin carries
* the load it has in allot_core. The reference line runs in its own deck.
* CAL holds both line buffers low through the ring windows, as in
* allot_core.
XZM    clka clkb zero clka_zmux clkb_zmux vdd 0 allot_core_zero_mux
XCN    calb cal  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCP    calb cal  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBLA   clka_zmux calb clka_line vdd 0 allot_core_line_buffer
XBLB   clkb_zmux calb clkb_line vdd 0 allot_core_line_buffer
XBCA   clka      clka_logic vdd 0 allot_core_buffer
XBCB   clkb      clkb_logic vdd 0 allot_core_buffer

* quiet-test input of dtc_select on CLKA_LINE, and its twin on CLKB_LINE
XQAN   quieta clka_line 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQAP   quieta clka_line vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XQN    quietb clkb_line 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQP    quietb clkb_line vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

XLINE  clka_line ring sel7 sel6 sel5 sel4 sel3 sel2 sel1 cal cka_d tap vdd 0 delay_line
XRET   tap ring_en ring ring_out vdd 0 ring_return

* PFD input and quiet-line cell on CKA_D, counter input on RING_OUT
XPFDN  pfd_in  cka_d    0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPFDP  pfd_in  cka_d    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQUIET cka_d   out_late vdd 0 delay_cell
XCNTN  cnt_in  ring_out 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCNTP  cnt_in  ring_out vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* With the 10 ps cap every step is within 0.55 ps and every ring-measured
* tau within 0.3 ps of a run at a 1 ps cap and reltol = 1e-5 (typical), and
* the part that differs from cell to cell is 0.2 ps. A 20 ps cap scattered
* the ring periods by 3 ps.
.options method=trap reltol=1e-4
.tran 10p {tring + 8*window}
.csparam tstart  = {tstart}
.csparam tcode   = {tcode}
.csparam tring   = {tring}
.csparam window  = {window}
.csparam stretch = {stretch}

.control
save v(vdd) v(clka) v(cka_d) v(ring_en) v(ring_out)
run
let vh = v(vdd)[length(v(vdd)) - 1]/2

*----------------------------------------------------------------------
* Line delay of codes 0 to 7, CLKA pin to CKA_D, rising edges
*----------------------------------------------------------------------
let c = 0
while c < 8
  let t0 = tstart + c*tcode - 0.5n
  let dc = -1
  meas tran dc trig v(clka) val=$&vh rise=1 td=$&t0 targ v(cka_d) val=$&vh rise=1 td=$&t0
  set idx = "$&c"
  let delay{$idx} = dc
  print delay{$idx}
  let c = c + 1
end

*----------------------------------------------------------------------
* Ring periods, one on rising and one on falling crossings
*----------------------------------------------------------------------
* The first rising edge of RING_OUT comes from RING_EN, not from the ring,
* so the rising count starts at the second. The delay to that first edge
* sets the ring's phase against the counter gate.
let k = 0
while k < 8
  let t0 = tring + k*window
  let t1 = t0 + 6n*stretch
  let sk = -1
  meas tran sk trig v(ring_en) val=$&vh rise=1 td=$&t0 targ v(ring_out) val=$&vh rise=1 td=$&t0
  set idx = "$&k"
  let start{$idx} = sk
  print start{$idx}
  let ra = -1
  let rb = -1
  let fa = -1
  let fb = -1
  meas tran ra when v(ring_out)=$&vh rise=2 from=$&t0 to=$&t1
  meas tran rb when v(ring_out)=$&vh rise=3 from=$&t0 to=$&t1
  meas tran fa when v(ring_out)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran fb when v(ring_out)=$&vh fall=2 from=$&t0 to=$&t1
  let pk = (rb - ra + fb - fa)/2
  let period{$idx} = pk
  print period{$idx}
  let k = k + 1
end
.endc
.end

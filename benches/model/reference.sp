ALLOT model parameters: reference path delay
*----------------------------------------------------------------------
* reference.sp  CLKB pin to CKB_D, alternate stage out and in
*----------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/allot_core.sp"

.param stretch = @STRETCH@
.param tstart  = 8n
.param period  = {5n*stretch}
.param high    = {2n*stretch}

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------
Vvdd   vdd     0 pwl(0 0 5n {vdd})

*----------------------------------------------------------------------
* Clocks at zero skew, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
* The toggle of ref_line settles from the supply ramp into one state and
* flips when TAP falls, so the two cycles carry the alternate stage out
* and in, in either order.
Vclka  clka_s  0 pulse(0 {vdd} {tstart} 50p 50p {high} {period} 2)
Vclkb  clkb_s  0 pulse(0 {vdd} {tstart} 50p 50p {high} {period} 2)
Rclka  clka_s  clka 50
Rclkb  clkb_s  clkb 50
Vzero  zero_s  0 0
Rzero  zero_s  zero 50

*----------------------------------------------------------------------
* Front end of allot_core with the reference line
*----------------------------------------------------------------------
* Both clock paths up to the line buffers, as in the line deck. The
* converting line's delay of code 0 comes from that deck, which keeps the
* reference line out of its long ring sequence. Taken that way, dref3 and
* dref4 agree within 0.1 ps with one deck holding both lines (typical).
XZN    zerob zero 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XZP    zerob zero vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZB    clkb clka zero zerob clkb_zmux vdd 0 tg_mux
XZA    clka clkb 0    vdd   clka_zmux vdd 0 tg_mux
XBLA   clka_zmux clka_line  vdd 0 allot_core_buffer
XBLB   clkb_zmux clkb_line  vdd 0 allot_core_buffer
XBCA   clka      clka_logic vdd 0 allot_core_buffer
XBCB   clkb      clkb_logic vdd 0 allot_core_buffer

XREF   clkb_line ckb_d vdd 0 ref_line

* PFD input on CKB_D; ref_line carries its own quiet-line balance cell
XPFDN  pfd_in  ckb_d  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPFDP  pfd_in  ckb_d  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* same step control as the line deck, whose code 0 delay is subtracted
.options method=trap reltol=1e-4
.tran 10p {tstart + 2*period}
.csparam tstart = {tstart}
.csparam period = {period}

.control
save v(vdd) v(clkb) v(ckb_d) v(xref.sel4)
run
let vh = v(vdd)[length(v(vdd)) - 1]/2

*----------------------------------------------------------------------
* Reference path delay and alternate select of each cycle
*----------------------------------------------------------------------
let c = 0
while c < 2
  let tc = tstart + c*period
  let t0 = tc - 0.5n
  let dc = -1
  let sel = -1
  meas tran dc trig v(clkb) val=$&vh rise=1 td=$&t0 targ v(ckb_d) val=$&vh rise=1 td=$&t0
  meas tran sel find v(xref.sel4) at=$&tc
  set idx = "$&c"
  let reference{$idx} = dc
  print reference{$idx}
  let select{$idx} = sel
  print select{$idx}
  let c = c + 1
end
let half_supply = vh
print half_supply
.endc
.end

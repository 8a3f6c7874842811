ALLOT model parameters: reference path delay in both states of ZERO
*----------------------------------------------------------------------
* reference.sp  reference path delay in both states of ZERO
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
* Two cycles with ZERO low, then two with ZERO high, which it reaches while
* both clocks are low. The toggle of ref_line settles from the supply ramp
* into one state and flips when TAP falls, so each pair of cycles carries
* the alternate stage out and in, in either order.
Vclka  clka_s  0 pulse(0 {vdd} {tstart} 50p 50p {high} {period} 4)
Vclkb  clkb_s  0 pulse(0 {vdd} {tstart} 50p 50p {high} {period} 4)
Rclka  clka_s  clka 50
Rclkb  clkb_s  clkb 50
Vzero  zero_s  0 pwl(0 0 {tstart+2*period-2n*stretch} 0 {tstart+2*period-2n*stretch+50p} {vdd})
Rzero  zero_s  zero 50
Vcal   cal_s   0 0
Rcal   cal_s   cal 50

*----------------------------------------------------------------------
* Front end of allot_core with the reference line
*----------------------------------------------------------------------
* Both clock paths up to the line buffers, as in the line deck. The
* converting line's delay of code 0 comes from that deck, which keeps the
* reference line out of its long ring sequence. Taken that way, dref3 and
* dref4 agree within 0.1 ps with one deck holding both lines (typical).
XZM    clka clkb zero clka_zmux clkb_zmux vdd 0 allot_core_zero_mux
XCN    calb cal  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCP    calb cal  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBLA   clka_zmux calb clka_line vdd 0 allot_core_line_buffer
XBLB   clkb_zmux calb clkb_line vdd 0 allot_core_line_buffer
XBCA   clka      clka_logic vdd 0 allot_core_buffer
XBCB   clkb      clkb_logic vdd 0 allot_core_buffer

XREF   clkb_line ckb_d vdd 0 ref_line

* Loads of CLKA_LINE: the delay line's input mux and the quiet-test input
* of dtc_select. With ZERO high CLKA drives a second pass gate, and the
* shift of CLKA_LINE corrects the line deck's code 0 delay in that state.
XLIN   clka_line 0 0 vdd line_l0 vdd 0 tg_mux
XQAN   quieta clka_line 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQAP   quieta clka_line vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* twin of the quiet-test input on CLKB_LINE
XQN    quietb clkb_line 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQP    quietb clkb_line vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* PFD input on CKB_D; ref_line carries its own quiet-line balance cell
XPFDN  pfd_in  ckb_d  0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPFDP  pfd_in  ckb_d  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* same step control as the line deck, whose code 0 delay is subtracted
.options method=trap reltol=1e-4
.tran 10p {tstart + 4*period}
.csparam tstart = {tstart}
.csparam period = {period}

.control
save v(vdd) v(clka) v(clkb) v(clka_line) v(ckb_d) v(xref.sel4)
run
let vh = v(vdd)[length(v(vdd)) - 1]/2

*----------------------------------------------------------------------
* Reference path delay and alternate select of each cycle
*----------------------------------------------------------------------
* From the CLKB pin while ZERO is low and from the CLKA pin while it is
* high, with the CLKA pin to CLKA_LINE delay of every cycle.
let c = 0
while c < 4
  let tc = tstart + c*period
  let t0 = tc - 0.5n
  let dc = -1
  let dl = -1
  let sel = -1
  if c < 2
    meas tran dc trig v(clkb) val=$&vh rise=1 td=$&t0 targ v(ckb_d) val=$&vh rise=1 td=$&t0
  else
    meas tran dc trig v(clka) val=$&vh rise=1 td=$&t0 targ v(ckb_d) val=$&vh rise=1 td=$&t0
  end
  meas tran dl trig v(clka) val=$&vh rise=1 td=$&t0 targ v(clka_line) val=$&vh rise=1 td=$&t0
  meas tran sel find v(xref.sel4) at=$&tc
  if c < 2
    set idx = "$&c"
    let reference{$idx} = dc
    print reference{$idx}
    let select{$idx} = sel
    print select{$idx}
    let line_input{$idx} = dl
    print line_input{$idx}
  else
    let z = c - 2
    set idx = "$&z"
    let zero_reference{$idx} = dc
    print zero_reference{$idx}
    let zero_select{$idx} = sel
    print zero_select{$idx}
    let zero_line_input{$idx} = dl
    print zero_line_input{$idx}
  end
  let c = c + 1
end
let half_supply = vh
print half_supply
.endc
.end

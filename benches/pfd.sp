PFD reset pulse, gain, recovery and early-CLKB cases
*----------------------------------------------------------------------
* pfd.sp  PFD with its clear logic, four clock cases
*----------------------------------------------------------------------
.include ../circuits/pfd.sp
.include ../circuits/pfd_clear.sp
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------
Vdd    vdd    0      {vdd}

*----------------------------------------------------------------------
* Case n, normal: CKA leads CKB by 100 ps
*----------------------------------------------------------------------
* CAL falls just after the first falling edge of CLKA, so CALD holds the
* clear through the second cycle and conversion starts in the third.
Vclkan clkan_s 0     pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vclkbn clkbn_s 0     pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vckan  ckan_s  0     pulse(0 {vdd} 1.8n 50p 50p 4.95n 10n)
Vckbn  ckbn_s  0     pulse(0 {vdd} 1.9n 50p 50p 4.95n 10n)
Vcaln  caln_s  0     pwl(0 {vdd} 6.2n {vdd} 6.25n 0)
Rclkan clkan_s clkan 50
Rclkbn clkbn_s clkbn 50
Rckan  ckan_s  ckan  50
Rckbn  ckbn_s  ckbn  50
Rcaln  caln_s  caln  50
Xclrn  clkan clkbn caln clrn caldn vdd 0 pfd_clear
Xpfdn  ckan ckbn clrn upn upbn dnn dnbn vdd 0 pfd
Cupn   upn    0      10f
Cupbn  upbn   0      10f
Cdnn   dnn    0      10f
Cdnbn  dnbn   0      10f
Ccaldn caldn  0      10f

*----------------------------------------------------------------------
* Case m, mirror of case n: CKB leads CKA by 100 ps
*----------------------------------------------------------------------
Vckam  ckam_s  0     pulse(0 {vdd} 1.9n 50p 50p 4.95n 10n)
Vckbm  ckbm_s  0     pulse(0 {vdd} 1.8n 50p 50p 4.95n 10n)
Rckam  ckam_s  ckam  50
Rckbm  ckbm_s  ckbm  50
Xclrm  clkan clkbn caln clrm caldm vdd 0 pfd_clear
Xpfdm  ckam ckbm clrm upm upbm dnm dnbm vdd 0 pfd
Cupm   upm    0      10f
Cupbm  upbm   0      10f
Cdnm   dnm    0      10f
Cdnbm  dnbm   0      10f
Ccaldm caldm  0      10f

* Dynamic nodes get their t = 0 state from .ic, because a node that floats
* at the operating point left gmin and source stepping to fail at slow_cold
* and the start state to chance. HELD is the CAL sample of each clear latch,
* ARMN that of the case s UP flip-flop, whose CKA starts high.
.ic v(xclrn.held)={vdd} v(xclrm.held)={vdd} v(xclrs.held)=0 v(xclre.held)=0
.ic v(xpfds.xfup.armn)={vdd}

*----------------------------------------------------------------------
* Case s, start with DN set
*----------------------------------------------------------------------
* CKA is already high when the line input moves to CLKA, so the second
* cycle has a CKB edge and no CKA edge. The first cycle lets the CAL
* flip-flop settle from its power-up state.
Vclkas clkas_s 0     pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vclkbs clkbs_s 0     pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vckas  ckas_s  0     pulse({vdd} 0 16.8n 50p 50p 4.95n 10n)
Vckbs  ckbs_s  0     pulse(0 {vdd} 1.9n 50p 50p 4.95n 10n)
Rclkas clkas_s clkas 50
Rclkbs clkbs_s clkbs 50
Rckas  ckas_s  ckas  50
Rckbs  ckbs_s  ckbs  50
Xclrs  clkas clkbs 0 clrs calds vdd 0 pfd_clear
Xpfds  ckas ckbs clrs ups upbs dns dnbs vdd 0 pfd
Cups   ups    0      10f
Cupbs  upbs   0      10f
Cdns   dns    0      10f
Cdnbs  dnbs   0      10f
Ccalds calds  0      10f

*----------------------------------------------------------------------
* Case e, CLKB 0.9 ns early
*----------------------------------------------------------------------
* CKA carries code 7 (0.4 ns + 7 x 135 ps), CKB the reference 3.5 units.
Vclkae clkae_s 0     pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vclkbe clkbe_s 0     pulse(0 {vdd} 0.1n 50p 50p 4.95n 10n)
Vckae  ckae_s  0     pulse(0 {vdd} 2.345n 50p 50p 4.95n 10n)
Vckbe  ckbe_s  0     pulse(0 {vdd} 0.973n 50p 50p 4.95n 10n)
Rclkae clkae_s clkae 50
Rclkbe clkbe_s clkbe 50
Rckae  ckae_s  ckae  50
Rckbe  ckbe_s  ckbe  50
Xclre  clkae clkbe 0 clre calde vdd 0 pfd_clear
Xpfde  ckae ckbe clre upe upbe dne dnbe vdd 0 pfd
Cupe   upe    0      10f
Cupbe  upbe   0      10f
Cdne   dne    0      10f
Cdnbe  dnbe   0      10f
Ccalde calde  0      10f

.control
save v(vdd) v(upn) v(upbn) v(dnn) v(dnbn) v(caldn) v(upm) v(dnm) v(ups) v(dns) v(upe) v(dne)
tran 5p 51n
let vh = v(vdd)[0]/2

* high time of each output in each cycle, cycles start 0.5 ns before CLKA
let hupn  = v(upn) gt vh
let hdnn  = v(dnn) gt vh
let hboth = hupn*hdnn
let hups  = v(ups) gt vh
let hdns  = v(dns) gt vh
let hupe  = v(upe) gt vh
let hdne  = v(dne) gt vh

* normal case: reset pulse in the last cycle, CALD release
meas tran ovl integ hboth from=40.5n to=50.5n
let reset_ps = ovl*1e12

* normal and mirror cases: widths from half-supply crossings
* Crossing times are interpolated, while integ of a thresholded trace
* is only good to half a time step per edge.
meas tran tupr  when v(upn)=vh  rise=1 from=40.5n
meas tran tupf  when v(upn)=vh  fall=1 from=40.5n
meas tran tupbf when v(upbn)=vh fall=1 from=40.5n
meas tran tupbr when v(upbn)=vh rise=1 from=40.5n
meas tran tdnr  when v(dnn)=vh  rise=1 from=40.5n
meas tran tdnf  when v(dnn)=vh  fall=1 from=40.5n
meas tran tdnbf when v(dnbn)=vh fall=1 from=40.5n
meas tran tdnbr when v(dnbn)=vh rise=1 from=40.5n
meas tran tupmr when v(upm)=vh  rise=1 from=40.5n
meas tran tupmf when v(upm)=vh  fall=1 from=40.5n
meas tran tdnmr when v(dnm)=vh  rise=1 from=40.5n
meas tran tdnmf when v(dnm)=vh  fall=1 from=40.5n
let lead_ps   = ((tupf - tupr) - (tdnf - tdnr))*1e12
let trail_ps  = ((tupmf - tupmr) - (tdnmf - tdnmr))*1e12
let offset_ps = (lead_ps + trail_ps)/2
let gain      = (lead_ps - trail_ps)/200

* output against complement, worst of the four edges
let skew_upb_ps = abs(tupbf - tupr)
if abs(tupbr - tupf) > skew_upb_ps
  let skew_upb_ps = abs(tupbr - tupf)
end
if abs(tdnbf - tdnr) > skew_upb_ps
  let skew_upb_ps = abs(tdnbf - tdnr)
end
if abs(tdnbr - tdnf) > skew_upb_ps
  let skew_upb_ps = abs(tdnbr - tdnf)
end
let skew_upb_ps = skew_upb_ps*1e12

let tcald = -1
meas tran tcald when v(caldn)=vh fall=1
let cald_ns = tcald*1e9

* start case: DN in cycle 2, then cycles 3 to 5 counted
meas tran dnfirst integ hdns from=10.5n to=20.5n
let dn_first_ns = dnfirst*1e9
let recovery_cycles = 0
let long = 2.6n
meas tran u3 integ hups from=20.5n to=30.5n
meas tran d3 integ hdns from=20.5n to=30.5n
meas tran u4 integ hups from=30.5n to=40.5n
meas tran d4 integ hdns from=30.5n to=40.5n
meas tran u5 integ hups from=40.5n to=50.5n
meas tran d5 integ hdns from=40.5n to=50.5n
if u3 > long or d3 > long
  let recovery_cycles = recovery_cycles + 1
end
if u4 > long or d4 > long
  let recovery_cycles = recovery_cycles + 1
end
if u5 > long or d5 > long
  let recovery_cycles = recovery_cycles + 1
end

* early case: longest UP and shortest DN over cycles 2 to 5
meas tran ue2 integ hupe from=10.5n to=20.5n
meas tran ue3 integ hupe from=20.5n to=30.5n
meas tran ue4 integ hupe from=30.5n to=40.5n
meas tran ue5 integ hupe from=40.5n to=50.5n
meas tran de2 integ hdne from=10.5n to=20.5n
meas tran de3 integ hdne from=20.5n to=30.5n
meas tran de4 integ hdne from=30.5n to=40.5n
meas tran de5 integ hdne from=40.5n to=50.5n
let uemax = ue2
let demin = de2
if ue3 > uemax
  let uemax = ue3
end
if ue4 > uemax
  let uemax = ue4
end
if ue5 > uemax
  let uemax = ue5
end
if de3 < demin
  let demin = de3
end
if de4 < demin
  let demin = de4
end
if de5 < demin
  let demin = de5
end
let up_ns_early = uemax*1e9
let dn_ns_early = demin*1e9

echo "reset_ps = $&reset_ps"
echo "up_minus_dn_ps = $&lead_ps"
echo "offset_ps = $&offset_ps"
echo "gain = $&gain"
echo "skew_upb_ps = $&skew_upb_ps"
echo "cald_release_ns = $&cald_ns"
echo "dn_first_ns = $&dn_first_ns"
* The start case proves nothing unless DN really ran long in cycle 2.
if dn_first_ns > 2.6
  echo "recovery_cycles = $&recovery_cycles"
else
  echo "pfd: DN was not set in cycle 2, recovery_cycles not printed"
end
echo "up_ns_early = $&up_ns_early"
echo "dn_ns_early = $&dn_ns_early"
.endc
.end

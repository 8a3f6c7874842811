ALLOT integrator loop stability
*----------------------------------------------------------------------
* integrator_ac.sp  integrator loop gains, leak, power and headroom
*----------------------------------------------------------------------
.include ../circuits/bias.sp
.include ../circuits/integrator.sp
.include ../circuits/flash.sp

.param vcm = 0.6
.param err = 0.75n
.param trst = 0.3n
.param tup = 2n
.param tdn = 22n
.param ibias = {10u*ibias_scale}
.options method=gear reltol=1e-4

Vvdd    vdd    0      {vdd}
Vvcm    vcm    0      {vcm}
Vrefp   vrefp  0      0.76
Vrefn   vrefn  0      0.44

*----------------------------------------------------------------------
* A: closed integrator, leak and power
*----------------------------------------------------------------------
* The op-amp and bias draw from their own supply so that their power
* can be read apart from the idle pump. In every section the op-amp
* drives a whole flash with its strobe low, so the load holds the
* preamplifier gates with their Miller gain.
Vvdda   vdda   0      {vdd}
Ibiasa  vdda   biasa  {ibias}
Xbiasa  biasa  ibcpa  iboaa  ibfla  vdda   0      bias
Xpumpa  0 vdd 0 vdd sumpa sumna vcm ibcpa vdd 0 charge_pump
Xinta   sumpa  sumna  outpa  outna  0      vcm    iboaa  vdda   0      integrator
Xadca   outpa  outna  vrefp  vrefn  0      ibfla  th7a th6a th5a th4a th3a th2a th1a vdd 0 flash
Ileakp  0      sumpa  dc 0 ac 1
Ileakn  sumna  0      dc 0 ac 1
Iswing  sumna  sumpa  dc 0

*----------------------------------------------------------------------
* B: integrating loop broken at the op-amp outputs
*----------------------------------------------------------------------
* Middlebrook's double injection with antisymmetric sources, so only the
* differential loop is excited. The zero-volt sources keep the DC point.
Vvddb   vddb   0      {vdd}
Ibiasb  vddb   biasb  {ibias}
Xbiasb  biasb  ibcpb  iboab  ibflb  vddb   0      bias
Xpumpb  0 vdd 0 vdd sumpb sumnb vcm ibcpb vdd 0 charge_pump
Xampb   sumpb  sumnb  outpb  outnb  vcm    iboab  vddb   0      opamp
Xnetb   sumpb  sumnb  fbpb   fbnb   0      vcm    vddb   0      integrator_network
Xadcb   outpb  outnb  vrefp  vrefn  0      ibflb  th7b th6b th5b th4b th3b th2b th1b vdd 0 flash
Vinjpb  fbpb   outpb  dc 0 ac 0
Vinjnb  outnb  fbnb   dc 0 ac 0
Iinjpb  0      fbpb   dc 0 ac 0
Iinjnb  fbnb   0      dc 0 ac 0

*----------------------------------------------------------------------
* C: common-mode loop broken at the op-amp outputs
*----------------------------------------------------------------------
* The same double injection with equal sources on both sides, so only the
* common-mode loop is excited. The break opens the CMFB sense and the
* common-mode path through C_int together.
Vvddc   vddc   0      {vdd}
Ibiasc  vddc   biasc  {ibias}
Xbiasc  biasc  ibcpc  iboac  ibflc  vddc   0      bias
Xpumpc  0 vdd 0 vdd sumpc sumnc vcm ibcpc vdd 0 charge_pump
Xcorec  sumpc  sumnc  outpc  outnc  ctlc   iboac  nbiasc vddc   0      opamp_core
Xcmfbc  fbpc   fbnc   vcm    ctlc   nbiasc vddc   0      opamp_cmfb
Xnetc   sumpc  sumnc  fbpc   fbnc   0      vcm    vddc   0      integrator_network
Xadcc   outpc  outnc  vrefp  vrefn  0      ibflc  th7c th6c th5c th4c th3c th2c th1c vdd 0 flash
Vinjpc  fbpc   outpc  dc 0 ac 0
Vinjnc  fbnc   outnc  dc 0 ac 0
Iinjpc  0      fbpc   dc 0 ac 0
Iinjnc  0      fbnc   dc 0 ac 0

*----------------------------------------------------------------------
* D: pump pulses into the closed integrator
*----------------------------------------------------------------------
* A full-scale time error (3.5 tau at the slow corners, 0.75 ns) and the
* longest reset pulse, first UP-led and then DN-led, each from the idle
* state. The input pair's margin is taken as the least over this run,
* which includes the instant of the summing-node peak.
Vvddd   vddd   0      {vdd}
Ibiasd  vddd   biasd  {ibias}
Xbiasd  biasd  ibcpd  iboad  ibfld  vddd   0      bias
Vup     up     0      pwl(0 0 {tup} 0 {tup+40p} {vdd} {tup+err+trst} {vdd} {tup+err+trst+40p} 0
+                         {tdn+err} 0 {tdn+err+40p} {vdd} {tdn+err+trst} {vdd} {tdn+err+trst+40p} 0)
Vdn     dn     0      pwl(0 0 {tup+err} 0 {tup+err+40p} {vdd} {tup+err+trst} {vdd} {tup+err+trst+40p} 0
+                         {tdn} 0 {tdn+40p} {vdd} {tdn+err+trst} {vdd} {tdn+err+trst+40p} 0)
Eupb    upb    0      vol='{vdd} - v(up)'
Ednb    dnb    0      vol='{vdd} - v(dn)'
Xpumpd  up upb dn dnb sumpd sumnd vcm ibcpd vdd 0 charge_pump
Xintd   sumpd  sumnd  outpd  outnd  0      vcm    iboad  vddd   0      integrator
Xadcd   outpd  outnd  vrefp  vrefn  0      ibfld  th7d th6d th5d th4d th3d th2d th1d vdd 0 flash

.control
save v(outpa) v(outna) v(outpb) v(outnb) v(fbpb) v(sumpb) v(sumnb) v(outpc) v(fbpc)
save i(vvdda) i(vinjpb) i(vinjpc) v(vdd) v(vcm)

* operating point
op
let vh = v(vdd)
let power_uw = -i(vvdda) * vh * 1e6
let cm_err = abs((v(outpa) + v(outna))/2 - v(vcm))
let dm_err = abs(v(outpa) - v(outna))
let op_ok = (cm_err lt 0.05) and (dm_err lt 0.05)
echo "power_uw = $&power_uw"

* saturation margins at the operating point
* A device whose parameters cannot be read keeps the failing -1e6.
let sat_margin_mv = 1e6
set sat_margin_device = none
foreach dev XMB XM0 XM1 XM2 XM7 XM8 XM7C XM8C
  let vds = -1e6
  let vdsat = 0
  let vds = @n.xinta.xamp.xcore.{$dev}.nsg13_lv_nmos[vds]
  let vdsat = @n.xinta.xamp.xcore.{$dev}.nsg13_lv_nmos[vdss]
  let margin = (vds - vdsat)*1000
  echo "margin $dev vds $&vds vdsat $&vdsat margin_mv $&margin"
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $dev
  end
end
foreach dev XM3 XM4 XM5 XM6
  let vds = -1e6
  let vdsat = 0
  let vds = @n.xinta.xamp.xcore.{$dev}.nsg13_lv_pmos[vds]
  let vdsat = @n.xinta.xamp.xcore.{$dev}.nsg13_lv_pmos[vdss]
  let margin = (vds - vdsat)*1000
  echo "margin $dev vds $&vds vdsat $&vdsat margin_mv $&margin"
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $dev
  end
end
foreach dev XMC0 XMC1 XMC2
  let vds = -1e6
  let vdsat = 0
  let vds = @n.xinta.xamp.xcmfb.{$dev}.nsg13_lv_nmos[vds]
  let vdsat = @n.xinta.xamp.xcmfb.{$dev}.nsg13_lv_nmos[vdss]
  let margin = (vds - vdsat)*1000
  echo "margin $dev vds $&vds vdsat $&vdsat margin_mv $&margin"
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $dev
  end
end
foreach dev XMC3 XMC4
  let vds = -1e6
  let vdsat = 0
  let vds = @n.xinta.xamp.xcmfb.{$dev}.nsg13_lv_pmos[vds]
  let vdsat = @n.xinta.xamp.xcmfb.{$dev}.nsg13_lv_pmos[vdss]
  let margin = (vds - vdsat)*1000
  echo "margin $dev vds $&vds vdsat $&vdsat margin_mv $&margin"
  if margin lt sat_margin_mv
    let sat_margin_mv = margin
    set sat_margin_device = $dev
  end
end

* output swing
* A differential current into the summing nodes drives the outputs to
* VCM +- 250 mV, and the slope of its transimpedance there against the
* slope at rest gives the fall in open-loop gain.
dc Iswing -40n 40n 0.1n
let vout = v(outpa) - v(outna)
let zswing = deriv(vout)
let zswing_rest = -1
let zswing_high = -1
let zswing_low = -1
meas dc zswing_rest find zswing when vout=0 cross=1
meas dc zswing_high find zswing when vout=0.5 cross=1
meas dc zswing_low find zswing when vout=-0.5 cross=1
let swing_drop_db = -1e3
if (zswing_rest gt 0) and (zswing_high gt 0) and (zswing_low gt 0)
  let swing_drop_db = db(min(zswing_high, zswing_low)/zswing_rest)
end
setplot op1

* voltage injection
alter @vinjpb[acmag] = 1
alter @vinjnb[acmag] = 1
alter @vinjpc[acmag] = 1
alter @vinjnc[acmag] = 1
ac dec 20 10 10g

* current injection
alter @vinjpb[acmag] = 0
alter @vinjnb[acmag] = 0
alter @vinjpc[acmag] = 0
alter @vinjnc[acmag] = 0
alter @iinjpb[acmag] = 1
alter @iinjnb[acmag] = 1
alter @iinjpc[acmag] = 1
alter @iinjnc[acmag] = 1
ac dec 20 10 10g

* loop gains, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -ac1.v(outpb)/ac1.v(fbpb)
let ti = i(vinjpb)/(1 - i(vinjpb))
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tvc = -ac1.v(outpc)/ac1.v(fbpc)
let tic = i(vinjpc)/(1 - i(vinjpc))
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let dmdb = db(tdm)
let dmph = cph(tdm)*180/pi
let cmdb = db(tcm)
let cmph = cph(tcm)*180/pi

* differential loop
let ugf = -1
let phdm = -180
meas ac ugf when dmdb=0 cross=last
meas ac phdm find dmph when dmdb=0 cross=last
let pm_deg = 180 + phdm
let ugf_mhz = ugf/1e6

* common-mode loop
let phcm = -180
meas ac phcm find cmph when cmdb=0 cross=last
let cmfb_pm_deg = 180 + phcm

* open-loop gain at the lowest frequency
let again = (ac1.v(outpb) - ac1.v(outnb))/(ac1.v(sumpb) - ac1.v(sumnb))
let gain_db = db(again)[0]
let swing_gain_db = gain_db + dc1.swing_drop_db

* leak from the transimpedance pole
let zdb = db(ac1.v(outpa) - ac1.v(outna))
let zlow = zdb[0] - 3
let fleak = 1e12
meas ac fleak when zdb=zlow cross=1
let leak_us = 1e6/(2*pi*fleak)

if op1.op_ok = 0
  let pm_deg = -1
  let cmfb_pm_deg = -1
  let gain_db = -1
  let swing_gain_db = -1
  let leak_us = -1
end
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "gain_db = $&gain_db"
echo "swing_gain_db = $&swing_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "leak_us = $&leak_us"

* loop gains for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt dmdb dmph cmdb cmph

* input pair through the pump pulses
save v(sumpd) v(sumnd) v(vcm)
save @n.xintd.xamp.xcore.xm1.nsg13_lv_nmos[vds] @n.xintd.xamp.xcore.xm1.nsg13_lv_nmos[vdss]
save @n.xintd.xamp.xcore.xm2.nsg13_lv_nmos[vds] @n.xintd.xamp.xcore.xm2.nsg13_lv_nmos[vdss]
tran 10p 40n
let sat_margin_mv = op1.sat_margin_mv
let pulse_xm1 = -1e6
let pulse_xm2 = -1e6
let sum_peak_mv = 1e6
let sum_peak_mv = max(vecmax(v(sumpd) - v(vcm)), vecmax(v(sumnd) - v(vcm)))*1000
let pulse_xm1 = vecmin(@n.xintd.xamp.xcore.xm1.nsg13_lv_nmos[vds] - @n.xintd.xamp.xcore.xm1.nsg13_lv_nmos[vdss])*1000
let pulse_xm2 = vecmin(@n.xintd.xamp.xcore.xm2.nsg13_lv_nmos[vds] - @n.xintd.xamp.xcore.xm2.nsg13_lv_nmos[vdss])*1000
echo "margin xm1 in pump pulses margin_mv $&pulse_xm1"
echo "margin xm2 in pump pulses margin_mv $&pulse_xm2"
if pulse_xm1 lt sat_margin_mv
  let sat_margin_mv = pulse_xm1
  set sat_margin_device = "xm1 in pump pulses"
end
if pulse_xm2 lt sat_margin_mv
  let sat_margin_mv = pulse_xm2
  set sat_margin_device = "xm2 in pump pulses"
end
if op1.op_ok = 0
  let sat_margin_mv = -1e6
end
echo "sum_peak_mv = $&sum_peak_mv"
echo "sat_margin_mv = $&sat_margin_mv"
echo "sat_margin_device $sat_margin_device"
.endc
.end

ALLOT integrator loop stability
*----------------------------------------------------------------------
* integrator_ac.sp  integrator loop gains, leak and power
*----------------------------------------------------------------------
.include ../circuits/bias.sp
.include ../circuits/charge_pump.sp
.include ../circuits/integrator.sp
.include ../circuits/flash.sp

.param vcm = 0.6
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
  let leak_us = -1
end
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "leak_us = $&leak_us"

* loop gains for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt dmdb dmph cmdb cmph
.endc
.end

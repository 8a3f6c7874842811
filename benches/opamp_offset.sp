ALLOT op-amp input offset and summing-node offset current
*----------------------------------------------------------------------
* opamp_offset.sp  op-amp offset in unity feedback
*----------------------------------------------------------------------
.include ../circuits/bias.sp
.include ../circuits/integrator.sp
.include ../circuits/flash.sp

.param vcm = 0.6
.param ibias = {10u*ibias_scale}
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* Supplies, references and bias
*----------------------------------------------------------------------
Vvdd    vdd    0      {vdd}
Vvcm    vcm    0      {vcm}
Vrefp   vrefp  0      0.76
Vrefn   vrefn  0      0.44
Ibias   vdd    bias   {ibias}
Xbias   bias   ibcp   iboa   ibfl   vdd    0      bias

* idle pump on its own VCM-held outputs, so that its leakage stays out
* of the op-amp figure
Vdumpp  dumpp  0      {vcm}
Vdumpn  dumpn  0      {vcm}
Xpump   0 vdd 0 vdd dumpp dumpn vcm ibcp vdd 0 charge_pump

*----------------------------------------------------------------------
* Op-amp in unity feedback with its integrator network
*----------------------------------------------------------------------
* Each output is tied to the summing node that C_int feeds back to, so
* the summing nodes sit at OUTN and OUTP as they do, on average, in the
* converter. C_int is then shorted and only the 100 kohm paths to VCM
* draw DC current, which the zero-volt sources read.
Xamp    sump   sumn   outp   outn   vcm    iboa   vdd    0      opamp
Vfbp    outn   sump   0
Vfbn    outp   sumn   0
Vsensp  sump   netp   0
Vsensn  sumn   netn   0
Xnet    netp   netn   outp   outn   0      vcm    vdd    0      integrator_network
Xadc    outp   outn   vrefp  vrefn  0      ibfl   th7 th6 th5 th4 th3 th2 th1 vdd 0 flash

* Unity feedback also holds a state with both outputs at ground and the
* input pair off, where the operating point lands even with a nodeset.
* The outputs therefore start at VCM and settle in a short transient.
.ic v(outp)=0.6 v(outn)=0.6

.control
save v(outp) v(outn) v(vcm) i(vsensp) i(vsensn)
tran 1n 600n

* input-referred offset, settled
meas tran outp_early avg v(outp) from=200n to=300n
meas tran outp avg v(outp) from=500n to=600n
meas tran outn avg v(outn) from=500n to=600n
meas tran isensp avg i(vsensp) from=500n to=600n
meas tran isensn avg i(vsensn) from=500n to=600n
let offset_mv = (outp - outn)*1000
let cm_mv = ((outp + outn)/2 - v(vcm)[0])*1000
let drift_uv = (outp - outp_early)*1e6

* Differential current drawn from each summing node by its path. The
* pump must deliver this current on average, over UP-minus-DN time of
* I T / I_CP each 10 ns cycle at the nominal 40 uA.
let inet_na = (isensp - isensn)/2*1e9
let skew_ps = inet_na*1e-9*10e-9/40e-6*1e12

echo "offset_mv = $&offset_mv"
echo "offset_na = $&inet_na"
echo "skew_ps = $&skew_ps"
echo "cm_mv = $&cm_mv"
echo "drift_uv = $&drift_uv"
.endc
.end

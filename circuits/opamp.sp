*----------------------------------------------------------------------
* opamp.sp  two-stage Miller op-amp, resistive CMFB
*----------------------------------------------------------------------
.subckt opamp INP INN OUTP OUTN VCM IBIAS VDD VSS
Xcore INP INN OUTP OUTN cmctl IBIAS nbias VDD VSS opamp_core
Xcmfb OUTP OUTN VCM cmctl nbias VDD VSS opamp_cmfb
.ends opamp

*----------------------------------------------------------------------
* Main amplifier
*----------------------------------------------------------------------
.subckt opamp_core INP INN OUTP OUTN CMCTL IBIAS NBIAS VDD VSS

* bias diode, 10 uA in
* The resistor lifts IBIAS about 0.38 V above the diode to bias the
* output cascodes without another current branch. Every NBIAS device is a
* 12/2 um unit at low current density, so that the sinks and tails
* saturate at about 0.17 V of V_DS at slow_hot.
XRB     IBIAS  NBIAS  VSS    rppd w=0.5u l=70u
XMB     NBIAS  NBIAS  VSS    VSS   sg13_lv_nmos w=12u    l=2u     ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u

* input stage
XM0     tail   NBIAS  VSS    VSS   sg13_lv_nmos w=12u    l=2u     ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u   m=4
XM1     stg1n  INP    tail   VSS   sg13_lv_nmos w=12u    l=1.5u   ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u  $ moderate inversion
XM2     stg1p  INN    tail   VSS   sg13_lv_nmos w=12u    l=1.5u   ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u
XM3     stg1n  CMCTL  VDD    VDD   sg13_lv_pmos w=1.5u   l=0.5u   ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u   m=4  $ CMFB-driven loads
XM4     stg1p  CMCTL  VDD    VDD   sg13_lv_pmos w=1.5u   l=0.5u   ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u   m=4

* output stage
* The output PMOS are wide so that their V_SG, which sets the drain
* voltage of the input pair, leaves that pair in saturation while a pump
* pulse lifts its gates.
XM5     OUTP   stg1n  VDD    VDD   sg13_lv_pmos w=1u     l=0.6u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u   m=52
XM6     OUTN   stg1p  VDD    VDD   sg13_lv_pmos w=1u     l=0.6u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u   m=52
XM7     sinkp  NBIAS  VSS    VSS   sg13_lv_nmos w=12u    l=2u     ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u   m=6  $ sinks the C_int current while slewing
XM8     sinkn  NBIAS  VSS    VSS   sg13_lv_nmos w=12u    l=2u     ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u   m=6
XM7C    OUTP   IBIAS  sinkp  VSS   sg13_lv_nmos w=14u    l=0.5u   ad=4.06p    as=4.06p    pd=28.58u  ps=28.58u  $ cascode for gain
XM8C    OUTN   IBIAS  sinkn  VSS   sg13_lv_nmos w=14u    l=0.5u   ad=4.06p    as=4.06p    pd=28.58u  ps=28.58u

* Miller compensation with nulling resistor
XCCP    stg1n  zeron  cap_cmim w=11u l=11u
XCCN    stg1p  zerop  cap_cmim w=11u l=11u
XRZP    zeron  OUTP   VSS    rppd w=1u l=20u
XRZN    zerop  OUTN   VSS    rppd w=1u l=20u

.ends opamp_core

*----------------------------------------------------------------------
* Common-mode feedback
*----------------------------------------------------------------------
.subckt opamp_cmfb OUTP OUTN VCM CMCTL NBIAS VDD VSS

* resistive sense, bypassed against the sense-node pole
XRSP    OUTP   sense  VSS    rppd w=0.5u l=500u
XRSN    OUTN   sense  VSS    rppd w=0.5u l=500u
XCSP    OUTP   sense  cap_cmim w=4u l=4u
XCSN    OUTN   sense  cap_cmim w=4u l=4u

* sense divider to VCM
* Takes the common-mode loop gain down by 7.6 dB at DC, for phase margin.
XRSV    sense  VCM    VSS    rppd w=0.5u l=180u

* error amplifier, 10 uA
* The pair runs at the current density of the main input pair, so both
* tails sit at about the same drain voltage and their 4:1 ratio holds. A
* 1/1 um pair left the tails 0.14 V apart and the output common mode 11 to
* 31 mV above VCM, which moves the outer flash thresholds by as much again.
XMC0    cmtail NBIAS  VSS    VSS   sg13_lv_nmos w=12u    l=2u     ad=3.48p    as=3.48p    pd=24.58u  ps=24.58u
XMC1    cmref  VCM    cmtail VSS   sg13_lv_nmos w=3.5u   l=1.5u   ad=1.015p   as=1.015p   pd=7.58u   ps=7.58u
XMC2    CMCTL  sense  cmtail VSS   sg13_lv_nmos w=3.5u   l=1.5u   ad=1.015p   as=1.015p   pd=7.58u   ps=7.58u
XMC3    cmref  cmref  VDD    VDD   sg13_lv_pmos w=1.5u   l=0.5u   ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u
XMC4    CMCTL  CMCTL  VDD    VDD   sg13_lv_pmos w=1.5u   l=0.5u   ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u

.ends opamp_cmfb

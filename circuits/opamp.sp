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
* The resistor lifts IBIAS about 0.2 V above the diode to bias the
* output cascodes without another current branch.
XRB     IBIAS  NBIAS  VSS    rppd w=0.5u l=38u
XMB     NBIAS  NBIAS  VSS    VSS   sg13_lv_nmos w=4u     l=2u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u

* input stage
XM0     tail   NBIAS  VSS    VSS   sg13_lv_nmos w=4u     l=2u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u   m=4
XM1     stg1n  INP    tail   VSS   sg13_lv_nmos w=20u    l=1u     ad=5.8p     as=5.8p     pd=40.58u  ps=40.58u  $ moderate inversion
XM2     stg1p  INN    tail   VSS   sg13_lv_nmos w=20u    l=1u     ad=5.8p     as=5.8p     pd=40.58u  ps=40.58u
XM3     stg1n  CMCTL  VDD    VDD   sg13_lv_pmos w=1u     l=0.5u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u   m=4  $ CMFB-driven loads
XM4     stg1p  CMCTL  VDD    VDD   sg13_lv_pmos w=1u     l=0.5u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u   m=4

* output stage
XM5     OUTP   stg1n  VDD    VDD   sg13_lv_pmos w=1u     l=0.35u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u   m=11
XM6     OUTN   stg1p  VDD    VDD   sg13_lv_pmos w=1u     l=0.35u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u   m=11
XM7     sinkp  NBIAS  VSS    VSS   sg13_lv_nmos w=4u     l=2u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u   m=7  $ sinks the C_int current while slewing
XM8     sinkn  NBIAS  VSS    VSS   sg13_lv_nmos w=4u     l=2u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u   m=7
XM7C    OUTP   IBIAS  sinkp  VSS   sg13_lv_nmos w=7u     l=0.5u   ad=2.03p    as=2.03p    pd=14.58u  ps=14.58u  $ cascode for gain
XM8C    OUTN   IBIAS  sinkn  VSS   sg13_lv_nmos w=7u     l=0.5u   ad=2.03p    as=2.03p    pd=14.58u  ps=14.58u

* Miller compensation with nulling resistor
XCCP    stg1n  zeron  cap_cmim w=11u l=11u
XCCN    stg1p  zerop  cap_cmim w=11u l=11u
XRZP    zeron  OUTP   VSS    rppd w=1u l=16u
XRZN    zerop  OUTN   VSS    rppd w=1u l=16u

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
* Takes the common-mode loop gain down by about 3.5 dB for phase margin,
* because the wide error pair below has four times the gm of the first.
XRSV    sense  VCM    VSS    rppd w=0.5u l=180u

* error amplifier, 10 uA
* The pair runs at the current density of the main input pair, so both
* tails sit at the same drain voltage and their 4:1 ratio holds. A 1/1 um
* pair left the tails 0.14 V apart and the output common mode 11 to 31 mV
* above VCM, which moves the outer flash thresholds by as much again.
XMC0    cmtail NBIAS  VSS    VSS   sg13_lv_nmos w=4u     l=2u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u
XMC1    cmref  VCM    cmtail VSS   sg13_lv_nmos w=6u     l=1u     ad=1.74p    as=1.74p    pd=12.58u  ps=12.58u
XMC2    CMCTL  sense  cmtail VSS   sg13_lv_nmos w=6u     l=1u     ad=1.74p    as=1.74p    pd=12.58u  ps=12.58u
XMC3    cmref  cmref  VDD    VDD   sg13_lv_pmos w=1u     l=0.5u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u
XMC4    CMCTL  CMCTL  VDD    VDD   sg13_lv_pmos w=1u     l=0.5u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u

.ends opamp_cmfb

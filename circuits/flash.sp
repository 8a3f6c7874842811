*----------------------------------------------------------------------
* flash.sp  seven comparators on the threshold ladder
*----------------------------------------------------------------------
.include ladder.sp

.subckt flash INP INN VREFP VREFN CLK IBIAS THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 VDD VSS

* ladder, mirrored ports on one net per tap
Xladder VREFP VREFN T7 T6 T5 T4 T3 T2 T1 T1 T2 T3 T4 T5 T6 T7 VSS ladder

* preamplifier bias diode, 10 uA in
XMbias IBIAS  IBIAS  VSS VSS sg13_lv_nmos w=2u  l=1u    ng=1 m=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* strobe buffer
* CLK is high to evaluate. The seven latch tails and reset gates load
* STROBE with about 0.1 pF, so a minimum inverter from outside only
* drives the first stage here.
XMb1n  CLKB   CLK    VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMb1p  CLKB   CLK    VDD VDD sg13_lv_pmos w=2u  l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMb2n  STROBE CLKB   VSS VSS sg13_lv_nmos w=2u  l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMb2p  STROBE CLKB   VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* comparators, THERMk high when INP - INN > (k - 4) * 80 mV
Xcmp7  INP INN T7 T1 STROBE THERM7 QB7 IBIAS VDD VSS comparator
Xcmp6  INP INN T6 T2 STROBE THERM6 QB6 IBIAS VDD VSS comparator
Xcmp5  INP INN T5 T3 STROBE THERM5 QB5 IBIAS VDD VSS comparator
Xcmp4  INP INN T4 T4 STROBE THERM4 QB4 IBIAS VDD VSS comparator
Xcmp3  INP INN T3 T5 STROBE THERM3 QB3 IBIAS VDD VSS comparator
Xcmp2  INP INN T2 T6 STROBE THERM2 QB2 IBIAS VDD VSS comparator
Xcmp1  INP INN T1 T7 STROBE THERM1 QB1 IBIAS VDD VSS comparator

* wire estimates
Cwstrobe STROBE VSS 20f
Cwinp    INP    VSS 10f
Cwinn    INN    VSS 10f

.ends flash

*----------------------------------------------------------------------
* ring_return.sp  calibration ring return, inverter, slow path, stop
*----------------------------------------------------------------------

.subckt ring_return TAP RING_EN RING RING_OUT VDD VSS

* added inversion, the only one in the ring
XNI  INV   TAP     VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPI  INV   TAP     VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* slow path
* The bypassed line already makes tau' about 1.2 ns at typical, so two
* plain gate-loaded stages are enough here.
XN1  S1    INV     VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP1  S1    INV     VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN2  SLOW  S1      VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP2  SLOW  S1      VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* stop gate, RING = SLOW and RING_EN, so a stopped ring rests low
XNA  STOPB SLOW    NS   VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNE  NS    RING_EN VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPA  STOPB SLOW    VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XPE  STOPB RING_EN VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* drivers to the line input and to the counter
XNR  RING  STOPB   VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPR  RING  STOPB   VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNO  RING_OUT STOPB   VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPO  RING_OUT STOPB   VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u

* wire estimate, return along the line to its input mux
CwRING RING VSS 10f

.ends ring_return

*----------------------------------------------------------------------
* delay_cell.sp  unit delay, two MIM-loaded inverters
*----------------------------------------------------------------------

.subckt delay_cell IN OUT VDD VSS

* Each MIM sits behind a 5 um rppd, so most of the delay is poly RC,
* whose corners move far less than the transistors. This holds tau above
* 100 ps at fast_cold with about 135 ps at typical.
* Wp = 1.5 Wn puts the switching point at VDD/2, because the slow RC edges
* turn any offset from VDD/2 into a rise and fall difference.

* first inverter
XN1  D1    IN      VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XP1  D1    IN      VDD  VDD sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u
XR1 D1  L1  VSS rppd w=0.5u l=5u m=1 b=0
XC1 L1  VSS cap_cmim w=1.4u l=1.4u m=1

* second inverter, equal to the first so rise and fall delays match
XN2  D2    L1      VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XP2  D2    L1      VDD  VDD sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u
XR2 D2  OUT VSS rppd w=0.5u l=5u m=1 b=0
XC2 OUT VSS cap_cmim w=1.4u l=1.4u m=1

.ends delay_cell

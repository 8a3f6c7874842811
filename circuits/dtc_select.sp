*----------------------------------------------------------------------
* dtc_select.sp  code source mux and quiet-line select latch
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* One select bit
*----------------------------------------------------------------------
.subckt dtc_select_bit THERM CALSEL CAL CALB EN ENB SEL VDD VSS
* source mux, CAL ? CALSEL : THERM
XMNT  THERM  CALB D    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPT  THERM  CAL  D    VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNC  CALSEL CAL  D    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPC  CALSEL CALB D    VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch input gate
XMNI  D      EN   X    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPI  D      ENB  X    VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* storage inverter
XMN1  XB     X    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP1  XB     X    VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* clocked feedback inverter, on while the latch holds; long channel keeps it weaker than the input gate
XMNF1 X      XB   NF   VSS sg13_lv_nmos w=0.15u l=0.3u  ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMNF2 NF     ENB  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPF1 X      XB   PF   VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPF2 PF     EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* select driver, one stage's select inverter and two TG gates
* Sized 2u/3u because a weaker driver lets the pass-gate kick move SEL and
* shortens that stage's step by about 2 ps.
XMN2  SEL    XB   VSS  VSS sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
XMP2  SEL    XB   VDD  VDD sg13_lv_pmos w=3.0u  l=0.13u ng=1 m=1 ad=1.020p as=1.020p pd=6.68u ps=6.68u

* wire estimate
CwSEL SEL    VSS  2f
.ends dtc_select_bit

*----------------------------------------------------------------------
* Select block
*----------------------------------------------------------------------
.subckt dtc_select THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ CAL_SEL7 CAL_SEL6 CAL_SEL5 CAL_SEL4 CAL_SEL3 CAL_SEL2 CAL_SEL1
+ CAL LINE_IN LINE_OUT SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 VDD VSS

* CAL complement
XMNC  CALB   CAL  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPC  CALB   CAL  VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Quiet test on the line output. The bypass path brings the falling edge
* out up to one tau before a bypassed cell has fallen, so the output is
* delayed by one dummy cell before it may open the latch.
XDUMMY LINE_OUT OUT_LATE VDD VSS delay_cell

* latch enable, NOR of the line input and the late output
XMNA  EN0    LINE_IN  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNB  EN0    OUT_LATE VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPA  NQ     LINE_IN  VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPB  EN0    OUT_LATE NQ   VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* enable drivers, fourteen gates each
XMNE1 ENB    EN0  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XMPE1 ENB    EN0  VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMNE2 EN     ENB  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XMPE2 EN     ENB  VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u

* wire estimates
CwEN  EN     VSS  3f
CwENB ENB    VSS  3f

* bits
XB7 THERM7 CAL_SEL7 CAL CALB EN ENB SEL7 VDD VSS dtc_select_bit
XB6 THERM6 CAL_SEL6 CAL CALB EN ENB SEL6 VDD VSS dtc_select_bit
XB5 THERM5 CAL_SEL5 CAL CALB EN ENB SEL5 VDD VSS dtc_select_bit
XB4 THERM4 CAL_SEL4 CAL CALB EN ENB SEL4 VDD VSS dtc_select_bit
XB3 THERM3 CAL_SEL3 CAL CALB EN ENB SEL3 VDD VSS dtc_select_bit
XB2 THERM2 CAL_SEL2 CAL CALB EN ENB SEL2 VDD VSS dtc_select_bit
XB1 THERM1 CAL_SEL1 CAL CALB EN ENB SEL1 VDD VSS dtc_select_bit
.ends dtc_select

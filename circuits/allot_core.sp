*----------------------------------------------------------------------
* allot_core.sp  ALLOT analog top level
*----------------------------------------------------------------------
.include delay_cell.sp
.include tg_mux.sp
.include ref_line.sp
.include ring_return.sp
.include dtc_select.sp
.include pfd.sp
.include pfd_clear.sp
.include integrator.sp
.include bias.sp
.include flash.sp

*----------------------------------------------------------------------
* Clock input buffer
*----------------------------------------------------------------------
.subckt allot_core_buffer IN OUT VDD VSS
XMN1 MID IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.170p as=0.170p pd=1.68u ps=1.68u
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMN2 OUT MID VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMP2 OUT MID VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
.ends allot_core_buffer

*----------------------------------------------------------------------
* Zero mux and its twin
*----------------------------------------------------------------------
* The twin on the CLKA path is held on CLKA. Both muxes load both clocks
* with one pass gate each, so the zero reading holds the muxes and line
* buffers with their own mismatch. Every select is driven by an equal
* inverter: the clock edges kick a select through the pass gates by about
* 110 mV, and a select driven from the 50 ohm logic output beside one from
* a small inverter made the ZERO-high leg 6 ps slower at typ.
.subckt allot_core_zero_mux CLKA CLKB ZERO CLKA_ZMUX CLKB_ZMUX VDD VSS
XZN1 ZEROB ZERO  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XZP1 ZEROB ZERO  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZN2 ZEROD ZEROB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XZP2 ZEROD ZEROB VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZB  CLKB CLKA ZEROD ZEROB CLKB_ZMUX VDD VSS tg_mux

* twin selects from the same pair of inverters, input tied low
XTN1 TWINB VSS   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTP1 TWINB VSS   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTN2 TWIND TWINB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTP2 TWIND TWINB VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XZA  CLKA CLKB TWIND TWINB CLKA_ZMUX VDD VSS tg_mux
.ends allot_core_zero_mux

*----------------------------------------------------------------------
* Line input buffer, held low while EN is low
*----------------------------------------------------------------------
* Holds both line inputs static during calibration, so no clock edge
* reaches the ring's path or the loads on its output.
.subckt allot_core_line_buffer IN EN OUT VDD VSS
* stacked pull-down twice as wide, for the drive of the plain buffer
XMN1 MID IN  NS  VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMN0 NS  EN  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMP1 MID IN  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMP0 MID EN  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMN2 OUT MID VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMP2 OUT MID VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u
.ends allot_core_line_buffer

*----------------------------------------------------------------------
* Converter
*----------------------------------------------------------------------
.subckt allot_core CLKA CLKB IBIAS VREFP VREFN VCM CAL ZERO
+ CAL_SEL7 CAL_SEL6 CAL_SEL5 CAL_SEL4 CAL_SEL3 CAL_SEL2 CAL_SEL1 RING_EN
+ THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 RING_OUT VDD VSS

* zero mux, CLKA into the reference path while ZERO is high
XZM  CLKA CLKB ZERO CLKA_ZMUX CLKB_ZMUX VDD VSS allot_core_zero_mux

* line buffers, one each, so both line inputs see equal drive
* Both are held low while CAL is high, the same gating in both paths.
XCN  CALB  CAL     VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XCP  CALB  CAL     VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XBLA CLKA_ZMUX CALB CLKA_LINE VDD VSS allot_core_line_buffer
XBLB CLKB_ZMUX CALB CLKB_LINE VDD VSS allot_core_line_buffer

* quiet-test input of dtc_select on CLKA_LINE, and its twin on CLKB_LINE
XQN  QUIETB CLKB_LINE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQP  QUIETB CLKB_LINE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* logic buffers
XBCA CLKA CLKA_LOGIC VDD VSS allot_core_buffer
XBCB CLKB CLKB_LOGIC VDD VSS allot_core_buffer

* strobe, high while CLKA is low
XMNS STROBE CLKA_LOGIC VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ad=0.340p as=0.340p pd=2.68u ps=2.68u
XMPS STROBE CLKA_LOGIC VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ad=0.680p as=0.680p pd=4.68u ps=4.68u

* lines
XLINE CLKA_LINE RING SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 CAL CKA_D TAP VDD VSS delay_line
XREF  CLKB_LINE CKB_D VDD VSS ref_line
XRING TAP RING_EN RING RING_OUT VDD VSS ring_return
XSEL  THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+     CAL_SEL7 CAL_SEL6 CAL_SEL5 CAL_SEL4 CAL_SEL3 CAL_SEL2 CAL_SEL1
+     CAL CLKA_LINE CKA_D SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 VDD VSS dtc_select

* detector and pump
XCLR CLKA_LOGIC CLKB_LOGIC CAL CLR CALD VDD VSS pfd_clear
XPFD CKA_D CKB_D CLR UP UPB DN DNB VDD VSS pfd
XBIAS IBIAS IB_CP IB_OA IB_FL VDD VSS bias
XCP  UP UPB DN DNB SUMP SUMN VCM IB_CP VDD VSS charge_pump

* loop filter and quantiser
XINT SUMP SUMN OUTP OUTN CALD VCM IB_OA VDD VSS integrator
XADC OUTP OUTN VREFP VREFN STROBE IB_FL THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 VDD VSS flash
.ends allot_core

*----------------------------------------------------------------------
* delay_line.sp  seven-cell thermometer DTC with ring input
*----------------------------------------------------------------------

.subckt delay_line IN RING SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 CAL OUT TAP VDD VSS

* input mux, CAL selects the ring return
XNC  CALB  CAL     VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPC  CALB  CAL     VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XIN  IN RING CAL CALB L0 VDD VSS tg_mux

* stages
XS1 L0 SEL1 L1 VDD VSS delay_line_stage
XS2 L1 SEL2 L2 VDD VSS delay_line_stage
XS3 L2 SEL3 L3 VDD VSS delay_line_stage
XS4 L3 SEL4 L4 VDD VSS delay_line_stage
XS5 L4 SEL5 L5 VDD VSS delay_line_stage
XS6 L5 SEL6 L6 VDD VSS delay_line_stage
XS7 L6 SEL7 L7 VDD VSS delay_line_stage

* output buffer, separate drivers for OUT and TAP
XNB  LB    L7      VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPB  LB    L7      VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNO  OUT   LB      VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XPO  OUT   LB      VDD  VDD sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u
XNT  TAP   LB      VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPT  TAP   LB      VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u

.ends delay_line

*----------------------------------------------------------------------
* One stage: cell, bypass mux and local select inverter
*----------------------------------------------------------------------
.subckt delay_line_stage IN SEL OUT VDD VSS
XNS  SELB  SEL     VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPS  SELB  SEL     VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XD  IN  CELL VDD VSS delay_cell
XM  IN  CELL SEL SELB OUT VDD VSS tg_mux
.ends delay_line_stage

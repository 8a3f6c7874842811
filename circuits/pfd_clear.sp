*----------------------------------------------------------------------
* pfd_clear.sp  clear and calibration hold for the PFD
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Clear logic
*----------------------------------------------------------------------
.subckt pfd_clear CLKA CLKB CAL CLR CALD VDD VSS

* CAL sampled while CLKA is high
XMin   CLKAN CLKA  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMip   CLKAN CLKA  VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMsn   CAL   CLKA  HELD  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMsp   CAL   CLKAN HELD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* CALD set by CAL, held, cleared on CLKA falling with HELD low
* CALDN is driven only while CAL is high or CLKA is low, and the weak
* inverter from CALD holds it in between.
XMdn1  CALDN CAL   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMdn2  CALDN HELD  NH    VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMdn3  NH    CLKAN VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMdp1  PD1   CAL   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMdp2  PD2   HELD  PD1   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMdp3  CALDN CLKA  PD2   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMkn   CALDN CALD  VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 m=1 ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
XMkp   CALDN CALD  VDD   VDD  sg13_lv_pmos w=0.15u l=0.5u  ng=1 m=1 ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
XMon   CALD  CALDN VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMop   CALD  CALDN VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* CLR = CALD or both clocks low
XMca   CLR   CLKA  NC    VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMcb   CLR   CLKB  NC    VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMcd   NC    CALDN VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMpa   PC    CLKA  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMpb   CLR   CLKB  PC    VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMpd   CLR   CALDN VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

.ends pfd_clear

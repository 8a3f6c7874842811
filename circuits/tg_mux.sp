*----------------------------------------------------------------------
* tg_mux.sp  transmission-gate 2:1 mux with restoring pair
*----------------------------------------------------------------------

.subckt tg_mux A B S SB Y VDD VSS

* pass gates, Y = S ? B : A
XNA  M     SB      A    VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPA  M     S       A    VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
XNB  M     S       B    VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XPB  M     SB      B    VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u

* restoring pair
XN1  MB    M       VSS  VSS sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XP1  MB    M       VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u
* output drives the next delay_cell input (5 um of gate)
XN2  Y     MB      VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XP2  Y     MB      VDD  VDD sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u

.ends tg_mux

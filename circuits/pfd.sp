*----------------------------------------------------------------------
* pfd.sp  tri-state phase-frequency detector
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Reset flip-flop, D tied high
*----------------------------------------------------------------------
* ARMN falls while CK is low and RSTN is high, and CK rising then pulls
* SET up through the PMOS pair. RSTN low disarms ARMN, so SET stays
* clear after RST until CK has been low again.
.subckt pfd_dff CK RSTN RST Q QB SET VDD VSS

* clock input
XMci   CKN   CK    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMcp   CKN   CK    VDD   VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* arming node
XMrp   ARMN  RSTN  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMan   ARMN  CKN   NA    VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMrn   NA    RSTN  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* set node
XMsc   NS    CKN   VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMsa   SET   ARMN  NS    VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMsr   SET   RST   VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMsk   SET   SB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 m=1 ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u

* complementary outputs
* The transmission gate, always on, matches the delay of the Q inverter,
* so Q and QB cross together.
XMbn   SB    SET   VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbp   SB    SET   VDD   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMon   Q     SB    VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMop   Q     SB    VDD   VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMtn   SB    VDD   QB    VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMtp   SB    VSS   QB    VDD  sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

.ends pfd_dff

*----------------------------------------------------------------------
* Detector
*----------------------------------------------------------------------
.subckt pfd CKA CKB CLR UP UPB DN DNB VDD VSS

* flip-flops
XFup   CKA   RSTN  RST   UP    UPB   SETUP VDD VSS pfd_dff
XFdn   CKB   RSTN  RST   DN    DNB   SETDN VDD VSS pfd_dff

* reset when both are set, or on CLR
* The pull-down side reaches RSTN through the rppd and the pull-up side
* directly, so only the start of a reset is delayed. RSTN disarms both
* flip-flops directly from the slow node, and RST clears them once
* RSTN has crossed the inverter threshold.
XMbna  BOTHN SETUP NB    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbnb  NB    SETDN VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbnc  BOTHN CLR   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMbpa  PB    SETUP VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbpb  PB    SETDN VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbpc  RSTN  CLR   PB    VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* reset delay
* Part of the reset pulse is this rppd and MIM, whose corners move far
* less than the gates.
XRrst  RSTN  BOTHN VSS   rppd w=0.5u l=5u m=1 b=0
XCrst  RSTN  VSS   cap_cmim w=1.6u l=1.6u m=1
XMrn   RST   RSTN  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMrp   RST   RSTN  VDD   VDD  sg13_lv_pmos w=6u    l=0.13u ng=1 m=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u

.ends pfd

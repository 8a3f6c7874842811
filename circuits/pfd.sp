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
* The ARMN device sits at the supply end of the pair. Next to SET, the
* rising SET pumped the floating ARMN up by 0.35 V and starved its own
* pull-up.
XMsa   NS    ARMN  VDD   VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMsc   SET   CKN   NS    VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMsr   SET   RST   VSS   VSS  sg13_lv_nmos w=2.5u  l=0.13u ng=1 m=1 ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u

* keeper
XMkn   SET   SB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 m=1 ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
XMkp   SET   SB    VDD   VDD  sg13_lv_pmos w=0.15u l=0.5u  ng=1 m=1 ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u

* complementary outputs
* The transmission gate, always on, matches the delay of the Q inverter,
* so Q and QB cross together.
XMbn   SB    SET   VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbp   SB    SET   VDD   VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMon   Q     SB    VSS   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMop   Q     SB    VDD   VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMtn   SB    VDD   QB    VSS  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.20p  as=0.20p  pd=1.88u  ps=1.88u
XMtp   SB    VSS   QB    VDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.41p  as=0.41p  pd=3.08u  ps=3.08u

.ends pfd_dff

*----------------------------------------------------------------------
* Detector
*----------------------------------------------------------------------
.subckt pfd CKA CKB CLR UP UPB DN DNB VDD VSS

* flip-flops
XFup   CKA   RSTN  RST   UP    UPB   SETUP VDD VSS pfd_dff
XFdn   CKB   RSTN  RST   DN    DNB   SETDN VDD VSS pfd_dff

* set-node isolation
* Each SET reaches the AND gate through an rppd. Without it the falling
* BOTHN kicks the later SET through the gate overlap and delays only the
* later output, which shows up as a gain error of 5 to 8 %.
XRfu   SETUP SFUP  VSS   rppd w=0.5u l=12u m=1 b=0
XRfd   SETDN SFDN  VSS   rppd w=0.5u l=12u m=1 b=0

* reset when both are set, or on CLR
* Two stacks in opposite order keep the two inputs alike. The pull-down
* side reaches RSTN through the rppd and the pull-up side directly, so
* only the start of a reset is delayed.
XMbna  BOTHN SFUP  NBA   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMbnb  NBA   SFDN  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMbnd  BOTHN SFDN  NBD   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMbne  NBD   SFUP  VSS   VSS  sg13_lv_nmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMbnc  BOTHN CLR   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMbpa  PB    SFUP  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbpb  PB    SFDN  VDD   VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbpc  RSTN  CLR   PB    VDD  sg13_lv_pmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* reset delay and sense
* The sensing inverter has a small NMOS, so it switches early on the
* falling RSTN.
XRrst  RSTN  BOTHN VSS   rppd w=0.5u l=1.5u m=1 b=0
XCrst  RSTN  VSS   cap_cmim w=1u l=1u m=1
XMin   RST   RSTN  VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMip   RST   RSTN  VDD   VDD  sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u

.ends pfd

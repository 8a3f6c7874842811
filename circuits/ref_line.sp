*----------------------------------------------------------------------
* ref_line.sp  reference delay line, 3.5 units on average
*----------------------------------------------------------------------

.subckt ref_line IN OUT VDD VSS

* the line itself, the drawn delay_line with fixed selects
* Stages 1 to 3 inserted, 4 alternating, 5 to 7 bypassed. Being the same
* block as the converting line, drawn and extracted alike, its fixed part
* and its cells track that line's. A schematic copy left 0.44 code of
* offset at zero skew once the converting line was extracted.
XLINE IN VSS VSS VSS VSS SEL4 VDD VDD VDD VSS OUT TAP VDD VSS delay_line

* TAP load equal to the ring_return input, reused as the toggle clock
XNK  CK    TAP     VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPK  CK    TAP     VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* stage 4 select
* SEL4 toggles only when TAP falls. The falling edge has then left the
* line and every cell has settled, so the select never moves under an edge.
XT CK SEL4 VDD VSS ref_line_toggle

* OUT load equal to delay_line's, whose OUT also feeds the quiet-line cell
XQL OUT QLOAD VDD VSS delay_cell

.ends ref_line

*----------------------------------------------------------------------
* Toggle flip-flop, static master-slave, Q changes on the rising CK
*----------------------------------------------------------------------
.subckt ref_line_toggle CK Q VDD VSS
* clock complement
XNC  CKB   CK      VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPC  CKB   CK      VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* master, transparent while CK is low, D = QB
XN1  M1    CKB     QB   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP1  M1    CK      QB   VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN2  M2    M1      VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP2  M2    M1      VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN3  M3    M2      VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP3  M3    M2      VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN4  M1    CK      M3   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP4  M1    CKB     M3   VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* slave, transparent while CK is high
XN5  QB    CK      M2   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP5  QB    CKB     M2   VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* Q is a strong driver because the pass gates kick SEL4 as edges pass.
* A 0.5 um driver let the kick shorten the stage 4 step by 2 ps.
XN6  Q     QB      VSS  VSS sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XP6  Q     QB      VDD  VDD sg13_lv_pmos w=3u    l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u
XN7  S3    Q       VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP7  S3    Q       VDD  VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XN8  QB    CKB     S3   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XP8  QB    CK      S3   VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
.ends ref_line_toggle

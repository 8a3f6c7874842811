*----------------------------------------------------------------------
* comparator.sp  four-input StrongARM latch with SR output latch
*----------------------------------------------------------------------
.subckt comparator INP INN REFP REFN CLK Q QB VDD VSS

* clocked tail
XMtail TAIL CLK  VSS  VSS  sg13_lv_nmos w=10u  l=0.13u ng=1 m=1 ad=3.4p   as=3.4p   pd=20.68u ps=20.68u

* input quad
* NMOS inputs keep 0.6 V of gate drive at 1.08 V, against 0.36 V for a
* PMOS pair at the 0.72 V tap. 3 um2 each, every one its own instance.
XMinp  DL   INP  TAIL VSS  sg13_lv_nmos w=12u  l=0.25u ng=1 m=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
XMrefn DL   REFN TAIL VSS  sg13_lv_nmos w=12u  l=0.25u ng=1 m=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
XMinn  DR   INN  TAIL VSS  sg13_lv_nmos w=12u  l=0.25u ng=1 m=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
XMrefp DR   REFP TAIL VSS  sg13_lv_nmos w=12u  l=0.25u ng=1 m=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u

* cross-coupled latch
XMnl   OL   OR   DL   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMnr   OR   OL   DR   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMpl   OL   OR   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMpr   OR   OL   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* reset while CLK is low
* DL and DR are reset as well, so no charge of the last decision remains.
XMrol  OL   CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMror  OR   CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMrdl  DL   CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMrdr  DR   CLK  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* latch buffers
* Every gate on OL and OR starts each cycle in the same state. A gate of
* the SR latch placed there directly loads the latch by its held state,
* which showed as 1.7 to 10 mV of hysteresis.
XMsln  SL   OL   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMslp  SL   OL   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMsrn  SR   OR   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMsrp  SR   OR   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* SR latch, holds the decision while CLK is low
XMqn   Q    SR   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMbn   QB   SL   VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMkqp  Q    QB   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMkbp  QB   Q    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMkqn  Q    QB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u  ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMkbn  QB   Q    VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u  ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u

.ends comparator

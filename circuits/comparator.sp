*----------------------------------------------------------------------
* comparator.sp  preamplified StrongARM latch with SR output latch
*----------------------------------------------------------------------
.subckt comparator INP INN REFP REFN CLK Q QB NBIAS VDD VSS

*----------------------------------------------------------------------
* Preamplifier
*----------------------------------------------------------------------
* Always on, so the gate charge that the integrator outputs see does not
* change between reset and evaluation, and the latch kick lands on the
* resistive loads instead of the op-amp outputs.

* tail, two units of the flash bias diode (20 uA)
XMpt   PT   NBIAS VSS  VSS  sg13_lv_nmos w=2u   l=1u    ng=1 m=2 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* input quad, 5 um2 each, every one its own instance
* W/L of 80 keeps the pairs near weak inversion for a gain of about 2.5.
* At 6/0.6 um they ran in strong inversion with a gain of 1.4, and the
* latch offset showed through at 11 mV.
XMinp  PL   INP  PT   VSS  sg13_lv_nmos w=20u  l=0.25u ng=1 m=1 ad=6.8p   as=6.8p   pd=40.68u ps=40.68u
XMrefn PL   REFN PT   VSS  sg13_lv_nmos w=20u  l=0.25u ng=1 m=1 ad=6.8p   as=6.8p   pd=40.68u ps=40.68u
XMinn  PR   INN  PT   VSS  sg13_lv_nmos w=20u  l=0.25u ng=1 m=1 ad=6.8p   as=6.8p   pd=40.68u ps=40.68u
XMrefp PR   REFP PT   VSS  sg13_lv_nmos w=20u  l=0.25u ng=1 m=1 ad=6.8p   as=6.8p   pd=40.68u ps=40.68u

* loads, about 19 kohm
XRL    VDD  PL   VSS  rppd w=0.5u l=36u m=1 b=0
XRR    VDD  PR   VSS  rppd w=0.5u l=36u m=1 b=0

*----------------------------------------------------------------------
* Latch
*----------------------------------------------------------------------
* clocked tail
XMtail TAIL CLK  VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* inputs, crossed: PR is high when INP wins, and pulls DL and OL down
* Sized with the cross-coupled pair for a latch offset near 15 mV, which
* the preamplifier divides down.
XMil   DL   PR   TAIL VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMir   DR   PL   TAIL VSS  sg13_lv_nmos w=4u   l=0.5u  ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* cross-coupled pair
XMnl   OL   OR   DL   VSS  sg13_lv_nmos w=4u   l=0.25u ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMnr   OR   OL   DR   VSS  sg13_lv_nmos w=4u   l=0.25u ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMpl   OL   OR   VDD  VDD  sg13_lv_pmos w=3u   l=0.25u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
XMpr   OR   OL   VDD  VDD  sg13_lv_pmos w=3u   l=0.25u ng=1 m=1 ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u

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

*----------------------------------------------------------------------
* bias.sp  bias mirror for the pump and the op-amp
*----------------------------------------------------------------------
.subckt bias IBIAS IB_CP IB_OA IB_FL VDD VSS

* input diode and NMOS to PMOS turn
XMN0    IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos w=2u     l=1u     ad=0.58p    as=0.58p    pd=4.58u   ps=4.58u  $ long for mirror accuracy
XMN1    pgate  IBIAS  VSS    VSS   sg13_lv_nmos w=2u     l=1u     ad=0.58p    as=0.58p    pd=4.58u   ps=4.58u
XMP0    pgate  pgate  VDD    VDD   sg13_lv_pmos w=6u     l=1u     ad=1.74p    as=1.74p    pd=12.58u  ps=12.58u

* 1:1 sources into the block diodes
XMP1    IB_CP  pgate  VDD    VDD   sg13_lv_pmos w=6u     l=1u     ad=1.74p    as=1.74p    pd=12.58u  ps=12.58u
XMP2    IB_OA  pgate  VDD    VDD   sg13_lv_pmos w=6u     l=1u     ad=1.74p    as=1.74p    pd=12.58u  ps=12.58u
XMP3    IB_FL  pgate  VDD    VDD   sg13_lv_pmos w=6u     l=1u     ad=1.74p    as=1.74p    pd=12.58u  ps=12.58u

.ends bias

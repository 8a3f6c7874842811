*----------------------------------------------------------------------
* charge_pump.sp  current-steering pump with VCM dump
*----------------------------------------------------------------------
.subckt charge_pump UP UPB DN DNB SUMP SUMN VCM IBIAS VDD VSS

* bias, 10 uA in from the bias block
XMR0    IBIAS  IBIAS  VSS    VSS   sg13_lv_nmos w=1.5u   l=1u     ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u
XMR1    pbias  IBIAS  VSS    VSS   sg13_lv_nmos w=1.5u   l=1u     ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u
XMR2    pbias  pbias  VDD    VDD   sg13_lv_pmos w=4u     l=1u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u

* UP pair of 40 uA sources
XMPU    srcup  pbias  VDD    VDD   sg13_lv_pmos w=4u     l=1u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u   m=4  $ L = 1u for UP/DN matching
XMNU    snkup  IBIAS  VSS    VSS   sg13_lv_nmos w=1.5u   l=1u     ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u   m=4

* DN pair of 40 uA sources
XMPD    srcdn  pbias  VDD    VDD   sg13_lv_pmos w=4u     l=1u     ad=1.16p    as=1.16p    pd=8.58u   ps=8.58u   m=4
XMND    snkdn  IBIAS  VSS    VSS   sg13_lv_nmos w=1.5u   l=1u     ad=0.435p   as=0.435p   pd=3.58u   ps=3.58u   m=4

* UP steering
XSPUO   SUMP   UPB    srcup  VDD   sg13_lv_pmos w=2u     l=0.13u  ad=0.58p    as=0.58p    pd=4.58u   ps=4.58u  $ about 4 fF of gate
XSPUD   VCM    UP     srcup  VDD   sg13_lv_pmos w=2u     l=0.13u  ad=0.58p    as=0.58p    pd=4.58u   ps=4.58u
XSNUO   SUMN   UP     snkup  VSS   sg13_lv_nmos w=1u     l=0.13u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u
XSNUD   VCM    UPB    snkup  VSS   sg13_lv_nmos w=1u     l=0.13u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u

* DN steering
XSPDO   SUMN   DNB    srcdn  VDD   sg13_lv_pmos w=2u     l=0.13u  ad=0.58p    as=0.58p    pd=4.58u   ps=4.58u
XSPDD   VCM    DN     srcdn  VDD   sg13_lv_pmos w=2u     l=0.13u  ad=0.58p    as=0.58p    pd=4.58u   ps=4.58u
XSNDO   SUMP   DN     snkdn  VSS   sg13_lv_nmos w=1u     l=0.13u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u
XSNDD   VCM    DNB    snkdn  VSS   sg13_lv_nmos w=1u     l=0.13u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u

.ends charge_pump

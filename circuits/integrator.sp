*----------------------------------------------------------------------
* integrator.sp  switched-reset differential charge integrator
*----------------------------------------------------------------------
.subckt integrator SUMP SUMN OUTP OUTN CAL VCM IBIAS VDD VSS
Xamp  SUMP SUMN OUTP OUTN VCM IBIAS VDD VSS opamp
Xnet  SUMP SUMN OUTP OUTN CAL VCM VDD VSS integrator_network
.ends integrator

*----------------------------------------------------------------------
* Feedback network
*----------------------------------------------------------------------
* Kept as its own subcircuit so that the stability testbench can break
* the loop between the op-amp outputs and this network.
.subckt integrator_network SUMP SUMN OUTP OUTN CAL VCM VDD VSS

* C_int, about 0.2 pF, summing node on the top plate
XCIP    SUMP   OUTN   cap_cmim w=11.5u l=11.5u
XCIN    SUMN   OUTP   cap_cmim w=11.5u l=11.5u

* common-mode path to VCM
XRCP    SUMP   VCM    VSS    rppd w=0.5u l=192u
XRCN    SUMN   VCM    VSS    rppd w=0.5u l=192u

* CAL complement
XMIN    calb   CAL    VSS    VSS   sg13_lv_nmos w=0.5u   l=0.13u  ad=0.145p   as=0.145p   pd=1.58u   ps=1.58u
XMIP    calb   CAL    VDD    VDD   sg13_lv_pmos w=1u     l=0.13u  ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u

* reset across C_int
XSRPN   SUMP   CAL    OUTN   VSS   sg13_lv_nmos w=0.5u   l=0.2u   ad=0.145p   as=0.145p   pd=1.58u   ps=1.58u  $ longer than minimum for low leakage hot
XSRPP   SUMP   calb   OUTN   VDD   sg13_lv_pmos w=1u     l=0.2u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u
XSRNN   SUMN   CAL    OUTP   VSS   sg13_lv_nmos w=0.5u   l=0.2u   ad=0.145p   as=0.145p   pd=1.58u   ps=1.58u
XSRNP   SUMN   calb   OUTP   VDD   sg13_lv_pmos w=1u     l=0.2u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u

* summing nodes to VCM
* Needed at power-up with CAL high, where the reset switches alone leave
* the input pair off and the op-amp can latch at a rail.
XSVPN   SUMP   CAL    VCM    VSS   sg13_lv_nmos w=0.5u   l=0.2u   ad=0.145p   as=0.145p   pd=1.58u   ps=1.58u
XSVPP   SUMP   calb   VCM    VDD   sg13_lv_pmos w=1u     l=0.2u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u
XSVNN   SUMN   CAL    VCM    VSS   sg13_lv_nmos w=0.5u   l=0.2u   ad=0.145p   as=0.145p   pd=1.58u   ps=1.58u
XSVNP   SUMN   calb   VCM    VDD   sg13_lv_pmos w=1u     l=0.2u   ad=0.29p    as=0.29p    pd=2.58u   ps=2.58u

.ends integrator_network

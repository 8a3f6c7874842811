*----------------------------------------------------------------------
* ladder.sp  rppd threshold ladder for the flash
*----------------------------------------------------------------------
.subckt ladder VREFP VREFN TP7 TP6 TP5 TP4 TP3 TP2 TP1 TN7 TN6 TN5 TN4 TN3 TN2 TN1 VSS

* string, eight equal segments of 4.25 kohm (9.4 uA)
XR8  VREFP TP7   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR7  TP7   TP6   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR6  TP6   TP5   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR5  TP5   TP4   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR4  TP4   TP3   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR3  TP3   TP2   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR2  TP2   TP1   VSS rppd w=0.5e-6 l=8e-6 m=1 b=0
XR1  TP1   VREFN VSS rppd w=0.5e-6 l=8e-6 m=1 b=0

* kickback decoupling, 216 fF a tap
XC7  TP7 VSS cap_cmim w=12e-6 l=12e-6 m=1
XC6  TP6 VSS cap_cmim w=12e-6 l=12e-6 m=1
XC5  TP5 VSS cap_cmim w=12e-6 l=12e-6 m=1
XC4  TP4 VSS cap_cmim w=12e-6 l=12e-6 m=1
XC3  TP3 VSS cap_cmim w=12e-6 l=12e-6 m=1
XC2  TP2 VSS cap_cmim w=12e-6 l=12e-6 m=1
XC1  TP1 VSS cap_cmim w=12e-6 l=12e-6 m=1

* mirrored tap names
* TN_k is the tap TP_(8-k). A port cannot appear twice in a subcircuit
* line, so each TN port is tied to its tap by a 100 ohm rppd link. Connect
* both ports to one net outside: the link alone would let the tap seen
* by a REFN input kick back harder than its REFP twin.
XL7  TN7 TP1 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0
XL6  TN6 TP2 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0
XL5  TN5 TP3 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0
XL4  TN4 TP4 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0
XL3  TN3 TP5 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0
XL2  TN2 TP6 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0
XL1  TN1 TP7 VSS rppd w=2e-6   l=0.5e-6 m=1 b=0

.ends ladder

ALLOT charge pump pulse charge into the integrator
*----------------------------------------------------------------------
* pump_charge.sp  UP against DN charge of single pulses
*----------------------------------------------------------------------
.include ../circuits/bias.sp
.include ../circuits/opamp.sp
.include ../circuits/integrator.sp

.param vcm    = 0.6
.param ibias  = {10u*ibias_scale}
.param tedge  = 50p
.param w1     = 130p
.param w2     = 200p
.param w3     = 300p
.param w4     = 400p
.param first  = 40n
.param space  = 20n
.param settle = 9n
.param tstop  = {first + 8*space}
.options method=gear reltol=1e-4
.csparam first  = {first}
.csparam space  = {space}
.csparam tedge  = {tedge}
.csparam settle = {settle}
.csparam tstop  = {tstop}
.csparam w1     = {w1}
.csparam w2     = {w2}
.csparam w3     = {w3}
.csparam w4     = {w4}

Vvdd    vdd    0      {vdd}
Vvcm    vcm    0      {vcm}
Ibias   vdd    bias   {ibias}
Xbias   bias   ibcp   iboa   ibfl   vdd    0      bias

* flash bias diode, the flash is not in this bench
XMfl    ibfl   ibfl   0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CAL high from the operating point, low 20 ns before the first pulse
Vcal    cal    0      pwl(0 {vdd} {first-20n} {vdd} {first-20n+tedge} 0)

*----------------------------------------------------------------------
* Pulse drivers, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
* Each width is taken between the 50 % points. UP of width k comes at
* first + 2(k-1) space and DN of the same width one space later, so the
* outputs return near VCM after every pair.
Vup1    upd    up2    pulse(0 {vdd} {first}           {tedge} {tedge} {w1-tedge} 1)
Vup2    up2    up3    pulse(0 {vdd} {first+2*space}   {tedge} {tedge} {w2-tedge} 1)
Vup3    up3    up4    pulse(0 {vdd} {first+4*space}   {tedge} {tedge} {w3-tedge} 1)
Vup4    up4    0      pulse(0 {vdd} {first+6*space}   {tedge} {tedge} {w4-tedge} 1)
Vdn1    dnd    dn2    pulse(0 {vdd} {first+space}     {tedge} {tedge} {w1-tedge} 1)
Vdn2    dn2    dn3    pulse(0 {vdd} {first+3*space}   {tedge} {tedge} {w2-tedge} 1)
Vdn3    dn3    dn4    pulse(0 {vdd} {first+5*space}   {tedge} {tedge} {w3-tedge} 1)
Vdn4    dn4    0      pulse(0 {vdd} {first+7*space}   {tedge} {tedge} {w4-tedge} 1)
Eupb    upbd   0      vol='{vdd} - v(upd)'
Ednb    dnbd   0      vol='{vdd} - v(dnd)'
Rup     upd    up     50
Rupb    upbd   upb    50
Rdn     dnd    dn     50
Rdnb    dnbd   dnb    50

*----------------------------------------------------------------------
* Pump into the integrator
*----------------------------------------------------------------------
Xpump   up     upb    dn     dnb    sump   sumn   vcm    ibcp   vdd    0      charge_pump
Xint    sump   sumn   outp   outn   cal    vcm    iboa   vdd    0      integrator

.control
save v(outp) v(outn) v(sump) v(sumn) v(vcm)
tran 5p $&tstop 0 20p

* schedule and waveforms for allot.pump_charge
let first_ns = first*1e9
let space_ns = space*1e9
let settle_ns = settle*1e9
let width1_ps = w1*1e12
let width2_ps = w2*1e12
let width3_ps = w3*1e12
let width4_ps = w4*1e12
echo "first_ns = $&first_ns"
echo "space_ns = $&space_ns"
echo "settle_ns = $&settle_ns"
echo "width1_ps = $&width1_ps"
echo "width2_ps = $&width2_ps"
echo "width3_ps = $&width3_ps"
echo "width4_ps = $&width4_ps"
set wr_singlescale
set wr_vecnames
wrdata pump_charge.txt v(outp) v(outn) v(sump) v(sumn) v(vcm)
.endc
.end

ALLOT charge pump currents
*----------------------------------------------------------------------
* charge_pump.sp  pump currents, UP/DN mismatch, CM error
*----------------------------------------------------------------------
.include ../circuits/bias.sp

.param vcm = 0.6
.param ibias = {10u*ibias_scale}
.param tedge = 50p
.options method=gear reltol=1e-4

Vvdd    vdd    0      {vdd}
Vvcm    vcm    0      {vcm}
Ibias   vdd    bias   {ibias}
Xbias   bias   ibcp   iboa   ibfl   vdd    0      bias

* op-amp and flash bias diodes
XMoa    iboa   iboa   0      0      sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMfl    ibfl   ibfl   0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* summing nodes held at VCM, currents read from the sources
Vsump   sump   0      {vcm}
Vsumn   sumn   0      {vcm}

*----------------------------------------------------------------------
* Pulse drivers, 50 ohm and 50 ps edges
*----------------------------------------------------------------------
* UP alone 1 to 3 ns, DN alone 5 to 7 ns, both 9 to 11 ns
Vup     upd    0      pwl(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0 9n 0 {9n+tedge} {vdd} 11n {vdd} {11n+tedge} 0)
Vupb    upbd   0      pwl(0 {vdd} 1n {vdd} {1n+tedge} 0 3n 0 {3n+tedge} {vdd} 9n {vdd} {9n+tedge} 0 11n 0 {11n+tedge} {vdd})
Vdn     dnd    0      pwl(0 0 5n 0 {5n+tedge} {vdd} 7n {vdd} {7n+tedge} 0 9n 0 {9n+tedge} {vdd} 11n {vdd} {11n+tedge} 0)
Vdnb    dnbd   0      pwl(0 {vdd} 5n {vdd} {5n+tedge} 0 7n 0 {7n+tedge} {vdd} 9n {vdd} {9n+tedge} 0 11n 0 {11n+tedge} {vdd})
Rup     upd    up     50
Rupb    upbd   upb    50
Rdn     dnd    dn     50
Rdnb    dnbd   dnb    50

Xpump   up     upb    dn     dnb    sump   sumn   vcm    ibcp   vdd    0      charge_pump

.control
save i(vsump) i(vsumn)
tran 2p 12n 0 5p

let isump = i(vsump)
let isumn = i(vsumn)
let idiff = (isump - isumn)/2
let icm = (isump + isumn)/2

* averages over the settled part of each pulse
let iup = 0
let idn = 0
let icmboth = 1
let iidle = 1
meas tran iup avg idiff from=2.0n to=2.9n
meas tran idn avg idiff from=6.0n to=6.9n
meas tran icmboth avg icm from=10.0n to=10.9n
meas tran iidle avg idiff from=0.2n to=0.9n

* switch turn-on, edge midpoint to 90 % of the UP current
let ton = 1
let i90 = 0.9*iup
meas tran ton when idiff=i90 rise=1
let ton_ps = (ton - 1.025n)*1e12

let iup_ua = iup*1e6
let idn_ua = -idn*1e6
let mismatch_pct = 100*(iup_ua - idn_ua)/((iup_ua + idn_ua)/2)
let cm_error_ua = icmboth*1e6
let idle_na = iidle*1e9
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "cm_error_ua = $&cm_error_ua"
echo "idle_na = $&idle_na"
echo "ton_ps = $&ton_ps"
.endc
.end

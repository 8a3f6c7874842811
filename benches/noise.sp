ALLOT noise estimate from .noise at held operating points
*----------------------------------------------------------------------
* noise.sp  device noise of line, flash, pump and integrator
*----------------------------------------------------------------------
.include ../circuits/allot_core.sp

* KLU breaks .noise, so the default solver stays.
.options method=gear reltol=1e-4

.param vcm   = 0.6
.param ibias = {10u*ibias_scale}
.param th7   = 0.24

Vdd     vdd    0      {vdd}
Vvcm    vcm    0      {vcm}
Vrefp   refp_s 0      0.76
Vrefn   refn_s 0      0.44
Rrefp   refp_s vrefp  50
Rrefn   refn_s vrefn  50

* input of every .noise whose input-referred spectrum is not used
Vnref   nref   0      dc 0 ac 1

*----------------------------------------------------------------------
* A: line stages held at their switching point
*----------------------------------------------------------------------
* An ideal inverter from each stage's output back to its input, through
* an inductor, holds the stage at DC where its output is VDD less its
* input. That point is unique and leaves every inverter of the stage
* mid-transition. Above 1 kHz the LC divider cuts the loop below 1%, and
* the capacitor grounds the input for noise. Larger L and C stalled the
* transient on matrix conditioning.

* delay cell, loaded by the mux that inserts it
Ecell   cfb    0      vdd    cout   1
Lcell   cfb    cin    1e3
Ccell   cin    0      1u
Xcell   cin    cout   vdd    0      delay_cell
Xcload  cin    cout   vdd    0      cnext  vdd 0 tg_mux

* mux passing B, loaded by the next stage
Emux    mfb    0      vdd    mout   1
Lmux    mfb    min    1e3
Cmux    min    0      1u
Xmux    min    min    vdd    0      mout   vdd 0 tg_mux
Xmcell  mout   mcell  vdd    0      delay_cell
Xmload  mout   mcell  0      vdd    mnext  vdd 0 tg_mux

* clock buffer, loaded by the line's input mux
Ebuf    bfb    0      vdd    bout   1
Lbuf    bfb    bin    1e3
Cbuf    bin    0      1u
Xbuf    bin    bout   vdd    0      allot_core_buffer
Xbload  bout   0      0      vdd    bnext  vdd 0 tg_mux

* Newton misses the held point when it starts from zero.
.nodeset v(cfb)={vdd/2} v(cin)={vdd/2} v(xcell.d1)={vdd/2} v(xcell.l1)={vdd/2} v(xcell.d2)={vdd/2} v(cout)={vdd/2}
.nodeset v(mfb)={vdd/2} v(min)={vdd/2} v(xmux.m)={vdd/2} v(xmux.mb)={vdd/2} v(mout)={vdd/2}
.nodeset v(bfb)={vdd/2} v(bin)={vdd/2} v(xbuf.mid)={vdd/2} v(bout)={vdd/2}

*----------------------------------------------------------------------
* B: one rising edge through the front of the CLKA path
*----------------------------------------------------------------------
* zero twin, buffer, input mux, stage 1 inserted, stage 2 bypassed,
* stage 3 and a cell as load
Vclk    clk_s  0      pulse(0 {vdd} 0.2n 50p 50p 3n 6n)
Rclk    clk_s  clk    50
Xtz     clk    0      0      vdd    tz     vdd 0 tg_mux
Xtb     tz     tb     vdd    0      allot_core_buffer
Xti     tb     0      0      vdd    t0     vdd 0 tg_mux
Xt1c    t0     t1c    vdd    0      delay_cell
Xt1m    t0     t1c    vdd    0      t1     vdd 0 tg_mux
Xt2c    t1     t2c    vdd    0      delay_cell
Xt2m    t1     t2c    0      vdd    t2     vdd 0 tg_mux
Xt3c    t2     t3c    vdd    0      delay_cell
Xt3m    t2     t3c    vdd    0      t3     vdd 0 tg_mux
Xt4c    t3     t4c    vdd    0      delay_cell

* The stopped line as a start avoids gmin stepping through the rppd.
.nodeset v(tz)=0 v(tb)=0 v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0
.nodeset v(t1c)=0 v(t2c)=0 v(t3c)=0 v(t4c)=0
.nodeset v(xtz.mb)={vdd} v(xtb.mid)={vdd} v(xti.mb)={vdd} v(xt1m.mb)={vdd} v(xt2m.mb)={vdd} v(xt3m.mb)={vdd}
.nodeset v(xt1c.l1)={vdd} v(xt2c.l1)={vdd} v(xt3c.l1)={vdd} v(xt4c.l1)={vdd}

*----------------------------------------------------------------------
* C: comparators 7 and 4 tracking at their thresholds
*----------------------------------------------------------------------
* The strobe is held low, so the latch sits in reset and only the
* preamplifier is active. Comparator 7 has two of its four inputs on at
* its threshold, comparator 4 all four.
Ibiasc  vdd    nbiasc {ibias}
XMbiasc nbiasc nbiasc 0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xladder vrefp  vrefn  tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp1 tp2 tp3 tp4 tp5 tp6 tp7 0 ladder

Vdif7   dif7   0      dc {th7} ac 1
Ep7     inp7_s vcm    dif7   0      0.5
En7     inn7_s vcm    dif7   0      -0.5
Rinp7   inp7_s inp7   50
Rinn7   inn7_s inn7   50
Xcmp7   inp7   inn7   tp7    tp1    0      q7     qb7    nbiasc vdd 0 comparator

Vdif4   dif4   0      dc 0 ac 1
Ep4     inp4_s vcm    dif4   0      0.5
En4     inn4_s vcm    dif4   0      -0.5
Rinp4   inp4_s inp4   50
Rinn4   inn4_s inn4   50
Xcmp4   inp4   inn4   tp4    tp4    0      q4     qb4    nbiasc vdd 0 comparator

* Both output latches are held low, so neither can sit metastable.
Vq7     q7     0      0
Vq4     q4     0      0

* Without a start on the bias and tail nodes Newton fails at slow_cold,
* and gmin stepping costs 900 iterations on every analysis.
.nodeset v(nbiasc)=0.43 v(xcmp7.pt)=0.36 v(xcmp4.pt)=0.36

*----------------------------------------------------------------------
* D: integrator with the pump idle and the flash as load
*----------------------------------------------------------------------
* Iinj flows where the pump's UP current does, into SUMP and out of
* SUMN, so the ratio of output to input-referred noise is the loop's
* transimpedance.
Ibiasd  vdd    biasd  {ibias}
Xbiasd  biasd  ibcpd  iboad  ibfld  vdd    0      bias
Xpumpd  0      vdd    0      vdd    sumpd  sumnd  vcm    ibcpd  vdd 0 charge_pump
Xintd   sumpd  sumnd  outpd  outnd  0      vcm    iboad  vdd    0 integrator
Xadcd   outpd  outnd  vrefp  vrefn  0      ibfld  d7 d6 d5 d4 d3 d2 d1 vdd 0 flash
Iinj    sumnd  sumpd  dc 0 ac 1

* The op-amp runs open loop at DC, so Newton needs a start near VCM.
.nodeset v(sumpd)={vcm} v(sumnd)={vcm} v(outpd)={vcm} v(outnd)={vcm}
.nodeset v(biasd)=0.43 v(ibcpd)=0.47
.nodeset v(xadcd.xcmp7.pt)=0.36 v(xadcd.xcmp6.pt)=0.36 v(xadcd.xcmp5.pt)=0.36 v(xadcd.xcmp4.pt)=0.36
.nodeset v(xadcd.xcmp3.pt)=0.36 v(xadcd.xcmp2.pt)=0.36 v(xadcd.xcmp1.pt)=0.36

* flash outputs held low
Vd7     d7     0      0
Vd6     d6     0      0
Vd5     d5     0      0
Vd4     d4     0      0
Vd3     d3     0      0
Vd2     d2     0      0
Vd1     d1     0      0

*----------------------------------------------------------------------
* E: pump held on into summing nodes at VCM
*----------------------------------------------------------------------
* The H sources read the currents into SUMP and SUMN at one volt per
* ampere, so the .noise output between them is the differential pump
* current.

* UP alone
Ibiasu  vdd    biasu  {ibias}
Xbiasu  biasu  ibcpu  iboau  ibflu  vdd    0      bias
XMoau   iboau  iboau  0      0      sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMflu   ibflu  ibflu  0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpumpu  vdd    0      0      vdd    sumpu  sumnu  vcm    ibcpu  vdd 0 charge_pump
Vsumpu  sumpu  vcm    0
Vsumnu  sumnu  vcm    0
Hsenpu  isenpu 0      Vsumpu 1
Hsennu  isennu 0      Vsumnu 1
.nodeset v(biasu)=0.43 v(ibcpu)=0.47

* UP and DN together, as through the PFD reset pulse
Ibiasb  vdd    biasb  {ibias}
Xbiasb  biasb  ibcpb  iboab  ibflb  vdd    0      bias
XMoab   iboab  iboab  0      0      sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMflb   ibflb  ibflb  0      0      sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpumpb  vdd    0      vdd    0      sumpb  sumnb  vcm    ibcpb  vdd 0 charge_pump
Vsumpb  sumpb  vcm    0
Vsumnb  sumnb  vcm    0
Hsenpb  isenpb 0      Vsumpb 1
Hsennb  isennb 0      Vsumnb 1
.nodeset v(biasb)=0.43 v(ibcpb)=0.47

*----------------------------------------------------------------------
* F: rppd against an ideal resistor
*----------------------------------------------------------------------
Irppd   0      rppd   dc 1u
Xrppd   rppd   0      0      rppd w=0.5u l=192u
Iideal  0      rideal dc 1u
Rideal  rideal 0      100k

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

*----------------------------------------------------------------------
* Operating point
*----------------------------------------------------------------------
op
let icp_ua = (v(isenpu) - v(isennu))/2*1e6
let r_rppd_kohm = v(rppd)/1u/1e3
let r_ideal_kohm = v(rideal)/1u/1e3

* no latch regenerating, integrator at its rest point
let swing = 0.8*v(vdd)
let op_ok = (abs(v(q7) - v(qb7)) gt swing) and (abs(v(q4) - v(qb4)) gt swing)
let op_ok = op_ok and (abs(v(d7) - v(xadcd.qb7)) gt swing) and (abs(v(d6) - v(xadcd.qb6)) gt swing)
let op_ok = op_ok and (abs(v(d5) - v(xadcd.qb5)) gt swing) and (abs(v(d4) - v(xadcd.qb4)) gt swing)
let op_ok = op_ok and (abs(v(d3) - v(xadcd.qb3)) gt swing) and (abs(v(d2) - v(xadcd.qb2)) gt swing)
let op_ok = op_ok and (abs(v(d1) - v(xadcd.qb1)) gt swing)
let op_ok = op_ok and (abs(v(outpd) - v(outnd)) lt 0.05) and (abs((v(outpd) + v(outnd))/2 - v(vcm)) lt 0.05)

echo "op_ok = $&op_ok"
echo "icp_ua = $&icp_ua"
echo "r_rppd_kohm = $&r_rppd_kohm"
echo "r_ideal_kohm = $&r_ideal_kohm"

* held levels, where the slews are taken
print v(vdd) v(cin) v(xcell.l1) v(cout) v(min) v(xmux.m) v(xmux.mb) v(mout) v(bin) v(xbuf.mid) v(bout)

*----------------------------------------------------------------------
* Line spectra
*----------------------------------------------------------------------
* Each node keeps its own noise and, apart, the share of the devices
* upstream of it, which are counted at their own node.
noise v(xcell.l1) vnref dec 20 1k 100g
setplot previous
write noise_cell_l1.raw onoise_spectrum
destroy all

noise v(cout) vnref dec 20 1k 100g 1
setplot previous
let upstream = onoise_n.xcell.xn1.nsg13_lv_nmos^2 + onoise_n.xcell.xp1.nsg13_lv_pmos^2
let upstream = upstream + onoise_n.xcell.xr1.nr1^2 + onoise_r.xcell.xc1.r1^2
write noise_cell_out.raw onoise_spectrum upstream
destroy all

noise v(xmux.m) vnref dec 20 1k 100g
setplot previous
write noise_mux_m.raw onoise_spectrum
destroy all

noise v(xmux.mb) vnref dec 20 1k 100g 1
setplot previous
let upstream = onoise_n.xmux.xna.nsg13_lv_nmos^2 + onoise_n.xmux.xpa.nsg13_lv_pmos^2
let upstream = upstream + onoise_n.xmux.xnb.nsg13_lv_nmos^2 + onoise_n.xmux.xpb.nsg13_lv_pmos^2
write noise_mux_mb.raw onoise_spectrum upstream
destroy all

noise v(mout) vnref dec 20 1k 100g 1
setplot previous
let upstream = onoise_n.xmux.xna.nsg13_lv_nmos^2 + onoise_n.xmux.xpa.nsg13_lv_pmos^2
let upstream = upstream + onoise_n.xmux.xnb.nsg13_lv_nmos^2 + onoise_n.xmux.xpb.nsg13_lv_pmos^2
let upstream = upstream + onoise_n.xmux.xn1.nsg13_lv_nmos^2 + onoise_n.xmux.xp1.nsg13_lv_pmos^2
write noise_mux_y.raw onoise_spectrum upstream
destroy all

noise v(xbuf.mid) vnref dec 20 1k 100g
setplot previous
write noise_buf_mid.raw onoise_spectrum
destroy all

noise v(bout) vnref dec 20 1k 100g 1
setplot previous
let upstream = onoise_n.xbuf.xmn1.nsg13_lv_nmos^2 + onoise_n.xbuf.xmp1.nsg13_lv_pmos^2
write noise_buf_out.raw onoise_spectrum upstream
destroy all

*----------------------------------------------------------------------
* Comparator, integrator and pump spectra
*----------------------------------------------------------------------
* comparators, without the bench's own source resistors
noise v(xcmp7.pl, xcmp7.pr) vdif7 dec 20 1k 100g 1
setplot previous
let upstream = onoise_rinp7^2 + onoise_rinn7^2 + onoise_rrefp^2 + onoise_rrefn^2
write noise_cmp7.raw onoise_spectrum inoise_spectrum upstream
destroy all

noise v(xcmp4.pl, xcmp4.pr) vdif4 dec 20 1k 100g 1
setplot previous
let upstream = onoise_rinp4^2 + onoise_rinn4^2 + onoise_rrefp^2 + onoise_rrefn^2
write noise_cmp4.raw onoise_spectrum inoise_spectrum upstream
destroy all

* integrator, with the share of the summing-node paths to VCM
noise v(outpd, outnd) iinj dec 20 1k 100g 1
setplot previous
let paths = onoise_n.xintd.xnet.xrcp.nr1^2 + onoise_n.xintd.xnet.xrcn.nr1^2
write noise_integrator.raw onoise_spectrum inoise_spectrum paths
destroy all

noise v(isenpu, isennu) vnref dec 20 1k 100g
setplot previous
write noise_pump_up.raw onoise_spectrum
destroy all

noise v(isenpb, isennb) vnref dec 20 1k 100g
setplot previous
write noise_pump_both.raw onoise_spectrum
destroy all

noise v(rppd, rideal) vnref dec 20 1k 100g 1
setplot previous
let rppd = onoise_n.xrppd.nr1^2
let ideal = onoise_rideal^2
write noise_resistor.raw onoise_spectrum rppd ideal
destroy all

*----------------------------------------------------------------------
* Rising line edge
*----------------------------------------------------------------------
* Stage 1 gives the cell and an inserting mux, stage 2 a bypassing mux.
* A 2 ps step moves no slew by more than 0.5% from a 1 ps one.
tran 0.5p 1.8n 0 2p
wrdata noise_edge.txt v(vdd) v(tb) v(xtb.mid) v(t0) v(xt1c.l1) v(t1c) v(xt1m.m) v(xt1m.mb) v(t1) v(xt2m.m) v(xt2m.mb) v(t2)
.endc
.end

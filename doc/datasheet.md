<!-- ------------------------------------------------------------------
  datasheet.md  ALLOT skew monitor datasheet
------------------------------------------------------------------- -->
# ALLOT datasheet

ALLOT is a self-calibrating 3-bit first-order sigma-delta time-to-digital
converter on IHP SG13G2 at 1.2 V, built as the skew monitor of a DDR
interface. It measures the skew between two 100 MHz clocks, CLKA and CLKB,
and delivers it as a code stream whose mean is skew / tau + 3.5, where tau is
the unit delay of its delay line (144 ps at typical). Full scale is
+-3.5 tau. A ring-oscillator calibration measures every unit delay, and a
zero step measures every static offset of the loop, so the host converts the
code stream to within 0.1 tau of the true skew.

## 1. Design

Every CLKA cycle the delay line delays CLKA by the cells that the last code
selects, and the reference line, a second drawn copy of the same line,
delays CLKB by 3.5 cells on average (3 and 4 on alternate cycles). A
tri-state PFD turns the remaining time difference into UP and DN pulses. A
current-steering charge pump (40 uA) integrates them on a fully differential
two-stage Miller integrator (0.2 pF on each side), and a flash of seven
preamplified StrongARM comparators on an rppd ladder turns the integrator
output into the thermometer code THERM[7:1], which drives the line in the
next cycle. The mean code settles where the inserted delay cancels the skew.

Linearity is set by the seven cells of the line, and the calibration
removes it. With CAL high, the line is closed into a ring through one added
inverter and a fixed slow path, first with no cell inserted and then with
each cell alone, and allot_ctrl counts the ring periods M_k over a gate of
1024 CLKA cycles. The host computes each cell's delay as

    tau_k = (T_gate / 2) (1 / M_k - 1 / M_0)

With ZERO high both lines carry CLKA, so the true skew is zero and the codes
n0_k counted over N_0 cycles hold every static offset: the reference line's
own cells, the PFD and pump asymmetry and the op-amp offset. Over a window of
N cycles, with cell k inserted in n_k of them, the calibrated skew is

    skew = sum_k (n_k / N - n0_k / N_0) tau_k

The analog core (allot_core) is hand-written SPICE on the kit's
low-voltage devices, MIM capacitors and rppd resistors. The delay line is
drawn with the kit's PCells and every bench simulates its extracted
netlist. The control logic (allot_ctrl) is synthesisable SystemVerilog,
placed and routed with the kit's stock OpenROAD flow, and the real-number
model (allot_model) repeats the loop equation cycle by cycle for the
records too long for transistors.

## 2. Ports

The analog core has the ports below. Clocks, bias current and ladder
references come from the system.

| Port | Direction | Description |
|---|---|---|
| CLKA, CLKB | in | 100 MHz clocks whose skew is measured, rail to rail |
| IBIAS | in | 10 uA bias current into the core |
| VREFP, VREFN | in | ladder references, 0.76 V and 0.44 V |
| VCM | in | integrator common mode, 0.6 V |
| CAL | in | calibration: rings, PFD cleared, integrator held |
| ZERO | in | zero step: CLKA into the reference path |
| CAL_SEL[7:1] | in | cell inserted in the ring during CAL |
| RING_EN | in | ring enable, rings run only while CAL is high |
| THERM[7:1] | out | thermometer code, valid from the falling edge of CLKA to the next |
| RING_OUT | out | buffered ring output to the counter |
| VDD, VSS | supply | 1.2 V nominal |

allot_ctrl connects to the core and the host through the ports below.

| Port | Direction | Description |
|---|---|---|
| clka, rst_n | in | CLKA and asynchronous active-low reset |
| therm[7:1], ring_out | in | from the core |
| cal, zero, ring_en, cal_sel[7:1] | out | to the core, each changing on a falling edge of CLKA |
| code[2:0] | out | code stream, the number of ones of THERM sampled on the rising edge of CLKA |
| addr[5:0], wdata[15:0], we, rdata[15:0] | register port | synchronous to CLKA, read data combinational from addr |

## 3. Operating conditions

The converter is specified over the conditions below. Sign-off runs every
bench at the four corners of the table.

| Corner | Process | VDD | Temperature | Resistors, capacitors | IBIAS |
|---|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical | 10 uA |
| slow_cold | ss | 1.08 V | -20 C | worst case | 9 uA |
| slow_hot | ss | 1.08 V | 105 C | worst case | 9 uA |
| fast_cold | ff | 1.32 V | -20 C | best case | 11 uA |

CLKA and CLKB must be 100 MHz with a duty cycle near 50%. Skews beyond full
scale saturate the code at 0 or 7.

## 4. Calibration sequence and register map

Calibration starts two CLKA cycles after reset and again whenever bit 0 of
CTRL is written. CAL rises, and for k = 0 to 7 the sequencer selects cell k
alone (none for k = 0), enables the ring one cycle later, lets it start for
one cycle, opens the gate for GATE cycles, keeps the ring running for four
more cycles while the gate closes in the ring domain, and stops it. M_k is
stored one cycle later. CAL then falls and ZERO rises on the same falling
edge of CLKA. After 16 ignored cycles the zero step counts n0_k over N_0
cycles, ZERO falls, and after 16 more ignored cycles conversion windows of N
cycles follow back to back, each latching n_k. With the reset gate of 1024
cycles calibration takes about 85 us.

The ring counter runs on RING_OUT through a two-flop ripple prescaler, the
only flops at the ring rate. The gate crosses into the ring domain through a
two-flop synchroniser, and the 12-bit counter runs at a quarter of the ring
rate, so M_k is a multiple of 4 ring periods and lies within 4 periods of
the true count. With the reset gate that is 1.2 ps of tau_k at typical.

The registers are listed below. GATE, WINDOW and ZERO_WINDOW take effect at
once, so they must be written before a restart.

| Address | Register | Access | Content | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | W | bit 0 written 1 restarts calibration, reads 0 | 0 |
| 0x01 | STATUS | R | bit 0 calibrating (CAL or ZERO), bit 1 zero step done, bits 15:8 completed conversion windows (wrapping, cleared by a restart) | 0x0001 |
| 0x02 | GATE | R/W | ring gate in CLKA cycles, 1 to 2047 (0 stores 1) | 1024 |
| 0x03 | WINDOW | R/W | N, even, bit 0 reads 0 (0 or 1 stores 2) | 96 |
| 0x04 | ZERO_WINDOW | R/W | N_0, same rules as WINDOW | 96 |
| 0x08 to 0x0F | M_0 to M_7 | R | ring periods in the gate, 14 bits | 0 |
| 0x11 to 0x17 | n_1 to n_7 | R | insertions in the last complete conversion window | 0 |
| 0x19 to 0x1F | n0_1 to n0_7 | R | insertions in the zero step | 0 |

Other addresses read 0. The host reads M_k, n_k and n0_k and computes tau_k
and the calibrated skew (the allot Python package, `allot.calibration`).

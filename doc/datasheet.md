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

The analog core (allot_core) is hand-written SPICE on the kit's low-voltage
devices, MIM capacitors and rppd resistors. The delay line, the comparator
and the charge pump are drawn with the kit's PCells, and every bench that
holds one of them simulates its extracted netlist. The control logic
(allot_ctrl) is synthesisable SystemVerilog, placed and routed with the
kit's stock OpenROAD flow, and the real-number model (allot_model) repeats
the loop equation cycle by cycle for the records too long for transistors.

## 2. Ports

The analog core has the ports below. Clocks, bias current and ladder
references come from the system.

| Port | Direction | Description |
|---|---|---|
| CLKA, CLKB | in | 100 MHz clocks whose skew is measured, rail to rail |
| IBIAS | in | 10 uA bias current into the core |
| VREFP, VREFN | in | ladder references, 0.76 V and 0.44 V |
| VCM | in | integrator common mode, 0.6 V |
| CAL | in | calibration: rings, PFD cleared, integrator held, both line inputs held low |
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
CTRL is written. The cell delays follow supply and temperature, so
calibration must be restarted (CTRL bit 0) whenever either has changed since
the last calibration. CAL rises, and for k = 0 to 7 the sequencer selects
cell k alone (none for k = 0), enables the ring one cycle later, lets it
start for one cycle, opens the gate for GATE cycles, keeps the ring running
for eight more cycles while the gate closes in the ring domain, and stops
it. M_k is stored one cycle later, so each ring takes GATE + 11 cycles. CAL
then falls and ZERO rises on the same falling edge of CLKA. After SETTLE
ignored cycles the zero step counts n0_k over N_0 cycles, ZERO falls, and
after SETTLE more ignored cycles conversion windows of N cycles follow back
to back, each latching n_k. With the reset gate of 1024 cycles calibration
takes about 85 us.

While CAL is high both line inputs are held low, so no clock edge reaches
the ring or the loads on its path, and the PFD is held clear. The rings run
with CLKA and CLKB switching, as in the product. The change of any tau_k
between clocks running and clocks held is below 0.04% at typ and slow_cold
(ring_pull, section 5).

In two-ring mode (TWO_RING set in CTRL) the sequencer runs ring 0 and then
one ring with all seven cells inserted, and stores their counts at M_0 and
M_7. The mean cell delay is then (T_gate / 14) (1 / M_7 - 1 / M_0) in place
of the seven tau_k, for the data-weighted averaging mode that is not built
yet, and the calibration takes two gates instead of eight. The mode is
sampled when ring 0 stops.

The ring counter runs on RING_OUT through a two-flop ripple prescaler, the
only flops at the ring rate. The gate crosses into the ring domain through a
two-flop synchroniser, and the 13-bit counter runs at a quarter of the ring
rate, so M_k is a multiple of 4 ring periods, held in 15 bits. M_k and M_0
each lie within 4 periods of the true count, which with the reset gate keeps
tau_k within about 2.2 ps at typical. A ring at 1 GHz with the longest gate
of 2047 cycles reads 20,468 without overflow.

The registers are listed below. Registers are 16 bits, and addresses and
bits not listed read 0 and ignore writes. GATE, WINDOW, ZERO_WINDOW and
SETTLE take effect at once, so they must be written before a restart. Every
write to CTRL rewrites TWO_RING, so a restart in two-ring mode writes 0x0003.

| Address | Register | Bits | Content | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | 0 | RESTART, written 1 restarts calibration after a running ring has stopped, reads 0 | 0 |
| 0x00 | CTRL | 1 | TWO_RING, stored and read back | 0 |
| 0x01 | STATUS | 0 | calibrating (CAL or ZERO high, or a restart pending) | 1 |
| 0x01 | STATUS | 1 | zero step done, n0_k valid, cleared by a restart | 0 |
| 0x01 | STATUS | 15:8 | completed conversion windows, wrapping, cleared by a restart | 0 |
| 0x02 | GATE | 10:0 | ring gate in CLKA cycles, 1 to 2047 (0 stores 1) | 1024 |
| 0x03 | WINDOW | 15:1 | N, even, bit 0 reads 0 (0 or 1 stores 2) | 96 |
| 0x04 | ZERO_WINDOW | 15:1 | N_0, same rules as WINDOW | 96 |
| 0x05 | SETTLE | 7:0 | cycles ignored after the release of CAL and of ZERO, 4 to 255 (below 4 stores 4) | 16 |
| 0x08 to 0x0F | M_0 to M_7 | 14:0 | ring periods in the gate, a multiple of 4; in two-ring mode 0x08 and 0x0F only | 0 |
| 0x11 to 0x17 | n_1 to n_7 | 15:0 | insertions in the last complete conversion window | 0 |
| 0x19 to 0x1F | n0_1 to n0_7 | 15:0 | insertions in the zero step | 0 |

The host reads M_k, n_k and n0_k and computes tau_k and the calibrated skew
(the allot Python package, `allot.calibration`).

## 5. Results

Every row of the specification and every project row is listed below with
its figure at typ and at the worst corner where it runs. The delay line, the
comparator and the charge pump are drawn, and each bench that holds one of
them simulates it extracted for capacitance from its layout; every other
block is simulated as its schematic, and the Netlist column names what each
row ran on. Model rows run allot_model on parameters from block simulations
of the same corner and mismatch sample, on the same netlists. CI 1f94e20 is
the clean-clone `.ci/run` of commit 1f94e20 (`make test`), read from its
report and run folders; the commits after it change only the documents,
their plots and the wording of the pending list. All four configurations
ended `SIGNOFF PASS`.

| Row | Limit | typ | Worst corner | Netlist | Run |
|---|---|---|---|---|---|
| sign_minus300, mean code offset at -300 ps | <= -0.5 code | -2.06 | -1.44 (slow_cold) | extracted line, comparator and pump | CI 1f94e20 |
| sign_zero, mean code offset at 0 ps | abs <= 0.5 code | 0.010 | 0.021 (slow_cold) | extracted line, comparator and pump | CI 1f94e20 |
| sign_plus300, mean code offset at +300 ps | >= 0.5 code | 2.04 | 1.46 (slow_cold) | extracted line, comparator and pump | CI 1f94e20 |
| error_200ps, calibrated error at +200 ps with the zero step | <= 20 ps | 3.29 | typ only | extracted line, comparator and pump | CI 1f94e20 |
| power, every supply and reference | <= 1.5 mW | 0.947 | typ only | extracted line, comparator and pump | CI 1f94e20 |
| tau_ring_match | <= 3 % | 0.43 | 0.47 (fast_cold) | extracted line | CI 1f94e20 |
| tau_min | >= 95 ps | 144.2 | 108.1 (fast_cold) | extracted line | CI 1f94e20 |
| ring_max_freq | <= 1000 MHz | 451 | 686 (fast_cold) | extracted line | CI 1f94e20 |
| opamp_pm_slow | >= 55 deg |  | 62.0 (slow_cold) | extracted comparator and pump | CI 1f94e20 |
| opamp_stable | >= 45 deg | 59.4 | 55.3 (fast_cold) | extracted comparator and pump | CI 1f94e20 |
| cmfb_stable | >= 45 deg | 57.4 | 51.0 (fast_cold) | extracted comparator and pump | CI 1f94e20 |
| comparator_offset, sigma of 30 samples | <= 10 mV | 8.00 | typ only | extracted comparator | CI 1f94e20 |
| inl_calibrated, INL after calibration, worst of 8 samples | <= 0.1 tau | 0.0152 | typ only | model of the extracted line, comparator and pump | CI 1f94e20 |
| inl_calibrated_stretch | <= 0.05 tau | 0.0152 | typ only | model of the extracted line, comparator and pump | CI 1f94e20 |
| model_agreement, mean code at +200 ps | <= 0.07 code | 0.010 | typ only | model and extracted line, comparator and pump | CI 1f94e20 |
| logic_bench, failed checks | 0 | 0 | RTL | RTL and model | CI 1f94e20 |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | RTL, Icarus | CI 1f94e20 |
| flow_setup, worst setup slack, 5% derate | >= 0 ns |  | 0.17 (slow Liberty) | routed block | CI 1f94e20 |
| flow_hold, worst hold slack, 5% derate | >= 0 ns |  | 0.065 (fast Liberty) | routed block | CI 1f94e20 |
| flow_drc, flow_antenna | 0, 0 | 0, 0 |  | routed block | CI 1f94e20 |
| flow_min_pulse, flow_slew, flow_cap, violators at slow and fast | 0, 0, 0 | 0, 0, 0 |  | routed block | CI 1f94e20 |
| calibrated_error, calibrated against true skew over +-0.9 of full scale, worst of 8 samples | <= 0.1 tau | 0.047 | typ only | model of the extracted line, comparator and pump | CI 1f94e20 |
| flash_errors, loop at -300, 0 and +300 ps | 0 cycles | 0 | 0 | extracted line, comparator and pump | CI 1f94e20 |
| integrator_peak, OUTP - OUTN at the strobe | <= 320 mV | 225 | 270 (fast_cold, +300 ps) | extracted line, comparator and pump | CI 1f94e20 |
| flash_errors_accuracy | 0 cycles | 0 | typ only | extracted line, comparator and pump | CI 1f94e20 |
| integrator_peak_accuracy | <= 320 mV | 167 | typ only | extracted line, comparator and pump | CI 1f94e20 |
| ring_counts, counts of allot_ctrl off the RING_OUT edges | 0 rings | 0 | typ only | RTL with the extracted line, comparator and pump | CI 1f94e20 |
| code_counts, n_k and n0_k off the sampled THERM | 0 | 0 | typ only | RTL with the extracted line, comparator and pump | CI 1f94e20 |
| ring_pull, change of tau_k with the clocks running | <= 0.5 % | 0.011 | 0.018 (slow_cold) | extracted line, comparator and pump | CI 1f94e20 |
| opamp_saturation, least V_DS - V_DSsat | >= 50 mV | 97.8 | 65.1 (slow_hot) | extracted comparator and pump | CI 1f94e20 |
| comparator_offset_slow, 30 samples at slow_cold | sigma <= 10 mV |  | 7.41 (slow_cold) | extracted comparator | CI 1f94e20 |
| comparator_systematic, offset without mismatch | -1 to 1 mV | -0.12 | -0.31 (fast_cold) | extracted comparator | CI 1f94e20 |
| pulse_charge_match, UP against DN charge of one 130 to 400 ps pulse | <= 2 % | 0.14 | 0.25 (slow_hot) | extracted pump | CI 1f94e20 |
| extra_edges, delayed CLKA | 0 | 0 | 0 | extracted line, comparator and pump | CI 1f94e20 |
| summing_cm, summing nodes against VCM | <= 30 mV | 15.6 | 26.9 (slow_cold, -300 ps) | extracted line, comparator and pump | CI 1f94e20 |
| saturate_minus900, CLKB 0.9 ns early | <= -3.0 code | -3.5 | typ only | extracted line, comparator and pump | CI 1f94e20 |
| pfd_recovery | <= 1 cycle | 0 | 0 | schematic | CI 1f94e20 |
| pfd_reset_window | 130 to 300 ps | 200.6 | 152.4 (fast_cold), 276.3 (slow_cold) | schematic | CI 1f94e20 |
| pfd_early_clkb | <= 0.5 ns | 0.21 | 0.29 (slow_cold) | schematic | CI 1f94e20 |
| pfd_gain | 0.95 to 1.05 | 0.995 | 1.012 (slow_hot) | schematic | CI 1f94e20 |
| pfd_output_skew | <= 10 ps | 0.6 | 4.0 (slow_cold) | schematic | CI 1f94e20 |
| noise_mean, 96-cycle mean, estimate from .noise | <= 2 ps | 0.43 | 0.66 (slow_hot) | schematic line cell, extracted comparator and pump | CI 1f94e20 |
| delay_line, comparator and charge_pump DRC and LVS | 0 errors, match | 0, match |  | layout | CI 1f94e20 |

The accuracy bench of CI 1f94e20 (extracted line, comparator and pump)
runs the eight rings, the zero step and the conversion at +200 ps as
separate transients, each from the release of CAL, with the controls as
the sequencer sets them. It reads 203.3 ps with the zero step and 207.3 ps
without it, its zero step reading +4.0 ps, and its ring-measured cell
delays are 145.3 to 147.1 ps. The model reads a mean code of 4.896 against
4.906 on transistors. In the sequence bench (extracted line, comparator and
pump, and RTL) allot_ctrl drives CAL, ZERO, CAL_SEL and RING_EN through
d_cosim in two-ring mode, with a gate of 2 cycles, 4 ignored cycles and
windows of 4. Every ring count equals the RING_OUT edges between the gate
edges resampled in the ring domain (M_0 = 8, M_7 = 4), and every n_k and
n0_k equals the count of the sampled THERM in its window.

The model and the transistors were compared at the 19 skews of the
transistor sweep, each corner from its own block simulations (verification
runs, section 8). At 15 points the mean codes agree within 0.031 code, and
fast_cold +300 ps differs by 0.052 code. The points that differ by more
than 0.07 code are listed below. All three lie near +1.4 tau, and at each
the transistors read above the model. The largest, 0.083 code, is 1.2% of
the 7-code full scale, within the 2% of the specification. At typ +200 ps a
transistor rerun at reltol 1e-4 and trtol 1 reads 4.885, within 0.010 code
of the model, so that difference is time-step error. The other two points
have not been rerun at the tighter tolerance.

| Corner | Skew (ps) | Skew (tau) | Transistors | Model | Difference (code) | Transistors at reltol 1e-4 |
|---|---|---|---|---|---|---|
| typ | +200 | +1.37 | 4.958 | 4.875 | +0.083 | 4.885 (+0.010) |
| slow_cold | +300 | +1.40 | 4.969 | 4.896 | +0.073 | not run |
| fast_cold | +150 | +1.37 | 4.948 | 4.875 | +0.073 | not run |

These transistor points come from the accuracy bench before it was split,
and the model points from the model before it counted the rings through
allot_ctrl. On the split bench and the present model, the five points run
again (verification runs, section 5.1) agree within 0.052 code, at
slow_cold +300 ps.

The noise of ALLOT is an estimate from `.noise` at held operating points,
because ngspice has no periodic noise analysis and its devices make no noise
in transient. Each line stage is held mid-transition and its node noise
divided by the slew of a rising edge, the comparators are taken in their
tracking phase, the integrator with the pump idle, and the pump held on
through the PFD reset pulse and one tau. Referred to the skew, the estimate
of CI 1f94e20 is 1.8 to 3.8 ps rms per cycle and 0.32 to 0.66 ps rms for the
mean of 96 cycles over the four corners, 0.3% of tau. Noise at the
comparators is differenced by the loop and falls as 1/N, and most of the
line's share of the 96-cycle figure is low-frequency device noise, which the
held-point method overstates. The PFD gates, dtc_select and the noise of the
clocks, supply and references are not included.

The calibrated accuracy over the range was simulated on transistors at 19
points outside CI (the verification runs, section 5). Every point reads
within 0.1 tau, the largest error being -0.098 tau at typ and -300 ps, and
the model at the same points stays within 0.029 tau. Part of the
transistor error is the time step of the CI settings: at typ and +200 ps a
rerun at reltol 1e-4 and trtol 1 moves the reading by 15.7 ps (the
verification runs, sections 6 and 8). On four mismatch samples at +200 ps
the error with the zero step is at most 11.3 ps. Those runs predate this
release. On its circuits and split accuracy bench, three points at typ and
two at slow_cold were run again, and every one reads within 0.055 tau
(verification runs, section 5.1).

The CI run does not meet its CPU budget: the whole of `make test` took 369
CPU-minutes in CI 1f94e20 against the 180 of a 2-core machine, because the
thirteen loop runs need the time step that the line delays need (design
notes, section 8). On 8 cores it took 52 minutes of wall time, within the
user time divided by 6.

## 6. Curves

The transfer curve and the calibrated error of the transistor sweep and the
model at the same skews are shown below (verification runs, sections 5 and
8; the +200 ps point at typ is sim 6f20258 with allot_ctrl in the loop).

![Transfer curve and calibrated error](transfer_curve.png)

The INL before and after calibration of the eight model_inl samples, each
from the block simulations of its own mismatch sample on the extracted
line, comparator and pump (CI 1f94e20), is shown below. Before calibration
the worst sample is 0.021 tau off its least-squares line, and after
calibration 0.015 tau. The ring-to-line match of the samples, with the
line's real select drivers, is 1.2 to 2.8%. At the ends of +-0.9 of full
scale the model's integrator peaks at 3.84 to 3.97 V_LSB, within the 4 V_LSB
that the transistor rows hold inside +-300 ps.

![INL before and after calibration](inl_samples.png)

The integrating loop gain and the common-mode loop gain at the slow corners
come from integrator_ac with the extracted comparator and pump (CI 1f94e20
at slow_cold and slow_hot). The phase margin is read at the last 0 dB
crossing, 62.0 degrees at slow_cold and 63.5 degrees at slow_hot.

![Loop gain at the slow corners](loop_gain_slow.png)

The drawn delay line, seven stages between two dummy stages with the MIM
loads over them, is shown below (`make plot` from build/gds/delay_line.gds).

![Delay line layout](delay_line_layout.png)

The drawn comparator and charge pump are shown below (`make plot` from
build/gds/comparator.gds and build/gds/charge_pump.gds).

![Comparator layout](comparator_layout.png)

![Charge pump layout](charge_pump_layout.png)

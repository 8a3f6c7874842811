# ALLOT

ALLOT is a self-calibrating 3-bit first-order sigma-delta time-to-digital
converter on IHP SG13G2 at 1.2 V. It is the skew monitor of a DDR interface:
it measures the skew between two 100 MHz clocks, CLKA and CLKB, and reports
it as a thermometer code stream whose mean is (skew / tau) + 3.5, with
tau = 144 ps at typical on the drawn line and full scale of +-3.5 tau. A
ring-oscillator self-calibration measures every unit delay of the
digital-to-time converter, a zero step measures every static offset of the
loop, and the host converts the code stream with both.

Every analog block is a hand-written SPICE subcircuit on the kit's devices,
and the delay line, the comparator and the charge pump are drawn with the
kit's PCells. The whole converter runs on transistors at every corner, with
the extracted line in both the converting and the reference path and the
extracted comparator and pump, and in the sequence run the control logic
drives it through ngspice's d_cosim with Icarus. The control logic
(allot_ctrl) is synthesisable SystemVerilog routed with the kit's stock
OpenROAD flow, and the real-number model (allot_model) takes its
parameters from block simulations at the same corner and mismatch sample.
The [datasheet](doc/datasheet.md) gives the ports, the register map, the
results and the curves.

## 1. Block diagram

Each CLKA cycle the delay line delays CLKA by the number of cells that the
last code selects, and the reference line, a second instance of the same
drawn line, delays CLKB by 3.5 cells. The PFD, charge pump and integrator
turn the remaining time difference into charge, and the flash quantises it
into the next code.

```
 CLKA -+-> zero twin -> gated buffer -> delay_line (drawn) -> CKA_D -+
       |                       SEL[7:1] ^        | TAP              +-> pfd -> charge_pump -> integrator -> flash -> THERM[7:1]
       |               ring_return -----+--------+                  |   UP/DN     40 uA        0.2 pF      7 x preamplifier
 CLKB -+-> zero mux -> gated buffer -> ref_line (drawn delay_line, 3 cells + cell 4 every other cycle) -> CKB_D     + StrongARM
       ZERO high: CLKA into the reference path; CAL high: both line inputs held low
                      dtc_select <- THERM[7:1], CAL_SEL[7:1], CAL; latch opens while the line input and output are low
                      pfd_clear  <- CLKA, CLKB, CAL; clears the PFD while both clocks are low or CAL is held
```

Calibration runs the eight rings (no cell, then each cell alone) with CAL
high, then a zero step with ZERO high, in which both lines carry CLKA, and
then converts. The cell delays follow supply and temperature, so
calibration must be restarted (CTRL bit 0) whenever either has changed
since the last calibration. The calibrated skew is

    skew = sum_k (n_k / N - n0_k / N_0) tau_k

with tau_k from the ring periods, n_k the cycles with cell k inserted over
N = 96 conversion cycles and n0_k over N_0 = 96 zero-step cycles, each after
16 ignored cycles.

## 2. Results

The figures below come from the clean-clone run of `.ci/run` at commit
1f94e20 (`make test`, which runs `signoff run` on the four configurations of
`signoff/`), read from its report and run folders; the commits after it
change only the documents, their plots and the wording of the pending list.
Every configuration ended `SIGNOFF PASS`. The delay line, the comparator and
the charge pump are drawn, and each bench that holds one of them simulates
it extracted for capacitance from its layout. Every other block (op-amp,
PFD, select logic, buffers, ladder and bias) is simulated as its schematic,
and the Netlist column names what each row ran on. The run covers the four
corners of the locked limits: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-20 C), slow_hot (ss, 1.08 V, 105 C) and fast_cold (ff, 1.32 V, -20 C).
Margin is the distance of the worst corner to the limit, as a share of the
limit. In the Netlist column, "drawn three" stands for the extracted line,
comparator and pump. signoff's own table prints "met on the schematic" for
every row whose bench holds a block that has no layout, such as the op-amp.

The specification's rows come first.

| Row | Limit | typ | Worst corner | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| sign_minus300, mean code offset at -300 ps | <= -0.5 code | -2.06 | -1.44 (slow_cold) | 188% | drawn three | met |
| sign_zero, mean code offset at 0 ps | abs <= 0.5 code | 0.010 | 0.021 (slow_cold) | 96% | drawn three | met |
| sign_plus300, mean code offset at +300 ps | >= 0.5 code | 2.04 | 1.46 (slow_cold) | 192% | drawn three | met |
| error_200ps, calibrated error at +200 ps, zero step | <= 20 ps | 3.29 | typ only | 84% | drawn three | met |
| power, every supply and reference | <= 1.5 mW | 0.947 | typ only | 37% | drawn three | met |
| tau_ring_match, extracted line | <= 3 % | 0.43 | 0.47 (fast_cold) | 84% | extracted line | met |
| tau_min, smallest step, extracted line | >= 95 ps | 144.2 | 108.1 (fast_cold) | 13.8% | extracted line | met |
| ring_max_freq, bare ring, extracted line | <= 1000 MHz | 451 | 686 (fast_cold) | 31% | extracted line | met |
| opamp_pm_slow, integrating loop | >= 55 deg | | 62.0 (slow_cold) | 13% | extracted comparator and pump | met |
| opamp_stable | >= 45 deg | 59.4 | 55.3 (fast_cold) | 23% | extracted comparator and pump | met |
| cmfb_stable | >= 45 deg | 57.4 | 51.0 (fast_cold) | 13% | extracted comparator and pump | met |
| comparator_offset, comparator 7, sigma of 30 samples | <= 10 mV | 8.00 | typ only | 20% | extracted comparator | met |
| inl_calibrated, model, worst of 8 samples | <= 0.1 tau (stretch 0.05) | 0.0152 | typ only | 85% | model of the drawn three | met |
| model_agreement, mean code at +200 ps | <= 0.07 code | 0.010 | typ only | 85% | model and drawn three | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL | | RTL | met |
| flow_setup, flow_hold, 5% derate | >= 0 ns | | 0.17 (slow), 0.065 (fast) | | routed block | met |
| flow_drc, flow_antenna | 0, 0 | 0, 0 | | | routed block | met |

The project's own rows hold the review findings.

| Row | Limit | typ | Worst corner | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| flash_errors, loop at -300, 0 and +300 ps | 0 cycles | 0 | 0 | | drawn three | met |
| integrator_peak, OUTP - OUTN at the strobe | <= 320 mV | 225 | 270 (fast_cold, +300 ps) | 16% | drawn three | met |
| flash_errors_accuracy, zero step and conversion | 0 cycles | 0 | typ only | | drawn three | met |
| integrator_peak_accuracy | <= 320 mV | 167 | typ only | 48% | drawn three | met |
| ring_counts, code_counts, counts of allot_ctrl against the sequence waveform | 0, 0 | 0, 0 | typ only | | drawn three and RTL | met |
| ring_pull, largest change of tau_k with the clocks running | <= 0.5 % | 0.011 | 0.018 (slow_cold) | 96% | drawn three | met |
| opamp_saturation, least V_DS - V_DSsat of the op-amp | >= 50 mV | 97.8 | 65.1 (slow_hot) | 30% | extracted comparator and pump | met |
| calibrated_error, model, +-0.9 of full scale, worst of 8 samples | <= 0.1 tau | 0.047 | typ only | 53% | model of the drawn three | met |
| noise_mean, 96-cycle mean, estimate from .noise | <= 2 ps | 0.43 | 0.66 (slow_hot) | 67% | schematic line cell, extracted comparator and pump | met |
| comparator_offset_slow, comparator 7 at slow_cold | sigma <= 10 mV | | 7.41 (slow_cold) | 26% | extracted comparator | met |
| comparator_systematic, offset without mismatch | -1 to 1 mV | -0.12 | -0.31 (fast_cold) | 69% | extracted comparator | met |
| pulse_charge_match, UP against DN charge of one pulse | <= 2 % | 0.14 | 0.25 (slow_hot) | 88% | extracted pump | met |
| extra_edges, on the delayed CLKA | 0 | 0 | 0 | | drawn three | met |
| summing_cm, summing nodes against VCM | <= 30 mV | 15.6 | 26.9 (slow_cold, -300 ps) | 10% | drawn three | met, see design notes 11.6 |
| saturate_minus900, CLKB 0.9 ns early | <= -3.0 code | -3.5 | typ only | | drawn three | met |
| pfd_recovery, start with DN set | <= 1 cycle | 0 | 0 | | schematic | met |
| pfd_reset_window | 130 to 300 ps | 200.6 | 152.4 (fast_cold), 276.3 (slow_cold) | 8% at slow_cold | schematic | met, see design notes 6.6 |
| pfd_early_clkb, UP with CLKB 0.9 ns early | <= 0.5 ns | 0.21 | 0.29 (slow_cold) | 43% | schematic | met |
| pfd_gain | 0.95 to 1.05 | 0.995 | 1.012 (slow_hot) | 3.6% | schematic | met, see design notes 6.6 |
| pfd_output_skew | <= 10 ps | 0.6 | 4.0 (slow_cold) | 60% | schematic | met |
| flow_min_pulse, flow_slew, flow_cap, violators at slow and fast | 0, 0, 0 | 0, 0, 0 | | | routed block | met |
| delay_line, comparator and charge_pump, DRC and LVS | 0 errors, match | 0, match | | | layout | met |

The accuracy bench runs the eight calibration rings, the zero step and the
conversion at +200 ps as separate transients side by side, with PWL
controls on the sequencer's edges. In the run of 1f94e20 it reads 203.3 ps
with the zero step and 207.3 ps without it, the zero step itself reading
+4.0 ps, and its ring-measured cell delays are 145.3 to 147.1 ps. Its mean
code is 4.906 against 4.896 in the model. allot_ctrl runs in the loop
through d_cosim in the sequence bench, in two-ring mode with a gate of 2
cycles and 4 ignored cycles, and every ring count and every n_k and n0_k
equals what the waveform gives. The unit delay of the drawn line is 144 ps
at typ, 108 ps at fast_cold and 200 to 215 ps at the slow corners
(ring_line). During CAL both line inputs are held low, and the change of
any tau_k between clocks running and clocks held is 0.011% at typ and
0.018% at slow_cold (ring_pull, reltol 1e-4). The planted faults are
caught: the Miller capacitors cut to a tenth fail opamp_stable, a Metal1
bar drawn across the output inverter's drain strap in layout/delay_line.py
fails LVS, the comparator's latch lines drawn in order in
layout/comparator.py fail comparator_systematic (-24.9 mV at slow_hot), the
PFD reset-delay rppd drawn 15 um long in place of 1.5 um fails
pfd_reset_window, and conversion windows that latch before their last cycle
fail the logic bench.

The clean-clone run of 1f94e20 took 369 CPU-minutes of user time and 52
minutes of wall time on 8 cores (`/usr/bin/time -v`). The wall time is
below the user time divided by 6 (62 minutes), and the longest single run,
accuracy at 35.6 minutes, is 1.27 times the longest loop run (28.1
minutes). The 180 CPU-minutes that a 2-core machine allows are not met,
and `ci_cpu_budget` stands open in `signoff/pending` (design notes,
section 8).

Outside CI, the calibrated accuracy run was made at nine skews at typ and
five each at slow_cold and fast_cold across +-0.9 of full scale, and every
point read within 0.1 tau of the true skew. Five of these points were run
again on the circuits of this release (three at typ, two at slow_cold), and
every one reads within 0.055 tau. On four mismatch samples at +200 ps the
error with the zero step was at most 11.3 ps, against 23.8 ps without it.
These runs, the corner crossings and the block mismatch runs are recorded
in [the verification runs](doc/verification_runs.md).


## 3. Use

On a fresh machine of the project's image, two commands do the whole job:

    make skew     # the converter at typ: rings, zero step and conversion at +200 ps
    make test     # the unit tests and every sign-off configuration

Each target that simulates first installs the Python packages of
`requirements.txt` (numpy, pytest, matplotlib) and draws the delay line, the
comparator and the charge pump, so nothing has to be built by hand. ngspice
(with its Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD
with its flow scripts under `FLOW_HOME`, KLayout, Magic, Netgen, the IHP
SG13G2 PDK under `PDK_ROOT` and `signoff` come with the machine image, and
`.ci/run` installs make, patch and rsync where they are missing.

The sign-off command `signoff` is a required tool. It runs every bench of
the four configurations of `signoff/` (allot, delay_line, comparator and
charge_pump) at the corners of the locked limits and judges each figure.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, where each open row is
listed with its reason.

The targets of the Makefile are listed below.

| Target | Does |
|---|---|
| `make test` | the Python unit tests and `signoff run` on every configuration in `signoff/`, side by side, each printed whole when it ends (the test command of CI) |
| `make skew` | the split accuracy bench at typ (eight rings, zero step and conversion at +200 ps side by side), printing its figures and last the calibrated skew (`skew_ps`) |
| `make gds` | draws build/gds/delay_line.gds, comparator.gds and charge_pump.gds with KLayout |
| `make plot` | doc/delay_line_layout.png, comparator_layout.png and charge_pump_layout.png from the built GDS |
| `make setup` | installs the Python packages of `requirements.txt` |
| `make bench BENCH=ring_line CORNER=slow_cold` | one bench at one corner |
| `make -j3 sweep` | the calibrated error at 19 skews over three corners, outside CI |
| `make fine` | the accuracy bench at -200 and +200 ps at reltol 1e-4, outside CI |
| `make -j3 model-sweep` | the model at the same skews and corners, from block simulations of each corner |
| `make datasheet-plots` | the datasheet curves from the recorded runs |
| `make extra` | block benches at the corner crossings and under mismatch, outside CI |

A whole-converter record is plotted (integrator outputs against the flash
thresholds, summing nodes, code) with
`python3 -m allot.waveplot RECORD IMAGE [START_NS END_NS]`.

CI (`.ci/run`) installs the packages it needs and runs `make test`.

## 4. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, sizes explained beside the devices |
| `rtl/` | allot_ctrl: sequencer, ring counter, code counts and register port |
| `model/` | allot_model, the real-number model of allot_core, and its calibration harness |
| `flow/` | the OpenROAD flow configuration, constraints and report script of allot_ctrl |
| `layout/` | the KLayout scripts that draw the delay line, the comparator and the charge pump, and the plot script |
| `benches/` | ngspice testbenches, one a figure group; `accuracy/` the ring and window transients of the accuracy and ring_pull benches, `sequence/` allot_ctrl with its host in the loop through d_cosim, `model/` the block simulations of the model, `logic/` the logic testbench and reset test |
| `allot/` | host analysis: ring calibration, zero step, calibrated skew, bench figures, command benches, model figures, noise estimate, plots |
| `tests/` | unit tests of the host analysis, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI (corner crossings, mismatch) |
| `doc/` | design review, design notes, verification runs outside CI, layout plot |

# ALLOT

ALLOT is a self-calibrating 3-bit first-order sigma-delta time-to-digital
converter on IHP SG13G2 at 1.2 V. It is the skew monitor of a DDR interface:
it measures the skew between two 100 MHz clocks, CLKA and CLKB, and reports
it as a thermometer code stream whose mean is (skew / tau) + 3.5, with
tau = 136 ps at typical and full scale of +-3.5 tau. A ring-oscillator
self-calibration measures every unit delay of the digital-to-time converter,
and the host converts the code stream with those delays.

Every analog block is a hand-written SPICE subcircuit on the kit's devices.
This release is the first transistor circuit: the whole converter runs on
transistors at every corner, while the real-number model, the control logic
and the layout are not built yet.

## 1. Block diagram

Each CLKA cycle the delay line delays CLKA by the number of cells that the
last code selects, and the reference line delays CLKB by 3.5 cells. The PFD,
charge pump and integrator turn the remaining time difference into charge,
and the flash quantises it into the next code.

```
 CLKA -> in mux -> delay_line (7 x delay_cell + tg_mux) -> CKA_D -+
           ^ RING                ^ SEL[7:1]      | TAP           +-> pfd -> charge_pump -> integrator -> flash -> THERM[7:1]
           +---- ring_return <-------------------+                |   UP/DN      40 uA         0.2 pF       7 x StrongARM
 CLKB -> in mux (dummy) -> ref_line (3 cells + cell 4 every other cycle) -> CKB_D
                         dtc_select <- THERM[7:1], CAL_SEL[7:1], CAL; latch opens while the line is quiet
                         pfd_clear  <- CLKA, CLKB, CAL; clears the PFD while both clocks are low or CAL is held
```

## 2. Results

The figures below come from one `signoff run signoff/allot.toml` at commit
0dd8262, run by `.ci/run` in a clean clone, on the schematic (no layout is
extracted yet). The run covers the four corners
of the locked limits: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C),
slow_hot (ss, 1.08 V, 105 C) and fast_cold (ff, 1.32 V, -20 C). The
specification's rows come first.

| Row | Limit | typ | Worst corner | Status |
|---|---|---|---|---|
| sign_minus300, mean code offset at -300 ps | <= -0.5 code | -2.25 | -1.50 (slow_cold) | met |
| sign_zero, mean code offset at 0 ps | abs <= 0.5 code | 0.00 | 0.010 (fast_cold) | met |
| sign_plus300, mean code offset at +300 ps | >= 0.5 code | 2.18 | 1.50 (slow_cold) | met |
| error_200ps, calibrated error at +200 ps | <= 20 ps | 10.4 | typ only | met |
| power, every supply and reference | <= 1.5 mW | 0.81 | typ only | met |
| tau_ring_match, ring tau against line step | <= 3 % | 0.55 | 0.55 (typ) | met, schematic only |
| tau_min, smallest step | >= 95 ps | 135.8 | 103.7 (fast_cold) | met |
| ring_max_freq, bare ring | <= 1000 MHz | 422 | 632 (fast_cold) | met |
| opamp_pm_slow, integrating loop | >= 55 deg | | 65.1 (slow_hot) | met |
| opamp_stable | >= 45 deg | 63.2 | 60.8 (fast_cold) | met |
| cmfb_stable | >= 45 deg | 48.7 | 46.1 (fast_cold) | met |
| comparator_offset, sigma of 30 samples | <= 10 mV | 8.5 | typ only | met |
| inl_calibrated and its stretch row, model | <= 0.1 tau | | | model not built |
| model_agreement | <= 0.07 code | | | model not built |
| logic_bench, logic_reset, flow rows | | | | logic not built |

The project's own rows hold the review findings.

| Row | Limit | typ | Worst corner | Status |
|---|---|---|---|---|
| extra_edges, on the delayed CLKA | 0 | 0 | 0 | met |
| summing_cm, summing nodes against VCM | <= 30 mV | 26.1 | 27.1 (slow_cold, -300 ps) | met |
| saturate_minus900, CLKB 0.9 ns early | <= -3.0 code | -3.5 | typ only | met |
| pfd_recovery, start with DN set | <= 1 cycle | 0 | 0 | met |
| pfd_reset_window | 130 to 300 ps | 200.6 | 152.4 (fast_cold), 276.3 (slow_cold) | met |
| pfd_early_clkb, UP with CLKB 0.9 ns early | <= 0.5 ns | 0.21 | 0.29 (slow_cold) | met |
| pfd_gain | 0.95 to 1.05 | 0.995 | 1.012 (slow_hot) | met |
| pfd_output_skew | <= 10 ps | 0.6 | 4.0 (slow_cold) | met |

The unit delay is 136 ps at typ, 104 ps at fast_cold and 186 to 200 ps at the
slow corners (ring_line). At typ the calibrated reading at +200 ps is
210.4 ps, with ring-measured cell delays of 135.6 to 137.3 ps (accuracy). The
integrator op-amp has 50 to 60 dB of gain and a differential leak time
constant of 8.2 to 16.9 us (integrator_ac). Each loop run takes about
17 minutes of simulation, and the whole `signoff run` took 45 minutes on
8 cores. Open rows and parts not built stand in `signoff/pending`.

## 3. Use

The sign-off command `signoff` is a required tool. It runs every bench of
`signoff/allot.toml` at the corners of the locked limits and judges each
figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`, where each open
row is listed with its reason.

The converter is run at the typical corner, through calibration and a
conversion at +200 ps, and its calibrated skew is printed (`skew_ps`) with

    make skew

The tests (the Python unit tests, then `signoff run` on every configuration
in `signoff/`) are run with

    make test

One bench at one corner is run with `make bench BENCH=ring_line CORNER=slow_cold`.
CI (`.ci/run`) installs the packages it needs and runs `make test`. The
Python package needs numpy and pytest (`requirements.txt`). ngspice, the
IHP SG13G2 PDK under `PDK_ROOT` and `signoff` come with the machine image.

## 4. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, sizes explained beside the devices |
| `benches/` | ngspice testbenches, one a figure group |
| `allot/` | host analysis: ring calibration, calibrated skew, bench figures |
| `tests/` | unit tests of the host analysis, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |

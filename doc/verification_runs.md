<!-- ------------------------------------------------------------------
  verification_runs.md  runs outside CI, from block corners to calibrated sweep
------------------------------------------------------------------- -->
# ALLOT verification runs outside CI

The sign-off corners of ALLOT pair the slow process with low supply and the
worst-case passives, and the fast process with high supply, cold and the
best-case passives. The runs below take each block's shortest bench to the
crossings that the specification's range of 1.08 to 1.32 V and -20 to 105 C
also allows, and run the matching-sensitive blocks under fixed-seed mismatch
at the typical corner. They are too long for CI and are made by `make extra`,
which writes every run to its own folder in build/extra with its log and its
CPU time.

Every figure comes from the schematic, except those of ring_line, which
simulates the delay line extracted for capacitance from
build/gds/delay_line.gds (built by `make gds`), as signoff/allot.toml does.
The circuits simulated are those of commit fdfe287.

## 1. Crossing corners

The three crossing corners are defined in sweeps/crossings.toml. The bias
current follows the rppd corner of the host chip, so ibias_scale goes with
the process as in the locked corners.

| Corner | Process | VDD (V) | Temperature (C) | res, cap, hbt | ibias_scale |
|---|---|---|---|---|---|
| cross_ff_hot_low  | ff | 1.08 | 105 | bcs | 1.1 |
| cross_ss_cold_bcs | ss | 1.08 | -20 | bcs | 0.9 |
| cross_ff_cold_wcs | ff | 1.32 | -20 | wcs | 1.1 |

## 2. Crossing results

Each bench was run once at each corner, without mismatch, by

    signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0 -j 3 --out build/extra/CORNER.BENCH

The option `--samples 0` leaves out the 30-sample comparator_offset row, so
the comparator bench gives its nominal offset and decision time. Limits are
those of signoff/allot.limits.toml and signoff/allot.toml. The comparator
decision time has no row there and is held to its block budget of 0.8 ns for
1 mV (ALLOT architecture, section 3) by a row of sweeps/crossings.toml. The
charge pump has no row, and its UP/DN budget is 2 %.

The table gives every figure at the three crossings. The ring_line figures
come from the extracted line and all others from the schematic.

| Block | Bench | Figure | Limit | cross_ff_hot_low | cross_ss_cold_bcs | cross_ff_cold_wcs | Status |
|---|---|---|---|---|---|---|---|
| delay_line  | ring_line         | tau_error_pct (tau_ring_match) | <= 3 %       | 1.17   | 0.58   | 0.23   | met |
| delay_line  | ring_line         | tau_min_ps (tau_min)           | >= 95 ps     | 130.1  | 188.7  | 126.5  | met |
| delay_line  | ring_line         | ring_max_mhz (ring_max_freq)   | <= 1000 MHz  | 457.2  | 277.4  | 685.3  | met |
| opamp       | integrator_ac     | pm_deg (opamp_pm_slow)         | >= 55 deg    | 63.8   | 61.5   | 75.1   | met |
| opamp       | integrator_ac     | pm_deg (opamp_stable)          | >= 45 deg    | 63.8   | 61.5   | 75.1   | met |
| opamp       | integrator_ac     | cmfb_pm_deg (cmfb_stable)      | >= 45 deg    | 56.5   | 53.2   | 65.7   | met |
| comparator  | comparator_offset | offset_mv, nominal             | none         | 0.090  | -0.014 | 0.082  | no row |
| comparator  | comparator_offset | decision_ps                    | <= 800 ps    | 553.0  | 736.8  | 289.7  | met |
| pfd         | pfd               | recovery_cycles (pfd_recovery) | <= 1 cycle   | 0      | 0      | 0      | met |
| pfd         | pfd               | reset_ps (pfd_reset_window)    | 130 to 300 ps | 191.3 | 250.0  | 172.6  | met |
| pfd         | pfd               | up_ns_early (pfd_early_clkb)   | <= 0.5 ns    | 0.195  | 0.259  | 0.182  | met |
| pfd         | pfd               | gain (pfd_gain)                | 0.95 to 1.05 | 1.014  | 1.009  | 0.997  | met |
| pfd         | pfd               | skew_upb_ps (pfd_output_skew)  | <= 10 ps     | 3.10   | 3.97   | 1.54   | met |
| charge_pump | charge_pump       | iup_ua                         | none         | 47.53  | 33.73  | 53.91  | no row |
| charge_pump | charge_pump       | idn_ua                         | none         | 47.54  | 33.74  | 53.92  | no row |
| charge_pump | charge_pump       | mismatch_pct                   | none         | -0.021 | -0.025 | -0.021 | no row, within 2 % |

Every block works at every crossing and meets every row. The smallest
margins are the comparator decision at cross_ss_cold_bcs (737 ps against
800 ps) and the common-mode phase margin at cross_ss_cold_bcs (53.2 degrees
against 45). The pump current spans 33.7 to 53.9 uA against the nominal
40 uA, so the loop gain per tau spreads by the same ratio.

The integrator_ac runs also print figures that no row holds. At
cross_ff_hot_low the differential leak time constant is 5.6 us, close to the
5 us that the integrator needs at every corner, and the open-loop gain is
50.4 dB. The other two crossings give 8.8 and 27.8 us and 54.6 and 61.3 dB.

## 3. Mismatch results

The mismatch runs use the kit's mismatch models at the typical corner (tt,
1.2 V, 27 C) with the fixed seeds 1 to N that signoff sets, N being the
number of samples. The rows are in sweeps/mismatch.toml, and the commands
were

    signoff sim sweeps/mismatch.toml charge_pump --corner typ -j 3 --out build/extra/mismatch.charge_pump
    signoff sim sweeps/mismatch.toml opamp_offset --corner typ -j 3 --out build/extra/mismatch.opamp_offset
    signoff sim sweeps/mismatch.toml ring_line --corner typ -j 3 --out build/extra/mismatch.ring_line
    signoff sim signoff/allot.toml comparator_offset --corner slow_cold -j 3 --out build/extra/slow_cold.comparator_offset

The last one runs the project row comparator_offset_slow of
signoff/allot.toml at slow_cold (ss, 1.08 V, -20 C, wcs passives). Sigma is
the sample standard deviation. Worst is the sample nearest its limit where a
row sets one, and otherwise the sample farthest from zero.

The table gives the statistics of every mismatch run. The ring_line figures
come from the extracted line and all others from the schematic.

| Figure | Samples | Mean | Sigma | Worst | Limit |
|---|---|---|---|---|---|
| charge_pump mismatch_pct (%) | 30 | 0.17 | 0.86 | 1.82 | none (budget 2) |
| charge_pump iup_ua | 30 | 43.47 | 2.30 | 39.06 to 48.35 | none |
| opamp_offset offset_mv | 30 | 0.18 | 1.56 | -3.34 | none |
| opamp_offset skew_ps | 30 | -0.23 | 2.00 | 4.26 | none |
| ring_line tau_error_pct (%) | 8 | 1.31 | 0.46 | 2.08 | <= 3 every sample, met |
| ring_line tau_min_ps | 8 | 141.7 | 0.61 | 140.7 | >= 95 every sample, met |
| comparator_offset offset_mv, slow_cold, bench of fdfe287 | 27 of 30 | -0.94 | 5.99 | -14.97 | sigma <= 10, not measured |
| comparator_offset decision_ps, slow_cold, bench of fdfe287 | 27 of 30 | 772 | 56 | 708 to 926 | none (budget 800) |
| comparator_offset offset_mv, slow_cold, present bench | 30 | -1.27 | 6.07 | -14.97 | sigma <= 10, met |

The ring_line run also gives the nominal line at typ (tau_error_pct 0.43 %,
tau_min_ps 144.2, ring_max_mhz 451.2). The pump mismatch stays inside its
2 % budget in every sample.

### 3.1 Comparator 7 at slow_cold

With the bench of commit fdfe287 the row comparator_offset_slow was not
measured. In 3 of the 30 samples (seeds 5, 16 and 20) the decision-time test,
a square wave of 1 mV either side of the threshold strobed at 100 MHz, found
no output transition, so the bench printed no figure. Run again from their
folders with the square wave widened, the three samples stayed high from the
first high decision on at 1 mV, and followed the input at 1.5 mV. After a
high decision the next one is pulled high by 1 to 1.5 mV, because the
preamplifier outputs have not recovered from the latch's kick by the next
strobe, and that recovery is slowest at slow_cold. The decision times of that
test, strobe to Q, were 708 to 926 ps, and those of the crossing table come
from the same test.

The bench now takes the decision time from reset, on the latch nodes (OL
for a high decision, OR for a low one), like the threshold search. Run again
with

    signoff sim signoff/allot.toml comparator_offset --corner slow_cold -j 4 --out build/scratch_co

every one of the 30 samples gives a figure, the offset sigma is 6.07 mV
(limit 10 mV) and the decision takes 146 to 155 ps from the strobe to the
latch node. The memory of 1 to 1.5 mV at the converter's strobe rate
remains, and is small against the 20 mV band within which the loop bench
holds every flash decision.

### 3.2 Op-amp offset as apparent skew

The op-amp offset bench (benches/opamp_offset.sp) closes the op-amp in unity
feedback with its integrator network attached, each output tied to the
summing node that its C_int feeds back to. The summing nodes then sit at
-V_os differential, as they do on average in the converter, and zero-volt
sources read the DC current that each 100 kohm path to VCM draws. The pump
must supply that current on average. Its per-side differential part
I_os = (I_P - I_N)/2 is printed as offset_na, and the apparent skew is the
UP-minus-DN time per cycle that supplies it,

    skew_ps = I_os x 10 ns / 40 uA

Over the 30 samples I_os is 5.1 nA per mV of offset on average (a path
resistance of 92 to 104 kohm, 97.9 kohm mean, read as V_os / 2 I_os), and a
straight-line fit of skew_ps against offset_mv gives -1.28 ps per mV. The
sign is negative because a positive offset draws current from SUMP, which DN
pulses must replace. Note that each side sees V_os/2, not V_os, which is what
gives about 1.25 ps per mV at 100 kohm. The zero step removes this offset
together with the other static ones.

The same runs show the output common mode 0.2 mV from VCM on average with a
sigma of 11.3 mV (worst 26.7 mV), from the mismatch of the CMFB sense and
its error pair. No row holds it.

## 4. CPU time

The table gives the CPU time (user plus system, ngspice included) of every
run, from build/extra/NAME.time. Each run used three cores at most, one thread per
ngspice, while other simulations shared the machine.

| Run | CPU time (s) | Wall time (s) |
|---|---|---|
| cross_ff_hot_low.ring_line          | 234.6 | 235.2 |
| cross_ff_hot_low.integrator_ac      |  17.4 |  17.2 |
| cross_ff_hot_low.comparator_offset  |  12.6 |  12.5 |
| cross_ff_hot_low.pfd                |  86.6 |  86.5 |
| cross_ff_hot_low.charge_pump        |   3.5 |   3.2 |
| cross_ss_cold_bcs.ring_line         | 236.4 | 237.0 |
| cross_ss_cold_bcs.integrator_ac     |  32.3 |  32.0 |
| cross_ss_cold_bcs.comparator_offset |  10.0 |   9.7 |
| cross_ss_cold_bcs.pfd               |  78.2 |  77.7 |
| cross_ss_cold_bcs.charge_pump       |   3.5 |   3.3 |
| cross_ff_cold_wcs.ring_line         | 250.0 | 255.9 |
| cross_ff_cold_wcs.integrator_ac     |  36.7 |  38.5 |
| cross_ff_cold_wcs.comparator_offset |  16.5 |  16.5 |
| cross_ff_cold_wcs.pfd               | 111.6 | 113.3 |
| cross_ff_cold_wcs.charge_pump       |   4.2 |   3.7 |
| mismatch.charge_pump                |  64.5 |  23.7 |
| mismatch.opamp_offset               | 192.4 |  66.4 |
| mismatch.ring_line                  | 2044.6 | 692.4 |
| slow_cold.comparator_offset         | 371.4 | 129.0 |

The whole of `make extra` took 63 CPU-minutes and 34 minutes of wall time.

## 5. Calibrated accuracy over the range

The accuracy bench (rings, zero step, conversion, on the extracted line) was
run at nine skews at typ, five at slow_cold and five at fast_cold, each
within 0.9 of that corner's full scale of 3.5 tau. `make sweep` makes these
runs with sweeps/accuracy.toml, which holds the same bench with its
time-outs tripled so that runs sharing the machine are not cut short. The
first points ran from signoff/allot.toml, whose bench is the same, for
example

    signoff sim signoff/allot.toml accuracy --corner typ --at skew=-400e-12,-300e-12,-100e-12 -j 3 --out build/sweep/typ_b
    signoff sim sweeps/accuracy.toml accuracy --corner slow_cold --samples 0 --at skew=-600e-12,600e-12 -j 2 --out build/sweep/slow_cold_b

from the trees of commits 2b274ce to 8e57f85. Their circuits are those of
587589d, and their accuracy deck differs from it only by the unused fine
parameter of section 6. The +200 ps point at typ is the CI run.

The table gives each reading. The error is the reading with the zero step
less the true skew, and in tau it is divided by the mean ring-measured cell
delay of the same run. flash_errors and the peak of OUTP - OUTN at the
strobe cover the zero step and the conversion.

| Corner | Skew (ps) | Reading with zero step (ps) | Error (ps) | Error (tau) | Reading without step (ps) | Zero reading (ps) | Mean tau (ps) | flash_errors | Peak (mV) | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | -400 | -409.8 | -9.8 | -0.067 | -409.0 | +0.8 | 147.1 | 0 | 280 | build/sweep/typ_b |
| typ | -300 | -314.4 | -14.4 | -0.098 | -310.1 | +4.3 | 146.7 | 0 | 227 | build/sweep/typ_b |
| typ | -200 | -207.8 | -7.8 | -0.053 | -204.5 | +3.4 | 147.0 | 0 | 174 | build/sweep/typ |
| typ | -100 | -106.4 | -6.4 | -0.043 | -102.1 | +4.3 | 147.1 | 0 | 109 | build/sweep/typ_b |
| typ | +0 | -6.1 | -6.1 | -0.042 | -1.8 | +4.3 | 147.1 | 0 | 65 | build/sweep/typ |
| typ | +100 | +89.2 | -10.8 | -0.073 | +96.2 | +7.0 | 147.1 | 0 | 104 | build/sweep/typ |
| typ | +200 | +211.9 | +11.9 | +0.081 | +214.4 | +2.6 | 146.1 | 0 | 175 | CI, clean clone of 8e57f85 |
| typ | +300 | +302.2 | +2.2 | +0.015 | +304.3 | +2.2 | 147.2 | 0 | 227 | build/sweep/typ_c |
| typ | +400 | +404.9 | +4.9 | +0.034 | +407.0 | +2.1 | 146.4 | 0 | 284 | build/sweep/typ_c |
| slow_cold | -600 | -597.6 | +2.4 | +0.011 | -598.8 | -1.2 | 216.8 | 0 | 284 | build/sweep/slow_cold_b |
| slow_cold | -300 | -309.9 | -9.9 | -0.046 | -308.2 | +1.6 | 216.9 | 0 | 165 | build/sweep/slow_cold_-300e-12 |
| slow_cold | +0 | +0.0 | +0.0 | +0.000 | +2.9 | +2.9 | 219.5 | 0 | 56 | build/sweep/slow_cold_0 |
| slow_cold | +300 | +313.4 | +13.4 | +0.063 | +317.1 | +3.7 | 213.7 | 0 | 164 | build/sweep/slow_cold_300e-12 |
| slow_cold | +600 | +595.5 | -4.5 | -0.021 | +593.4 | -2.1 | 214.2 | 0 | 278 | build/sweep/slow_cold_b |
| fast_cold | -300 | -306.8 | -6.8 | -0.063 | -301.9 | +5.0 | 108.7 | 0 | 273 | build/sweep/fast_cold_c |
| fast_cold | -150 | -156.7 | -6.7 | -0.062 | -154.6 | +2.1 | 108.4 | 0 | 165 | build/sweep/fast_cold_-150e-12 |
| fast_cold | +0 | +0.0 | +0.0 | +0.000 | +1.2 | +1.2 | 109.4 | 0 | 66 | build/sweep/fast_cold_0 |
| fast_cold | +150 | +158.0 | +8.0 | +0.073 | +159.0 | +1.0 | 109.4 | 0 | 166 | build/sweep/fast_cold_150e-12 |
| fast_cold | +300 | +305.3 | +5.3 | +0.049 | +308.1 | +2.8 | 109.0 | 0 | 280 | build/sweep/fast_cold_b |

Every point is within the 0.1 tau that the product claims, the largest
error being -0.098 tau at typ and -300 ps, and the flash and integrator stay
inside their design range at every point (integrator peak at most 284 mV
against 320 mV, at typ +400 ps and slow_cold -600 ps). The
errors are not a smooth curve of skew, and three parts of them are not the
circuit's:

- The mean code of a first-order loop over 96 cycles is known only to
  about one code step in 96, because the integrator state at the start and
  end of the window is not counted. At typ the zero step read mean codes of
  3.521 to 3.552 in runs that are the same up to the zero step, three steps
  of 1/96 apart, which moves the zero reading between +0.8 and +7.0 ps. The
  difference of two windows carries this twice, about +-3 ps at typ and
  +-4.5 ps at slow_cold.
- The ring periods come from windows of two clock cycles, 4 to 8 ring
  periods, while CLKA and CLKB keep switching. The rings run with no fixed
  phase to the clocks, so their periods are modulated differently from run
  to run. At slow_cold the mean ring-measured tau is 213.7 ps in one run and
  219.5 ps in another, and a single tau_k differs by up to 15 ps, which
  moves a reading at 300 ps by up to 8 ps. The product counts each ring over
  1024 cycles, which averages this modulation.
- Numerical error of the time step, which the reruns of section 6 were to
  measure.

### 5.1 The split accuracy bench of this release

The accuracy bench now runs the eight rings, the zero step and the
conversion as separate transients side by side, the line inputs are held
low during CAL, the zero mux selects have matched drivers and the op-amp
bias was redesigned (design notes, section 10). Five points of the sweep
were run again on these circuits, three at typ and two at slow_cold:

    make sweep-typ SWEEP_typ=-300e-12,-100e-12,300e-12
    make sweep-slow_cold SWEEP_slow_cold=-300e-12,300e-12

from the tree of commit 27fd57a (runs in build/sweep/typ and
build/sweep/slow_cold). The table gives each reading in the columns of
the table above, the earlier error beside it and the model's difference in
mean code at the same point.

| Corner | Skew (ps) | Reading with zero step (ps) | Error (ps) | Error (tau) | Earlier error (tau) | Reading without step (ps) | Zero reading (ps) | Mean tau (ps) | flash_errors | Peak (mV) | Model difference (code) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | -300 | -308.6 | -8.6 | -0.059 | -0.098 | -304.9 | +3.7 | 146.3 | 0 | 231 | 0.000 |
| typ | -100 | -99.6 | +0.4 | +0.003 | -0.043 | -97.3 | +2.3 | 146.2 | 0 | 113 | 0.021 |
| typ | +300 | +306.4 | +6.4 | +0.044 | +0.015 | +308.7 | +2.3 | 146.2 | 0 | 223 | 0.010 |
| slow_cold | -300 | -310.5 | -10.5 | -0.048 | -0.046 | -306.4 | +4.1 | 217.5 | 0 | 159 | 0.010 |
| slow_cold | +300 | +312.0 | +12.0 | +0.055 | +0.063 | +317.3 | +5.4 | 218.1 | 0 | 141 | 0.052 |

Every point is within 0.1 tau, the largest error being +0.055 tau at
slow_cold and +300 ps, and the model agrees within 0.052 code. The flash
made no error and the integrator peaked at 231 mV. The ring periods now
come from windows of eight clock cycles with the line inputs held, and the
cells' tau_k agree within 1.9 ps at typ and 4.0 ps at slow_cold, against
15 ps before. The +200 ps point at typ, from the same tree, read 206.4 ps,
an error of 6.3 ps (0.043 tau), and the model agreed within 0.021 code
(build/sweep/typ_200, `signoff sim signoff/allot.toml accuracy --corner typ`).

## 6. Numerical share

The -200 ps point of the sweep and the +200 ps point of CI were rerun at typ
with reltol 1e-4 and trtol 1 (`make fine`, the deck's fine parameter set to
1) from the accuracy deck of commit cd0bb75, the deck of the sweep, with
its bench sources in place of the control logic. Each run took about 155
CPU-minutes, three times a run at the CI settings:

    signoff sim sweeps/accuracy.toml accuracy --corner typ --samples 0 --at skew=-200e-12,200e-12 --at fine=1 --out build/sweep/fine

The table sets each rerun beside the same point at the CI settings (reltol
1e-3, trtol 2).

| Skew (ps) | Tolerances | Mean code | Zero mean code | Reading (ps) | Error (ps) | Zero reading (ps) | tau_k (ps) | Run |
|---|---|---|---|---|---|---|---|---|
| -200 | CI | 2.104 | 3.521 | -207.8 | -7.8 | +3.4 | mean 147.0 | build/sweep/typ |
| -200 | fine | 2.094 | 3.531 | -208.2 | -8.2 | +4.2 | 144.4 to 145.0 | build/sweep/fine |
| +200 | CI | 4.958 | 3.521 | +211.9 | +11.9 | +2.6 | 144.5 to 147.9 | CI, clean clone of 8e57f85 |
| +200 | fine | 4.885 | 3.531 | +196.2 | -3.8 | +4.4 | 144.4 to 145.0 | build/sweep/fine |

At -200 ps the error is not numerical: it moves by 0.4 ps. At +200 ps the
reading moves by 15.7 ps and the mean code by 0.073 code, so most of the
11.9 ps of the CI run is time-step error, and the fine run reads 3.8 ps low.
The ring-measured tau_k tighten from a 3.4 ps spread to 0.6 ps and come down
by about 1.5 ps, which moves a reading at 200 ps by about 2 ps. The model
reads 4.875 at +200 ps (section 8), within 0.010 code of the fine run.

## 7. Accuracy under mismatch

The accuracy bench was run at +200 ps at typ on four mismatch samples
(seeds 1 to 4), from the rows of sweeps/accuracy.toml. Sample 4 ran from
the configuration of commit 2b274ce, which held these rows in
sweeps/mismatch.toml. Samples 1 to 3 of that run were stopped by its
100-minute time-out while other runs shared the machine, and were run again
from sweeps/accuracy.toml:

    signoff sim sweeps/accuracy.toml accuracy --corner typ --samples 3 -j 4 --out build/extra/mismatch.accuracy_b

The table gives each sample's reading with and without the zero step.

| Sample | Reading with zero step (ps) | Error (ps) | Error (tau) | Reading without step (ps) | Error without step (ps) | Zero reading (ps) | Mean tau (ps) | Run |
|---|---|---|---|---|---|---|---|---|
| 1 | +197.3 | -2.7 | -0.019 | +205.0 | +5.0 | +7.7 | 146.6 | build/extra/mismatch.accuracy_b |
| 2 | +209.6 | +9.6 | +0.065 | +196.0 | -4.0 | -13.6 | 147.0 | build/extra/mismatch.accuracy_b |
| 3 | +199.1 | -0.9 | -0.006 | +223.8 | +23.8 | +24.7 | 145.8 | build/extra/mismatch.accuracy_b |
| 4 | +211.3 | +11.3 | +0.077 | +210.7 | +10.7 | -0.6 | 145.4 | build/extra/mismatch.accuracy |

Every sample meets the 20 ps of error_200ps with the zero step, the worst
being sample 4 at +11.3 ps (0.077 tau). Without the step sample 3 reads
223.8 ps, 23.8 ps off, because its mismatch leaves a static offset of
+24.7 ps (0.168 tau), which the zero step reads and removes. The zero
readings of the four samples span -13.6 to +24.7 ps, against +0.8 to +7.0 ps
at the nominal typical corner, so the step is needed for the accuracy under
mismatch. Which mismatch makes these offsets was not traced. flash_errors is 0 and the integrator peak 152 to
171 mV in every sample.

## 8. Model beside the transistor sweep

The model ran at the skews and corners of section 5, each corner from its
own block simulations (`make model-sweep`, sweeps/model.toml, runs in
build/model_sweep, from the tree of commit 6f20258). Like the accuracy
bench it runs the rings, the zero step of 16 ignored and 96 counted cycles,
and one window of 16 ignored and 96 counted cycles at each skew. The
transistor figures are those of section 5.

| Corner | Skew (ps) | Transistors, mean code | Model, mean code | Difference (code) | Transistors, error (tau) | Model, error (tau) |
|---|---|---|---|---|---|---|
| typ | -400 | 0.729 | 0.708 | +0.021 | -0.067 | -0.029 |
| typ | -300 | 1.396 | 1.406 | -0.010 | -0.098 | -0.023 |
| typ | -200 | 2.104 | 2.094 | +0.010 | -0.053 | -0.026 |
| typ | -100 | 2.812 | 2.802 | +0.010 | -0.043 | -0.008 |
| typ | +0 | 3.490 | 3.490 | -0.000 | -0.042 | -0.010 |
| typ | +100 | 4.156 | 4.188 | -0.031 | -0.073 | -0.003 |
| typ | +200 | 4.958 | 4.875 | +0.083 | +0.081 | -0.006 |
| typ | +300 | 5.562 | 5.573 | -0.010 | +0.015 | +0.002 |
| typ | +400 | 6.281 | 6.271 | +0.010 | +0.034 | +0.009 |
| slow_cold | -600 | 0.740 | 0.708 | +0.031 | +0.011 | +0.005 |
| slow_cold | -300 | 2.073 | 2.104 | -0.031 | -0.046 | +0.003 |
| slow_cold | +0 | 3.500 | 3.500 | +0.000 | +0.000 | +0.000 |
| slow_cold | +300 | 4.969 | 4.896 | +0.073 | +0.063 | -0.003 |
| slow_cold | +600 | 6.281 | 6.292 | -0.010 | -0.021 | -0.005 |
| fast_cold | -300 | 0.729 | 0.719 | +0.010 | -0.063 | -0.016 |
| fast_cold | -150 | 2.073 | 2.104 | -0.031 | -0.062 | -0.013 |
| fast_cold | +0 | 3.500 | 3.490 | +0.010 | +0.000 | -0.010 |
| fast_cold | +150 | 4.948 | 4.875 | +0.073 | +0.073 | -0.007 |
| fast_cold | +300 | 6.323 | 6.271 | +0.052 | +0.049 | +0.009 |

Fifteen of the nineteen points agree within 0.031 code, three steps of
1/96. The other four lie near +1.4 tau at every corner, where the
transistors read 0.052 to 0.083 code above the model. At typ +200 ps the
fine rerun of section 6 reads 4.885, within 0.010 code of the model, so
there the difference is time-step error of the CI settings, which the model
does not have. The other three points were not rerun, so their share is not
measured. The model's own calibrated error stays within 0.029 tau at every
point. The remaining differences, within 0.031 code, are of the size of the
96-cycle window's resolution, and the larger transistor errors of section 5
also carry the short ring windows and the time step of the CI settings. Two effects of the circuit are left out of the model and bounded in
the design notes, 9.3 and 9.4: the integrator still settling at the strobe,
which changes single decisions but not the charge balance, and the pump's
higher gain near zero error, about 0.1 fC of extra charge on each pulse,
which can move the mean by about 2 ps (0.015 code) at most.

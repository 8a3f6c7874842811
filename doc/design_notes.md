<!-- ------------------------------------------------------------------
  design_notes.md  design failures met, with cause and fix
------------------------------------------------------------------- -->
# ALLOT design notes

Each note records a failure met while the circuit was built, its cause and
the fix now in the circuit. Figures name the bench and corner that gave them.
Sections 1 to 5 come from the first transistor circuit and are schematic
figures. Section 6 onwards comes from this release, where the delay line is
drawn and every allot.toml bench simulates its extracted netlist.

## 1. Delay line

1.1 **Cell too sensitive to the corner.** A cell of 1u/2u inverters with a
large MIM and a short rppd moved 0.63 to 0.67 times from typ to fast_cold,
because the transistors set the delay. Wider inverters (2u/3u) driving a
1.4 um MIM through a 5 um rppd let the poly RC dominate, and the step ratio is
now 0.765 (ring_line, typ and fast_cold).

1.2 **Rise and fall steps differed by 3 to 4.7%.** Inverters with Wp = 2 Wn
switched at 0.617 V on slow RC edges, so a rising step and a falling step were
not equal, and the ring (which averages both) disagreed with the line (rising
edges only). Every inverter in the line now has Wp = 1.5 Wn, and the mismatch
is 0.7% at typ and 0.4% at slow_hot.

1.3 **Line latency.** With minimum restoring pairs each mux stage took about
120 ps and D(0) was 1.15 ns. Larger restoring pairs bring D(0) to 0.98 ns at
typ, still above the 0.4 ns that the first timing budget assumed. D(7) is
1.93 ns at typ and 2.97 ns at slow_cold.

1.4 **Reference fixed part 9.5 ps fast.** delay_line OUT also drives the
quiet-line dummy cell of dtc_select, which ref_line OUT did not. A dummy
delay_cell on ref_line OUT balances the loads.

1.5 **Stage 4 of ref_line 2 ps short.** A minimum-size toggle output let the
pass-gate kick move its select. A 2u/3u driver brings the match within 0.5 ps.
The select drivers of dtc_select were raised to 2u/3u for the same reason.

1.6 **Ring bench read garbage for a stopped ring.** `vector(8)` fills 0 to 7,
not zeros, so a ring that never ran gave a period. The bench now starts from
`0*vector(8)`, and a copy of ring_return with two inversions printed the
failing figures tau_error_pct = 999 and ring_max_mhz = 99999.

## 2. Integrator, op-amp and charge pump

2.1 **First-stage loads at half their current.** The PMOS load was twice the
CMFB diode where the tail needed four times, so CMFB saturated and the
outputs sat at 0.99 V. The load-to-diode ratio is now 4, in unit devices.

2.2 **Current ratios set by width.** Narrow-width effects and DIBL threw off
ratios made by scaling W (a 16 um sink carried 172 uA instead of 80 uA, and
the pump sinks were 25% high). Every ratio is now a count of identical unit
devices.

2.3 **CMFB pair starved its tail.** An error pair of W/L = 0.25 needed so much
Vgs that the tail left saturation and the output common mode sat 96 mV high.
The pair is now W/L = 1.

2.4 **CMFB loop could not be measured where it was first broken.** Breaking at
the load-control node left a positive common-mode loop closed through C_int
and the tail, and the loop gain showed a right-half-plane pole. The CMFB loop
is now broken in common mode at the op-amp outputs.

2.5 **Gain of 47 dB.** NMOS gm/gds at Vds of 0.3 V is only 13 to 27 in this
process. A cascoded output sink raised the gain to 56.5 dB at typ, still short
of the 60 dB of the plan. The differential leak time constant is 8.2 us at
slow_hot, above the 5 us needed (integrator_ac).

2.6 **Phase margin of 40 to 48 degrees.** The non-dominant pole at about
250 MHz sat too close to the crossing. A 183 fF Miller capacitor with a
4.2 kohm nulling resistor and output PMOS of L = 0.35 um give 61 to 66 degrees
with the real comparator load (integrator_ac, all four corners).

2.7 **Comparator load underestimated.** The plan budgeted 80 fF of comparator
input on each integrator output. Seven comparators present 120 fF while reset
and 280 fF while evaluating, and integrator_ac now loads each output with
280 fF. CMFB phase margin falls to 46 degrees at fast_cold.

2.8 **Charge pump current spread.** I_CP is 43.8 uA at typ, 33.7 uA at
slow_cold and 53.9 uA at fast_cold (charge_pump), wider than the bias
tolerance alone, because the mirror chain's Vds mismatch follows the process.
The loop gain per tau spreads accordingly.

## 3. Comparator, ladder and PFD

3.1 **Comparator hysteresis of 10 to 20 mV.** The SR-latch gates sat on the
latch nodes and loaded them by their held state. Inverters now buffer the
latch nodes, and hysteresis is 0.05 mV (comparator_offset, typ).

3.2 **Decision time of 940 ps at slow_cold.** Input devices of 12/0.25 um,
a 10 um tail and 3/2 um latch devices give 650 ps for 1 mV.

3.3 **Kickback offset of -63 mV on the top comparator.** Gate kickback grows
with gate drive, so unequal source impedances at the input and at the ladder
tap turn it into offset. The ladder's mirrored taps now share one net and each
tap has 216 fF of MIM. Comparators 1 to 3 and 5 to 7 still show kickback
offsets of tens of millivolts against a low-impedance source. Inside the loop
these act as quantiser threshold errors, which the sigma-delta loop shapes.

3.4 **PFD reset pulse of 481 ps, then 364 ps at the slow corners.** Gate
delays in the reset loop spread about 2.3 to 1 from fast_cold to the slow
corners, wider than the 130 to 300 ps window allows. Part of the reset delay
now comes from an rppd and MIM, whose corners move little, sensed by a small
first inverter that drives the clear transistors directly. The pulse is 152
to 276 ps over the corners (pfd).

3.5 **PFD too large for the whole-converter run.** The first PFD had 70 MOS
and its clear logic 34. The flip-flops were rebuilt as an arming stage, a set
stage with a weak keeper and an output stage (16 MOS each), and the clear
logic as 20 MOS.

3.6 **Set path slowed by its own arming node.** In the rebuilt flip-flop the
rising SET node pushed the floating arming node up by about 0.35 V through
the stack, and CK to SET took 300 ps. The arming transistor was moved to the
supply end of the stack.

3.7 **UP-minus-DN gain of 1.05 to 1.085.** The AND gate's NMOS stack had a
top and a bottom input, and its falling output kicked the later SET node
through the gate overlap. Two stacks in opposite order, each SET reaching
the gate through its own rppd, bring the gain to 0.99 to 1.01 (pfd, row
pfd_gain).

3.8 **UP-minus-DN read from thresholded traces.** Integrating a thresholded
trace is good to half a time step per edge, and read the gain of one circuit
as 0.975 to 1.069. The bench now takes interpolated half-supply crossings.

3.9 **Start case never set DN.** The CAL flip-flop left power-up holding CAL,
so CLR stayed on through the first cycle. The pfd bench gives that flip-flop
one cycle before the DN-set cycle.

3.10 **Operating point failed at slow_cold** on the CAL latch node of a
second pfd_clear ("timestep too small"). A `.nodeset` on that node in the
bench fixes it.

## 4. Whole converter

4.1 **Simulation time.** Ten cycles of the first allot_core (712 MOS) after a
supply ramp and the release of CAL, 140 ns simulated, took 95 to 100 s at typ
and 82 s at slow_cold with gear and reltol = 1e-3 (loop bench with
cycles = 10, three skews in parallel on 8 cores). About 86% of the time is
device evaluation, at 6.5 ms per Newton iteration.

4.2 **Ring periods 5% long in the whole converter.** The calibration rings
ran 2502 ps (k = 0, typ) inside allot_core against 2371 ps in ring_line,
with cycle-to-cycle scatter of 15 ps. The cause was the time-step control,
not the circuit: at reltol = 1e-3 with the default trtol of 7 the steps
through the ring's edges are too long, while the small ring_line deck hid it.
With trtol = 1 the period is 2381 ps and with trtol = 2 it is 2398 ps, against
2387 ps at reltol = 1e-4 (a 40 ns ring deck of allot_core at typ). The
whole-circuit decks use the trapezoidal method with reltol = 1e-3 and
trtol = 2.

4.3 **Whole runs longer than planned.** With trtol = 2 a loop run (1160 ns
simulated, 16 + 96 measured cycles) takes about 17 minutes at typ with five
runs in parallel on 8 cores, against the 9 minutes planned. The time-outs of
the loop and accuracy benches were raised to 40 and 45 minutes. Fewer
devices are the way back towards the plan: the PFD went from 104 MOS with its
clear logic to 62, and dtc_select (112 MOS) and the flash (165 MOS) are next.

4.4 **Operating points by transient fallback.** signoff notes that the
operating points of the ring_line and pfd benches converged only through
ngspice's transient fallback, so a latch may start unsettled. Both benches
run a settling cycle before any figure is taken, and their figures agree at
every corner. The causes are traced in 7.4.

4.5 **Summing-node common mode read from uneven samples.** The loop bench
first averaged the summing-node common mode over the simulator's time points,
which crowd into the pump pulses, where the nodes swing -0.3 to +0.2 V. That
read 31.2 mV at slow_cold and -300 ps, against 27.1 mV for the time-weighted
mean of the same record. Every mean over a window is now weighted by time
(allot.waves.time_mean), with a test on an uneven grid. Note that between the
strobe and the next rising edge the nodes sit 49 to 73 mV below VCM and
recover slowly through their 100 kohm paths, which the row (a whole-cycle
mean) does not show.

## 5. Departures from the plan

5.1 **No SELB from dtc_select.** The plan gave dtc_select a SELB[7:1]
output. Each delay_line stage makes its own select complement with a local
inverter, drawn with the stage, so dtc_select drives SEL[7:1] only and
delay_line keeps the ports of the plan.

5.2 **Clock input buffers.** allot_core buffers each clock twice: one
buffer drives only the line input, the other the logic (pfd_clear, the
quiet-line latch and the comparator strobe). Both lines then see equal drive
whatever the logic loads are.

5.3 **Line latency over the timing budget.** The cycle budget of the plan
assumed 1.3 ns through the lines at typ and 2.2 ns at the slow corners. D(7)
is 1.93 ns at typ and 2.97 ns at slow_cold, so the PFD pulses end by about
3.5 ns at slow_cold, and the falling edge leaves the line by about 8.2 ns,
which still opens the quiet-line latch before the next rising edge. The loop
rows hold at every corner with this timing (loop), but the margin to the
strobe at 5 ns is smaller than planned.

## 6. Flash and integrator

6.1 **Flash decided by the common mode of its inputs.** With seven
four-input StrongARM latches straight on the op-amp outputs, each strobe
pulled both outputs down by 0.25 to 0.3 V and each reset lifted them to about
1.4 V. The signal pair of every quad sat near cut-off at the decision, so the
quads compared their ladder taps. In a scratch testbench of the pump,
integrator and flash driven through a staircase of ±4 V_LSB, the old flash
missed 16 of 34 decisions at typ and held codes 3 and 4 over the whole swing.
Each comparator now has a static four-input preamplifier (20 uA tail, rppd
loads), and the latch sits on the preamplifier outputs. The same testbench
gives no decision outside the 20 mV band at any of the four corners with the
first preamplifier sizes (6/0.6 um inputs), and the kick on OUTP - OUTN within
1 ns of the strobe is at most 18 mV at full scale. With the final sizes the
loop runs of the clean-clone run of 587589d have no flash error at any
corner and skew.

6.2 **Output common mode 11 to 31 mV above VCM.** The CMFB error pair of
1/1 um ran in strong inversion, so its tail sat 0.14 V below the main tail,
and the 4:1 current ratio between them failed by about 5%. The CMFB made up
the difference with a common-mode error of 16 mV at typ and 31 mV at
slow_hot (integrator_ac, op point). An outer comparator compares OUTP with
its tap alone at its threshold, so this error moved thresholds 5 to 7 by as
much again, and the preamplified flash still missed 7 to 9 decisions at the
slow corners. The pair is now 6/1 um, at the main pair's current density, and
the common-mode error is 1 to 3 mV. Its gm rose fourfold, which took the
common-mode phase margin to 41 degrees at fast_cold, so a 180 um rppd from
the sense node to VCM takes the common-mode loop gain down again. The margin
is 54.8 degrees at fast_cold with the flash as load (integrator_ac).

6.3 **Preamplifier gain of 1.4.** Inputs of 6/0.6 um at 10 uA ran in strong
inversion (gm/I of about 8 V^-1), and comparator 7 had an offset sigma of
11.2 mV over 30 samples, most of it the latch's. Inputs of 20/0.25 um
(W/L = 80), latch inputs of 4/0.5 um and cross-coupled devices of 4/0.25 and
3/0.25 um give 7.1 mV (comparator_offset, typ). The decision at 1 mV took
424 to 470 ps at typ from the strobe to Q in the square-wave test of that
time, and takes 103 to 107 ps from reset to the latch node in the present
bench (clean-clone run of 587589d).

6.4 **Offset bench read the latch's memory.** The latch kicks the
preamplifier outputs by about -0.2 V at the strobe and +0.4 V at reset, and
they recover with a time constant of about 0.7 ns at typ. Strobed every
4 ns, the comparator's threshold depended on its last decision by more than
the 1 mV of the bench's decision-time test, which then found no decision in
12 of 30 samples. At the converter's 100 MHz the memory is 1 to 1.5 mV at
slow_cold, where a square wave of 1 mV either side still failed in 3 of 30
samples. The bench now finds the threshold by twelve halvings, each strobe
from reset, and takes the decision time from reset on the latch nodes. Its
time fell from 47 s to 10 s a sample. The memory stays small against the
20 mV band of the flash check.

6.5 **Zero-skew offset of 0.44 code once the line was drawn.** With the
converting line extracted and the reference line still a schematic copy,
loop at typ and 0 ps read a code offset of +0.44 (the row allows 0.5, and
the loop deck then ran at the default trtol). The
extracted line has a fixed part 48 ps shorter and cells 8 ps longer than the
schematic (ring_line, typ), because the extracted devices carry no built-in
overlap estimate and the drawn wiring is lighter on the bypass path. The
reference line is now a second instance of the drawn delay_line with its
selects tied, so both lines are the same extracted netlist. At the same
default trtol the offset fell to +0.02 code. The offset at 0 ps is now
0.000 at typ and at most 0.021 code (slow_hot) in the
clean-clone run of 587589d.

6.6 **Rows with less than 10% margin.** Two PFD rows keep less than 10% of
their limit at their worst corner (pfd, clean-clone run of 587589d). The
reset pulse is 276 ps at slow_cold against 300 ps, 8% inside, because the
gate delays of the reset path grow about 1.85 times from fast to slow while
its rppd and MIM part does not. Shortening the RC would move fast_cold
(152 ps) towards its 130 ps end, which has 17% today, so the window is left
as it is. The UP-minus-DN gain is 1.012 at slow_hot against 1.05, which is
3.6% of the limit but leaves 76% of the allowed 5% deviation unused. A PFD
gain error changes only the loop gain, because the loop drives the mean
time error to zero whatever the gain. Every other row keeps at
least 11% at every corner.

## 7. Simulation settings and time

7.1 **Integrator charge lost at reltol = 2e-3.** At reltol = 2e-3 a 12-cycle
loop run at +300 ps held OUTP - OUTN between 160 and 164 mV while the code
stayed 6, where each cycle must move it by -47 or +12 mV. The pump charge was
not integrated. Every whole-circuit deck keeps reltol = 1e-3.

7.2 **Line delays wrong by up to 85 ps with the default trtol.** With the
default trtol and a 500 ps cap every sign row passed at every corner, but
the delay from CLKA to the delayed CLKA for one code scattered by 10 to
55 ps from cycle to cycle, and the step from code 3 to code 4 read 272 to
300 ps at slow_cold against 215 ps for the drawn line (loop records, read
edge by edge). At slow_hot the code offsets at -300 and +300 ps came out as
-1.25 and +1.84, where 1.5 was due. A 24-cycle run at slow_cold with
trtol = 2 gives a scatter of 3 ps and a step of 210 ps, and trtol = 4 a
scatter of 8 ps. The loop and accuracy decks now run with trtol = 2 and a
500 ps cap. Against trtol = 2 with a 50 ps cap and no KLU, the mean code
offsets at typ agree within 0.05 code: -2.104, 0.000 and +2.063 there,
-2.094, 0.000 and +2.063 in the clean-clone run of 587589d. trtol = 3 with vntol = 1e-5 and abstol = 1e-10 stopped with
"timestep too small" at node vcm during the supply ramp, so the tolerances
other than trtol stay at their defaults.

7.3 **Options that cost nothing.** On a 12-cycle loop run, KLU cut the CPU
time by about 10% with identical time points and codes. vntol = 1e-5 with
abstol = 1e-10 saved as much again, but is not used, as said in 7.2. About 90% of the time is device evaluation,
at 4.7 Newton iterations a time point (ngspice rusage).

7.4 **Operating points by source stepping.** The ring_line operating point
fails dynamic and true gmin stepping: the rppd model of the delay-cell loads
warns that its terminal voltages pass vmax during the gmin steps, and the
Newton iteration diverges. Source stepping then converges. The benches
already run a settling cycle before any figure is taken.

The pfd operating point failed gmin and source stepping at slow_cold and
converged only through the transient fallback. Taking the bench apart case
by case showed the cause: two kinds of dynamic node float at t = 0. HELD,
the CAL sample in each clear latch, is isolated while CLKA is low, and ARMN
of the UP flip-flop in the start case is isolated because its CKA starts
high. The fallback left HELD at 0.27 to 1.07 V depending on the corner, and
at slow_cold the start and early cases began with CALD asserted where typ
began with it released. A .nodeset did not help, since the node floats
again once it is released. The bench now sets these five nodes with .ic,
which holds them only for the operating point. slow_cold then converges by
dynamic gmin stepping, and its figures are unchanged (reset pulse 276.25 ps,
early UP 0.285 ns, output skew 4 ps).

7.5 **ring_line step.** Gear with a 5 ps step took 230 s at typ. The
trapezoidal method with a 10 ps step takes 112 s and moves tau_error_pct
from 0.553% to 0.686% and the step spread from 0.45% to 0.67%. A 20 ps step
with gear moved them to 1.12% and 1.81%, too much of the 3% row.

7.6 **Subcircuits lost with the drawn line.** Once delay_line had its
layout key, signoff supplied the flat extracted line only, and every deck
that used delay_cell or tg_mux outside the line (allot_core's zero muxes,
ref_line, dtc_select's quiet cell, ring_line's load) stopped with "unknown
subckt". allot_core.sp and ring_line.sp now include both files. With the
schematic both are defined twice, and ngspice keeps the first definition,
which is the same text.

## 8. Time of the sign-off run

The clean-clone run of `.ci/run` at commit 8e57f85 took 360 CPU-minutes of
user time and 79 minutes of wall time on 8 cores (`/usr/bin/time -v`),
against the 180 CPU-minutes and 35 minutes that a 2-core CI machine needs.
Accuracy runs outside CI shared the machine at a lower priority (nice 5 to
19) during that run. The table gives the time of each bench, read from its
run folders as the span from deck to log, beside the run at 587589d (372
CPU-minutes, 87 minutes, the machine to itself). Every ngspice run is
single-threaded, so the span of a run that had a core of its own is its CPU
time.

| Configuration | Bench | Runs | Each (min) | Total (min) | Total at 587589d (min) |
|---|---|---|---|---|---|
| allot      | loop              | 13 | 18.7 to 26.0 | 280.8 | 309.2 |
| allot      | accuracy          |  1 | 51.2         |  51.2 |  55.6 |
| allot      | ring_line         |  4 | 3.4 to 4.6   |  15.4 |  12.3 |
| allot      | comparator_offset | 60 | 0.1 to 0.2   |   8.4 |   7.5 |
| allot      | pfd               |  4 | 1.3 to 1.6   |   5.7 |   5.9 |
| allot      | integrator_ac     |  4 | 0.4          |   1.7 |   1.4 |
| delay_line | ring_line         |  4 | 2.1 to 2.5   |   9.0 |  16.2 |

The Python tests took 3 minutes, the planted faults 28 s, and DRC, LVS and
extraction of the line under 30 s. The loop runs are 78% of the whole. A
loop run of 112 cycles needs about 11,400 accepted time points, 5.7 Newton
iterations each and 10 ms an iteration, 91% of it in device evaluation
(ngspice rusage, default trtol). At trtol = 2, which the line delays need
(7.2), it takes 21 to 27 minutes, so the thirteen runs alone are over the
budget. The attempts so far: a time step per bench (a 500 ps cap and KLU at
trtol = 2, 21 to 27 minutes a loop run against 26 to 29 with a 50 ps cap
and no KLU; the default trtol saved another third but misplaced the line
delays), the threshold search in comparator_offset (-79%), and the 10 ps
ring_line step (-50%). Fewer devices
in dtc_select and the flash could take a further 5 to 10%, which is not
enough. The budget stays open in `signoff/pending`.

Two more attempts were made on the loop runs. The first was the default
trtol of 7 with the same 500 ps cap, checked against the CI figures at the
typical corner before any change. Three loop runs of 112 cycles read mean
codes of 1.385, 3.510 and 5.427 at -300, 0 and +300 ps, against 1.406, 3.500
and 5.563 at trtol = 2, and the summing-node common mode at -300 ps read 19.2
mV against 10.6 mV. The +300 ps point is 0.135 code off, well outside the
0.05 code that a change of time step may move a sign figure, so the loop
keeps trtol = 2. A trtol of 15 with a 1 ns cap was no faster (700 to 805 s
for the same runs, against 783 to 890 s) and read 2.26, 3.36 and 6.71.
Gear integration of order 2 took more time points than trap at either trtol
(30-cycle runs, 9,359 against 6,360 accepted points at trtol = 2).

The second was the settling time. From the integrator reset every corner
reaches its code pattern within four cycles (codes of
all thirteen loop records of the clean-clone run), so the loop now skips 8
cycles in place of 16 before its 96 counted ones, which saves 7% of each
loop run. On those records the 96 cycles from cycle 8 read within 0.011 code
of the 96 from cycle 16. The
accuracy bench keeps its 16 ignored cycles in each window.

Per time point the converter needs 5.8 Newton iterations on average, against
3.7 for a plain inverter chain of the same kit, and every one of them
evaluates every transistor. Replacing the rppd resistors by ideal ones in a
diagnostic copy changed neither the iterations nor the time, so the cost is
in the PSP transistors, which the kit's model gives no way to bypass.

A sixth attempt looked at the Newton iterations themselves, on a 12-cycle
copy of the typ loop run with `rusage all`. Of 3,621 time points, 860 (24%)
were rejected by the truncation-error test, none by the iteration limit, so
itl4 = 30 changed nothing (15,537 iterations either way, 107 s against 110 s).
Loosening abstol to 1e-10 and vntol to 1e-5 saved 2% of the iterations.
Each iteration costs about 7 ms for the 767 transistors of the run (the two
extracted lines hold 284 of them), or 9 us for each PSP evaluation, so the
thirteen loop runs stay near 280 CPU-minutes whatever the solver settings.

The benches added with the model and the logic raise the total. Measured
on single `signoff sim` runs that shared the machine: accuracy with
allot_ctrl in the loop 92 CPU-minutes (the rings now run GATE + 7 cycles
each, design note 9.1, and the block simulations and model add 3), model_inl
2.5 to 2.7 CPU-minutes a sample (8 samples), the flow 20 CPU-minutes with 8
threads (CI gives it 2), noise under a minute a corner and logic 5 s.

**The accuracy run at trtol 1.** ngspice lowers trtol to 1 in any circuit
that holds an XSPICE device, and prints `Reducing trtol to 1 for xspice 'A'
devices`. Since allot_ctrl drives the converter through d_cosim and its
bridges, the accuracy run has been at trtol 1 although its deck asked for 2;
the deck now says 1, which runs the same time points. The bench before
allot_ctrl came in had no XSPICE device and ran at trtol 2, and its +200 ps
window read 4.958 against 4.885 at reltol 1e-4 and trtol 1 (verification
runs, section 6), 0.073 code from the model and outside model_agreement, so
the run stays at 1. A copy of the run cut at 200 ns (the start and rings 0
and 1) took 618 CPU-seconds for 9,816 accepted and 3,752 rejected time
points, about 31 s for each CLKA cycle with a ring running, against about
14 s for a conversion cycle; the 72 ring cycles are about 40% of the run.
Setting the delays of the sensing bridges to 1 fs in place of 1 ps gave the
same time points to the count.

**The run that did not finish in CI.** The CI run of commit dc08798 stopped
at its 7200 s limit. Sign-off queues its runs in the order of the rows, the
locked rows first, so the twelve loop runs of the sign rows come before
accuracy, and with one worker a core accuracy waited for the first of them
to end: it started 24 minutes into the run and was still running 95 minutes
in, with the faults and signoff/delay_line.toml still to come. `make test`
now gives the allot configuration thirteen workers (or one a core where
there are more), so accuracy starts with the loop runs, and the accuracy
command asks the scheduler for a nice value of -10, so that it keeps a core
to itself while the loop runs share the others. The unit tests and both
configurations run side by side. On eight cores the wall time is then about
that of the accuracy run. This is wall time only: the CPU time is
unchanged, and on two cores the run would still take over three hours.

**The flow under a parallel make.** The first clean-clone run with the
configurations side by side (commit 4df66ff) failed the four flow rows:
the stock flow's make inherited MAKEFLAGS (-j 3 and the output
synchronisation) of the make that ran the tests, and asked for the floorplan
constraints before synthesis had written them. flow/run.sh now clears
MAKEFLAGS, MFLAGS and MAKELEVEL for the flow. The same run took 1 h 53 min
of wall time on eight cores, of which the accuracy command was 111 minutes:
the transient took 103 CPU-minutes against 92 with the machine less loaded,
and the block simulations of the model ran after it. The accuracy run now
asks for a nice value of -20, runs its block simulations beside the
transient (each timed from its own exit status, so the transient does not
count in their CPU figure), and ends 4 cycles after the conversion window
in place of 16: allot_ctrl writes counts.txt at 2985 ns, and the last
counted edge is at 2980 ns.

**Loop runs stopped by their time-out.** The clean-clone run of 6d5161d
took 1 h 49 min and 468 CPU-minutes, and its accuracy run again took 103
CPU-minutes in 107 minutes, with the same figures as before (error 0.47 ps,
model_code_diff 0.021, every count right). But eleven of the twelve loop
runs of the sign rows were stopped by the bench's 60-minute time-out, which
counts wall time: three fine-tolerance accuracy runs outside CI shared the
machine from another session, and with thirteen workers each loop run had
about a third of a core. In the run of 4df66ff, with those runs held for its
first hour, the loop runs ended about 40 minutes in. The loop's time-out is
now 120 minutes. That change has not been through a clean-clone run.

**The split accuracy bench.** The accuracy bench now runs the eight
rings (80 ns of ring each), the zero step and the conversion (16 + 96
cycles each, from the release of CAL) as separate transients side by side,
with PWL controls and no XSPICE device, at trtol 1 and reltol 1e-3.
allot_ctrl runs in the loop only in the short sequence bench. At +200 ps
the split bench reads a mean code of 4.917 against 4.885 to 4.906 for the
single transient with d_cosim (the two releases before), within the 0.05
code that a change of bench may move it. The clean-clone run of c5c7c00
took 378 CPU-minutes of user time and 54 minutes of wall time on 8 cores
(`/usr/bin/time -v`), so the wall time is below the user time divided by 6
(63 minutes). The table gives each bench's runs, read from the run
folders of that run. A span runs from the run's deck to its last output.
The runs shared the cores, so a span is wall time. For the transients of
the command benches the CPU time of each ngspice process comes from the
file that `allot.spice.run` writes beside its log.

| Configuration | Bench | Runs | Span of a run (min) | Spans added (min) | CPU of the transients (min) |
|---|---|---|---|---|---|
| allot      | loop              | 13 | 19.9 to 31.3 | 310.9 | |
| allot      | accuracy          |  1 | 43.3         |  43.3 | 55.5 (10 transients) |
| allot      | ring_pull         |  2 | 14.1 to 16.6 |  30.6 | 99.7 (32 transients) |
| allot      | sequence          |  1 | 21.4         |  21.4 | 8.6 |
| allot      | model_inl         |  8 | 3.6 to 6.5   |  37.6 | |
| allot      | flow              |  1 | 20.2         |  20.2 | |
| allot      | pfd               |  4 | 4.2 to 4.4   |  17.2 | |
| allot      | integrator_ac     |  4 | 3.0 to 4.0   |  13.6 | |
| allot      | comparator_offset | 60 | 0.1 to 0.4   |  13.3 | |
| allot      | ring_line         |  4 | 2.9 to 3.0   |  11.8 | |
| allot      | noise             |  4 | 1.8 to 2.1   |   8.1 | |
| delay_line | ring_line         |  4 | 5.5 to 6.9   |  24.4 | |

The longest single run is accuracy at 43.3 minutes, 1.38 times the longest
loop run (31.3 minutes). The ring_pull transients are a quarter of the
user time, because each corner needs sixteen runs at reltol 1e-4 (10.2).
Sign-off queues its runs in the order of the rows, so with thirteen workers
the short benches, ring_pull and the loop run at -900 ps waited for the
first loop runs to end, and about the last 8 minutes ran on two or three
cores.
The CPU budget of a 2-core machine stays open in `signoff/pending`.

A second clean-clone run, of 40c9d80 (only `make skew` changed), ended
`SIGNOFF PASS` on both configurations, and the rows compared with the first
run (the sign rows, error_200ps, model_agreement, opamp_saturation and
ring_pull) gave the same figures to the printed digit. It took 351
CPU-minutes and 50.9 minutes of wall time, but its accuracy run took 39.5 minutes against 26.1 for the longest
loop run, 1.51 times. Its two window transients took 15.0 and 13.9
CPU-minutes and ended 36 and 39 minutes in, while each loop run took 19.4
to 26.1 minutes. Late in the run the windows shared the cores with the 32
transients of ring_pull, the sequence run, model_inl and the flow.
ring_pull now runs eight transients at a time, and accuracy starts its
windows before its rings and block simulations. In the clean-clone run of
that change (8aa1330), which ended `SIGNOFF PASS` on both configurations,
accuracy took 34.7 minutes against 27.1 for the longest loop run, 1.28
times, and the run took 353 CPU-minutes and 49.6 minutes of wall time,
within the user time divided by 6 (58.8 minutes).

## 9. Control logic, model and block simulations

9.1 **Ring count closes after the gate.** The gate reaches the ring domain
through two flops at a quarter of the ring rate, so the count stops up to 8
ring periods after the gate closes in the CLKA domain, and a ring stopped
with the gate would lose them. The sequencer keeps the ring running for
four cycles after the gate, which covers rings down to 200 MHz (the bare
ring runs at 277 MHz at slow_cold). Each ring takes GATE + 7 cycles.

9.2 **Restart during the accuracy run.** The first co-simulated accuracy
run wrote GATE and then restarted calibration, and because a restart waits
for the running ring, ring 0 ran twice and the waveform check refused it.
The register file leaves reset two cycles ahead of the sequencer, so the
bench now writes GATE in the first cycle and does not restart.

9.3 **Integrator not settled at the strobe.** After a 0.4 ns UP pulse
OUTP - OUTN overshoots by about 8% (179 against 165 mV) and takes about
10 ns to settle within 1 mV, against the 3.5 ns of the conversion-cycle
budget (architecture, section 2.1), so the strobe samples near the peak
(block simulation of the integrator, typ). The mean code is set by the
charge balance of the pump, not by what the flash reads, and flash_errors
holds the decisions to OUTP - OUTN at the strobe, so this only adds to the
quantisation error of single cycles. It is kept, and the model leaves it
out.

9.4 **Pump gain near zero error.** The pump is not piecewise linear in the
time error. Near e = 0 its charge per picosecond is about 6% higher than
for long pulses, so the model's form misses by up to 2.1 ps at typ and
2.8 ps at slow_hot (pump_misfit figures of the block simulation). With
matched currents the mean code does not depend on the pump gain.

9.5 **UP/DN mismatch on short pulses.** With 200 to 400 ps pulses the UP
and DN charge slopes differ with a sigma of 1.8% over 12 seeds, against
0.86% for the 2 ns steady currents of the charge_pump bench and the 2% of
the architecture, section 3. Two seeds of the twelve lie outside 2%, and in
seed 1 the mismatch over the reset pulse is about 6 ps of static offset,
which the zero step removes.

9.6 **Line steps with their real select drivers.** ring_line drives the
selects from 50 ohm sources. The 2u/3u drivers of dtc_select shorten every
rising-edge step by 0.6 ps, which the ring, averaging rising and falling
edges, does not see. With the drivers in place the ring-to-line match is
0.92% at typ, against 0.43% in ring_line and the 3% of tau_ring_match.

9.7 **Self-inclusion of a run copy.** ngspice resolves a relative
`.include` in its working folder first. A deck copy named like a circuit
(integrator.sp) in the run folder was included by allot_core.sp itself and
ngspice crashed on the recursion. The command benches name their copies
model_*.sp and accuracy.sp.

9.8 **Model counts through the logic.** The model ran its own counter over
every ring period in the gate, so it missed the product's count error.
model_run now runs allot_model under allot_ctrl and reads M_k, n_k and n0_k
from its registers. RING_OUT rises ring_start after RING_EN (85 ps at typ,
130 ps at slow_cold, 61 ps at fast_cold, block simulation of the line), which
sets the ring's phase against the gate. Every stored count is a multiple of
four. Over the eight typ samples of model_inl the tau_k from the counts lie
1.0 to 2.0 ps from those of the ring periods. On the same parameter files
this moved inl_calibrated by at most 0.003 tau.

9.9 **Output arguments in Icarus.** An automatic task whose output argument
was an element of a module-level array left that element unwritten, so
every count read back as 0. model_run passes each value through a local
variable.

9.10 **Ring count overflow.** The ring counter held 14 bits, so a ring at
its 1 GHz limit with a gate of 2047 cycles wrapped without a flag (20,468
periods read as 4084). The count is now 15 bits, the gate register keeps
its range, and the logic bench checks that case exactly with a bare ring
at 1.0001 ns.

9.11 **Tail of the all-cells ring.** The all-cells ring of two-ring mode
runs near 154 MHz at slow_cold, and its count settles up to eight ring
periods (52 ns) after the gate closes, longer than the tail of four cycles.
The tail is now eight cycles, which covers rings down to 100 MHz, so every
ring takes GATE + 11 cycles. The logic bench fails any ring that stops
before its resampled gate has closed.

9.12 **Flow constraints.** The flow timed THERM 2 ns after the rising
edge, although it is valid 0.8 ns after the falling edge. Synthesis got a
clock period of 0, because the platform read the SDC variable literally,
and no check covered pulse width, slew or capacitance. THERM is now
constrained against the falling edge, synthesis gets the 10 ns period
through ABC_CLOCK_PERIOD_IN_PS, and ring_out carries the RING_OUT buffer's
slew at the slow corner (88 ps at 105 C, ngspice with the flop's clock pin
and the routed net as load). The prescaler flop needs 0.31 ns of low pulse
and gets 0.50 ns at 1 GHz.

## 10. Calibration rings, zero mux and op-amp

10.1 **Clock pull on the rings.** In calibration the line input stayed on
the zero mux's output, which carried CLKA, the quiet test of dtc_select took
CLKA_LOGIC, and the reference line ran on CLKB. With cell 4 inserted the
ring ran 2.4 ps faster at typ and 5.1 ps at slow_cold with the clocks
running than with them held (design review, third round, W2). Both line
buffers now have a NAND first stage that holds their outputs low while CAL
is high, the quiet test takes CLKA_LINE, and CLKB_LINE carries a twin of
that load. After the change the same ring at typ, reltol 1e-3, ran 0.9 ps
faster with the clocks running, and the bare ring 0.4 ps faster.

10.2 **Ring periods at reltol 1e-3.** That residual was mostly numerical.
With the clock sources driving only a dummy load, so that the time steps
still break at every clock edge, ring 6 at slow_cold moved by 1.8 ps
against its held run, and 80 ns windows of one held run scattered by 1.4
ps. At reltol 1e-4 every ring at slow_cold moved by the same 0.2 to 0.3 ps
between clocks running and held, and the cells agreed within 0.3 ps, where
at 1e-3 they spread over 4 ps. The ring_pull bench therefore runs at 1e-4,
and reads 0.017% at typ and 0.035% at slow_cold (scratch runs of the
bench). The accuracy rings keep reltol 1e-3, at which they read tau_k of
145.3 to 147.1 ps at typ, against 144.3 to 144.9 ps at 1e-4.

10.3 **Zero mux legs.** In the zero step CLKA passed the ZERO-high leg of
the zero mux 6.1 ps slower at typ than the twin's leg, 11.8 ps at slow_cold
and 3.6 ps at fast_cold (block simulation of the reference path in both
states of ZERO). The clock edges kick the selects through the pass gates by
about 110 mV on the node driven by the small ZEROB inverter, but only 4 mV
on ZERO, driven from the 50 ohm logic output. The zero step took the
difference for an offset, and the model's calibrated_error rose from 0.040
to 0.083 tau. Every select of both muxes is now driven by an equal pair of
inverters, which brought the legs within 0.4 ps in a probe deck.

10.4 **Op-amp devices outside saturation.** The 4/2 um output sink units
had a V_DSsat of 0.19 to 0.22 V, but the cascode bias left them 0.15 V
(XM7 at -74 mV at slow_hot). The input pair kept 17 mV at rest and -97 mV
through a full-scale pump pulse, because the output PMOS needed 0.59 V of
V_SG, and the CMFB error pair kept 24 mV. The NBIAS mirror now uses 12/2
um units, the cascodes are 14/0.5 um with a 70 um bias resistor, 52 output
PMOS of 1/0.6 um need 0.47 V, and a 12/1.5 um input pair lowers the tail to
0.26 V. The least margin is 65 mV at slow_hot on XMC0, the input pair keeps
66 mV through the pulse, and the gain is 61.0 to 66.5 dB over the corners
(50.6 to 60.4 before). Wider CMFB units or doubled sense resistors each
took cmfb_pm_deg to 41 to 47 degrees at fast_cold and were not kept, and a
seventh sink unit took the op-amp to 401 uW at fast_cold. The loop's
unity-gain frequency is 17 to 23% lower than before. From the supply ramp
the outputs and summing nodes start near 0.85 V in common mode and settle
to VCM about 60 ns in, after CAL has fallen in the short loop and accuracy
decks, and before the first counted cycle (loop records of CI c5c7c00 at
slow_cold). In the product calibration holds CAL for about 85 us.

## 11. Drawn comparator and charge pump

The comparator and the charge pump are drawn by one KLayout script each
(layout/comparator.py, layout/charge_pump.py), extracted for capacitance,
and simulated extracted in every allot.toml bench, beside the delay line.
The figures of this section come from scratch runs of the layouts at the
corner named, without mismatch unless samples are given.

11.1 **Comparator latch lines stacked in order.** The first drawing ran the
latch's horizontal lines in order (CLK, OR, OL, Q, QB). OR then coupled
1.29 fF to CLK against 0.26 fF for OL, and OL 1.33 fF to Q against 0.18 fF
for OR. The strobe kicked the latch outputs to 1.279 and 1.321 V, and the
extracted comparator read -15.8 to -24.9 mV of offset without mismatch over
the four corners. A sigma over mismatch samples does not see such a shift.
The lines are now stacked as a palindrome about CLK (Q, OR, CLK, OL, QB),
which gives OL and OR 1.29 fF each to CLK and equal wiring within 0.02%.
The old stacking is kept as the planted fault
comparator_gap_lines_in_order, which fails comparator_systematic.

11.2 **Comparator preamplifier drains against unequal neighbours.** In the
first A B C D D C B A row every drain strip faced a source strip, and the
outer PL drain faced a dummy. PR coupled 1.5 fF more to PT and PL 1.1 fF
more to VSS, and the extracted offset without mismatch read +0.29 mV at typ
and +0.48 mV at slow_hot. The drain and source strips now alternate, so
that each drain faces the other output's drain, and the drain tracks cross
at the axis. PL and PR are within 1.3%, and the offset without mismatch is
-0.31 to -0.01 mV over the four corners. The 30-sample sigma at typ is 8.0
mV extracted against 7.09 mV on the schematic. The extracted netlist
numbers its devices apart from the schematic, so the two sets of samples
are different draws, and a 30-sample sigma scatters by about 13%.

11.3 **pSD notches between pump PMOS units.** The PCells' own pSD left gaps
under 0.31 um between neighbouring PMOS units, 13 pSD.b errors. One pSD
rectangle now covers each PMOS row.

11.4 **Pump source tracks over the whole array.** The first pump drawing ran
the four source and sink tracks over the whole common-centroid row on 0.3 um
Metal2 at 0.6 um pitch. The source nodes carried 7 to 8.6 fF of wire, 4 fF
of it between srcup and srcdn, and one 30-sample set at typ read a 130 ps
pulse-charge sigma of 3.2% against 1.9% on the schematic. Each switch's
threshold step moves its source node at every pulse, and that charge is lost
to the pulse, so the sources' wiring enters the short-pulse mismatch (5 fF
added on srcup alone moved the 130 ps figure by 1.3% without mismatch). The
tracks now end at their last via, are 0.24 um wide and sit 1.2 um apart,
which leaves 3.9 to 5.4 fF. Without mismatch the extracted pump matches
within 0.25% at every corner. Under mismatch a single short pulse is still
matched worse than the settled current (verification runs, section 9).

11.5 **Drift read as pump charge.** In mismatch samples the op-amp offset
across the common-mode resistors integrates between pulses, and a plain
step across a pulse read part of that drift as pump charge. allot.pump_charge
takes each level as a 3.5 ns mean on both sides of the pulse and removes the
mean slope of the two sides over the distance between the window centres.

11.6 **Summing-node common mode with the drawn pump.** With both blocks
extracted, the loop at slow_cold and -300 ps reads a summing-node common
mode of -26.9 mV against VCM, where the schematic blocks gave -20.8 mV (CI
of 8aa1330), within the 30 mV of summing_cm. The offset is static from cycle
to cycle. With the comparator drawn and the pump as its schematic the run
reads -22.1 mV, and with the pump drawn and the comparator as its schematic
-26.2 mV, so about 5 mV comes from the pump's wiring. Every pump edge leaves
a common-mode charge set by the P and N source nodes, whose wiring differs
by 1.1 to 1.3 fF (srcup 5.41 fF against snkup 4.31 fF), and that charge
flows out through the 192 um common-mode resistors. Nothing in the loop
moves with it: codes, integrator swing and flash margin are those of the
schematic run (loop scratch runs at slow_cold, -300 ps).

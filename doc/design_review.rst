.. ---------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------

====================
ALLOT design review
====================

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work began.
Each finding gives the failing case, its severity (blocking, serious or minor),
the fix adopted, and the bench or test that now covers it. Bench names are
those of ``signoff/allot.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bypassed transmission gates form a bare RC chain, so a cell's ring step
       differs from its line step by up to 12 RC (36 to 60 ps for cell 4).
     - blocking
     - A restoring inverter pair after every TG mux (``tg_mux``).
     - ``ring_line``: tau_ring_match at every corner, line steps taken as
       D(k) - D(k-1), and step_spread_pct printed.
   * - R2
     - A plain inverter pair centred at 130 ps falls to 84 to 92 ps at
       fast_cold, and the bare ring passes 1 GHz.
     - blocking
     - Cell desensitised by an rppd resistor in series with each MIM load and
       sized from the fast corner; fixed ring path of at least 0.85 ns typical.
     - ``ring_line`` at fast_cold: tau_min and ring_max_freq.
   * - R3
     - After CAL falls the line input moves from a stopped ring to a clock that
       is already high, so CKB pairs with the next cycle's CKA for ever.
     - blocking
     - PFD cleared while both clocks are low or while CAL is held
       (``pfd_clear``); CAL changes on a falling edge of CLKA and is held one
       more falling edge before the PFD and the integrator are released.
     - ``pfd``: recovery_cycles (row pfd_recovery) at every corner;
       ``loop`` starts in calibration from a supply ramp and releases CAL at
       every corner; ``accuracy`` runs through the eight rings and the release.
   * - R4
     - Two inversions in the calibration ring latch it, and every M_k reads 0.
     - blocking
     - One added inverter and an AND stop gate (``ring_return``); CAL_SEL
       changes only while the ring is stopped.
     - ``ring_line`` starts each ring from rest and fails when RING_OUT does
       not toggle; ``accuracy`` fails on a ring that does not run.
   * - R5
     - The quiet-line latch opens while a bypassed cell is still high, and a
       runt edge sets UP for 4.5 ns.
     - serious
     - The quiet test watches LINE_OUT delayed by one dummy delay_cell
       (``dtc_select``).
     - ``loop`` at -300, 0 and +300 ps at every corner; it counts rising
       edges of the delayed CLKA (row extra_edges).
   * - R6
     - Seventeen whole-circuit runs of 4 to 35 minutes each overrun CI.
     - serious
     - Fourteen whole runs at most, time step capped at 50 ps, each run held
       near 9 minutes, planted faults aimed at short benches.
     - Ten-cycle timing at typ and slow_cold and the bench wall times,
       recorded in the design notes.
   * - R7
     - The loop gain was half the stated figure, and the error budget at
       +200 ps reached 24 ps.
     - serious
     - C_int of 0.2 pF, differential leak time constant of at least 5 us,
       16 settling cycles.
     - ``accuracy`` (row error_200ps); ``integrator_ac`` prints leak_us.
   * - R8
     - A half-loaded reference cell gives 0.62 tau, about 16 ps of offset that
       calibration never sees.
     - serious
     - Stage 4 of ref_line is a whole cell inserted on alternate cycles.
     - ``loop`` (sign_zero at every corner) and ``accuracy``.
   * - R9
     - With the PFD cleared during calibration the integrator drifts to a rail
       over 85 us.
     - minor
     - Reset switches across C_int during CAL, released with the PFD; 16
       cycles discarded.
     - ``accuracy`` (one transient through the release of CAL). The logic
       bench that checks the discarded cycles is not built yet.
   * - R10
     - A 150 to 250 ps reset window cannot hold over the corners.
     - minor
     - Window of 130 to 300 ps; charge pump switches fully on within 130 ps.
     - ``pfd`` prints reset_ps at every corner (row pfd_reset_window).

2. Second review
================

A second reading of the plan raised four more cases. The table gives the
state of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The zero offset is never calibrated. Slow ref_line cells and pump
       mismatch over the reset pulse read about 16 ps at zero skew, and the
       least-squares fit of the INL hides it.
     - serious
     - A zero step after the rings: a zero mux ahead of the line buffers
       sends CLKA into the reference path while ZERO is high, and the host
       subtracts the zero reading (``allot.calibration.zeroed_skew``).
     - ``accuracy`` runs the zero step in its one transient and prints
       skew_ps with the step, skew_nozero_ps and zero_ps (row
       error_200ps).
   * - S2
     - A common-mode pump error drifts the summing nodes by 0.8 mV a cycle
       through a 25 Mohm leak path, towards 0.4 V over 4096 cycles.
     - serious
     - 100 kohm rppd from each summing node to VCM; op-amp gain keeps the
       differential leak above 5 us.
     - ``loop`` prints sum_cm_abs_mv at every corner and skew (row
       summing_cm); ``integrator_ac`` prints leak_us.
   * - S3
     - Powering up with CAL high ties the op-amp inputs to its outputs at
       0 V, and the op-amp can latch at a rail.
     - serious
     - Switches tie both summing nodes to VCM while CAL is high.
     - ``loop`` ramps the supply with CAL high and releases it into
       conversion at every corner.
   * - S4
     - CLKB 0.9 ns early lands while the PFD is cleared, CKA then sets UP for
       4 ns, and the converter reads positive full scale.
     - serious
     - The PFD is cleared only while both clocks are low, so the earlier
       clock releases it.
     - ``pfd`` prints up_ns_early at every corner (row pfd_early_clkb);
       ``loop`` at -900 ps at typ must give code 0 (row saturate_minus900).

3. Third review: the first circuit and the zero step
====================================================

The first transistor circuit was read as netlists, figures and saved
waveforms, and the zero step was read by a reviewer who had no part in it.
The table gives each case with its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - An op-amp input offset drives a constant current through the 100 kohm
       summing-node paths, about 1.25 ps of apparent skew per mV, which the
       rings never see.
     - serious
     - The zero step removes it with every other static offset.
     - ``accuracy`` with the zero step. The offset figure under mismatch and
       the four-sample accuracy runs are listed in ``signoff/pending``.
   * - Z2
     - A zero mux placed after the line buffers leaves the buffers' own
       mismatch and the logic load out of the zero reading.
     - serious
     - The zero mux (``XZB``) sits ahead of the line buffers, and a twin
       (``XZA``) held on CLKA sits ahead of the delay line's buffer, so both
       clocks and both buffers carry equal loads.
     - ``accuracy`` with the zero step.
   * - Z3
     - A clean-clone CI run took 238 CPU-minutes, over the 180 that a
       2-core machine allows in 120 minutes.
     - blocking
     - A time step chosen per bench, KLU, a threshold search in
       ``comparator_offset`` in place of input ramps, and a shorter
       ``ring_line`` step. Not met: the line delays need trtol = 2 in the
       whole-converter decks (design notes 7.2), and the thirteen loop runs
       alone take over 300 CPU-minutes.
     - The clean-clone run's CPU time, and the bench times in the design
       notes. Listed in ``signoff/pending`` as ci_cpu_budget.
   * - Z4
     - A short counter gate cannot calibrate, because one count is about
       90 ps of tau_k with a four-cycle gate.
     - serious
     - A transistor run takes tau_k from the RING_OUT periods in its own
       waveform.
     - ``accuracy`` (``allot.converter.ring_periods``). The counter itself
       is not built yet.
   * - Z5
     - A comparator offset of 8.5 mV from 30 samples is 1.3 standard errors
       from the 10 mV limit, and only the typical corner was run.
     - minor
     - Preamplifier inputs of 5 um2 at W/L = 80 and a larger latch bring the
       top comparator to 7.1 mV at typ; a project row holds slow_cold.
     - ``comparator_offset`` at typ (locked) and slow_cold (row
       comparator_offset_slow), on comparator 7, the worst of the seven.
   * - Z6
     - cmfb_stable (46.1 degrees at fast_cold) and tau_min (103.7 ps at
       fast_cold) have under 10% margin.
     - minor
     - The CMFB loop gain is taken down by a sense divider to VCM, which
       gives 54.8 degrees at fast_cold. The drawn line has tau_min of
       108.1 ps at fast_cold, 13.8% over the limit. pfd_reset_window keeps
       8% at slow_cold, as recorded in the design notes.
     - The corner runs of CI.
   * - Z7
     - The flash decides by the common mode of its inputs. Each strobe pulls
       both op-amp outputs down by 0.25 to 0.3 V through the seven input
       quads, and each reset lifts them to 1.4 V, so the signal pair sits
       near cut-off at the decision and the quads compare their ladder taps.
     - blocking
     - A static preamplifier in every comparator isolates the op-amp from
       the latch, and the CMFB error amplifier runs at the main pair's
       current density, so the output common mode sits within 3 mV of VCM.
     - Rows flash_errors and integrator_peak in ``loop`` at every corner and
       in-range skew, and in ``accuracy``.

4. Review of the preamplified flash
===================================

The change of the flash in Z7 was reviewed before it was built, against the
specification and the plan alone. The table gives each finding and its
state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With one shared tail, an outer comparator has only two inputs on at
       its threshold and compares OUTP with its tap alone. An output common
       mode 10 mV off the ladder midpoint moves thresholds 5 to 7 by 14 to
       20 mV, the whole 20 mV band of flash_errors. The first CMFB left the
       common mode 11 to 31 mV high.
     - serious
     - CMFB error pair sized to the main pair's current density (6/1 um), so
       both tails sit at the same drain voltage. The common-mode error is
       now 2 to 3 mV at every corner (integrator_ac, cm_err).
     - ``loop``, row flash_errors at every corner.
   * - P2
     - The flash load on each op-amp output is 134 to 180 fF and varies
       with the output level, not a constant 100 to 130 fF.
     - serious
     - ``integrator_ac`` now loads every op-amp with a whole flash instead
       of a fixed capacitor.
     - ``integrator_ac``, rows opamp_pm_slow, opamp_stable and
       cmfb_stable.
   * - P3
     - Preamplifier gain is 1.2 to 2.4 rather than 3, so the latch offset
       counts for more than claimed.
     - minor
     - The 6/0.6 um inputs measured a gain of 1.4 at comparator 7. Inputs of
       20/0.25 um at W/L = 80 and a latch of 4/0.5 um inputs with
       4/0.25 um cross-coupled devices bring the offset sigma to 7.1 mV.
     - ``comparator_offset``.
   * - P4
     - The outer comparators have the largest offset, so a bench on
       comparator 4 reads low.
     - minor
     - The bench tests comparator 7.
     - ``comparator_offset``.
   * - P5
     - The preamplifier output time constant is 0.42 to 0.56 ns, not
       0.3 ns, and its lag adds to the integrator's at the strobe.
     - minor
     - None in the circuit. The strobe comes 5 ns after the rising edge,
       and the flash check compares every decision with the integrator
       output just before the strobe.
     - ``loop`` and ``accuracy``, row flash_errors.
   * - P6
     - The comparator gains a bias port, the bias block a third output,
       and the flash about 35 MOS.
     - minor
     - Ports and device counts updated in the netlists and the design
       notes.
     - None.

5. Review of the built converter
================================

The release that met every row was read as netlists, benches, logic and
layout, together with the planned split of the accuracy bench, the drawn
comparator and pump and the DWA mode. Scratch runs of allot_core with a
calibration ring and the clocks running or held gave the figures of W2.
The table gives the state of each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A DWA pointer that moves on the rising edge of CLKA changes CAL_SEL
       while dtc_select's latch closes (0.1 to 0.3 ns after the pad), so the
       line may insert 0 to 6 cells while the logic counts 3.
     - serious
     - Open. The selects and their code are to be registered on the rising
       edge and the pointer moved on the falling edge, with the flow holding
       setup to the latch's closing time. DWA is not built yet.
     - Planned: the per-cycle select check of the ``sequence`` bench and the
       flow constraints on THERM and CAL_SEL.
   * - W2
     - The clock edges pull the calibration rings. With cell 4 inserted the
       ring ran 2.4 ps faster at typ and 5.1 ps at slow_cold with the clocks
       running, so tau_4 read 0.6% and 1.0% low, and a ring near a multiple
       of the clock rate could lock.
     - serious
     - Both line buffers hold their outputs low while CAL is high (a NAND
       first stage, the same in both paths), and the quiet test of
       dtc_select takes the held line input in place of the logic clock,
       with a twin load on the reference side. The PFD clear and its inputs
       are static during CAL.
     - ``ring_pull`` at typ and slow_cold, all eight rings at reltol 1e-4
       (row ring_pull, at most 0.5%).
   * - W3
     - The planned DWA rows pass with the pointer stuck: the model's INL
       before calibration is 0.026 tau, and a transistor run at +200 ps
       meets 20 ps either way.
     - serious
     - Open with DWA: per-sample rows against the thermometer INL and the
       partial-sum bound, pointer checks in the logic bench, the select
       check on transistors and a planted stuck pointer.
     - Planned: ``model_inl`` in DWA mode, ``logic``, ``sequence``.
   * - W4
     - The rows planned for the drawn comparator and pump cannot fail from a
       layout fault: a sigma removes a common shift, and a
       capacitance-only extraction does not move the pump's settled current.
     - serious
     - Closed. Both blocks are drawn. The comparator's offset without
       mismatch is held within 1 mV on the extracted cell at every corner
       (``comparator_systematic``), and the pump's row is the UP against DN
       charge of single 130 to 400 ps pulses into the integrator
       (``pulse_charge_match``).
     - ``signoff/comparator.toml``, ``signoff/charge_pump.toml`` and
       ``signoff/allot.toml``. The planted fault
       ``comparator_gap_lines_in_order`` fails ``comparator_systematic``
       (-15.8 to -24.9 mV).
   * - W5
     - One transient of rings, zero step and conversion with allot_ctrl
       through d_cosim set the wall time of CI (about 100 of 103 minutes
       on the slower machine).
     - serious
     - ``accuracy`` runs the eight rings, the zero step and the conversion
       as separate transients side by side, with PWL controls. allot_ctrl
       runs in the loop in the short ``sequence`` bench (two-ring mode, a
       gate of 2 and 4 ignored cycles).
     - The clean-clone run's ``/usr/bin/time`` figures and the bench-time
       table of the design notes, section 8.
   * - W6
     - The op-amp's output sinks sit below V_DSsat at every corner, and the
       input pair and CMFB error pair keep 17 and 24 mV at slow_hot, so the
       gain there is 50.6 dB.
     - serious
     - Bias redesigned for at least 50 mV of V_DS - V_DSsat on every device
       at every corner, the input pair taken at the summing-node peak of a
       pump pulse.
     - ``integrator_ac`` prints the smallest margin and its device (row
       opamp_saturation at every corner).
   * - W7
     - A 14-bit ring count wraps at 1 GHz with a gate of 1639 cycles or
       more.
     - serious
     - The count is 15 bits and the gate register keeps its range of 1 to
       2047.
     - ``logic``: a case with the ring at 1 GHz and a gate of 2047.
   * - W8
     - The flow timed THERM 2 ns after the rising edge, gave synthesis no
       clock period and checked no pulse width, slew or capacitance on the
       1 GHz ring clock.
     - serious
     - THERM against the falling edge of CLKA (0.8 ns after it), the RING_OUT
       buffer's slow-corner slew on ring_out, the CLKA period given to
       synthesis, and violator counts of the three checks.
     - ``flow``: rows flow_min_pulse, flow_slew and flow_cap.
   * - W9
     - The model counted every ring period in the gate, while the logic
       counts behind a divide-by-four prescaler with both gate edges
       resampled.
     - serious
     - The model counts as the logic does.
     - ``model_inl`` and ``accuracy`` (model_agreement).
   * - W10
     - Agreement between model and transistors was shown at one skew. Three
       of the 19 sweep points differ by more than 0.07 code.
     - serious
     - The datasheet states every sweep point that misses. The
       fine-tolerance reruns of the other two points are open.
     - ``model_sweep`` beside the transistor sweep, outside CI.
   * - W11
     - The model's zero step used the conversion-mode reference delays,
       although CLKA reaches the reference line through the zero mux's
       other input.
     - minor
     - The reference path is simulated in both states of ZERO, and the
       model uses the zero-state delays in the zero step.
     - The model's reference block simulation.
   * - W12
     - Comparator figures of the schematic, no rule for calibrating again,
       a tau_k bound of M_k alone.
     - minor
     - Tables of the drawn blocks; restart after a supply or temperature
       change; bound of M_k and M_0.
     - The CI run named in the tables.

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
     - A zero step in calibration (ref_line's dummy input mux selects CLKA,
       and the host subtracts the reading). Not built yet.
     - Open, listed in ``signoff/pending``.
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

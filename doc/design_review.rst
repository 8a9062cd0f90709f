Design review
=============

The plan was read against the specification before any circuit was drawn, by
reviewers who worked concrete cases through it by hand. Each fault below was
shown with a failing case and fixed in the plan, and no limit of the
specification was eased. A second reading of the plan added cases 10 to 13.
The last column names the bench or run that covers the fault. Where the
cover is not yet met, ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Divide-by-two with both capacitors of one cell switching together moves
       48 pF on every edge, so the ripple reaches 108 to 120 mV near 3 V and
       a 10 us window after an edge averages 0.87 V.
     - breaks the output rows
     - Three units of 2 x 8 pF on the three ring taps, 120 degrees apart, so
       one unit moves per edge (36 mV worst at 3.10 V).
     - ``reg`` at 3.0 V (``output_*``, ``ripple_mv``), ``normal``
   * - 2
     - At 1 uA the edges come tens of microseconds apart, so a 10 us window
       does not average the ripple, and the old budget added up to 0.89 V.
     - breaks ``output_average`` at 1 uA
     - Ripple budget of 40 mV p-p and DC error of 15 mV, with a light-load
       line in the budget.
     - ``reg`` at 1 uA at every input
   * - 3
     - The four switches with their source at vout see 0.8 V of body bias, so
       their threshold (1.1 to 1.23 V) is above the 1.0 V of drive that a
       0-to-vin gate gives at 1.8 V.
     - breaks the frequency loop at ss_cold
     - Gates of S3, S4, S6 and S8 swing to vboot (about vin + vout) from a
       small charge pump, through start-up-safe level shifters.
     - ``freq_loop`` and ``reg`` at 1.8 V, ss_cold
   * - 4
     - A 45 degree linear loop slews its gate at about 10 mV/us, so a 1 to
       10 uA step drops the output to 0.46 to 0.6 V, and the branch alone
       needs about 105 us to start the output.
     - breaks ``load_step``, risks ``startup``
     - Small-signal compensation kept; an adaptive tail raises the OTA's
       current about ten times during a sag, from a boost comparator and a
       share of the pass mirror, and a sag comparator forces the ring to its
       top rate.
     - ``load_step``, ``startup``, ``lin_loop``
   * - 5
     - The slow frequency loop cannot follow the line ramp: in divide-by-two
       the output tracks vin/2 and passes 0.88 V near 2.15 V, and the
       falling ratio change overshoots by about 120 mV.
     - breaks ``line_ramp``
     - A skip comparator holds every phase while the output is high, and the
       integrator is clamped against wind-up.
     - ``ramp``, ``freq_loop``
   * - 6
     - The ratio change waited for two slow phase edges, the detector taps
       lagged the input by up to 390 mV at 0.04 V/us, and the ratio could
       change inside a phase, where S1 may overlap S4.
     - breaks ``line_ramp``
     - A ratio mismatch drops run within 1 us, the latch changes only while
       every switch is open, and the detector string has speed-up MIM
       capacitors in the resistor ratio.
     - ``ramp``, ``det`` (``hi_lag_mv`` at 0.04 V/us)
   * - 7
     - With a 0.2 nA floor the third phase edge after enable comes about 1 ms
       later. A 50 kHz floor alone oversupplies light loads and lifts the
       output to about 1.09 V.
     - breaks ``oscillator_start``
     - Ring floor of about 75 kHz at ss_cold, with skipping below it.
     - ``osc_start``, ``quiescent``, ``reg`` at 1 uA
   * - 8
     - MIM over thin-oxide MOS gives 6.5 to 7.4 fF/um2 at 0.8 V, so the
       planned area holds 390 to 445 pF instead of 500 pF.
     - erodes the ripple margin
     - About 550 pF of out_cap in 0.08 mm2.
     - ``reg`` (``ripple_mv``); area once drawn
   * - 9
     - Steady-state runs that start from zero need 0.6 to 1 ms each, about
       290 CPU minutes in all, and a no-load run needs 10 to 20 ms.
     - erodes the 30 minute CI aim
     - Steady-state benches start from ``.ic`` at the operating point with a
       bounded TMAX, save only what they measure, and the quiescent bench
       averages over a bounded window.
     - CI wall time in the README
   * - 10
     - A skip threshold centred for light load sits below the set point, so at
       10 uA the control OTA always sees a low output, rails the ring, and
       the skip comparator regulates instead of the frequency loop.
     - defeats the frequency loop
     - One fixed skip threshold at 0.816 V (its own divider), above the
       ripple peak at 10 uA at most inputs, so the control settles off its
       rails there at tt and ss_cold; below the ring's floor the skip
       comparator holds the output in a band under 0.84 V. At ff_hot the
       floor itself supplies 10 uA and the skip comparator still regulates:
       open, in ``signoff/pending`` under ``frequency_loop_overshoot``.
     - ``reg`` at 10 uA, ``freq_loop``
   * - 11
     - A sag at 2.85 V in divide-by-two forces the top rate, nine edges per
       microsecond of 30 mV each, faster than 15 nA comparators behind a
       4 MOhm tap can stop them, so the output passes 0.88 V.
     - breaks ``output_bounds`` after a load step
     - Speed-up capacitors on the skip, sag and boost dividers of
       ``fb_string``. A clocked comparator deciding before each phase edge
       is not built yet.
     - ``load_step``, and the project's own row ``load_step_high`` at 2.85 V
   * - 12
     - Freezing the integrator while lin_flag is high can hold the ring at its
       floor with the linear branch carrying most of the load at 27 %
       efficiency, when tap offsets place the sag threshold below the linear
       set point.
     - locks the part in linear mode
     - The integrator is frozen only while run is low, and clamped against
       wind-up at the top rate.
     - ``startup``, ``normal``, and the project's own rows
       ``startup_offsets_flag`` and ``startup_offsets_pass``: a start-up at
       3.3 V and 10 uA with 5 mV offsets that lift the linear set point above
       the sag threshold
   * - 13
     - With the divider stopped the linear branch settles at 0.769 V, below a
       0.78 V sag threshold, so a sag-driven tail boost stays on and the
       loop is measured at one gain while it runs at ten times that.
     - leaves about 15 degrees of margin
     - The tail boost has its own comparator at 0.741 V (``tap_boost``),
       below the linear set point, and ``lin_loop`` runs with the boost
       circuit connected and settled.
     - ``lin_loop``
